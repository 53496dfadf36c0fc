* GAIN CONTROLS
* Static levels for the gain in gain_setting, each 0 V or the deck's logic supply node vddl,
* through 1 k as the logic's cells drive them. All four fall to 0 V while pd is asked for, as
* the logic holds them in power-down, and return together when it falls.
.param rin2_high={gain_setting == 2 ? 1 : 0} rin1_high={gain_setting == 2 ? 1 : 0}
.param rf8_high={gain_setting == 8 ? 1 : 0} rf4_high={gain_setting == 8 ? 1 : 0}
brin2 rin2_drive 0 v={rin2_high}*v(vddl)*(1-v(pd_request))
brin1 rin1_drive 0 v={rin1_high}*v(vddl)*(1-v(pd_request))
brf8 rf8_drive 0 v={rf8_high}*v(vddl)*(1-v(pd_request))
brf4 rf4_drive 0 v={rf4_high}*v(vddl)*(1-v(pd_request))
rrin2 rin2_drive rin2_on 1k
rrin1 rin1_drive rin1_off 1k
rrf8 rf8_drive rf8_on 1k
rrf4 rf4_drive rf4_off 1k

* POWER-DOWN
* pd through 1 k, at vddl while the node pd_request is at 1 V. pd_request idles at 0 V, so the
* amplifier runs, unless a deck drives it with a source of its own.
rpd_request pd_request 0 1meg noisy=0
bpd pd_drive 0 v=v(pd_request)*v(vddl)
rpd pd_drive pd 1k
