* jackdiffamp level shifters, delays, reset order and static current

.param vsum={(4 * vicm + vocm) / 5}
.csparam vddl_ref={vddl}
.csparam vsum_ref={vsum}

* SUPPLIES
* The level shifters have a supply source of their own, so that their current is read apart
* from the bias.
vsup vsup 0 {vdd}
lvdd vsup vdd_l 1n
rvdd vdd_l vdd 0.1
vshift vshift 0 {vdd}
lshift vshift shift_l 1n
rshift shift_l vdd_shift 0.1
lvss 0 vss_l 1n
rvss vss_l vss 0.1

* CONTROLS
* Single edges of each control from 1 to 4.5 us, gain 2 set at 5 us and reset at 6 us, gain 8
* set at 6.5 us and reset at 7.5 us, then both non-inverting controls high together.
vrin2 rin2_drive 0 pwl(0 0 1u 0 1.001u {vddl} 1.5u {vddl} 1.501u 0
+ 5u 0 5.001u {vddl} 6u {vddl} 6.001u 0 8u 0 8.001u {vddl} 8.8u {vddl} 8.801u 0)
vrin1 rin1_drive 0 pwl(0 0 2u 0 2.001u {vddl} 2.5u {vddl} 2.501u 0
+ 5.04u 0 5.041u {vddl} 6u {vddl} 6.001u 0)
vrf8 rf8_drive 0 pwl(0 0 3u 0 3.001u {vddl} 3.5u {vddl} 3.501u 0
+ 6.5u 0 6.501u {vddl} 7.5u {vddl} 7.501u 0 8.04u 0 8.041u {vddl} 8.8u {vddl} 8.801u 0)
vrf4 rf4_drive 0 pwl(0 0 4u 0 4.001u {vddl} 4.5u {vddl} 4.501u 0
+ 6.54u 0 6.541u {vddl} 7.5u {vddl} 7.501u 0)
rrin2 rin2_drive rin2_on 1k
rrin1 rin1_drive rin1_off 1k
rrf8 rf8_drive rf8_on 1k
rrf4 rf4_drive rf4_off 1k

* CELLS
xbias vbf vbp vbpc vbn vbnc pd_h pd_h_n pd_h_p run_p vdd vss jda_bias
xshift rin2_on rin1_off rf8_on rf4_off pd sw_rin2 sw_rin1 sw_rf8 sw_rf4 pd_h pd_h_n pd_h_p run_p vbp
+ vdd_shift vss jda_levelshift
vpd pd 0 0

* ESTIMATED WIRE LOADS
* The wires between cells, as at the amplifier's top level
cwire_rin1 sw_rin1 vss 15f
cwire_rin2 sw_rin2 vss 15f
cwire_rf4 sw_rf4 vss 15f
cwire_rf8 sw_rf8 vss 15f
cwire_run_p run_p vss 20f
cwire_pd_h_n pd_h_n vss 30f
cwire_pd_h_p pd_h_p vss 10f

* SWITCH LOAD
* The feedback network with its pins held where the running amplifier keeps them
vinp inp 0 {vicm}
vinn inn 0 {vicm}
vip ip 0 {vsum}
vin in 0 {vsum}
voutp outp 0 {vocm}
voutn outn 0 {vocm}
xfb inp inn ip in outp outn sw_rin1 sw_rin2 sw_rf4 sw_rf8 vss jda_fbnet

* WORKING POINT
.nodeset v(vbp)={vdd-1.07} v(vbpc)={vdd-1.55} v(vbn)=0.91
.nodeset v(vbf)=0.91 v(vbnc)=1.26

.control
save v(rin2_on) v(rin1_off) v(rf8_on) v(rf4_off) v(sw_rin2) v(sw_rin1) v(sw_rf8) v(sw_rf4)
+ i(vshift)
tran 0.1n 9.5u 0 0.5n

if time[length(time) - 1] lt 9.5u - 1n
  echo "Error: the transient stopped before 9.5 us"
