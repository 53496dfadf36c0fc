.subckt jda_bias vbf vbp vbpc vbn vbnc pd_h pd_h_n pd_h_p run_p vdd vss

* CORE
* Beta multiplier run near the input pair's density and at its length, so the pair's gm
* follows 1/R_B rather than the process. The core sits at 0.18 uA a square and the pair at
* 0.11; gm1 stays between 1.5 and 1.9 mS over the five corners.
* 10 uA per branch at the pair's density
xcore_diode core_gate core_gate vdd vdd sg13_hv_pmos w=55u l=1u ng=5
* K = 4, well tied to its source as the pair's is
xcore_wide vbn core_gate core_source core_source sg13_hv_pmos w=220u l=1u ng=20
* R_B, sets 10 uA at tt
xcore_rb vdd core_source vss rppd w=2u l=68u
* vbn reference unit
xcore_sink vbn vbn vss vss sg13_hv_nmos w=8u l=4u
xcore_mirror core_gate vbn vss vss sg13_hv_nmos w=8u l=4u

* VBP
xvbp_sink vbp vbn vss vss sg13_hv_nmos w=8u l=4u
* vbp reference unit
xvbp_diode vbp vbp vdd vdd sg13_hv_pmos w=8u l=2u

* VBF
* Four current units into a diode at the folding sources' length and density. Its mismatch
* reaches both folding nodes alike, so the CM loop must absorb it, and four units halve it.
xvbf_source1 vbf vbp vdd vdd sg13_hv_pmos w=8u l=2u
xvbf_source2 vbf vbp vdd vdd sg13_hv_pmos w=8u l=2u
xvbf_source3 vbf vbp vdd vdd sg13_hv_pmos w=8u l=2u
xvbf_source4 vbf vbp vdd vdd sg13_hv_pmos w=8u l=2u
xvbf_diode vbf vbf vss vss sg13_hv_nmos w=64u l=8u ng=4

* VBNC
* A cascode replica sits on fold_replica, which a weak-inversion follower holds at a PMOS
* gate voltage less an NMOS one. The threshold difference gives the fixed part of the
* folding source's 0.1 to 0.15 V margin and the overdrives give the part that tracks vdss.
* 5 uA
xvbnc_source vbnc vbp vdd vdd sg13_hv_pmos w=4u l=2u
* cascode density at 5 uA
xvbnc_cascode vbnc vbnc fold_replica vss sg13_hv_nmos w=2.7u l=0.6u
* wide for weak inversion
xvbnc_follower vdd shift fold_replica vss sg13_hv_nmos w=24u l=0.8u ng=2
* 8.75 uA, more than the cascode takes
xvbnc_sink fold_replica vbn vss vss sg13_hv_nmos w=7u l=4u
* about 1 uA
xshift_source shift vbp vdd vdd sg13_hv_pmos w=0.7u l=2u
* long, sets the margin
xshift_diode vss vss shift shift sg13_hv_pmos w=4u l=12u

* VBPC
* 2.5 uA
xvbpc_sink vbpc vbn vss vss sg13_hv_nmos w=2u l=4u
* cascode replica, well at vdd like the cascodes
xvbpc_cascode vbpc vbpc load_replica vdd sg13_hv_pmos w=0.9u l=0.5u
* 5 uA, load leg density
xvbpc_source load_replica vbp vdd vdd sg13_hv_pmos w=4u l=2u
* takes the rest, wide for weak inversion
xvbpc_follower vss vbp load_replica load_replica sg13_hv_pmos w=64u l=0.5u ng=4

* START-UP
* The kick device pulls core_gate down until vbn rises. The latch then turns it off and
* keeps it off with no current, because both latch nodes are held by devices that the
* running core drives. The cascodes keep the full supply off the latch gate oxides.
xkick_release kick vbn vss vss sg13_hv_nmos w=8u l=4u
* by hand about 2 uA at full drive, far weaker than the release device, and 0.1 uA
* with release at the re-armed 1.3 V at -40 C
xkick_pullup kick_top release kick_supply vdd sg13_hv_pmos w=0.3u l=20u
* opens the kick's pull-up in power-down, where release is pulled low
xkick_enable kick_supply pd_h_p vdd vdd sg13_hv_pmos w=1u l=0.5u
xkick_cascode kick vss kick_top vdd sg13_hv_pmos w=0.5u l=0.5u
xrelease_pullup release core_gate vdd vdd sg13_hv_pmos w=11u l=1u
xrelease_cascode release vdd release_bottom vss sg13_hv_nmos w=0.5u l=0.6u
* weak, as the kick pull-up
xrelease_pulldown release_bottom kick vss vss sg13_hv_nmos w=0.3u l=40u
* long to keep the kick gentle
xkick core_gate kick vss vss sg13_hv_nmos w=1u l=4u
* holds release low while a fast ramp couples it upwards, and keeps pd_h's fall on a wake-up
* from pulling it below the re-armed level, where the release cascode would see 3.3 V
xrelease_hold release vss cap_cmim w=14u l=14u

* POWER-DOWN
* Every line at its off rail, so no current source of the OTA or the CM amplifier conducts,
* and the core stops with vbn. release is pulled down to two diodes above vss, so the latch is
* armed again and kicks when pd falls, as at power-on. Pulled to 0 V it would put the whole
* supply across the gates of the release cascode and the kick pull-up as pd falls.
xcore_hold core_gate run_p vdd vdd sg13_hv_pmos w=1u l=0.5u
xvbp_hold vbp run_p vdd vdd sg13_hv_pmos w=2u l=0.5u
xvbpc_hold vbpc run_p vdd vdd sg13_hv_pmos w=1u l=0.5u
xvbn_hold vbn pd_h_n vss vss sg13_hv_nmos w=2u l=0.6u
xvbf_hold vbf pd_h_n vss vss sg13_hv_nmos w=1u l=0.6u
xvbnc_hold vbnc pd_h_n vss vss sg13_hv_nmos w=1u l=0.6u
xkick_hold kick pd_h_n vss vss sg13_hv_nmos w=1u l=0.6u
* gate at the full-swing pd_h, since pd_h_n's vdd - Vtn leaves no drive at -40 C
xrearm release pd_h rearm_top vss sg13_hv_nmos w=1u l=0.6u
* two diodes that carry no current once release has fallen: 0.7 V hot, 1.3 V cold
xrearm_diode1 rearm_top rearm_top rearm_mid vss sg13_hv_nmos w=1u l=0.6u
xrearm_diode2 rearm_mid rearm_mid vss vss sg13_hv_nmos w=1u l=0.6u

* DECOUPLING
* Each cap ties the consumer gates to their sources. This keeps the units off during the
* ramp and cuts their supply coupling by about a third from 1 to 10 MHz.
xvbp_decouple vbp vdd cap_cmim w=50u l=50u
xvbn_decouple vbn vss cap_cmim w=50u l=50u

.ends
