* jackdiffamp power-down and wake-up
.include cells/jackdiffamp.spice

.param gain_setting=4
.csparam gain_nominal={gain_setting}

* TIMELINE
* A long power-down from the start, its wake-up at twake1, a run, then a power-down entered
* from the running amplifier and its wake-up at twake2. The pins sit at vicm through each
* power-down and take the differential input tlead before each wake-up.
.param twake1=1u tpd=8u twake2=10.5u tstop=17u tlead=0.5u
.csparam twake1={twake1} tpd={tpd} twake2={twake2} tstop={tstop} tlead={tlead}

* Each output swings 0.25 V at every gain, inside 0.7 to 1.7 V
.param src_div={gain_setting == 2 ? 1.025 : 1.05}
.param src_half={0.5/gain_setting/2*src_div}

* SUPPLIES
vsup vsup 0 {vdd}
lvdd vsup vdd_l 1n
rvdd vdd_l vdd 0.1
lvss 0 vss_l 1n
rvss vss_l vss 0.1
vlogic vddl 0 {vddl}

* INPUTS AND LOAD
vinp srcp 0 pwl(0 {vicm} {twake1-tlead} {vicm} {twake1-tlead+2n} {vicm+src_half}
+ {tpd-tlead} {vicm+src_half} {tpd-tlead+2n} {vicm} {twake2-tlead} {vicm}
+ {twake2-tlead+2n} {vicm+src_half})
vinn srcn 0 pwl(0 {vicm} {twake1-tlead} {vicm} {twake1-tlead+2n} {vicm-src_half}
+ {tpd-tlead} {vicm-src_half} {tpd-tlead+2n} {vicm} {twake2-tlead} {vicm}
+ {twake2-tlead+2n} {vicm-src_half})
vcm srcm 0 {vocm}
rsp srcp inp 50 noisy=0
rsn srcn inn 50 noisy=0
rsm srcm vocm 50 noisy=0
* The ADC's sampling capacitors return to the die's ground.
clp outp vss 5p
cln outn vss 5p

xdut inp inn outp outn vocm rin2_on rin1_off rf8_on rf4_off pd vdd vss jackdiffamp
.include benches/gain_controls.inc
vpd_request pd_request 0 pwl(0 1 {twake1} 1 {twake1+1n} 0 {tpd} 0 {tpd+1n} 1 {twake2} 1
+ {twake2+1n} 0)

* LONG POWER-DOWN
* The slow CM path's nodes discharge through sub-nA currents, so after a long power-down
* they sit at 0 V. The other guesses are the power-down's own levels, for the DC solution.
* Several inner nodes are held only by leakage in power-down, so at some corners the DC
* solution still ends in ngspice's transient fallback; the first wake-up comes 1 us later.
.ic v(xdut.xloop.vcms)=0 v(xdut.xloop.xcmfb.dss)=0 v(xdut.xloop.xcmfb.dsr)=0
.nodeset v(xdut.xloop.vbp)={vdd} v(xdut.xloop.vbpc)={vdd} v(xdut.xloop.vbn)=0
.nodeset v(xdut.xloop.vbf)=0 v(xdut.xloop.vbnc)=0 v(xdut.xloop.vcmc)=0
.nodeset v(xdut.xloop.run_p)=1.3 v(xdut.xloop.pd_h_n)={vdd-1} v(xdut.xloop.pd_h_p)={vdd}
.nodeset v(xdut.xloop.pd_h)={vdd} v(xdut.xloop.xbias.release)=1 v(xdut.xloop.xbias.kick)=0
.nodeset v(xdut.xloop.xota.g2p)=0 v(xdut.xloop.xota.g2n)=0

