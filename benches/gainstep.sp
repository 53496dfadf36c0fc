* jackdiffamp gain changes with jda_gain_control running
.include cells/jackdiffamp.spice

* Every event below falls 10 ns from the clock's rising edges, which cross vddl/2 at
* 10.5 ns and every 20 ns after.
.param tramp=2u trelease=2.5u tfirst=24u tstep=1.3u
.param tdown={tfirst+8*tstep} twake={tdown+1u} treset8={twake+5.6u} treset2={treset8+3*tstep}
.param tstop={treset2+1.1u}
.csparam tstop={tstop}

* A differential input that keeps each output within 0.7 to 1.7 V at gain 8
.param vid=0.1 src_div=1.05

* SUPPLIES
vsup vsup 0 pwl(0 0 {tramp} {vdd})
lvdd vsup vdd_l 1n
rvdd vdd_l vdd 0.1
lvss 0 vss_l 1n
rvss vss_l vss 0.1
vlogic vddl 0 {vddl}

* INPUTS AND LOAD
vinp srcp 0 {vicm+vid/2*src_div}
vinn srcn 0 {vicm-vid/2*src_div}
vcm srcm 0 {vocm}
rsp srcp inp 50 noisy=0
rsn srcn inn 50 noisy=0
rsm srcm vocm 50 noisy=0
* The ADC's sampling capacitors return to the die's ground.
clp outp vss 5p
cln outn vss 5p

xdut inp inn outp outn vocm rin2_on rin1_off rf8_on rf4_off pd vdd vss jackdiffamp

* LOGIC INPUTS
* Clock at 50 MHz. rst_n is released once vdd is in range. The code steps 4, 2, 8, 4, 8, 2,
* 4, 2, 8 after the start-up count. At gain 8 enable powers the amplifier down and wakes it, then
* come a reset at gain 8 and, once the code is back at 2, a reset at gain 2.
vclk clk 0 pulse(0 {vddl} 10n 1n 1n 9n 20n)
vrst rst_n 0 pwl(0 0 {trelease} 0 {trelease+1n} {vddl}
+ {treset8} {vddl} {treset8+1n} 0 {treset8+1u} 0 {treset8+1u+1n} {vddl}
+ {treset2} {vddl} {treset2+1n} 0)
* gain0 is high for gain 4, gain1 for gain 8.
vgain0 gain0 0 pwl(0 {vddl} {tfirst} {vddl} {tfirst+1n} 0
+ {tfirst+2*tstep} 0 {tfirst+2*tstep+1n} {vddl} {tfirst+3*tstep} {vddl} {tfirst+3*tstep+1n} 0
+ {tfirst+5*tstep} 0 {tfirst+5*tstep+1n} {vddl} {tfirst+6*tstep} {vddl} {tfirst+6*tstep+1n} 0)
vgain1 gain1 0 pwl(0 0 {tfirst+tstep} 0 {tfirst+tstep+1n} {vddl} {tfirst+2*tstep} {vddl} {tfirst+2*tstep+1n} 0
+ {tfirst+3*tstep} 0 {tfirst+3*tstep+1n} {vddl} {tfirst+4*tstep} {vddl} {tfirst+4*tstep+1n} 0
+ {tfirst+7*tstep} 0 {tfirst+7*tstep+1n} {vddl} {treset8+tstep} {vddl} {treset8+tstep+1n} 0)
venable enable 0 pwl(0 {vddl} {tdown} {vddl} {tdown+1n} 0 {twake} 0 {twake+1n} {vddl})

* JDA_GAIN_CONTROL IN ICARUS
* One threshold and no undefined band, since Icarus counts 0 to x and x to 1 as two edges.
aadc [clk rst_n gain0 gain1 enable] [clk_d rst_n_d gain0_d gain1_d enable_d] logic_in
.model logic_in adc_bridge(in_low={vddl/2} in_high={vddl/2})
alogic [clk_d rst_n_d gain0_d gain1_d enable_d] [rin2_d rin1_d rf8_d rf4_d ready_d error_d pd_d] null gain_control
.model gain_control d_cosim simulation="ivlng" sim_args=["gain_control.vvp"]
* The standard cells' drive: 1 ns edges through 1 k
adac [rin2_d rin1_d rf8_d rf4_d ready_d error_d pd_d] [rin2_drive rin1_drive rf8_drive rf4_drive ready gain_error pd_drive] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vddl} t_rise=1n t_fall=1n)
rrin2 rin2_drive rin2_on 1k
rrin1 rin1_drive rin1_off 1k
rrf8 rf8_drive rf8_on 1k
rrf4 rf4_drive rf4_off 1k
rpd pd_drive pd 1k
cready ready 0 10f
cerror gain_error 0 10f

.control
shell rm -f gain_control.vvp
shell iverilog -g2012 -o gain_control.vvp $ROOT/benches/jda_gain_control_cosim.sv $ROOT/rtl/jda_gain_control.sv
save v(outp) v(outn) v(clk) v(rst_n) v(gain0) v(gain1) v(ready) v(enable) v(pd)
save v(rin2_drive) v(rin1_drive) v(rf8_drive) v(rf4_drive)
tran 1n $&tstop 0 5n

if time[length(time) - 1] lt tstop - 1n
  echo "Error: the transient stopped before the end of the run"
else
  let vod = outp - outn
  set wr_singlescale
  set wr_vecnames
  wrdata gainstep.dat vod outp outn clk rst_n gain0 gain1 ready enable pd rin2_drive rin1_drive rf8_drive rf4_drive
end
.endc
.end
