* jackdiffamp input-referred noise
.include cells/jackdiffamp.spice

.param gain_setting=4

* SUPPLIES
vsup vsup 0 {vdd}
lvdd vsup vdd_l 1n
rvdd vdd_l vdd 0.1
lvss 0 vss_l 1n
rvss vss_l vss 0.1

* INPUTS AND LOAD
vinp srcp 0 dc {vicm} ac 0.5
vinn srcn 0 dc {vicm} ac 0.5 180
vcm srcm 0 {vocm}
rsp srcp inp 50 noisy=0
rsn srcn inn 50 noisy=0
rsm srcm vocm 50 noisy=0
* The ADC's sampling capacitors return to the die's ground.
clp outp vss 5p
cln outn vss 5p

xdut inp inn outp outn vocm rin2_on rin1_off rf8_on rf4_off pd vdd vss jackdiffamp
vlogic vddl 0 {vddl}
.include benches/gain_controls.inc
.include benches/operating_point.inc

.control
* OUTPUT NOISE
* Noise runs before the save list is set, because a save list without
* the noise vectors leaves the noise analysis nothing to write.
noise v(outp,outn) vinp dec 50 1k 10Meg
setplot previous
set noiseplot = $curplot

* PIN-TO-PIN GAIN
save v(inp) v(inn) v(outp) v(outn)
ac dec 50 1k 10Meg
set acplot = $curplot
let gain_pin = abs(v(outp) - v(outn)) / abs(v(inp) - v(inn))

* INPUT-REFERRED DENSITY
setplot $noiseplot
let vn = onoise_spectrum / {$acplot}.gain_pin
let freq = real(frequency)

* The sweep has a point on each decade, so the spot figures pick that point.
let at_100k = abs(freq / 100k - 1) lt 1e-6
let at_10k = abs(freq / 10k - 1) lt 1e-6
let vn_100k_nv = 1e9 * mean(at_100k * vn) / mean(at_100k)
let vn_10k_nv = 1e9 * mean(at_10k * vn) / mean(at_10k)

* TRAPEZOIDAL INTEGRAL, 1 KHZ TO 1 MHZ
let count = length(freq)
let f_lo = freq[0,count-2]
let f_hi = freq[1,count-1]
let psd_lo = vn[0,count-2]^2
let psd_hi = vn[1,count-1]^2
let in_band = (f_lo gt 999.999) and (f_hi lt 1.000001e6)
let power = mean(in_band * (psd_lo + psd_hi) / 2 * (f_hi - f_lo)) * length(f_lo)
let vn_1k_1m_uv = 1e6 * sqrt(power)

print vn_100k_nv
print vn_10k_nv
print vn_1k_1m_uv

* DENSITY FOR THE DATASHEET
set wr_singlescale
set wr_vecnames
wrdata noise_density.dat vn
.endc
.end
