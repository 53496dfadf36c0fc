.subckt jda_fc ip in g2p g2n vcmc vcms vbf vbp vbpc vbnc vdd vss

* TAIL
* 22 current-source units of 10 uA
xt1 s vbp vdd vdd sg13_hv_pmos w=88u l=2u ng=4
xt2 s vbp vdd vdd sg13_hv_pmos w=88u l=2u ng=4

* INPUT PAIR
* Four units a side, W/L 1000 a side: 110 uA in moderate inversion gives gm1 of 1.5 mS at
* slow_hot, where W/L 600 gave 1.3 mS and too little noise margin. Bulk on the common source
* spares the tail's headroom at slow_cold.
xpa1 fa ip s s sg13_hv_pmos w=250u l=1u ng=20
xpa2 fa ip s s sg13_hv_pmos w=250u l=1u ng=20
xpa3 fa ip s s sg13_hv_pmos w=250u l=1u ng=20
xpa4 fa ip s s sg13_hv_pmos w=250u l=1u ng=20
xpb1 fb in s s sg13_hv_pmos w=250u l=1u ng=20
xpb2 fb in s s sg13_hv_pmos w=250u l=1u ng=20
xpb3 fb in s s sg13_hv_pmos w=250u l=1u ng=20
xpb4 fb in s s sg13_hv_pmos w=250u l=1u ng=20

* FOLDING SOURCES
* 176 uA a side as four instances on the fixed folding bias. L of 8 um keeps their flicker
* low at 10 kHz and matches the bias diode.
xfa1 fa vbf vss vss sg13_hv_nmos w=70.4u l=8u ng=4
xfa2 fa vbf vss vss sg13_hv_nmos w=70.4u l=8u ng=4
xfa3 fa vbf vss vss sg13_hv_nmos w=70.4u l=8u ng=4
xfa4 fa vbf vss vss sg13_hv_nmos w=70.4u l=8u ng=4
xfb1 fb vbf vss vss sg13_hv_nmos w=70.4u l=8u ng=4
xfb2 fb vbf vss vss sg13_hv_nmos w=70.4u l=8u ng=4
xfb3 fb vbf vss vss sg13_hv_nmos w=70.4u l=8u ng=4
xfb4 fb vbf vss vss sg13_hv_nmos w=70.4u l=8u ng=4

* CM TRIM
* Twice the CM amplifier's slow diode, 4 uA a side at rest. All the folding current on the
* slow path let an overdrive wind it up past the fast path's reach.
xsa fa vcms vss vss sg13_hv_nmos w=32u l=8u ng=4
xsb fb vcms vss vss sg13_hv_nmos w=32u l=8u ng=4

* CM CONTROL
* Twice the CM amplifier's fast diode, 40 uA a side. L of 3 um keeps the vcmc pole near 40 MHz.
xca fa vcmc vss vss sg13_hv_nmos w=24u l=3u ng=2
xcb fb vcmc vss vss sg13_hv_nmos w=24u l=3u ng=2

* NMOS CASCODES
* Wide, so their saturation voltage leaves the folding sources room under g2 at 125 C
xna g2p vbnc fa vss sg13_hv_nmos w=60u l=0.6u ng=6
xnb g2n vbnc fb vss sg13_hv_nmos w=60u l=0.6u ng=6

* PMOS LOADS
* 11 units, 110 uA, equal to the pair's current so the stage slews alike both ways
xla la vbp vdd vdd sg13_hv_pmos w=88u l=2u ng=4
xlb lb vbp vdd vdd sg13_hv_pmos w=88u l=2u ng=4

* PMOS CASCODES
* Short and wide, so vbpc can hold the loads 0.2 V above their saturation voltage
xqa g2p vbpc la vdd sg13_hv_pmos w=40u l=0.5u ng=4
xqb g2n vbpc lb vdd sg13_hv_pmos w=40u l=0.5u ng=4

.ends jda_fc
