.subckt jda_levelshift rin2_on rin1_off rf8_on rf4_off pd sw_rin2 sw_rin1 sw_rf8 sw_rf4
+ pd_h pd_h_n pd_h_p run_p vbp vdd vss

* Each shifter pulls its inverse node up with a weak PMOS on vbp and down with an NMOS on the
* control, so it draws current only while the control is high. Two followers copy that node
* into an N domain (0 to vdd - Vtn) and a P domain (about 1 V to vdd), and only these copies
* drive the output devices, which keeps every VGS near 2.9 V or less at vdd of 3.6 V.
* The inverting shifters have twice the first-stage pull-up of the non-inverting ones. When
* all controls fall at once (a reset), the newly selected branch is then on some 5 ns before
* the other one is off. An off device whose drain sits at the far rail sees up to 3.6 V
* from gate to drain, within the drain's 5.3 V breakdown. The process specification rates
* VGS only (3.3 V for the lengths used here).

* RIN2, NON-INVERTING
* a sixteenth of the vbp unit at its length, 0.6 uA at tt
xrin2_pullup rin2_inverse vbp vdd vdd sg13_hv_pmos w=0.5u l=2u
* short where VGS is vddl at most
xrin2_sink rin2_inverse rin2_on vss vss sg13_hv_nmos w=1u l=0.45u
xrin2_follower_n vdd rin2_inverse rin2_inverse_n vss sg13_hv_nmos w=1u l=0.6u
xrin2_sink_n rin2_inverse_n rin2_on vss vss sg13_hv_nmos w=1u l=0.45u
* well at vdd, whose body effect keeps rin2_inverse_p near 1 V
xrin2_follower_p vss rin2_inverse rin2_inverse_p vdd sg13_hv_pmos w=2u l=0.5u
* 1.2 uA, holds the output PMOS on while the NMOS rises, so the branch turns off late
xrin2_pullup_p rin2_inverse_p vbp vdd vdd sg13_hv_pmos w=1u l=2u
* eight 12 um switch fingers
xrin2_out_p sw_rin2 rin2_inverse_p vdd vdd sg13_hv_pmos w=6u l=0.5u
xrin2_out_n sw_rin2 rin2_inverse_n vss vss sg13_hv_nmos w=3u l=0.6u

* RF8, NON-INVERTING
xrf8_pullup rf8_inverse vbp vdd vdd sg13_hv_pmos w=0.5u l=2u
xrf8_sink rf8_inverse rf8_on vss vss sg13_hv_nmos w=1u l=0.45u
xrf8_follower_n vdd rf8_inverse rf8_inverse_n vss sg13_hv_nmos w=1u l=0.6u
xrf8_sink_n rf8_inverse_n rf8_on vss vss sg13_hv_nmos w=1u l=0.45u
xrf8_follower_p vss rf8_inverse rf8_inverse_p vdd sg13_hv_pmos w=2u l=0.5u
xrf8_pullup_p rf8_inverse_p vbp vdd vdd sg13_hv_pmos w=1u l=2u
* two switch fingers
xrf8_out_p sw_rf8 rf8_inverse_p vdd vdd sg13_hv_pmos w=2u l=0.5u
xrf8_out_n sw_rf8 rf8_inverse_n vss vss sg13_hv_nmos w=1u l=0.6u

* RIN1, INVERTING
* An inverter makes rin1_level (the control at vdd level) from the two copies, and a third
* follower gives its P-domain copy for the output PMOS. The output NMOS takes the control.
* an eighth of the vbp unit, 1.2 uA at tt, so the branch turns on early
xrin1_pullup rin1_inverse vbp vdd vdd sg13_hv_pmos w=1u l=2u
xrin1_sink rin1_inverse rin1_off vss vss sg13_hv_nmos w=1u l=0.45u
xrin1_follower_n vdd rin1_inverse rin1_inverse_n vss sg13_hv_nmos w=1u l=0.6u
xrin1_sink_n rin1_inverse_n rin1_off vss vss sg13_hv_nmos w=1u l=0.45u
xrin1_follower_p vss rin1_inverse rin1_inverse_p vdd sg13_hv_pmos w=1u l=0.5u
* 0.6 uA, loaded only by two small gates
xrin1_pullup_p rin1_inverse_p vbp vdd vdd sg13_hv_pmos w=0.5u l=2u
* weak PMOS, so rin1_level falls as soon as rin1_inverse_n passes Vtn
xrin1_level_p rin1_level rin1_inverse_p vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xrin1_level_n rin1_level rin1_inverse_n vss vss sg13_hv_nmos w=1u l=0.6u
* four times as wide as the pull-up beside it, which stays on while rin1_inverse_p rises
xrin1_follower_level vss rin1_level rin1_level_p vdd sg13_hv_pmos w=2u l=0.5u
xrin1_pullup_level rin1_level_p rin1_inverse_p vdd vdd sg13_hv_pmos w=0.5u l=0.5u
* sixteen switch fingers
xrin1_out_p sw_rin1 rin1_level_p vdd vdd sg13_hv_pmos w=12u l=0.5u ng=2
* wide, since the control gives it only vddl of drive
xrin1_out_n sw_rin1 rin1_off vss vss sg13_hv_nmos w=20u l=0.45u ng=2

