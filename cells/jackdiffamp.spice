.subckt jackdiffamp_loop inp inn outp outn drvp drvn vocm rin2_on rin1_off rf8_on rf4_off pd
+ vdd vss
xbias vbf vbp vbpc vbn vbnc pd_h pd_h_n pd_h_p run_p vdd vss jda_bias
xshift rin2_on rin1_off rf8_on rf4_off pd sw_rin2 sw_rin1 sw_rf8 sw_rf4 pd_h pd_h_n pd_h_p run_p vbp
+ vdd vss jda_levelshift
xfb inp inn ip in outp outn sw_rin1 sw_rin2 sw_rf4 sw_rf8 vss jda_fbnet
xota ip in drvp drvn vcmc vcms vbf vbp vbpc vbnc pd_h_n vdd vss jda_ota
xcmfb outp outn vocm vcmc vcms vbp vdd vss jda_cmfb

* ESTIMATED WIRE LOADS
* Until the top level is drawn, each wire between cells, which no drawn cell holds, is taken
* as Metal2 at about 0.1 fF per um. The bias lines without decoupling run some 500 um from
* jda_bias to the OTA and the CM amplifier.
cwire_vbf vbf vss 50f
cwire_vbpc vbpc vss 50f
cwire_vbnc vbnc vss 50f
* summing nodes, from the network to the pair's gates, about 150 um
cwire_ip ip vss 15f
cwire_in in vss 15f
* switch gate lines, from the level shifters to the network, about 150 um
cwire_rin1 sw_rin1 vss 15f
cwire_rin2 sw_rin2 vss 15f
cwire_rf4 sw_rf4 vss 15f
cwire_rf8 sw_rf8 vss 15f
* power-down lines to the holds in jda_bias and jda_ota
cwire_run_p run_p vss 20f
cwire_pd_h_n pd_h_n vss 30f
cwire_pd_h_p pd_h_p vss 10f
* outputs to the network and the CM sense, about 200 um
cwire_outp outp vss 20f
cwire_outn outn vss 20f
.ends jackdiffamp_loop

.subckt jackdiffamp inp inn outp outn vocm rin2_on rin1_off rf8_on rf4_off pd vdd vss
xloop inp inn outp outn outp outn vocm rin2_on rin1_off rf8_on rf4_off pd vdd vss jackdiffamp_loop
.ends jackdiffamp
