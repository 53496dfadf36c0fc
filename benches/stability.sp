jackdiffamp stability, two-injection loop gain at the output-stage drains

.include cells/jackdiffamp.spice

.param gain_setting=4

* BOARD
* Supplies reach the die through bond wires, so the loop is measured against the
* die's own vss node (vssa) and the current injections return there.
.subckt board vddb icm ocm outp outn drvp drvn rin2_on rin1_off rf8_on rf4_off pd vssa
Lvdd vddb vdd_bond 1n
Rvdd vdd_bond vdda 0.1
Lvss 0 vss_bond 1n
Rvss vss_bond vssa 0.1
Rinp icm inp 50
Rinn icm inn 50
Rvocm ocm vocm 50
* The ADC's sampling capacitors return to the die's ground.
Cloadp outp vssa 5p
Cloadn outn vssa 5p
xdut inp inn outp outn drvp drvn vocm rin2_on rin1_off rf8_on rf4_off pd vdda vssa jackdiffamp_loop
.ends

* BENCH SUPPLIES
Vsupply vddb 0 {vdd}
Vicm icm 0 {vicm}
Vocm ocm 0 {vocm}

* PROBED AMPLIFIER
xmain vddb icm ocm outp outn drvp drvn rin2_on rin1_off rf8_on rf4_off pd vssa board
vlogic vddl 0 {vddl}
.include benches/gain_controls.inc

* INJECTION LEVELS
Vinj_vd inj_vd 0 dc 0 ac 0
Vinj_vc inj_vc 0 dc 0 ac 0
Vinj_id inj_id 0 dc 0 ac 0
Vinj_ic inj_ic 0 dc 0 ac 0

* SERIES VOLTAGE PROBES
* v(drvp) - v(outp) = vc + vd/2, v(drvn) - v(outn) = vc - vd/2
Evcp drvp probep1 inj_vc 0 1
Evdp probep1 probep2 inj_vd 0 0.5
Vprobep probep2 outp 0
Evcn drvn proben1 inj_vc 0 1
Evdn proben1 proben2 inj_vd 0 -0.5
Vproben proben2 outn 0

* CURRENT INJECTIONS
* into outp ic/2 + id, into outn ic/2 - id
Gicp vssa outp inj_ic 0 0.5
Gidp vssa outp inj_id 0 1
Gicn vssa outn inj_ic 0 0.5
Gidn outn vssa inj_id 0 1

* INDUCTOR AND CAPACITOR BREAK
* A second board holds the same operating point with the loop opened for AC
* only. It is excited in every run, which leaves the probed board untouched
* because the bench supplies are ideal.
xlc vddb icm ocm lc_outp lc_outn lc_drvp lc_drvn rin2_on rin1_off rf8_on rf4_off pd lc_vssa board
Llcp lc_drvp lc_outp 1G
Llcn lc_drvn lc_outn 1G
Vlc lc_inj lc_vssa dc 0 ac 1
Clcp lc_inj lc_outp 1
Clcn lc_inj lc_outn 1

