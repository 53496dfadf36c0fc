# jackdiffamp

jackdiffamp is a low-noise, fully differential ADC driver for an automotive pressure-sensor chip,
on IHP SG13G2 with sg13_hv MOS only. Its closed-loop gain is 2, 4 or 8, set by four switch controls
from the chip's gain logic, and it holds input-referred noise to 15 nV/rtHz at 100 kHz at gain 4.
It runs from 3.0 to 3.6 V over -40 to 125 C. Each output drives 5 pF, and the output common mode
follows the vocm pin.

The amplifier is a two-stage Miller OTA: a PMOS-input folded cascode drives two NMOS common-source
output stages. A continuous-time common-mode feedback (CMFB) amplifier senses the outputs through
resistors and steers the first stage's folding nodes on two paths: a fast, low-gain one that
sets the CM crossover, and a slow one, filtered near 500 kHz, that trims the folding current by a
few uA for the DC accuracy of the output common mode. Most of the folding current comes from a
fixed bias, so an overdrive that clips the outputs cannot wind the slow path up. A constant-gm
bias, whose PMOS core runs at the input pair's inversion level, keeps gm1 proportional to one
rppd resistor.

The feedback network has two input branches a side (1 k and 2 k) and two feedback branches
(4 k and 8 k), all made of one 1 k rppd unit. Each branch has its own NMOS switch at the summing
node, whose width is inversely proportional to the branch's units, so the switches' resistance
keeps the resistor ratio. Gain 2 doubles the input resistor rather than halving the feedback one,
so no gain loads the outputs more than gain 4 does. Four level shifters turn the 0/vddl controls
into 0/vdd switch gates. Their weak pull-ups hold gain 4 with every control at 0 V, so the
amplifier works at gain 4 before the logic is powered or while it is in reset, and a branch
turns on faster than it turns off.

| Gain | Input branch | Feedback branch | rin2_on | rin1_off | rf8_on | rf4_off |
|---|---|---|---|---|---|---|
| 2 | 2 k | 4 k | vddl | vddl | 0 | 0 |
| 4 | 1 k | 4 k | 0 | 0 | 0 | 0 |
| 8 | 1 k | 8 k | 0 | 0 | vddl | vddl |

The amplifier can be powered down. pd high holds every bias line at its off rail, stops the bias
core, pulls the output stages' gates to vss so that the outputs are not driven, and holds the
switch gates at gain 4. It then draws a fraction of a microampere, and each input pin sees only
the resistor string of the feedback network and the CM sense (about 107 k differential at tt,
from the same run).
A level shifter of its own, which needs no bias, takes pd from the core domain to the vdd domain.
Its default is the amplifier on, so pd at 0 V, or the logic in reset or unpowered, leaves the
amplifier running. When pd falls after a power-down of at least 20 ns, the bias start-up fires
again and the amplifier wakes. After the wake bench's power-downs it settles within 5 us at every
corner. The wake-up lengthens as the power-down shortens, and after a one-cycle power-down at
slow_hot it takes slightly longer than 5 us. A shorter pd pulse can stop the bias core without
arming its start-up again, and the core then restarts on leakage alone.

| Mode | pd | Gain controls | Supply current at tt |
|---|---|---|---|
| gain 2, 4 or 8 | 0 V | as in the table above | 1.61 mA |
| power-down | vddl | all 0 V | 0.29 uA |

The supply currents are the function and wake benches' figures at tt in the whole run of the
results below, with every analog cell extracted.

The gain control logic, jda_gain_control (`rtl/jda_gain_control.sv`), drives the four controls
and pd from the chip's 2-bit gain code and its enable in the 1.2 V core domain. When the gain
changes it switches the new branch of each changing pair on at once and the old one off two clock
cycles later, so that neither pair is ever without a branch, and it holds ready low until the
output has settled. enable low changes to gain 4 and then raises pd; enable high drops pd and
returns to the gain in force, and ready waits for the wake-up. The logic is laid out by the kit's
stock OpenROAD flow (`flow/`).

