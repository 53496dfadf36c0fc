.include jda_fc.spice
.include jda_out.spice

.subckt jda_ota ip in drvp drvn vcmc vcms vbf vbp vbpc vbnc pd_h_n vdd vss
xfc ip in g2p g2n vcmc vcms vbf vbp vbpc vbnc vdd vss jda_fc
xout g2p g2n drvp drvn vbp pd_h_n vdd vss jda_out
.ends jda_ota
