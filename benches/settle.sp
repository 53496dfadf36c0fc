* jackdiffamp differential step settling
.include cells/jackdiffamp.spice

.param gain_setting=4

* The differential output moves 2 V at every gain, so 0.5 V at the pins at gain 4.
.param vid_step={2/gain_setting} src_div={gain_setting == 2 ? 1.025 : 1.05}
.param src_half={vid_step/4*src_div}

* SUPPLIES
vsup vsup 0 {vdd}
lvdd vsup vdd_l 1n
rvdd vdd_l vdd 0.1
lvss 0 vss_l 1n
rvss vss_l vss 0.1

* INPUTS AND LOAD
* The pins swing from -vid_step/2 to +vid_step/2 differential at 0.5 us and back at 2 us.
* The sources carry src_div times that, the division by the 50 ohm source
* resistance and the input branch.
vinp srcp 0 pwl(0 {vicm-src_half} 0.5u {vicm-src_half} 0.502u {vicm+src_half} 2u {vicm+src_half} 2.002u {vicm-src_half})
vinn srcn 0 pwl(0 {vicm+src_half} 0.5u {vicm+src_half} 0.502u {vicm-src_half} 2u {vicm-src_half} 2.002u {vicm+src_half})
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
.nodeset v(outp)={vocm-0.5} v(outn)={vocm+0.5}

.control
save v(srcp) v(srcn) v(outp) v(outn) v(xdut.xloop.vcms)
tran 1n 3.5u 0 1n

* An aborted transient must leave no file, as a part would still show both edges.
if time[length(time) - 1] lt 3.5u - 1n
  echo "Error: the transient stopped before 3.5 us"
else
  * SLOW CM PATH AT REST
  * A DC solution that failed leaves the CM amplifier's slow node charging, which would
  * bias every figure of the run.
  let early = (time gt 0.05u) and (time lt 0.15u)
  let late = (time gt 0.4u) and (time lt 0.5u)
  let vcms = v(xdut.xloop.vcms)
  let drift_mv = 1000 * abs(mean(late * vcms) / mean(late) - mean(early * vcms) / mean(early))

  if drift_mv gt 1
    echo "Error: the CM amplifier's slow node drifts by $&drift_mv mV before the first step"
  else
    let vod = v(outp) - v(outn)
    let vsrc = v(srcp) - v(srcn)
    set wr_singlescale
    set wr_vecnames
    wrdata settle.dat vod vsrc
  end
end
.endc
.end
