conditionally stable test loop, two-injection probe and inductor-and-capacitor break

* The differential loop has three pole-zero doublets whose lag passes 180
* degrees while the gain is still high, then two more poles above the load's.
* The common-mode loop, the drive side and the output side are those of the
* two-pole loop.
.subckt conditional_loop drvp drvn outp outn

* OUTPUT SIDE
Rlp outp 0 1k
Clp outp 0 40p
Rln outn 0 1k
Cln outn 0 40p

* DIFFERENTIAL PATH
Gd1 d1 0 outp outn 0.1m
Rd1 d1 0 290k
Rz1 d1 z1 10k
Cz1 z1 0 500p
Gd2 d2 0 d1 0 0.1m
Rd2 d2 0 290k
Rz2 d2 z2 10k
Cz2 z2 0 500p
Gd3 d3 0 d2 0 0.1m
Rd3 d3 0 290k
Rz3 d3 z3 10k
Cz3 z3 0 500p
Gd4 d4 0 d3 0 0.1m
Rd4 d4 0 10k
Cd4 d4 0 8p
Gd5 d5 0 d4 0 1m
Rd5 d5 0 1k
Cd5 d5 0 5p

* COMMON-MODE PATH
Gcp c1 0 outp 0 0.5m
Gcn c1 0 outn 0 0.5m
Rc c1 0 150k
Cc c1 0 100p

* DRIVE SIDE
Ecp ep ep1 c1 0 4
Edp ep1 0 d5 0 5
Ecn en en1 c1 0 4
Edn en1 0 d5 0 -5
Rsp ep drvp 2k
Rsn en drvn 2k
.ends conditional_loop

* PROBED LOOP
xloop drvp drvn outp outn conditional_loop

* INJECTION LEVELS
Vinj_vd inj_vd 0 dc 0 ac 0
Vinj_vc inj_vc 0 dc 0 ac 0
Vinj_id inj_id 0 dc 0 ac 0
Vinj_ic inj_ic 0 dc 0 ac 0

* SERIES VOLTAGE PROBES
Evcp drvp probep1 inj_vc 0 1
Evdp probep1 probep2 inj_vd 0 0.5
Vprobep probep2 outp 0
Evcn drvn proben1 inj_vc 0 1
Evdn proben1 proben2 inj_vd 0 -0.5
Vproben proben2 outn 0

* CURRENT INJECTIONS
Gicp 0 outp inj_ic 0 0.5
Gidp 0 outp inj_id 0 1
Gicn 0 outn inj_ic 0 0.5
Gidn outn 0 inj_id 0 1

* INDUCTOR AND CAPACITOR BREAK
xlc lc_drvp lc_drvn lc_outp lc_outn conditional_loop
Llcp lc_drvp lc_outp 1G
Llcn lc_drvn lc_outn 1G
Vlc lc_inj 0 dc 0 ac 1
Clcp lc_inj lc_outp 1
Clcn lc_inj lc_outn 1

.control
set wr_vecnames
set wr_singlescale
set numdgt=15

alter vinj_vd acmag=1
ac dec 40 1 1g
let vout = v(outp) - v(outn)
let iprobe = (i(vprobep) - i(vproben)) / 2
wrdata stb_dm_v.dat vout iprobe
let vdrive = (v(lc_drvp) + v(lc_drvn)) / 2
let vout = (v(lc_outp) + v(lc_outn)) / 2
wrdata stb_cm_lc.dat vdrive vout

alter vinj_vd acmag=0
alter vinj_id acmag=1
ac dec 40 1 1g
let vout = v(outp) - v(outn)
let iprobe = (i(vprobep) - i(vproben)) / 2
wrdata stb_dm_i.dat vout iprobe

alter vinj_id acmag=0
alter vinj_vc acmag=1
ac dec 40 1 1g
let vout = (v(outp) + v(outn)) / 2
let iprobe = i(vprobep) + i(vproben)
wrdata stb_cm_v.dat vout iprobe

alter vinj_vc acmag=0
alter vinj_ic acmag=1
ac dec 40 1 1g
let vout = (v(outp) + v(outn)) / 2
let iprobe = i(vprobep) + i(vproben)
wrdata stb_cm_i.dat vout iprobe
.endc

.end
