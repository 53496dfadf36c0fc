* jackdiffamp schematic, gm and current of the devices whose mismatch reaches the input
.include cells/jda_bias.spice
.include cells/jda_ota.spice
.include cells/jda_cmfb.spice
.include cells/jda_fbnet.spice
.include cells/jda_levelshift.spice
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
clp outp vss 5p
cln outn vss 5p

xdut inp inn outp outn vocm rin2_on rin1_off rf8_on rf4_off pd vdd vss jackdiffamp
vlogic vddl 0 {vddl}
.include benches/gain_controls.inc
.include benches/operating_point.inc

.control
op

* SIDE A OF EACH GROUP
let gm_pair = @n.xdut.xloop.xota.xfc.xpa1.nsg13_hv_pmos[gm] + @n.xdut.xloop.xota.xfc.xpa2.nsg13_hv_pmos[gm] + @n.xdut.xloop.xota.xfc.xpa3.nsg13_hv_pmos[gm] + @n.xdut.xloop.xota.xfc.xpa4.nsg13_hv_pmos[gm]
let id_pair = @n.xdut.xloop.xota.xfc.xpa1.nsg13_hv_pmos[ids] + @n.xdut.xloop.xota.xfc.xpa2.nsg13_hv_pmos[ids] + @n.xdut.xloop.xota.xfc.xpa3.nsg13_hv_pmos[ids] + @n.xdut.xloop.xota.xfc.xpa4.nsg13_hv_pmos[ids]
let gm_fold = @n.xdut.xloop.xota.xfc.xfa1.nsg13_hv_nmos[gm] + @n.xdut.xloop.xota.xfc.xfa2.nsg13_hv_nmos[gm] + @n.xdut.xloop.xota.xfc.xfa3.nsg13_hv_nmos[gm] + @n.xdut.xloop.xota.xfc.xfa4.nsg13_hv_nmos[gm]
let id_fold = @n.xdut.xloop.xota.xfc.xfa1.nsg13_hv_nmos[ids] + @n.xdut.xloop.xota.xfc.xfa2.nsg13_hv_nmos[ids] + @n.xdut.xloop.xota.xfc.xfa3.nsg13_hv_nmos[ids] + @n.xdut.xloop.xota.xfc.xfa4.nsg13_hv_nmos[ids]
let gm_trim = @n.xdut.xloop.xota.xfc.xsa.nsg13_hv_nmos[gm]
let id_trim = @n.xdut.xloop.xota.xfc.xsa.nsg13_hv_nmos[ids]
let gm_control = @n.xdut.xloop.xota.xfc.xca.nsg13_hv_nmos[gm]
let id_control = @n.xdut.xloop.xota.xfc.xca.nsg13_hv_nmos[ids]
let gm_load = @n.xdut.xloop.xota.xfc.xla.nsg13_hv_pmos[gm]
let id_load = @n.xdut.xloop.xota.xfc.xla.nsg13_hv_pmos[ids]
print gm_pair id_pair gm_fold id_fold gm_trim id_trim gm_control id_control gm_load id_load
.endc
.end
