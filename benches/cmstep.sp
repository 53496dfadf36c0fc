* jackdiffamp input common-mode steps
.include cells/jackdiffamp.spice

.param gain_setting=4

.param cm_div=1.01
.param src_lo={vocm+(1.0-vocm)*cm_div} src_mid={vocm+(1.2-vocm)*cm_div} src_hi={vocm+(1.4-vocm)*cm_div}

* SUPPLIES
vsup vsup 0 {vdd}
lvdd vsup vdd_l 1n
rvdd vdd_l vdd 0.1
lvss 0 vss_l 1n
rvss vss_l vss 0.1

* INPUTS AND LOAD
* The pins step 1.0, 1.2, 1.4, 1.2, 1.0 V, one step every 10 us from 2 us. Each level is
* held for over ten time constants of the CM amplifier's slow path, so the final value holds
* no tail. The input resistors draw common-mode current towards vocm, so the sources
* sit 1.01 times further from vocm than the pins are meant to be.
vinp srcp 0 pwl(0 {src_lo} 2u {src_lo} 2.002u {src_mid} 12u {src_mid} 12.002u {src_hi} 22u {src_hi} 22.002u {src_mid} 32u {src_mid} 32.002u {src_lo})
vinn srcn 0 pwl(0 {src_lo} 2u {src_lo} 2.002u {src_mid} 12u {src_mid} 12.002u {src_hi} 22u {src_hi} 22.002u {src_mid} 32u {src_mid} 32.002u {src_lo})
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
save v(srcp) v(srcn) v(outp) v(outn) v(xdut.xloop.vcms)
tran 1n 42u 0 2n

* An aborted transient must leave no file, as a part would still show steps.
if time[length(time) - 1] lt 42u - 1n
  echo "Error: the transient stopped before 42 us"
else
  * SLOW CM PATH AT REST
  * A DC solution that failed leaves the CM amplifier's slow node charging, which would
  * bias every figure of the run.
  let early = (time gt 0.1u) and (time lt 0.3u)
  let late = (time gt 1.8u) and (time lt 2u)
  let vcms = v(xdut.xloop.vcms)
  let drift_mv = 1000 * abs(mean(late * vcms) / mean(late) - mean(early * vcms) / mean(early))

  if drift_mv gt 1
    echo "Error: the CM amplifier's slow node drifts by $&drift_mv mV before the first step"
  else
    let voc = (v(outp) + v(outn)) / 2
    let vsrc = (v(srcp) + v(srcn)) / 2
    set wr_singlescale
    set wr_vecnames
    wrdata cmstep.dat voc vsrc
  end
end
.endc
.end