The common-mode loop is designed and measured as carefully as the differential one. Both are
measured at the same break by the two-injection method of Tian et al. ("Striving for Small-Signal
Stability"), with controlled-source baluns that split the differential and common-mode returns and
voltages referred to the amplifier's own ground behind its 1 nH, 0.1 ohm bond wire. The stability
bench also prints the CM margin that the usual inductor-and-capacitor break gives, to show what that
check misses.

```
          Rf 4k or 8k || Cf
      +-----/\/\/--x------------------------------------------------+
      |                                                              |
inp --/\/\/--x--+ ip   +-----------+ g2p +----------+ drvp --o-- outp --+-- 5 pF
  Rin 1k or 2k  |      | jda_fc    |-----| jda_out  |             |      |
inn --/\/\/--x--+ in   | folded    | g2n | CS stage | drvn --o-- outn --+-- 5 pF
  Rin 1k or 2k  |      | cascode   |-----| + Miller |             |
      |         |      +-----------+     +----------+      +------+------+
      +-----/\/\/--x------------ ^  ^ ------------------ | jda_cmfb    |<-- vocm
          Rf 4k or 8k || Cf      |  |                     | Rs || Cs    |
                            vcmc |  | vcms                | fast pair   |
                                 +--+---------------------+ slow pair   |
                                                          +-------------+
      jda_bias: constant-gm core, start-up; vbf, vbp, vbpc, vbnc to the OTA and the CM
      amplifier, vbp to the level shifters' pull-ups; every line held at its off rail and the
      start-up armed again in power-down
      jda_levelshift: rin2_on, rin1_off, rf8_on, rf4_off (0/vddl) to the switch gates (0/vdd);
      pd (0/vddl) to the holds of jda_bias, jda_out and the shifters (run_p, pd_h_n, pd_h_p, pd_h)
      jda_out: a hold on g2p and on g2n, on in power-down
      jda_gain_control (logic, vddl domain): clk, rst_n, gain[1:0], enable to the four controls,
      pd, ready and gain_error
      x: a branch switch of jda_fbnet at the summing node, one for each branch
      o: where the stability bench breaks the loop (jackdiffamp_loop)
```

The [datasheet](doc/datasheet.rst) gives the pins, operating conditions, every row at every
corner, both loops' margins and the main curves, for a designer who integrates the amplifier.

## Results

<!-- results: made by tools/results.py -->

Made by `signoff run signoff/jackdiffamp.toml` on 2026-12-26, with every analog cell (jda_bias, jda_levelshift, jda_fbnet, jda_ota and jda_cmfb) extracted (capacitance only), at the five corners of the locked limits. Worst is the figure furthest from its limit over all corners and, for start-up, both supply ramps. Rows below the locked ones are the project's own.

The Source column says 'extracted' for a bench figure, simulated with every analog cell extracted, and 'model' for a figure of the Python model. signoff's own label for these runs is configured. The gain-step bench runs the gain control logic's RTL in Icarus through d_cosim, the logic bench simulates the RTL and a gate-level netlist, and the flow's figures come from the routed logic.

| Row | Limit | Unit | tt | Worst | Where | Source | Status |
|---|---|---|---|---|---|---|---|
| gain_typical | at least 3.98, at most 4.02 | V/V | 3.9996 | 3.9996 | tt | extracted | met |
| gain | at least 3.96, at most 4.04 | V/V | 3.9996 | 3.9982 | slow_cold | extracted | met |
| supply_current | at most 2 | mA | 1.6088 | 1.6088 | tt | extracted | met |
| noise_100k | at most 15 | nV/rtHz | 10.005 | 12.571 | slow_hot | extracted | met |
| noise_10k | at most 25 | nV/rtHz | 15.463 | 19.799 | slow_hot | extracted | met (stretch) |
| dm_phase_margin | at least 60 | deg | 84.8 | 81.33 | fast_hot | extracted | met |
| cm_phase_margin | at least 55 | deg | 69.68 | 68.49 | fast_hot | extracted | met |
| cm_phase_margin_stretch | at least 65 | deg | 69.68 | 68.49 | fast_hot | extracted | met (stretch) |
| settling | at most 300 | ns | 132.34 | 179.03 | slow_cold | extracted | met |
| cm_step_error | at most 5 | mV | 0.98039 | 1.1469 | slow_cold | extracted | met |
| cm_step_rebound | at most 20 | % | 7.5998 | 8.0098 | skew_hot | extracted | met |
| startup | at most 10 | mV | 2.1243 | 4.4281 | fast_hot tramp=0.001 | extracted | met |
| offset_sigma | at most 2 | mV | 0.42683 | 0.42683 | tt, sigma of 40 samples | extracted | met |
| model_noise | at least -1, at most 1 | dB | -0.0020765 | -0.004034 | slow_hot | model | met |
| gain2_typical | at least 1.99, at most 2.01 | V/V | 1.9999 | 1.9999 | tt gain_setting=2 | extracted | met |
| gain2 | at least 1.98, at most 2.02 | V/V | 1.9999 | 1.9993 | slow_cold gain_setting=2 | extracted | met |
| gain8_typical | at least 7.96, at most 8.04 | V/V | 7.9983 | 7.9983 | tt gain_setting=8 | extracted | met |
| gain8 | at least 7.92, at most 8.08 | V/V | 7.9983 | 7.995 | slow_cold gain_setting=8 | extracted | met |
| dm_phase_margin_modes | at least 60 | deg | 72.27 | 67.03 | fast_hot gain_setting=2 | extracted | met |
| cm_phase_margin_modes | at least 55 | deg | 69.74 | 68.51 | skew_hot gain_setting=8 | extracted | met |
| logic_bench | at most 0 | count | 0 | 0 | no corner | RTL and gate-level netlist | met |
| logic_reset | at most 0 | count | 0 | 0 | no corner | RTL and gate-level netlist | met |
| flow_setup_slow | at least 0 | ns | 14.817 | 14.817 | no corner | routed logic | met |
| flow_setup_fast | at least 0 | ns | 15.39 | 15.39 | no corner | routed logic | met |
| flow_hold_slow | at least 0 | ns | 0.1591 | 0.1591 | no corner | routed logic | met |
| flow_hold_fast | at least 0 | ns | 0.0998 | 0.0998 | no corner | routed logic | met |
| flow_violations | at most 0 | count | 0 | 0 | no corner | routed logic | met |
| overdrive_recovery | at most 1000 | ns | 315.21 | 595.62 | slow_cold | extracted | met |
| gain_mismatch | at least 3.98, at most 4.02 | V/V | 3.9916 to 4.0066 | 3.9916 | tt, 3sigma of 40 samples | extracted | met |
| gain2_mismatch | at least 1.99, at most 2.01 | V/V | 1.9968 to 2.0029 | 1.9968 | tt gain_setting=2, 3sigma of 40 samples | extracted | met |
| gain8_mismatch | at least 7.96, at most 8.04 | V/V | 7.9826 to 8.0135 | 7.9826 | tt gain_setting=8, 3sigma of 40 samples | extracted | met |
| ocm_error | at least -10, at most 10 | mV | 2.1246 | 4.4289 | fast_hot | extracted | met |
| ocm_error_mismatch | at least -10, at most 10 | mV | -5.5829 to 8.7019 | 8.7019 | tt, 3sigma of 40 samples | extracted | met |
| startup_logic_absent | at most 10 | mV | 2.1243 | 4.4281 | fast_hot tramp=0.001 vddl=0 | extracted | met |
| noise_100k_modes | at most 15 | nV/rtHz | 13.785 | 17.212 | slow_hot gain_setting=2 | extracted | missed (stretch) |
| settling_modes | at most 300 | ns | 94.732 | 253.18 | slow_cold gain_setting=8 | extracted | met (stretch) |
| levelshift_current | at most 10 | uA | 4.2934 | 6.4071 | skew_hot | extracted | met |
| levelshift_current_gain4 | at most 0.1 | uA | 0.001702 | 0.0091031 | fast_hot | extracted | met |
| levelshift_on_delay | at most 20 | ns | 11.906 | 16.224 | slow_cold | extracted | met |
| levelshift_off_delay | at most 40 | ns | 20.709 | 26.405 | slow_cold | extracted | met |
| levelshift_reset_order | at least 0 | ns | 8.259 | 6.695 | skew_hot | extracted | met |
| gainstep_settling | at most 1000 | ns | 216.49 | 267.35 | slow_hot | extracted, logic as RTL | met |
| gainstep_ready_margin | at least 0 | ns | 106.31 | 55.45 | slow_hot | extracted, logic as RTL | met |
| gainstep_reset_excursion | at most 300 | mV | 7.9025 | 9.6016 | skew_hot | extracted, logic as RTL | met |
| pd_current | at most 1 | uA | 0.28998 | 0.43243 | fast_hot gain_setting=8 | extracted | met |
| pd_input_current | at most 1 | uA | 0.063095 | 0.1035 | fast_hot gain_setting=8 | extracted | met |
| wake_time | at most 5 | us | 3.0283 | 4.7664 | slow_cold gain_setting=8 | extracted | met |
| pd_gate_voltage | at most 3.3 | V | 2.9973 | 3.2726 | fast_hot gain_setting=4 | extracted | met |
| flow_clock_period | at most 20 | ns | 20 | 20 | no corner | routed logic | met |
| model_noise_100k | at most 15 | nV/rtHz | 10.004 | 12.568 | slow_hot | model | met |

The offset_sigma figure comes from the offset bench on the extracted netlists. The specification names schematic Monte Carlo, which reads higher, because the kit draws one channel-length error for each device instance. A schematic device carries all its fingers in one instance, while the extraction gives each finger an instance of its own, so the extracted netlist averages that error over the fingers.

Both loops at gain 4, from the stability bench of the same run (two injections at the output-stage drains, the same netlists). The datasheet gives them at gains 2 and 8 as well.

| Corner | DM margin (deg) | DM crossover (MHz) | DM gain margin (dB) | CM margin (deg) | CM crossover (MHz) | CM gain margin (dB) | CM margin, inductor and capacitor break (deg) |
|---|---|---|---|---|---|---|---|
| tt | 84.8 | 9.68 | 30.7 | 69.7 | 3.74 | 28.2 | 72.5 |
| slow_hot | 85.9 | 7.67 | 31.1 | 69.6 | 3.04 | 28.9 | 72.4 |
| slow_cold | 87.0 | 8.08 | 30.6 | 70.2 | 3.15 | 29.4 | 72.8 |
| fast_hot | 81.3 | 11.54 | 29.8 | 68.5 | 4.38 | 26.6 | 71.5 |
| skew_hot | 82.0 | 11.45 | 29.7 | 68.5 | 4.29 | 27.0 | 71.5 |

The inductor-and-capacitor break reads the CM margin 2.6 to 3.1 degrees higher than the two injections, because it opens the drive side from the output-side load and ignores reverse transmission through the break.

The model against the transistors at each gain setting, from the model bench of the same run. The model's parameters come from block decks on the same netlists, so it sees the extracted core. The transistors' gain is the function bench's at 100 kHz and their noise is the noise bench's, each run at that gain setting. Noise is input-referred, in nV/rtHz.

| Corner | Gain setting | Gain, model | Gain, transistors | 100 kHz, model | 100 kHz, transistors | Difference (dB) |
|---|---|---|---|---|---|---|
| tt | 2 | 1.9999 | 1.9999 | 13.78 | 13.78 | -0.001 |
| tt | 4 | 3.9998 | 3.9996 | 10 | 10 | -0.001 |
| tt | 8 | 7.9992 | 7.9983 | 9.158 | 9.159 | -0.001 |
| slow_hot | 2 | 2.0004 | 2.0004 | 17.21 | 17.21 | -0.003 |
| slow_hot | 4 | 4.0005 | 4.0002 | 12.57 | 12.57 | -0.002 |
| slow_hot | 8 | 8.0004 | 7.9991 | 11.5 | 11.5 | -0.002 |
| slow_cold | 2 | 1.9993 | 1.9993 | 12.59 | 12.59 | -0.002 |
| slow_cold | 4 | 3.9984 | 3.9982 | 9.126 | 9.128 | -0.001 |
| slow_cold | 8 | 7.9963 | 7.995 | 8.365 | 8.366 | -0.001 |
| fast_hot | 2 | 2 | 2 | 15.43 | 15.43 | -0.002 |
| fast_hot | 4 | 3.9998 | 3.9997 | 11.22 | 11.22 | -0.002 |
| fast_hot | 8 | 7.9989 | 7.9988 | 10.26 | 10.26 | -0.001 |
| skew_hot | 2 | 1.9995 | 1.9995 | 15.65 | 15.66 | -0.002 |
| skew_hot | 4 | 3.9989 | 3.9988 | 11.41 | 11.41 | -0.001 |
| skew_hot | 8 | 7.997 | 7.9969 | 10.43 | 10.43 | -0.001 |

At gain 4 the model bench runs the noise bench's deck itself, and the model_noise row judges the two over the band:

| Corner | 10 kHz, model | 10 kHz, transistors | 100 kHz, model | 100 kHz, transistors | 1 kHz to 1 MHz, model (uV) | 1 kHz to 1 MHz, transistors (uV) | Difference (dB) |
|---|---|---|---|---|---|---|---|
| tt | 15.46 | 15.46 | 10 | 10 | 9.865 | 9.868 | -0.002 |
| slow_hot | 19.79 | 19.8 | 12.57 | 12.57 | 12.38 | 12.39 | -0.004 |
| slow_cold | 13.6 | 13.6 | 9.126 | 9.128 | 9.015 | 9.018 | -0.003 |
| fast_hot | 18.18 | 18.19 | 11.22 | 11.22 | 11.04 | 11.05 | -0.003 |
| skew_hot | 19.07 | 19.07 | 11.41 | 11.41 | 11.22 | 11.22 | -0.002 |

The model's offset sigma is 0.391 to 0.401 mV over the corners, against 0.427 mV from the offset bench's mismatch run (tt, sigma of 40 samples). The model leaves out the cascodes, the output stage and the tail, and 40 samples fix a sigma only to about 11% (one standard error).

<!-- end of results -->

That run met all 46 rows, and its verdict was FAIL on the faults check alone: two planted
faults' layout builds ran side by side, and the kit's PCell library, which uses one fixed
temporary file, broke one of them. The builds now run in temporary folders of their own, and
that fault (startup_not_rearmed) was planted by hand in a copy, where the wake bench at tt
reads 6.30 us against 5. The whole run was not made again.

## Pins

| Pin | Direction | Range | Notes |
|---|---|---|---|
| inp, inn | input | common mode 1.0 to 1.4 V | through the input branches: 1 k at gains 4 and 8, 2 k at gain 2 |
| outp, outn | output | 0.7 to 1.7 V each, common mode = vocm | 5 pF each; vod = G (v(inp) - v(inn)), G = 2, 4 or 8 |
| vocm | input | 1.2 V | output common-mode reference, a MOS gate |
| rin2_on, rin1_off, rf8_on, rf4_off | input | 0 or vddl (1.08 to 1.32 V) | switch controls from the gain logic, in the table above; all at 0 V is gain 4 |
| pd | input | 0 or vddl (1.08 to 1.32 V) | power-down from the gain logic; 0 V is on; once high it must stay high for at least one clock cycle at 50 MHz (20 ns), and the four controls must be at 0 V while it is high |
| vdd | supply | 3.0 to 3.6 V | |
| vss | ground | | |

The controls and pd are MOS gates and draw no current. The level shifters take nothing from vddl
and draw from vdd only for a control at vddl, and in power-down, where the pd shifter's default
pull-up is the only current besides leakage.

## Gain control logic

jda_gain_control runs from the chip's clock in the vddl domain. Its outputs are the four control
pins above.

| Pin | Direction | Notes |
|---|---|---|
| clk | input | up to 50 MHz |
| rst_n | input | asynchronous assert, released through two flops; hold it low for two clock cycles or more, and until vdd is in range |
| gain[1:0] | input | 00 gain 2, 01 gain 4, 10 gain 8, 11 refused |
| enable | input | high: the amplifier on; low: powered down through pd |
| rin2_on, rin1_off, rf8_on, rf4_off | output | the amplifier's switch controls; all 0 in reset (gain 4) and in power-down |
| pd | output | the amplifier's power-down; 0 in reset (on) |
| ready | output | high once the amplifier has started and settled at the gain in force; low in power-down |
| gain_error | output | high while the code 11 is held; the gain in force is kept |

The code passes a two-flop synchroniser and is taken once it has held for two cycles, at the
fourth rising edge after the pins change (60 to 80 ns at 50 MHz). At that edge the new branch of each changing pair
turns on, and the old branch turns off exactly two cycles later. A code that arrives during a
change waits until the change is complete. ready falls at the taking edge and rises
2 + SETTLE_CYCLES cycles after it (SETTLE_CYCLES = 14, 320 ns at 50 MHz). SETTLE_CYCLES is sized
on the gain-step bench's slowest change at any corner, with two cycles of margin. After a reset,
ready stays low for START_CYCLES = 1024 cycles, 20.5 us at 50 MHz. A slower clock only adds
margin.

enable is synchronised and taken together with the code, once both have held for two cycles. Low,
it changes to gain 4 as for any change and raises pd one cycle after the controls are all 0, at
the seventh rising edge after the pin changes (the fifth at gain 4). Codes are still taken in
power-down, and the gain in force is kept for the wake-up. High, it drops pd at the taking edge,
where the change from gain 4 to the gain in force starts, and ready rises WAKE_CYCLES = 256
cycles after that edge (5.12 us at 50 MHz), or later if the settle count ends later. WAKE_CYCLES
is sized on the wake bench's slowest wake-up with margin.

The logic is verified by a self-checking testbench around a reference model of the sequence, by
a reset test of the RTL and of a gate-level netlist that checks every output for unknown values,
and inside the whole amplifier by the gain-step bench, which runs the RTL in ngspice's d_cosim
with Icarus.

## Layout

Every analog cell is drawn by a KLayout script in `layout/`, which places the kit's own PCells
and wires them with plain rectangles. `make layout` writes `build/gds/CELL.gds`, which is never
committed. Each drawn cell has a configuration of kind analog (`signoff/CELL.toml`) for the kit's
DRC, LVS against the schematic, capacitance extraction and one row on that cell alone. Every bench
of `signoff/jackdiffamp.toml` simulates all five cells extracted. The wires between cells, which
no drawn cell holds, keep estimated loads in `cells/jackdiffamp.spice`, since the top level is not
drawn: the summing nodes, the switch gate lines, the power-down lines, the outputs and the bias
lines.

| Cell | Size (um) | Area (um2) | Floorplan |
|---|---|---|---|
| jda_ota | 369.4 x 183.5 | 67796 | PMOS sources, pair as a 2 x 4 common-centroid array in its own well on s, folding row A B B A A B B A with the CM devices at the centre, output stage and Miller capacitors with a power-down hold outside each driver; A and B nets routed as half-turn images |
| jda_cmfb | 195.3 x 31.5 | 6151 | fast and slow pairs each A B B A in a well on their own tail, sense resistors and capacitors side by side |
| jda_bias | 304.8 x 110.1 | 33561 | one row of devices over tie rows on their body nets, the core's sink and mirror interdigitated, the wide core PMOS in its own well on core_source, R_B with a dummy poly stripe beside it on each side, decoupling capacitors below the rails |
| jda_fbnet | 208.2 x 142.4 | 29645 | a row of 15 rppd units a side with the 1-unit input resistor at its centre and every other branch placed symmetrically about it, a dummy unit at each row end, the two rows as half-turn images; one row of 12 um switch fingers with the sides interleaved; the p and n Cf of each branch side by side |
| jda_levelshift | 234.8 x 32.4 | 7606 | the five shifters in one row of devices over tie rows, the weak first-stage nodes on the shortest tracks |

![jda_ota](doc/jda_ota.png)

![jda_cmfb](doc/jda_cmfb.png)

![jda_bias](doc/jda_bias.png)

![jda_fbnet](doc/jda_fbnet.png)

![jda_levelshift](doc/jda_levelshift.png)

The gain's accuracy rests on the drawn network's matching. `tools/fbnet_gradient.py` traces each
rppd unit of the drawn jda_fbnet to its branch and side, and computes the gain error that a linear
sheet-resistance gradient of 1% per 100 um in x or in y gives at each gain. The test
`tests/test_fbnet_gradient.py` holds it under 0.05% at every gain. With every branch centred on
its side's input resistor the drawn cell reads 0.0000% at every gain and side.

The pictures are made by `$PYTHON_EXE tools/layout_png.py build/gds/CELL.gds doc/CELL.png`.
`make latchup` checks that every part of every N+ area lies within 20 um of a substrate tie,
which the kit's LU.b checks only for some part of each transistor, and `make extraction`
remakes `doc/extraction.rst`, the extracted capacitance of the nets that set the margins.

## Files

| Path | Contents |
|---|---|
| cells/ | one block a file, hand-written SPICE: jda_bias, jda_fc, jda_out, jda_ota, jda_cmfb, jda_fbnet, jda_levelshift, and the top levels jackdiffamp_loop and jackdiffamp |
| rtl/ | jda_gain_control, the gain control logic (SystemVerilog) |
| flow/ | the logic's OpenROAD configuration, constraints and the script that runs the kit's stock flow and OpenSTA at the slow and fast libraries (the flow bench) |
| benches/ | plain ngspice testbenches, the gain controls and pd that every bench of the amplifier includes (`gain_controls.inc`, set by `.param gain_setting` and the node pd_request), the block decks of the model bench, the logic's testbench and reset test, and the d_cosim wrapper of the gain-step bench |
| layout/ | KLayout scripts that draw jda_ota, jda_cmfb and jda_bias |
| jackdiffamp/loopgain.py | return ratio from the two injections, phase margin, gain margin and gain-reduction margin over the whole sweep, crossover |
| jackdiffamp/settle.py, cmstep.py, overdrive.py, gainstep.py, wake.py, waveform.py | the post scripts of the settling, CM step, overdrive, gain-step and wake-up benches, and their waveform reader |
| jackdiffamp/logic.py | the logic bench: the testbench and the reset test in Icarus, with the gate-level netlist synthesised by yosys |
| jackdiffamp/model.py, blocks.py | the model of gain, noise and offset, and the block decks that give its parameters (the model bench) |
| jackdiffamp/results.py | readers of a signoff run for the README's results and the datasheet |
| signoff/ | the sign-off configurations (the amplifier, and one for each drawn cell), the locked limits, and the pending list |
| crossings/ | the configuration of the crossing corners, run outside CI by `make crossings` |
| tests/ | pytest tests, their decks in tests/cases/, and planted faults in tests/faults/ |
| tools/ | the latch-up check (`latchup.py`), the layout pictures (`layout_png.py`), and generators of the README's results section (`results.py`), the datasheet's plots and tables (`datasheet.py`), the headroom table (`headroom.py`), the crossings record (`crossings.py`) and the extraction record (`extraction.py`) |
| doc/ | the datasheet and its plots, design review table, design notes, headroom, crossings and extraction records, layout pictures |

## Use

`make` builds the layouts, runs every bench at the typical corner with `signoff sim` and prints
the results table (`make CORNER=slow_cold` for another corner). The gain-step bench takes about
15 to 30 minutes a corner and the flow about one, so they have targets of their own: `make
gainstep`, `make flow`, and `make logic` for the logic bench alone. Every bench of the amplifier runs at gain 4 unless told
otherwise (`signoff sim signoff/jackdiffamp.toml function --at gain_setting=2`). `make check` is the CI check: the
layouts, the Python tests, the latch-up check, then `signoff run` on each configuration in `signoff/`. `make
headroom`, `make extraction` and `make crossings` remake their records in `doc/`, and
`python3 tools/results.py --readme README.md` rewrites the results section above from the last
`signoff run`. `make datasheet` remakes the plots and tables of the datasheet
([doc/datasheet.rst](doc/datasheet.rst)) from the same run.

The project needs these tools on the machine: ngspice 45 or later with d_cosim and its Icarus
library, Icarus Verilog, yosys with read_slang, OpenROAD and OpenSTA, the OpenROAD flow scripts
under `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with the packages in `requirements.txt` (CI installs them into a virtual
environment under `build/`), a Python with KLayout's module in `$PYTHON_EXE` for the layout
scripts, and the sign-off command `signoff`.
signoff judges every row of the specification at every corner and prints a verdict as its last line.
Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list, `signoff/pending`, which CI prints.

## Pending

The list in `signoff/pending` is printed by CI and holds everything that is not met or not
built yet. Two checks are left to others. The kit's LU.b is weaker than the specification's
latch-up rule, so `tools/latchup.py` stands in for it (a 'tool:' row), and the wide-line spacing
that the specification asks us to measure as well is run by signoff's DRC as the specification
states it, so the project writes no second check of it. Every bench but the gain-step bench
drives the four controls and pd from 0/vddl sources rather than from the logic.

One stretch row is not met and is listed as well: at gain 2 the noise at 100 kHz reads up to
17.3 nV/rtHz (slow_hot) against 15. The specification holds 15 nV/rtHz at gain 4, where it is
met at every corner, and the stretch row gates nothing.

The wake-up after a one-cycle power-down, which takes slightly longer than the 5 us of wake_time
at slow_hot (see the power-down paragraph above), is listed too. It was seen in a simulation
outside the benches, and no bench runs a power-down that short.