* RF4, INVERTING
xrf4_pullup rf4_inverse vbp vdd vdd sg13_hv_pmos w=1u l=2u
xrf4_sink rf4_inverse rf4_off vss vss sg13_hv_nmos w=1u l=0.45u
xrf4_follower_n vdd rf4_inverse rf4_inverse_n vss sg13_hv_nmos w=1u l=0.6u
xrf4_sink_n rf4_inverse_n rf4_off vss vss sg13_hv_nmos w=1u l=0.45u
xrf4_follower_p vss rf4_inverse rf4_inverse_p vdd sg13_hv_pmos w=1u l=0.5u
xrf4_pullup_p rf4_inverse_p vbp vdd vdd sg13_hv_pmos w=0.5u l=2u
xrf4_level_p rf4_level rf4_inverse_p vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xrf4_level_n rf4_level rf4_inverse_n vss vss sg13_hv_nmos w=1u l=0.6u
xrf4_follower_level vss rf4_level rf4_level_p vdd sg13_hv_pmos w=2u l=0.5u
xrf4_pullup_level rf4_level_p rf4_inverse_p vdd vdd sg13_hv_pmos w=0.5u l=0.5u
* four switch fingers
xrf4_out_p sw_rf4 rf4_level_p vdd vdd sg13_hv_pmos w=4u l=0.5u
xrf4_out_n sw_rf4 rf4_off vss vss sg13_hv_nmos w=6u l=0.45u

* POWER-DOWN SHIFTER
* No bias of its own, since vbp sits at vdd in power-down. run_p is the P-domain copy (vdd
* running, about 1 V down) for the PMOS holds, pd_h_n the N-domain one (about vdd - Vtn down)
* for the NMOS holds, and pd_h_p the P-domain inverse for the start-up's enable. pd at 0 V or
* vddl absent leaves run_p at vdd through the default pull-up and the latch, so the amplifier
* is on. The default pull-up is the only current in power-down. pd_h swings the whole supply
* and drives only the start-up's re-arm device, whose source stays above 0.6 V.
* The default and the cascode take their gates from run_n, which is 0 V only once run_p has
* fallen, so neither sees the whole supply across its oxide, and the diode keeps the
* default's source below vdd while it conducts.
xpd_diode pd_default pd_default vdd vdd sg13_hv_pmos w=0.5u l=2u
* the default, 0.15 to 0.4 uA in power-down, whose current alone lifts run_p on a wake-up
xpd_default run_p run_n pd_default vdd sg13_hv_pmos w=0.3u l=30u
* holds run_p a threshold above vss, so a PMOS hold never sees the whole supply
xpd_cascode pd_sink_top run_n run_p vdd sg13_hv_pmos w=1u l=0.5u
xpd_sink pd_sink_top pd vss vss sg13_hv_nmos w=1u l=0.45u
* weak, so the sink wins at vddl of 1.08 V; holds run_p at vdd once running
xpd_latch run_p pd_h_p vdd vdd sg13_hv_pmos w=0.3u l=4u
xpd_follower_n vdd pd_sink_top run_n vss sg13_hv_nmos w=1u l=0.6u
xpd_sink_n run_n pd vss vss sg13_hv_nmos w=1u l=0.45u
* weak, so pd_h falls on a wake-up before the default has lifted run_p near vdd
xpd_inverter_p pd_h run_p vdd vdd sg13_hv_pmos w=0.3u l=2u
xpd_inverter_n pd_h run_n vss vss sg13_hv_nmos w=1u l=0.6u
* about vdd - Vtn in power-down, for the NMOS holds
xpd_follower_h_n vdd pd_h pd_h_n vss sg13_hv_nmos w=2u l=0.6u
xpd_pulldown_h_n pd_h_n run_n vss vss sg13_hv_nmos w=2u l=0.6u
xpd_follower_h_p vss pd_h pd_h_p vdd sg13_hv_pmos w=1u l=0.5u
xpd_pullup_h_p pd_h_p run_p vdd vdd sg13_hv_pmos w=1u l=0.5u

* GAIN 4 IN POWER-DOWN
* vbp at vdd leaves the first stages without pull-ups, so run_p holds them high. The logic
* keeps every control at 0 in power-down, so nothing pulls against them.
xrin2_hold rin2_inverse run_p vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xrf8_hold rf8_inverse run_p vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xrin1_hold rin1_inverse run_p vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xrf4_hold rf4_inverse run_p vdd vdd sg13_hv_pmos w=0.5u l=0.5u
* The P-domain copies have no other hold, since their pull-ups are off and their followers'
* gates sit at vdd. Left floating, they drift by leakage to mid-rail and turn the output
* devices partly on.
xrin2_hold_p rin2_inverse_p run_p vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xrf8_hold_p rf8_inverse_p run_p vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xrin1_hold_p rin1_inverse_p run_p vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xrf4_hold_p rf4_inverse_p run_p vdd vdd sg13_hv_pmos w=0.5u l=0.5u
.ends jda_levelshift
