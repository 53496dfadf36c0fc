* Guesses at the working point, for the benches that instantiate jackdiffamp as xdut. The bias
* has a zero-current state and the CM loop a high DC gain, and with the core extracted the
* operating point otherwise converges only through ngspice's transient fallback.
.nodeset v(xdut.xloop.vbp)={vdd-1.07} v(xdut.xloop.vbpc)={vdd-1.55} v(xdut.xloop.vbn)=0.91
.nodeset v(xdut.xloop.vbf)=0.91 v(xdut.xloop.vbnc)=1.26
.nodeset v(xdut.xloop.vcmc)=0.91 v(xdut.xloop.vcms)=0.72
.nodeset v(xdut.xloop.xota.g2p)=0.96 v(xdut.xloop.xota.g2n)=0.96
