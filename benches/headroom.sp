* jackdiffamp first-stage headroom
.include cells/jackdiffamp.spice

.param gain_setting=4

* SUPPLIES
vsup vsup 0 {vdd}
lvdd vsup vdd_l 1n
rvdd vdd_l vdd 0.1
lvss 0 vss_l 1n
rvss vss_l vss 0.1

* INPUTS AND LOAD
vinp srcp 0 {vicm}
vinn srcn 0 {vicm}
vcm srcm 0 {vocm}
rsp srcp inp 50
rsn srcn inn 50
rsm srcm vocm 50
* The ADC's sampling capacitors return to the die's ground.
clp outp vss 5p
cln outn vss 5p

xdut inp inn outp outn vocm rin2_on rin1_off rf8_on rf4_off pd vdd vss jackdiffamp
vlogic vddl 0 {vddl}
.include benches/gain_controls.inc

.control
* A transient reaches the working point from power-up, where a failed operating point would
* fall back to a transient one and leave the bias wherever it stopped.
tran 10n 10u
let hr_xt1 = (@n.xdut.xloop.xota.xfc.xt1.nsg13_hv_pmos[vds] - @n.xdut.xloop.xota.xfc.xt1.nsg13_hv_pmos[vdss]) * 1000
let hr_xt2 = (@n.xdut.xloop.xota.xfc.xt2.nsg13_hv_pmos[vds] - @n.xdut.xloop.xota.xfc.xt2.nsg13_hv_pmos[vdss]) * 1000
let hr_xpa1 = (@n.xdut.xloop.xota.xfc.xpa1.nsg13_hv_pmos[vds] - @n.xdut.xloop.xota.xfc.xpa1.nsg13_hv_pmos[vdss]) * 1000
let hr_xpb1 = (@n.xdut.xloop.xota.xfc.xpb1.nsg13_hv_pmos[vds] - @n.xdut.xloop.xota.xfc.xpb1.nsg13_hv_pmos[vdss]) * 1000
let hr_xla = (@n.xdut.xloop.xota.xfc.xla.nsg13_hv_pmos[vds] - @n.xdut.xloop.xota.xfc.xla.nsg13_hv_pmos[vdss]) * 1000
let hr_xlb = (@n.xdut.xloop.xota.xfc.xlb.nsg13_hv_pmos[vds] - @n.xdut.xloop.xota.xfc.xlb.nsg13_hv_pmos[vdss]) * 1000
let hr_xqa = (@n.xdut.xloop.xota.xfc.xqa.nsg13_hv_pmos[vds] - @n.xdut.xloop.xota.xfc.xqa.nsg13_hv_pmos[vdss]) * 1000
let hr_xqb = (@n.xdut.xloop.xota.xfc.xqb.nsg13_hv_pmos[vds] - @n.xdut.xloop.xota.xfc.xqb.nsg13_hv_pmos[vdss]) * 1000
let hr_xfa1 = (@n.xdut.xloop.xota.xfc.xfa1.nsg13_hv_nmos[vds] - @n.xdut.xloop.xota.xfc.xfa1.nsg13_hv_nmos[vdss]) * 1000
let hr_xfb1 = (@n.xdut.xloop.xota.xfc.xfb1.nsg13_hv_nmos[vds] - @n.xdut.xloop.xota.xfc.xfb1.nsg13_hv_nmos[vdss]) * 1000
let hr_xsa = (@n.xdut.xloop.xota.xfc.xsa.nsg13_hv_nmos[vds] - @n.xdut.xloop.xota.xfc.xsa.nsg13_hv_nmos[vdss]) * 1000
let hr_xsb = (@n.xdut.xloop.xota.xfc.xsb.nsg13_hv_nmos[vds] - @n.xdut.xloop.xota.xfc.xsb.nsg13_hv_nmos[vdss]) * 1000
let hr_xca = (@n.xdut.xloop.xota.xfc.xca.nsg13_hv_nmos[vds] - @n.xdut.xloop.xota.xfc.xca.nsg13_hv_nmos[vdss]) * 1000
let hr_xcb = (@n.xdut.xloop.xota.xfc.xcb.nsg13_hv_nmos[vds] - @n.xdut.xloop.xota.xfc.xcb.nsg13_hv_nmos[vdss]) * 1000
let hr_xna = (@n.xdut.xloop.xota.xfc.xna.nsg13_hv_nmos[vds] - @n.xdut.xloop.xota.xfc.xna.nsg13_hv_nmos[vdss]) * 1000
let hr_xnb = (@n.xdut.xloop.xota.xfc.xnb.nsg13_hv_nmos[vds] - @n.xdut.xloop.xota.xfc.xnb.nsg13_hv_nmos[vdss]) * 1000
let gm1_ms = 1000 * (@n.xdut.xloop.xota.xfc.xpa1.nsg13_hv_pmos[gm] + @n.xdut.xloop.xota.xfc.xpa2.nsg13_hv_pmos[gm] + @n.xdut.xloop.xota.xfc.xpa3.nsg13_hv_pmos[gm] + @n.xdut.xloop.xota.xfc.xpa4.nsg13_hv_pmos[gm])
print gm1_ms hr_xt1 hr_xt2 hr_xpa1 hr_xpb1 hr_xla hr_xlb hr_xqa hr_xqb hr_xfa1 hr_xfb1 hr_xsa hr_xsb hr_xca hr_xcb hr_xna hr_xnb
.endc
.end
