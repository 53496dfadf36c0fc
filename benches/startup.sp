* jackdiffamp start-up with a supply ramp
.include cells/jackdiffamp.spice

.param gain_setting=4
.csparam gain_nominal={gain_setting}

.param vid=0.1 src_div=1.05
.csparam vocm_ref={vocm}
.csparam tstop={tramp+20u}

* SUPPLIES
vsup vsup 0 pwl(0 0 {tramp} {vdd})
lvdd vsup vdd_l 1n
rvdd vdd_l vdd 0.1
lvss 0 vss_l 1n
rvss vss_l vss 0.1

* INPUTS AND LOAD
vinp srcp 0 {vicm+vid/2*src_div}
vinn srcn 0 {vicm-vid/2*src_div}
vcm srcm 0 {vocm}
rsp srcp inp 50 noisy=0
rsn srcn inn 50 noisy=0
rsm srcm vocm 50 noisy=0
* The ADC's sampling capacitors return to the die's ground.
clp outp vss 5p
cln outn vss 5p

xdut inp inn outp outn vocm rin2_on rin1_off rf8_on rf4_off pd vdd vss jackdiffamp
* The logic's supply comes up with vdd.
vlogic vddl 0 pwl(0 0 {tramp} {vddl})
.include benches/gain_controls.inc

* BIAS MONITOR
* A copy of the current-source unit, gated from the bias net inside the amplifier
xmon mon xdut.xloop.vbp vdd vdd sg13_hv_pmos w=8u l=2u
vmon mon 0 0

* The slow ramp takes steps of up to 0.5 us, which leaves its figures unchanged and saves
* two thirds of its run time.
.tran 10n {tramp+20u} 0 {max(100n, tramp/2000)}

.control
save v(inp) v(inn) v(outp) v(outn) i(vsup) i(vmon)
run

* FIGURES AT THE END OF THE RUN, 20 US AFTER THE RAMP
let last = length(time) - 1
if time[last] lt tstop - 1n
  echo "Error: the transient stopped before the end of the run"
else
  let vod = v(outp)[last] - v(outn)[last]
  let vid_pin = v(inp)[last] - v(inn)[last]
  let dm_err = abs(vod - gain_nominal * vid_pin)
  let cm_err = abs((v(outp)[last] + v(outn)[last]) / 2 - vocm_ref)
  let err_mv = 1000 * (dm_err + cm_err + abs(dm_err - cm_err)) / 2
  let ibias_ua = 1e6 * i(vmon)[last]
  let idd_ma = -1000 * (i(vsup)[last] + i(vmon)[last])

  print err_mv
  print idd_ma
  print ibias_ua
end
.endc
.end
