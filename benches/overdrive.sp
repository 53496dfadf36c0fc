* jackdiffamp recovery from a differential input overdrive
.include cells/jackdiffamp.spice

.param gain_setting=4

.param vid_base=0.25 vid_over=0.75 src_div=1.05
.param src_base={vid_base/2*src_div} src_over={vid_over/2*src_div}

* SUPPLIES
vsup vsup 0 {vdd}
lvdd vsup vdd_l 1n
rvdd vdd_l vdd 0.1
lvss 0 vss_l 1n
rvss vss_l vss 0.1

* INPUTS AND LOAD
* The pins sit at 0.25 V differential (full scale), are driven to 0.75 V from 2 us to 22 us,
* which clips both outputs, and return to 0.25 V. The sources carry 1.05 times the pin
* levels, the division by the 50 ohm source resistance and the 1 k input resistors.
vinp srcp 0 pwl(0 {vicm+src_base} 2u {vicm+src_base} 2.002u {vicm+src_over} 22u {vicm+src_over} 22.002u {vicm+src_base})
vinn srcn 0 pwl(0 {vicm-src_base} 2u {vicm-src_base} 2.002u {vicm-src_over} 22u {vicm-src_over} 22.002u {vicm-src_base})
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
.nodeset v(outp)={vocm+0.5} v(outn)={vocm-0.5}

.control
save v(srcp) v(srcn) v(outp) v(outn) v(xdut.xloop.vcms)
tran 1n 30u 0 2n

* An aborted transient must leave no file, as a part would still show both edges.
if time[length(time) - 1] lt 30u - 1n
  echo "Error: the transient stopped before 30 us"
else
  * SLOW CM PATH AT REST
  * A DC solution that failed leaves the CM amplifier's slow node charging, which would
  * bias every figure of the run.
  let early = (time gt 0.1u) and (time lt 0.3u)
  let late = (time gt 1.8u) and (time lt 2u)
  let vcms = v(xdut.xloop.vcms)
  let drift_mv = 1000 * abs(mean(late * vcms) / mean(late) - mean(early * vcms) / mean(early))

  if drift_mv gt 1
    echo "Error: the CM amplifier's slow node drifts by $&drift_mv mV before the overdrive"
  else
    let vod = v(outp) - v(outn)
    let voc = (v(outp) + v(outn)) / 2
    let vsrc = v(srcp) - v(srcn)
    set wr_singlescale
    set wr_vecnames
    wrdata overdrive.dat vod voc vsrc
  end
end
.endc
.end
