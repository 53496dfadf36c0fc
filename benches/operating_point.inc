* Guesses at the working point, for the benches that instantiate jackdiffamp as xdut. The bias
* has a zero-current state and the CM loop a high DC gain, and with the core extracted the
* operating point otherwise converges only through ngspice's transient fallback.
.nodeset v(xdut.xloop.vbp)={vdd-1.07} v(xdut.xloop.vbpc)={vdd-1.55} v(xdut.xloop.vbn)=0.91
.nodeset v(xdut.xloop.vbf)=0.91 v(xdut.xloop.vbnc)=1.26
.nodeset v(xdut.xloop.vcmc)=0.91 v(xdut.xloop.vcms)=0.72
.nodeset v(xdut.xloop.xota.g2p)=0.96 v(xdut.xloop.xota.g2n)=0.96
* Switch gates and the level shifters' first-stage nodes at the gain in gain_setting
.nodeset v(xdut.xloop.sw_rin2)={gain_setting == 2 ? vdd : 0} v(xdut.xloop.sw_rin1)={gain_setting == 2 ? 0 : vdd}
.nodeset v(xdut.xloop.sw_rf8)={gain_setting == 8 ? vdd : 0} v(xdut.xloop.sw_rf4)={gain_setting == 8 ? 0 : vdd}
.nodeset v(xdut.xloop.xshift.rin2_inverse)={gain_setting == 2 ? 0 : vdd}
.nodeset v(xdut.xloop.xshift.rin1_inverse)={gain_setting == 2 ? 0 : vdd}
.nodeset v(xdut.xloop.xshift.rf8_inverse)={gain_setting == 8 ? 0 : vdd}
.nodeset v(xdut.xloop.xshift.rf4_inverse)={gain_setting == 8 ? 0 : vdd}
* Feedback network: a selected branch's inner nodes near the summing node, an idle one's at
* its pin's or output's level
.param vsum_guess={(gain_setting * vicm + vocm) / (gain_setting + 1)}
.param rin1_guess={gain_setting == 2 ? vicm : vsum_guess} rin2_guess={gain_setting == 2 ? vsum_guess : vicm}
.param rf4_guess={gain_setting == 8 ? vocm : vsum_guess} rf8_guess={gain_setting == 8 ? vsum_guess : vocm}
.nodeset v(xdut.xloop.ip)={vsum_guess} v(xdut.xloop.in)={vsum_guess}
.nodeset v(xdut.xloop.xfb.ri1p)={rin1_guess} v(xdut.xloop.xfb.ri1n)={rin1_guess}
.nodeset v(xdut.xloop.xfb.ri2p1)={(vicm + rin2_guess) / 2} v(xdut.xloop.xfb.ri2n1)={(vicm + rin2_guess) / 2}
.nodeset v(xdut.xloop.xfb.ri2p)={rin2_guess} v(xdut.xloop.xfb.ri2n)={rin2_guess}
.nodeset v(xdut.xloop.xfb.rf4p)={rf4_guess} v(xdut.xloop.xfb.rf4n)={rf4_guess}
.nodeset v(xdut.xloop.xfb.rf8p)={rf8_guess} v(xdut.xloop.xfb.rf8n)={rf8_guess}
