* jda_fbnet resistors and the OTA's Miller capacitor at the working point

* WORKING POINT
* Each pin at vicm, each output at vocm and each summing node between them, as in the loop
.param vsum={(4 * vicm + vocm) / 5}
vinp inp 0 dc {vicm} ac 1
vinn inn 0 {vicm}
vsump ip 0 {vsum}
vsumn in 0 {vsum}
voutp outp 0 {vocm}
voutn outn 0 dc {vocm} ac 1
xfb inp inn ip in outp outn 0 jda_fbnet

* MILLER CAPACITOR
* Same size as in jda_out, its bottom plate at the second stage's gate level
vcc ccbottom 0 dc 0.96 ac 1
xcc ccbottom 0 cap_cmim w={cc_w} l={cc_l}

.control
ac lin 1 1k 1k
* inp drives Rin alone and outn drives Rf alone, into the held summing node
let rin_ohm = 1 / mag(i(vinp))
let rf_ohm = 1 / mag(i(voutn))
let cc_f = mag(i(vcc)) / (2 * pi * 1k)
print rin_ohm rf_ohm cc_f
.endc
.end
