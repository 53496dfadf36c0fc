.subckt jda_levelshift rin2_on rin1_off rf8_on rf4_off sw_rin2 sw_rin1 sw_rf8 sw_rf4 vbp vdd vss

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

* ESTIMATED WIRE LOADS
* Until the cell is drawn: the slow nodes, whose edges the weak pull-ups set
cwire_rin2 rin2_inverse vss 3f
cwire_rf8 rf8_inverse vss 3f
cwire_rin1 rin1_inverse vss 3f
cwire_rf4 rf4_inverse vss 3f
cwire_rin1_level rin1_level vss 3f
cwire_rf4_level rf4_level vss 3f
.ends jda_levelshift
