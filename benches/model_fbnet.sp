* jda_fbnet branches and switches at each gain, and the OTA's Miller capacitor

* WORKING POINTS
* One copy of the network for each gain, with each pin at vicm, each output at vocm and each
* summing node at that gain's level. The gain's switches have their gates at vdd and the
* idle ones at 0 V, as the level shifters drive them.
.param vsum2={(2 * vicm + vocm) / 3} vsum4={(4 * vicm + vocm) / 5} vsum8={(8 * vicm + vocm) / 9}
von on 0 {vdd}

* GAIN 2
vinp2 inp2 0 dc {vicm} ac 1
vinn2 inn2 0 {vicm}
vsump2 ip2 0 {vsum2}
vsumn2 in2 0 {vsum2}
voutp2 outp2 0 {vocm}
voutn2 outn2 0 dc {vocm} ac 1
xfb2 inp2 inn2 ip2 in2 outp2 outn2 0 on on 0 0 jda_fbnet

* GAIN 4
vinp4 inp4 0 dc {vicm} ac 1
vinn4 inn4 0 {vicm}
vsump4 ip4 0 {vsum4}
vsumn4 in4 0 {vsum4}
voutp4 outp4 0 {vocm}
voutn4 outn4 0 dc {vocm} ac 1
xfb4 inp4 inn4 ip4 in4 outp4 outn4 on 0 on 0 0 jda_fbnet

* GAIN 8
vinp8 inp8 0 dc {vicm} ac 1
vinn8 inn8 0 {vicm}
vsump8 ip8 0 {vsum8}
vsumn8 in8 0 {vsum8}
voutp8 outp8 0 {vocm}
voutn8 outn8 0 dc {vocm} ac 1
xfb8 inp8 inn8 ip8 in8 outp8 outn8 on 0 0 on 0 jda_fbnet

* MILLER CAPACITOR
* Same size as in jda_out, its bottom plate at the second stage's gate level
vcc ccbottom 0 dc 0.96 ac 1
xcc ccbottom 0 cap_cmim w={cc_w} l={cc_l}

.control
ac lin 1 1k 1k

* Each pin drives its input branch alone and each output its feedback branch alone, into a
* held summing node. The node between a string and its switch splits the branch.
let rin2_ohm_g2 = mag((v(inp2) - v(xfb2.ri2p)) / i(vinp2))
let rin2_ron_ohm_g2 = mag(v(xfb2.ri2p) / i(vinp2))
let rf4_ohm_g2 = mag((v(outn2) - v(xfb2.rf4p)) / i(voutn2))
let rf4_ron_ohm_g2 = mag(v(xfb2.rf4p) / i(voutn2))

let rin1_ohm_g4 = mag((v(inp4) - v(xfb4.ri1p)) / i(vinp4))
let rin1_ron_ohm_g4 = mag(v(xfb4.ri1p) / i(vinp4))
let rf4_ohm_g4 = mag((v(outn4) - v(xfb4.rf4p)) / i(voutn4))
let rf4_ron_ohm_g4 = mag(v(xfb4.rf4p) / i(voutn4))

let rin1_ohm_g8 = mag((v(inp8) - v(xfb8.ri1p)) / i(vinp8))
let rin1_ron_ohm_g8 = mag(v(xfb8.ri1p) / i(vinp8))
let rf8_ohm_g8 = mag((v(outn8) - v(xfb8.rf8p)) / i(voutn8))
let rf8_ron_ohm_g8 = mag(v(xfb8.rf8p) / i(voutn8))

let cc_f = mag(i(vcc)) / (2 * pi * 1k)

print rin2_ohm_g2 rin2_ron_ohm_g2 rf4_ohm_g2 rf4_ron_ohm_g2
print rin1_ohm_g4 rin1_ron_ohm_g4 rf4_ohm_g4 rf4_ron_ohm_g4
print rin1_ohm_g8 rin1_ron_ohm_g8 rf8_ohm_g8 rf8_ron_ohm_g8
print cc_f
.endc
.end