* STARTING POINT
* The bias has a zero-current state and the CM loop a high DC gain, so the DC solution is
* started near the working point of both boards. The extracted core needs its bias and
* first-stage outputs set as well, and the switch gates at the gain in force.
* Where Newton fails, ngspice's transient fallback leaves the second board's outputs near
* vss, since no current builds in its 1 GH inductors, and its loop gain then reads positive
* feedback. The start-up latch and the power-down lines are therefore set to their running
* levels too, and every node has a 1 Tohm shunt to ground, without which Newton failed at
* some corners and gains with every cell extracted.
.option rshunt=1e12
.nodeset v(xmain.xdut.vbp)={vdd-1.1} v(xlc.xdut.vbp)={vdd-1.1}
.nodeset v(xmain.xdut.xbias.release)={vdd} v(xlc.xdut.xbias.release)={vdd}
.nodeset v(xmain.xdut.xbias.kick)=0 v(xlc.xdut.xbias.kick)=0
.nodeset v(xmain.xdut.run_p)={vdd} v(xlc.xdut.run_p)={vdd}
.nodeset v(xmain.xdut.pd_h)=0 v(xlc.xdut.pd_h)=0 v(xmain.xdut.pd_h_n)=0 v(xlc.xdut.pd_h_n)=0
.nodeset v(xmain.xdut.vbn)=0.9 v(xlc.xdut.vbn)=0.9
.nodeset v(xmain.xdut.vcmc)=0.9 v(xlc.xdut.vcmc)=0.9
.nodeset v(xmain.xdut.vcms)=0.9 v(xlc.xdut.vcms)=0.9
.nodeset v(xmain.xdut.vbpc)={vdd-1.6} v(xlc.xdut.vbpc)={vdd-1.6}
.nodeset v(xmain.xdut.vbnc)=1.26 v(xlc.xdut.vbnc)=1.26
.nodeset v(xmain.xdut.vbf)=0.91 v(xlc.xdut.vbf)=0.91
.nodeset v(xmain.xdut.xota.g2p)=0.95 v(xmain.xdut.xota.g2n)=0.95
.nodeset v(xlc.xdut.xota.g2p)=0.95 v(xlc.xdut.xota.g2n)=0.95
.nodeset v(drvp)={vocm} v(drvn)={vocm} v(lc_drvp)={vocm} v(lc_drvn)={vocm}
.nodeset v(outp)={vocm} v(outn)={vocm} v(lc_outp)={vocm} v(lc_outn)={vocm}
.nodeset v(xmain.xdut.sw_rin2)={gain_setting == 2 ? vdd : 0} v(xmain.xdut.sw_rin1)={gain_setting == 2 ? 0 : vdd}
.nodeset v(xmain.xdut.sw_rf8)={gain_setting == 8 ? vdd : 0} v(xmain.xdut.sw_rf4)={gain_setting == 8 ? 0 : vdd}
.nodeset v(xmain.xdut.xshift.rin2_inverse)={gain_setting == 2 ? 0 : vdd} v(xmain.xdut.xshift.rin1_inverse)={gain_setting == 2 ? 0 : vdd}
.nodeset v(xmain.xdut.xshift.rf8_inverse)={gain_setting == 8 ? 0 : vdd} v(xmain.xdut.xshift.rf4_inverse)={gain_setting == 8 ? 0 : vdd}
.nodeset v(xlc.xdut.sw_rin2)={gain_setting == 2 ? vdd : 0} v(xlc.xdut.sw_rin1)={gain_setting == 2 ? 0 : vdd}
.nodeset v(xlc.xdut.sw_rf8)={gain_setting == 8 ? vdd : 0} v(xlc.xdut.sw_rf4)={gain_setting == 8 ? 0 : vdd}
.nodeset v(xlc.xdut.xshift.rin2_inverse)={gain_setting == 2 ? 0 : vdd} v(xlc.xdut.xshift.rin1_inverse)={gain_setting == 2 ? 0 : vdd}
.nodeset v(xlc.xdut.xshift.rf8_inverse)={gain_setting == 8 ? 0 : vdd} v(xlc.xdut.xshift.rf4_inverse)={gain_setting == 8 ? 0 : vdd}

* RUNS
* Each run writes one file with wrdata: a header line, then frequency and the
* real and imaginary parts of vout and iprobe. vout is taken on the output
* side against vssa and iprobe flows from the drains to the outputs.
.control
set wr_vecnames
set wr_singlescale
set numdgt=15

alter vinj_vd acmag=1
ac dec 40 1 10g
let vout = v(outp) - v(outn)
let iprobe = (i(vprobep) - i(vproben)) / 2
wrdata stb_dm_v.dat vout iprobe
let vdrive = (v(lc_drvp) + v(lc_drvn)) / 2 - v(lc_vssa)
let vout = (v(lc_outp) + v(lc_outn)) / 2 - v(lc_vssa)
wrdata stb_cm_lc.dat vdrive vout

alter vinj_vd acmag=0
alter vinj_id acmag=1
ac dec 40 1 10g
let vout = v(outp) - v(outn)
let iprobe = (i(vprobep) - i(vproben)) / 2
wrdata stb_dm_i.dat vout iprobe

alter vinj_id acmag=0
alter vinj_vc acmag=1
ac dec 40 1 10g
let vout = (v(outp) + v(outn)) / 2 - v(vssa)
let iprobe = i(vprobep) + i(vproben)
wrdata stb_cm_v.dat vout iprobe

alter vinj_vc acmag=0
alter vinj_ic acmag=1
ac dec 40 1 10g
let vout = (v(outp) + v(outn)) / 2 - v(vssa)
let iprobe = i(vprobep) + i(vproben)
wrdata stb_cm_i.dat vout iprobe
.endc

.end
