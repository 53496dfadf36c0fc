.subckt jda_fbnet inp inn ip in outp outn vss

* INPUT RESISTORS
* One 1 k unit a side. Every resistor of the network is this unit, so the gain of 4 holds over
* corners, and its 95 um2 keeps the gain's 3 sigma under mismatch within 0.5%.
xrip inp ip vss rppd w=5u l=19.01u
xrin inn in vss rppd w=5u l=19.01u

* FEEDBACK RESISTORS
* Four units in series. ip goes to outn and in to outp: negative feedback with a positive gain.
xrfp1 ip fp1 vss rppd w=5u l=19.01u
xrfp2 fp1 fp2 vss rppd w=5u l=19.01u
xrfp3 fp2 fp3 vss rppd w=5u l=19.01u
xrfp4 fp3 outn vss rppd w=5u l=19.01u
xrfn1 in fn1 vss rppd w=5u l=19.01u
xrfn2 fn1 fn2 vss rppd w=5u l=19.01u
xrfn3 fn2 fn3 vss rppd w=5u l=19.01u
xrfn4 fn3 outp vss rppd w=5u l=19.01u

* FEEDBACK CAPACITORS
* Cf near Rin Cin / Rf for the pair's 2.5 pF, which flattens the feedback factor above 60 MHz
xcfp ip outn cap_cmim w=20.5u l=20.5u
xcfn in outp cap_cmim w=20.5u l=20.5u
.ends jda_fbnet
