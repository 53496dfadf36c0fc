.subckt jackdiffamp_loop inp inn outp outn drvp drvn vocm rin2_on rin1_off rf8_on rf4_off pd
+ vdd vss
xbias vbf vbp vbpc vbn vbnc pd_h pd_h_n pd_h_p run_p vdd vss jda_bias
xshift rin2_on rin1_off rf8_on rf4_off pd sw_rin2 sw_rin1 sw_rf8 sw_rf4 pd_h pd_h_n pd_h_p run_p vbp
+ vdd vss jda_levelshift
xfb inp inn ip in outp outn sw_rin1 sw_rin2 sw_rf4 sw_rf8 vss jda_fbnet
xota ip in drvp drvn vcmc vcms vbf vbp vbpc vbnc pd_h_n vdd vss jda_ota
xcmfb outp outn vocm vcmc vcms vbp vdd vss jda_cmfb

* ESTIMATED WIRE LOADS
* Until the top level is drawn: the bias lines without decoupling, from jda_bias to the OTA and
* the CM amplifier, which no drawn cell holds
cwire_vbf vbf vss 50f
cwire_vbpc vbpc vss 50f
cwire_vbnc vbnc vss 50f
.ends jackdiffamp_loop

.subckt jackdiffamp inp inn outp outn vocm rin2_on rin1_off rf8_on rf4_off pd vdd vss
xloop inp inn outp outn outp outn vocm rin2_on rin1_off rf8_on rf4_off pd vdd vss jackdiffamp_loop
.ends jackdiffamp
