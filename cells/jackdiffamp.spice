.subckt jackdiffamp_loop inp inn outp outn drvp drvn vocm vdd vss
xbias vbf vbp vbpc vbn vbnc vdd vss jda_bias
xfb inp inn ip in outp outn vss jda_fbnet
xota ip in drvp drvn vcmc vcms vbf vbp vbpc vbnc vdd vss jda_ota
xcmfb outp outn vocm vcmc vcms vbp vdd vss jda_cmfb
.ends jackdiffamp_loop

.subckt jackdiffamp inp inn outp outn vocm vdd vss
xloop inp inn outp outn outp outn vocm vdd vss jackdiffamp_loop
.ends jackdiffamp
