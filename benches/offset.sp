* jackdiffamp input offset
.include cells/jackdiffamp.spice

.param gain_setting=4
.csparam gain_nominal={gain_setting}

* SUPPLIES
vsup vsup 0 {vdd}
lvdd vsup vdd_l 1n
rvdd vdd_l vdd 0.1
lvss 0 vss_l 1n
rvss vss_l vss 0.1

* INPUTS AND LOAD
vinp srcp 0 {vicm}
vinn srcn 0 {vicm}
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
save v(outp) v(outn) v(xdut.xloop.vcms)
tran 10n 3u 0 10n

* An aborted transient leaves partial vectors that still average to numbers.
if time[length(time) - 1] lt 3u - 1n
  echo "Error: the transient stopped before 3 us"
else
  linearize
  let settled = time gt 2u
  let vos_mv = 1000 * mean(settled * (v(outp) - v(outn))) / mean(settled) / gain_nominal

  * SLOW CM PATH AT REST
  * A DC solution that failed leaves the CM amplifier's slow node charging, which would
  * bias every figure of the run.
  let early = (time gt 0.1u) and (time lt 0.3u)
  let late = (time gt 1.8u) and (time lt 2u)
  let vcms = v(xdut.xloop.vcms)
  let drift_mv = 1000 * abs(mean(late * vcms) / mean(late) - mean(early * vcms) / mean(early))

  if drift_mv gt 1
    echo "Error: the CM amplifier's slow node drifts by $&drift_mv mV before the measurement"
  else
    print vos_mv
  end
end
.endc
.end
