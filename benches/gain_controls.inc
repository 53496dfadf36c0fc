* GAIN CONTROLS
* Static levels for the gain in gain_setting, each 0 V or the deck's logic supply node vddl,
* through 1 k as the logic's cells drive them
.param rin2_high={gain_setting == 2 ? 1 : 0} rin1_high={gain_setting == 2 ? 1 : 0}
.param rf8_high={gain_setting == 8 ? 1 : 0} rf4_high={gain_setting == 8 ? 1 : 0}
erin2 rin2_drive 0 vddl 0 {rin2_high}
erin1 rin1_drive 0 vddl 0 {rin1_high}
erf8 rf8_drive 0 vddl 0 {rf8_high}
erf4 rf4_drive 0 vddl 0 {rf4_high}
rrin2 rin2_drive rin2_on 1k
rrin1 rin1_drive rin1_off 1k
rrf8 rf8_drive rf8_on 1k
rrf4 rf4_drive rf4_off 1k