else
  * A gate line is on once it stands 1 V above the summing node, where its switch conducts,
  * and off below 0.5 V above it, where the switch is cut off.
  let half = vddl_ref / 2
  let on_level = vsum_ref + 1
  let off_level = vsum_ref + 0.5

  * SINGLE EDGES
  meas tran rin2_rise when v(rin2_on)=$&half rise=1 td=0.9u
  meas tran rin2_on1 when v(sw_rin2)=$&on_level rise=1 td=0.9u
  meas tran rin2_fall when v(rin2_on)=$&half fall=1 td=1.4u
  meas tran rin2_off1 when v(sw_rin2)=$&off_level fall=1 td=1.4u
  meas tran rin1_rise when v(rin1_off)=$&half rise=1 td=1.9u
  meas tran rin1_off1 when v(sw_rin1)=$&off_level fall=1 td=1.9u
  meas tran rin1_fall when v(rin1_off)=$&half fall=1 td=2.4u
  meas tran rin1_on1 when v(sw_rin1)=$&on_level rise=1 td=2.4u
  meas tran rf8_rise when v(rf8_on)=$&half rise=1 td=2.9u
  meas tran rf8_on1 when v(sw_rf8)=$&on_level rise=1 td=2.9u
  meas tran rf8_fall when v(rf8_on)=$&half fall=1 td=3.4u
  meas tran rf8_off1 when v(sw_rf8)=$&off_level fall=1 td=3.4u
  meas tran rf4_rise when v(rf4_off)=$&half rise=1 td=3.9u
  meas tran rf4_off1 when v(sw_rf4)=$&off_level fall=1 td=3.9u
  meas tran rf4_fall when v(rf4_off)=$&half fall=1 td=4.4u
  meas tran rf4_on1 when v(sw_rf4)=$&on_level rise=1 td=4.4u

  * RESETS AT GAIN 2 AND GAIN 8
  meas tran reset2 when v(rin2_on)=$&half fall=1 td=5.9u
  meas tran rin2_off2 when v(sw_rin2)=$&off_level fall=1 td=5.9u
  meas tran rin1_on2 when v(sw_rin1)=$&on_level rise=1 td=5.9u
  meas tran reset8 when v(rf8_on)=$&half fall=1 td=7.4u
  meas tran rf8_off2 when v(sw_rf8)=$&off_level fall=1 td=7.4u
  meas tran rf4_on2 when v(sw_rf4)=$&on_level rise=1 td=7.4u

  * DELAYS
  let ton = vector(6)
  let ton[0] = rin2_on1 - rin2_rise
  let ton[1] = rin1_on1 - rin1_fall
  let ton[2] = rf8_on1 - rf8_rise
  let ton[3] = rf4_on1 - rf4_fall
  let ton[4] = rin1_on2 - reset2
  let ton[5] = rf4_on2 - reset8
  let toff = vector(6)
  let toff[0] = rin2_off1 - rin2_fall
  let toff[1] = rin1_off1 - rin1_rise
  let toff[2] = rf8_off1 - rf8_fall
  let toff[3] = rf4_off1 - rf4_rise
  let toff[4] = rin2_off2 - reset2
  let toff[5] = rf8_off2 - reset8
  let ton_ns = 1e9 * vecmax(ton)
  let toff_ns = 1e9 * vecmax(toff)
  let order = vector(2)
  let order[0] = rin2_off2 - rin1_on2
  let order[1] = rf8_off2 - rf4_on2
  let reset_order_ns = 1e9 * vecmin(order)

  * STATIC CURRENT
  * Each window starts 300 ns after the last edge, once the weak pull-ups have settled.
  meas tran current_gain4_early avg i(vshift) from=0.6u to=1u
  meas tran current_gain4_late avg i(vshift) from=9.2u to=9.5u
  meas tran current_rin2 avg i(vshift) from=1.3u to=1.5u
  meas tran current_rin1 avg i(vshift) from=2.3u to=2.5u
  meas tran current_rf8 avg i(vshift) from=3.3u to=3.5u
  meas tran current_rf4 avg i(vshift) from=4.3u to=4.5u
  meas tran current_gain2 avg i(vshift) from=5.6u to=6u
  meas tran current_gain8 avg i(vshift) from=7.1u to=7.5u
  meas tran current_rin2_rf8 avg i(vshift) from=8.5u to=8.8u
  let gain4 = vector(2)
  let gain4[0] = current_gain4_early
  let gain4[1] = current_gain4_late
  let idd_gain4_ua = -1e6 * vecmin(gain4)
  let static = vector(7)
  let static[0] = current_rin2
  let static[1] = current_rin1
  let static[2] = current_rf8
  let static[3] = current_rf4
  let static[4] = current_gain2
  let static[5] = current_gain8
  let static[6] = current_rin2_rf8
  let idd_ua = -1e6 * vecmin(static)

  print idd_ua
  print idd_gain4_ua
  print ton_ns
  print toff_ns
  print reset_order_ns
end
.endc
.end
