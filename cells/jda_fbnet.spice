.subckt jda_fbnet inp inn ip in outp outn sw_rin1 sw_rin2 sw_rf4 sw_rf8 vss

* Every resistor is the same 1 k rppd unit of 10 x 38.19 um, whose length counts the contact
* heads (3.5 ohm each at this width). Its 382 um2 holds the gain's 3 sigma under mismatch
* within 0.3% at gains 2, 4 and 8, because the kit's local sheet-resistance sigma of 1.5% um
* falls as 1/sqrt(W L). Each branch has its own switch at the summing node, which sits still
* at 1.0 to 1.4 V, so Ron does not move with the signal. All switches are 12 um fingers at
* one length, one finger for each eighth of a unit's conductance, so Ron follows the branch's
* resistance and the gain ratio holds up to the switches' mismatch.

* INPUT BRANCH, 1 UNIT
xri1p inp ri1p vss rppd w=10u l=38.19u
xri1n inn ri1n vss rppd w=10u l=38.19u
* 40 ohm at slow_hot, 4% of the unit; the hot corners set it, not the cold ones
xsi1p ri1p sw_rin1 ip vss sg13_hv_nmos w=96u l=0.45u ng=8
xsi1n ri1n sw_rin1 in vss sg13_hv_nmos w=96u l=0.45u ng=8

* INPUT BRANCH, 2 UNITS
xri2p1 inp ri2p1 vss rppd w=10u l=38.19u
xri2p2 ri2p1 ri2p vss rppd w=10u l=38.19u
xri2n1 inn ri2n1 vss rppd w=10u l=38.19u
xri2n2 ri2n1 ri2n vss rppd w=10u l=38.19u
xsi2p ri2p sw_rin2 ip vss sg13_hv_nmos w=48u l=0.45u ng=4
xsi2n ri2n sw_rin2 in vss sg13_hv_nmos w=48u l=0.45u ng=4

* FEEDBACK BRANCH, 4 UNITS
* ip goes to outn and in to outp: negative feedback with a positive gain.
xsf4p ip sw_rf4 rf4p vss sg13_hv_nmos w=24u l=0.45u ng=2
xrf4p1 rf4p rf4p1 vss rppd w=10u l=38.19u
xrf4p2 rf4p1 rf4p2 vss rppd w=10u l=38.19u
xrf4p3 rf4p2 rf4p3 vss rppd w=10u l=38.19u
xrf4p4 rf4p3 outn vss rppd w=10u l=38.19u
xsf4n in sw_rf4 rf4n vss sg13_hv_nmos w=24u l=0.45u ng=2
xrf4n1 rf4n rf4n1 vss rppd w=10u l=38.19u
xrf4n2 rf4n1 rf4n2 vss rppd w=10u l=38.19u
xrf4n3 rf4n2 rf4n3 vss rppd w=10u l=38.19u
xrf4n4 rf4n3 outp vss rppd w=10u l=38.19u

* FEEDBACK BRANCH, 8 UNITS
xsf8p ip sw_rf8 rf8p vss sg13_hv_nmos w=12u l=0.45u ng=1
xrf8p1 rf8p rf8p1 vss rppd w=10u l=38.19u
xrf8p2 rf8p1 rf8p2 vss rppd w=10u l=38.19u
xrf8p3 rf8p2 rf8p3 vss rppd w=10u l=38.19u
xrf8p4 rf8p3 rf8p4 vss rppd w=10u l=38.19u
xrf8p5 rf8p4 rf8p5 vss rppd w=10u l=38.19u
xrf8p6 rf8p5 rf8p6 vss rppd w=10u l=38.19u
xrf8p7 rf8p6 rf8p7 vss rppd w=10u l=38.19u
xrf8p8 rf8p7 outn vss rppd w=10u l=38.19u
xsf8n in sw_rf8 rf8n vss sg13_hv_nmos w=12u l=0.45u ng=1
xrf8n1 rf8n rf8n1 vss rppd w=10u l=38.19u
xrf8n2 rf8n1 rf8n2 vss rppd w=10u l=38.19u
xrf8n3 rf8n2 rf8n3 vss rppd w=10u l=38.19u
xrf8n4 rf8n3 rf8n4 vss rppd w=10u l=38.19u
xrf8n5 rf8n4 rf8n5 vss rppd w=10u l=38.19u
xrf8n6 rf8n5 rf8n6 vss rppd w=10u l=38.19u
xrf8n7 rf8n6 rf8n7 vss rppd w=10u l=38.19u
xrf8n8 rf8n7 outp vss rppd w=10u l=38.19u

* FEEDBACK CAPACITORS
* Across the resistors only, so an idle branch's Cf hangs from the output and leaves the
* summing node alone. Rin Cin / Rf, with Cin the pair's gate capacitance and the switches'
* junctions at the summing node (about 3 pF), asks 0.75 pF of the 4-unit branch at gain 4
* and 1.5 pF at gain 2, where the 2 k input branch doubles the feedback pole's lag.
* 1.1 pF, between the two: the gain-2 DM margin at fast_hot rises from 65 to 69 degrees,
* and gain-4 settling at slow_cold grows by 10 ns
xcf4p rf4p outn cap_cmim w=27.2u l=27.2u
xcf4n rf4n outp cap_cmim w=27.2u l=27.2u
* 0.38 pF, for the 1-unit input branch, the only one used with it
xcf8p rf8p outn cap_cmim w=15.9u l=15.9u
xcf8n rf8n outp cap_cmim w=15.9u l=15.9u
.ends jda_fbnet