.control
save v(outp) v(outn) v(pd) v(inp) v(inn) v(srcp) v(srcn) i(vsup) i(vinp) i(vinn)
* every net of jda_bias and jda_levelshift, for the gate voltages
save v(vdd) v(vss) v(pd) v(rin2_on) v(rin1_off) v(rf8_on) v(rf4_off)
save v(xdut.xloop.vbf) v(xdut.xloop.vbp) v(xdut.xloop.vbpc) v(xdut.xloop.vbn)
save v(xdut.xloop.vbnc) v(xdut.xloop.pd_h_n) v(xdut.xloop.pd_h_p) v(xdut.xloop.run_p)
save v(xdut.xloop.sw_rin2) v(xdut.xloop.sw_rin1) v(xdut.xloop.sw_rf8) v(xdut.xloop.sw_rf4)
save v(xdut.xloop.xbias.core_gate) v(xdut.xloop.xbias.core_source)
save v(xdut.xloop.xbias.fold_replica) v(xdut.xloop.xbias.kick) v(xdut.xloop.xbias.kick_supply)
save v(xdut.xloop.xbias.kick_top) v(xdut.xloop.xbias.load_replica)
save v(xdut.xloop.xbias.rearm_top) v(xdut.xloop.xbias.rearm_mid) v(xdut.xloop.xbias.release)
save v(xdut.xloop.xbias.release_bottom) v(xdut.xloop.xbias.shift)
save v(xdut.xloop.pd_h) v(xdut.xloop.xshift.pd_default)
save v(xdut.xloop.xshift.pd_sink_top) v(xdut.xloop.xshift.run_n)
save v(xdut.xloop.xshift.rin2_inverse) v(xdut.xloop.xshift.rin2_inverse_n)
save v(xdut.xloop.xshift.rin2_inverse_p) v(xdut.xloop.xshift.rf8_inverse)
save v(xdut.xloop.xshift.rf8_inverse_n) v(xdut.xloop.xshift.rf8_inverse_p)
save v(xdut.xloop.xshift.rin1_inverse) v(xdut.xloop.xshift.rin1_inverse_n)
save v(xdut.xloop.xshift.rin1_inverse_p) v(xdut.xloop.xshift.rin1_level)
save v(xdut.xloop.xshift.rin1_level_p) v(xdut.xloop.xshift.rf4_inverse)
save v(xdut.xloop.xshift.rf4_inverse_n) v(xdut.xloop.xshift.rf4_inverse_p)
save v(xdut.xloop.xshift.rf4_level) v(xdut.xloop.xshift.rf4_level_p)
tran 1n $&tstop 0 20n

if time[length(time) - 1] lt tstop - 1n
  echo "Error: the transient stopped before the end of the run"
else
  let vod = outp - outn
  let idd = -i(vsup)
  let iinp = -i(vinp)
  let iinn = -i(vinn)
  let vid = srcp - srcn
  let vid_pins = inp - inn
  let gain = time * 0 + gain_nominal
  set wr_singlescale
  set wr_vecnames
  wrdata wake.dat vod outp outn pd idd iinp iinn vid vid_pins gain
  wrdata wake_gates.dat vdd vss pd rin2_on rin1_off rf8_on rf4_off xdut.xloop.vbf xdut.xloop.vbp xdut.xloop.vbpc xdut.xloop.vbn xdut.xloop.vbnc xdut.xloop.pd_h_n xdut.xloop.pd_h_p xdut.xloop.run_p xdut.xloop.sw_rin2 xdut.xloop.sw_rin1 xdut.xloop.sw_rf8 xdut.xloop.sw_rf4 xdut.xloop.xbias.core_gate xdut.xloop.xbias.core_source xdut.xloop.xbias.fold_replica xdut.xloop.xbias.kick xdut.xloop.xbias.kick_supply xdut.xloop.xbias.kick_top xdut.xloop.xbias.load_replica xdut.xloop.xbias.rearm_top xdut.xloop.xbias.rearm_mid xdut.xloop.xbias.release xdut.xloop.xbias.release_bottom xdut.xloop.xbias.shift xdut.xloop.pd_h xdut.xloop.xshift.pd_default xdut.xloop.xshift.pd_sink_top xdut.xloop.xshift.run_n xdut.xloop.xshift.rin2_inverse xdut.xloop.xshift.rin2_inverse_n xdut.xloop.xshift.rin2_inverse_p xdut.xloop.xshift.rf8_inverse xdut.xloop.xshift.rf8_inverse_n xdut.xloop.xshift.rf8_inverse_p xdut.xloop.xshift.rin1_inverse xdut.xloop.xshift.rin1_inverse_n xdut.xloop.xshift.rin1_inverse_p xdut.xloop.xshift.rin1_level xdut.xloop.xshift.rin1_level_p xdut.xloop.xshift.rf4_inverse xdut.xloop.xshift.rf4_inverse_n xdut.xloop.xshift.rf4_inverse_p xdut.xloop.xshift.rf4_level xdut.xloop.xshift.rf4_level_p
end
.endc
.end
