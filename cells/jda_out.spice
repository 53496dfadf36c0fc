.subckt jda_out g2p g2n drvp drvn vbp pd_h_n vdd vss

* DRIVERS
* gm2 near 3 mS at 500 uA puts the output pole past 4.5 times the crossover into 5 pF.
xnp drvp g2p vss vss sg13_hv_nmos w=90u l=1u ng=6
xnn drvn g2n vss vss sg13_hv_nmos w=90u l=1u ng=6

* POWER-DOWN HOLDS
* With the bias lines at their rails the first stage leaves g2p and g2n to leakage, and a
* driver that drifts on pulls its output low and loads the sensor through the network.
* A few fF against about 0.5 pF at each gate; at 0.6 um pd_h_n's 3 V stays within the rating.
xholdp g2p pd_h_n vss vss sg13_hv_nmos w=1u l=0.6u
xholdn g2n pd_h_n vss vss sg13_hv_nmos w=1u l=0.6u

* LOADS
* 50 units of 10 uA; 500 uA covers slewing 10 pF at 20 V/us plus the feedback current at 1.7 V.
xlp drvp vbp vdd vdd sg13_hv_pmos w=400u l=2u ng=16
xln drvn vbp vdd vdd sg13_hv_pmos w=400u l=2u ng=16

* MILLER COMPENSATION
* Cc of 5.5 pF sets the differential crossover near 10 MHz with gm1 of 1.7 mS and a feedback
* factor of 0.2.
* Rz a little above 1/gm2 moves the zero into the left half plane.
xrzp g2p zp vss rppd w=2u l=3.7u
xrzn g2n zn vss rppd w=2u l=3.7u
xccp zp drvp cap_cmim w=60.5u l=60.5u
xccn zn drvn cap_cmim w=60.5u l=60.5u

.ends jda_out
