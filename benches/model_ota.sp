* jda_ota with its bias and CM amplifier, open loop

* SUPPLIES
vsup vsup 0 {vdd}
lvdd vsup vdd_l 1n
rvdd vdd_l vdd 0.1
lvss 0 vss_l 1n
rvss vss_l vss 0.1

* INPUTS
* The core runs open loop, with its inputs at the closed loop's common mode and its outputs
* held at vocm by the CM amplifier. Nothing in the deck is asymmetric, so the differential
* output stays at zero without a DC feedback path, and the working point needs no inductor
* that a transient operating point could not settle.
.param vsum={(4 * vicm + vocm) / 5}
vdrive ip 0 dc {vsum} ac 1
vhold in 0 {vsum}
vcm srcm 0 {vocm}
rsm srcm vocm 50 noisy=0

* LOAD
* The feedback resistor as in the closed loop, noiseless, and the ADC's 5 pF
vload load 0 {vocm}
rloadp outp load {rf_ohm} noisy=0
rloadn outn load {rf_ohm} noisy=0
clp outp vss 5p
cln outn vss 5p

* Running: the power-down holds off and the start-up enabled
xbias vbf vbp vbpc vbn vbnc vss vss vss vdd vdd vss jda_bias
xota ip in outp outn vcmc vcms vbf vbp vbpc vbnc vss vdd vss jda_ota
* the bias lines' run to the OTA, estimated as in the top level
cwire_vbf vbf vss 50f
cwire_vbpc vbpc vss 50f
cwire_vbnc vbnc vss 50f
xcmfb outp outn vocm vcmc vcms vbp vdd vss jda_cmfb

* WORKING POINT
.nodeset v(vbp)={vdd-1.07} v(vbpc)={vdd-1.55} v(vbn)=0.91
.nodeset v(vbf)=0.91 v(vbnc)=1.26
.nodeset v(vcmc)=0.91 v(vcms)=0.72
.nodeset v(xota.g2p)=0.96 v(xota.g2n)=0.96

.control
* OUTPUT NOISE
noise v(outp,outn) vdrive dec 50 1k 10Meg
setplot previous
set noiseplot = $curplot

* OPEN-LOOP GAIN
save v(outp) v(outn) v(ip) v(in)
ac dec 50 1k 10Meg
set acplot = $curplot
ac lin 1 1 1
let a0 = mag(v(outp) - v(outn)) / mag(v(ip) - v(in))
print a0

* OTA DENSITY
setplot $acplot
let gain = mag(v(outp) - v(outn)) / mag(v(ip) - v(in))
setplot $noiseplot
let en_ota = onoise_spectrum / {$acplot}.gain
let gain = {$acplot}.gain
set wr_singlescale
set wr_vecnames
wrdata ota_block.dat gain en_ota
.endc
.end
