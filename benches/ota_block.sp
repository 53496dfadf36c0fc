* jda_ota core in the closed loop, differential gain at 100 kHz
.include cells/jda_bias.spice
.include cells/jda_cmfb.spice
.include cells/jda_fbnet.spice
.include cells/jda_levelshift.spice
.include cells/jackdiffamp.spice

.param gain_setting=4

* SUPPLIES
vsup vsup 0 {vdd}
lvdd vsup vdd_l 1n
rvdd vdd_l vdd 0.1
lvss 0 vss_l 1n
rvss vss_l vss 0.1

* INPUTS AND LOAD
vinp srcp 0 dc {vicm} ac 0.5
vinn srcn 0 dc {vicm} ac 0.5 180
vcm srcm 0 {vocm}
rsp srcp inp 50 noisy=0
rsn srcn inn 50 noisy=0
rsm srcm vocm 50 noisy=0
clp outp vss 5p
cln outn vss 5p

xdut inp inn outp outn vocm rin2_on rin1_off rf8_on rf4_off pd vdd vss jackdiffamp
vlogic vddl 0 {vddl}
.include benches/gain_controls.inc

.include benches/operating_point.inc

.control
save v(inp) v(inn) v(outp) v(outn)
ac lin 1 100k 100k

* Gain is referred to the pins, and is negative if the output is out of phase.
let ratio = (v(outp) - v(outn)) / (v(inp) - v(inn))
let in_phase = real(ratio) / abs(real(ratio))
let gain = in_phase * mag(ratio)
print gain
.endc
.end
