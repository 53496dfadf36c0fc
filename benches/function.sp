* jackdiffamp idle current, output common mode and 100 kHz gain
.include cells/jackdiffamp.spice

.param gain_setting=4

* Each output swings 0.5 V at every gain. The 50 ohm source resistance and the input branch
* divide the differential signal, so the sources carry src_div times the pin amplitude.
.param vid_pk={1/gain_setting} src_div={gain_setting == 2 ? 1.025 : 1.05}
.csparam vocm_ref={vocm}

* SUPPLIES
vsup vsup 0 {vdd}
lvdd vsup vdd_l 1n
rvdd vdd_l vdd 0.1
lvss 0 vss_l 1n
rvss vss_l vss 0.1

* INPUTS AND LOAD
vinp srcp 0 dc {vicm} sin({vicm} {vid_pk/2*src_div} 100k 2u)
vinn srcn 0 dc {vicm} sin({vicm} {-vid_pk/2*src_div} 100k 2u)
vcm srcm 0 {vocm}
rsp srcp inp 50 noisy=0
rsn srcn inn 50 noisy=0
rsm srcm vocm 50 noisy=0
* The ADC's sampling capacitors return to the die's ground.
clp outp vss 5p
cln outn vss 5p

xdut inp inn outp outn vocm rin2_on rin1_off rf8_on rf4_off pd vdd vss jackdiffamp
vlogic vddl 0 {vddl}
.include benches/gain_controls.inc
.include benches/operating_point.inc

.control
save v(inp) v(inn) v(outp) v(outn) i(vsup) v(xdut.xloop.vcms)
tran 20n 13u 0 20n

* An aborted transient leaves partial vectors that still average to numbers.
if time[length(time) - 1] lt 13u - 1n
  echo "Error: the transient stopped before 13 us"
else
  linearize

  * IDLE, 1 TO 2 US
  let idle = (time gt 1u) and (time lt 2u)
  let idd_ma = -1000 * mean(idle * i(vsup)) / mean(idle)
  let ocm_err_mv = 1000 * (mean(idle * (v(outp) + v(outn)) / 2) / mean(idle) - vocm_ref)

  * FUNDAMENTAL OVER THE PERIOD 3 TO 13 US
  * The window edges sit half a sample off the grid so that it holds
  * exactly one period of samples.
  let period = (time gt 3u - 10n) and (time lt 13u - 10n)
  let phase = 2 * pi * 100k * time
  let vod = period * (v(outp) - v(outn))
  let vid = period * (v(inp) - v(inn))
  let od_cos = mean(vod * cos(phase))
  let od_sin = mean(vod * sin(phase))
  let id_cos = mean(vid * cos(phase))
  let id_sin = mean(vid * sin(phase))
  * Magnitude ratio, negative if the output is out of phase with the input
  let projection = od_cos * id_cos + od_sin * id_sin
  let in_phase = projection / abs(projection)
  let gain = in_phase * sqrt(od_cos^2 + od_sin^2) / sqrt(id_cos^2 + id_sin^2)

  * SLOW CM PATH AT REST
  * A DC solution that failed leaves the CM amplifier's slow node charging, which would
  * bias every figure of the run.
  let early = (time gt 0.1u) and (time lt 0.3u)
  let late = (time gt 1.8u) and (time lt 2u)
  let vcms = v(xdut.xloop.vcms)
  let drift_mv = 1000 * abs(mean(late * vcms) / mean(late) - mean(early * vcms) / mean(early))

  if drift_mv gt 1
    echo "Error: the CM amplifier's slow node drifts by $&drift_mv mV while idle"
  else
    print gain
    print idd_ma
    print ocm_err_mv
  end
end
.endc
.end
