.subckt jda_cmfb outp outn vocm vcmc vcms vbp vdd vss

* SENSE NETWORK
* 50 k draws 10 uA at a 1.7 V output. Cs at several times the pairs' gate capacitance keeps
* the network's lag under a few degrees at the CM crossover.
xrsp outp cm vss rppd w=1u l=194u
xrsn outn cm vss rppd w=1u l=194u
xcsp outp cm cap_cmim w=22u l=22u
xcsn outn cm cap_cmim w=22u l=22u

* FAST PATH
* Low gain: gm near 0.2 mS at 20 uA, and a mirror ratio of 2 into the first stage's CM control
* devices, put the CM crossover near half the differential one.
xtf tf vbp vdd vdd sg13_hv_pmos w=32u l=2u ng=2
xpfs vcmc cm tf tf sg13_hv_pmos w=24u l=1u ng=2
xpfr dfr vocm tf tf sg13_hv_pmos w=24u l=1u ng=2
xdfs vcmc vcmc vss vss sg13_hv_nmos w=12u l=3u ng=1
xdfr dfr dfr vss vss sg13_hv_nmos w=12u l=3u ng=1

* SLOW PATH
* The same comparison trims the folding current through a low-pass, for the DC accuracy of
* the output common mode. Its authority is kept small on purpose: the trim devices carry only
* about 4 uA at rest and can add at most 36 uA, so an overdrive that clips the outputs and
* pushes the sensed common mode high can take away no more than those 4 uA.
xts ts vbp vdd vdd sg13_hv_pmos w=16u l=2u ng=1
xpss dss cm ts ts sg13_hv_pmos w=24u l=1u ng=2
xpsr dsr vocm ts ts sg13_hv_pmos w=24u l=1u ng=2
* L of 8 um, as the trim devices
xdss dss dss vss vss sg13_hv_nmos w=16u l=8u ng=1
xdsr dsr dsr vss vss sg13_hv_nmos w=16u l=8u ng=1
* Takes 0.8 of the reference side's current from the sense side's diode, which then idles
* at 2 uA and moves 1.8 times as far as the pair's output.
xst dss dsr vss vss sg13_hv_nmos w=12.8u l=8u ng=1
* 208 k into the trim devices' gates, about 500 kHz. A slower pole left the common mode
* 10 mV low for over a microsecond after an overdrive, while vcms climbed back from 0 V.
xrslow dss vcms vss rppd w=0.5u l=40u b=9
.ends jda_cmfb
