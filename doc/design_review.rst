Design review
=============

The plan was reviewed before any design work, by three independent reviews that each hunted one
class of fault (ordinary operation; limits, errors and mode changes; budgets) with worked cases
and no simulation. Nine faults were shown. The plan was changed for each, and each is covered by
the test or run named in the last column. Where that part is not built yet it is listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 9 30 30 27

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - fatal
     - A pair of 4 x 25/1 a side at 55 uA a device sits near an inversion coefficient of 3, so
       gm1 is 0.47 mS at 125 C and the slow_hot noise lands at 15.3 to 16.8 nV/rtHz.
     - Pair W/L near 600 a side at 110 uA, first stage at 440 uA, bias core at the pair's
       inversion level, gm1 above 1.2 mS at every corner.
     - Row noise_100k at every corner (noise bench); the headroom bench prints gm1_ms, the pair
       side's gm, at every corner on the schematic (doc/headroom.rst).
   * - 2
     - serious
     - A folded cascode slews at min(I1, IL)/Cc. At slow_cold the bias current is 0.57 times
       typical, so slewing takes 80 ns and settling is worst there, not at slow_hot.
     - I1 = IL = 110 uA, Cc of 5.5 pF, settling budgeted at slow_cold (270 ns against 300).
     - Row settling at every corner, slow_cold included, worst of the rising and falling edge
       (settle bench).
   * - 3
     - serious
     - At outp = 1.7 V on a rising edge the output stage must source more than 455 uA from a
       450 uA load, so the output NMOS cuts off and the Miller loop opens.
     - Output stages at 500 uA a side, total budget 1.54 mA.
     - Row settling on both edges; row supply_current at tt (function bench).
   * - 4
     - serious
     - The constant-gm current nearly doubles at 125 C with bcs passives, while the output pole
       does not follow, so a 65 degree design falls to 54 to 59 degrees at a corner that no CI
       run covered.
     - CI corners fast_hot and skew_hot in place of fast_cold, which joins the crossings; 70
       degrees targeted at tt, output pole at 4.5 times the crossover or more.
     - Rows dm_phase_margin and cm_phase_margin at skew_hot and fast_hot (stability bench).
   * - 5
     - serious
     - The CMFB sense network, R across Cs into the CM amplifier's input capacitance, is a lag
       and not a lead, which leaves 52.7 to 53.7 degrees in the CM loop at tt.
     - Sense network budgeted as a lag with Cs of 3 Cin or more, CM crossover near half the
       differential one, vcmc pole well above it.
     - Row cm_phase_margin at every corner (stability bench); rows cm_step_error and
       cm_step_rebound (cmstep bench).
   * - 6
     - serious
     - Folding source and cascode saturation voltages of 0.75 to 0.95 V leave no room under a
       first-stage output held at the output NMOS's VGS, so the cascode enters triode on a
       rising edge.
     - Stack budget: each device keeps 0.1 V above its saturation voltage at every corner.
     - The headroom table in ``doc/headroom.rst`` (Vds minus vdss of every first-stage device
       at each CI corner, made by ``make headroom``); rows gain and settling.
   * - 7
     - minor
     - The 50 ohm sources and the 1 k Rin divide by 1.05, so a source-referred step is 5% short
       and source-referred noise reads 0.42 dB high.
     - Every signal figure is referred to the input pins.
     - Settle and noise benches (step amplitude and noise gain taken at the pins); row
       model_noise once the model is built.
   * - 8
     - serious
     - At tt a dead amplifier's outputs sit at vocm through Rf and Rin, so a start-up figure on
       the output common mode alone reads 0 mV.
     - The start-up bench drives 100 mV differential input, and its figure err_mv is the larger
       of the differential and the CM error, 20 us after the ramp.
     - Row startup at every corner, ramps of 10 us and 1 ms (startup bench); the planted
       start-up fault tests/faults/startup_hold_to_vdd.patch, which the startup row catches.
   * - 9
     - minor
     - A two-pole loop reaches -180 degrees only at infinite frequency, so its gain margin is
       undefined and a two-pole test would print a non-finite figure.
     - Sweep until the loop gain is 40 dB down; where the phase never reaches -180 degrees the
       gain margin is the bound at the sweep's end, marked as a bound.
     - Loop-gain tests: the two-pole loop (phase margin, and gain margin given as a bound) and
       the three-pole loop (hand-computed gain margin).

The reviews found no fault in the feedback polarity and the gain of +4, the break point of the
stability bench, the offset budget, the bond wire or the CI time. The sign of the CM amplifier's
action on the first stage is left to the schematic; the loop-gain code refuses a loop of
positive-feedback sign, so a wrong sign cannot pass.

Review of the two-path CM amplifier
-----------------------------------

After the first cut the CM amplifier gained a slow path (see the design notes): a second pair
whose sense-side diode gates the folding sources through a 25 kHz low-pass, which raises the CM
loop's DC gain about six-fold. That change was reviewed in the same way, by a review given only
the specification, the plan and a written description of the change, with hand decks of single
devices and no netlist of the amplifier. It found no fatal or serious fault and four minor ones,
numbered C1 to C4 to keep them apart from the plan's findings.

.. list-table::
   :header-rows: 1
   :widths: 4 9 30 30 27

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C1
     - minor
     - The description left open which of the slow pair's diodes drives the folding sources.
       The reference-side diode would make the DC CM loop positive, at -0.77 mS against the
       fast path's 0.15 mS, and latch the outputs at a rail.
     - The sense-side diode (the one whose pair device has its gate on the sense node) drives
       them; the schematic and the design notes say so.
     - The loop-gain code's sign check at 1 Hz (stability bench, every corner); ocm_err_mv of
       the function bench.
   * - C2
     - minor
     - The second pair doubles the input capacitance at the sense node, to about 0.12 pF. With
       Cs at the first cut's minimum of 0.18 pF the sense network's lag would rise from 4.4 to
       8.2 degrees.
     - Cs of 3 Cin or more counts both pairs. Cs is 0.73 pF, six times Cin.
     - Row cm_phase_margin at every corner.
   * - C3
     - minor
     - The plan's CM step budget (a 5 MHz loop reaching 5 mV in 110 ns) no longer closes on
       paper at a 3 MHz crossover, and the slow path adds a tail: a 160 mV move at the OTA
       inputs changes a 1 um tail's current by up to 1.6 uA, which the slow path removes with
       a time constant near 0.9 us, 2.8 mV at 200 ns at ss and 125 C. The reviewer's own
       estimate of the whole response gave 0.3 mV at 200 ns, so the written budget, not the
       circuit, was shown wrong.
     - The tail is 2 um long, which halves that change. The CM crossover is 3.0 to 4.4 MHz
       over the corners, under the plan's 4 MHz at slow_cold; the rows judge the step itself.
     - Rows cm_step_error and cm_step_rebound at every corner, with holds of 10 us.
   * - C4
     - minor
     - The slow path adds a closed-loop mode of about 0.9 us. A CM step bench holding each
       level for 1.5 us takes its final value while part of that tail remains, and reads low.
       An operating point that fails leaves the folding sources' gate charging for several
       microseconds, so idle figures would be wrong.
     - The CM step bench holds each level for 10 us. The function, offset, settle and CM step
       benches void the run when the slow node moves by more than 1 mV while idle.
     - Cmstep, function, offset and settle benches at every corner.

The review found no fault in the headroom, range, stability, start-up on either ramp, the
zero-current state, slewing, output swing, mismatch (an output CM offset sigma near 1.7 mV),
noise or supply current of the changed design. It also found no windup of the slow path,
which the later review of the first cut showed (finding 10 below).


Review of the first cut, and of the plan for the layout and the model
---------------------------------------------------------------------

After the first cut met every row on the schematic, three more reviews were held: a design
review of the netlists and benches by simulation of the schematic in a scratch copy, a review
of the plan's layout and model sections by reading and hand calculation, and a run of the
loop-gain code on loops whose answers were computed independently. Findings 10 to 18 come from
them.

.. list-table::
   :header-rows: 1
   :widths: 4 9 30 30 27

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 10
     - serious
     - After 20 us of 0.75 V differential at the pins, the clipped outputs put the sensed
       common mode 41 to 78 mV high and the slow CM path cuts the folding current by more
       than the fast path can restore. The output CM falls to 0.47 V and takes 4.0 to 4.8 us
       to return within 5 mV.
     - Most of each folding source on a fixed bias (vbf), a trim device on vcms that idles at
       4 uA, a steering device that keeps the slow path's downward reach to those 4 uA, and a
       208 k filter resistor. Recovery is 0.29 to 0.45 us on the schematic (design notes,
       three attempts).
     - Row overdrive_recovery of the project's own, at most 1000 ns at every corner (overdrive
       bench); doc/crossings.rst.
   * - 11
     - serious
     - Gain at tt over 20 mismatch samples spans 3.981 to 4.027 (sigma 0.37%), because the
       rppd units are 2 x 7.47 um. The gain rows judge only the nominal.
     - Units of 5 x 19.01 um (95 um2), still one and four in series. Sigma 0.11% over 40
       samples, DM margin moved by 0.1 degree.
     - Row gain_mismatch of the project's own (function bench, 40 samples at tt, 3 sigma about
       the mean within 3.98 to 4.02); row dm_phase_margin.
   * - 12
     - serious
     - A loop that falls below -40 dB and rises above 0 dB again is judged only up to the first
       point 40 dB down, so the code prints healthy margins for a closed loop with a
       right-half-plane pole pair.
     - Every 0 dB and phase crossing over the whole sweep is judged, and the sweep must reach
       40 dB down somewhere.
     - Loop-gain tests with a resonant path above a -51 dB and a -38 dB dip (both report the bad
       crossing); stability bench at every corner.
   * - 13
     - serious
     - A conditionally stable loop gets a gain margin of -74.9 dB from a phase crossing above
       0 dB, while the closed loop is stable with 15.4 dB of margin above the crossover.
     - The gain margin comes from phase crossings below 0 dB. One above 0 dB gives a separate
       gain-reduction margin (dm_grm_db, cm_grm_db), printed only where such a crossing exists.
     - Loop-gain tests on tests/cases/conditional.sp (gain margin 18.91 dB against 18.905 by
       hand, gain-reduction margin 30.67 dB against 30.668) and on synthetic loops.
   * - 14
     - fatal as written
     - The plan wired only Metal1 to Metal3, but the cmim plates are Metal5 and TopMetal1, so
       the Miller and sense capacitors would be open.
     - Both plates are reached through the kit's via_stack PCell.
     - lvs of jda_ota and jda_cmfb (signoff/jda_ota.toml, signoff/jda_cmfb.toml).
   * - 15
     - serious
     - The model's gm readings by device probes stop the model bench once the core is
       extracted, since the extracted netlist has no such names.
     - gm1 from nets, gm ratios from the schematic alone and labelled so. The noise bench no
       longer reads a device probe, and gm1 is printed by the headroom bench, which runs on
       the schematic (doc/headroom.rst).
     - The model bench on the extracted core at every corner: gm1 from 2 pi f Cc ``|A|`` at
       1 MHz of the OTA block deck, the gm ratios from a schematic operating point, labelled
       so in the model's table. A missing or non-finite parameter fails the bench
       (tests/test_model.py).
   * - 16
     - serious
     - The kit's LU.b flags an N+ transistor only when none of it lies within 20 um of a tie,
       so a 90 um xnp with its far edge 27 um away passes.
     - Tie rows along the output row and beside every NMOS group of the CM amplifier.
       tools/latchup.py checks every part of every N+ area against the ties grown by 20 um
       (a 256-sided polygon inside the circle, so never more lenient).
     - ``make latchup`` on each built GDS in CI, tests on small drawn layouts
       (tests/test_latchup.py), the planted layout fault, and a 'tool:' row in the pending
       list for the kit rule.
   * - 17
     - minor
     - A model without the 50 ohm source resistance reads the noise 0.3 dB high.
     - Rs in both noise terms.
     - Row model_noise, met at every corner; a test with a noise sum worked by hand that a
       missing Rs, a doubled term or swapped gains would miss by 0.5% or more
       (tests/test_model.py).
   * - 18
     - minor
     - In an A B B A row a mirror about the vertical axis maps A onto A, so mirrored routing
       leaves the A and B buses unequal (254 um against 186 um).
     - A and B nets routed as half-turn images with buses of equal length.
     - doc/extraction.rst: extracted capacitance of ip and in, fa and fb, g2p and g2n, drvp and
       drvn within 2% of each other.


Review of the plan for the gain modes
-------------------------------------

Before the gains of 2, 4 and 8 were designed, the new part of the plan was reviewed by reading
and hand calculation with the kit's model cards, given only the specification, the plan, the
locked limits and the as-built netlists. Three serious and five minor faults were shown, none
fatal, and the plan was changed for each. Findings 20, 21, 24 and 25 are covered by the gain
control logic's testbench and by the gain-step bench, which runs the logic in d_cosim inside the
whole amplifier.

.. list-table::
   :header-rows: 1
   :widths: 4 9 30 30 27

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 19
     - serious
     - Gain 2 by halving Rf to 2 k draws about 311 uA from an output at 1.7 V at slow_cold
       devices with vicm 1.0 V, against about 275 uA of output-stage load, so the output stops
       short of its range.
     - Gain 2 doubles the input branch instead (2 k with 4 k), so no gain loads the outputs
       more than gain 4 does. Two input and two feedback branches a side.
     - Rows gain2 and gain2_typical (function bench at gain_setting 2, each output swinging to
       0.7 and 1.7 V); the crossing slow_cold_low (ss, 3.0 V, -40 C, vicm 1.0 V) runs the same
       bench at gain 2 (doc/crossings.rst).
   * - 20
     - serious
     - The gain-step sequence 4, 8, 2, 4 misses the slowest change (2 to 8, slowest at
       slow_hot), so a settle count sized on it lets ready rise with the output 0.3% off.
     - The code steps through all six changes at every corner, SETTLE_CYCLES is sized on the
       worst with two cycles of margin, and ready's margin is a row.
     - Rows gainstep_settling and gainstep_ready_margin (gain-step bench, the code stepped 4,
       2, 8, 4, 8, 2, 4, every corner). The bench's slowest change is 4 to 8 at slow_hot, a
       little slower than 2 to 8, and SETTLE_CYCLES is sized on it.
   * - 21
     - serious
     - ready rises about 0.3 us after the reset's release while vdd may still be ramping.
     - ready stays low for a start-up count of at least 1024 cycles after the release; rst_n
       must stay low until vdd is in range.
     - Row logic_bench (the testbench fails any ready before the start-up count after a
       release) and row gainstep_ready_margin, whose start-up case ramps the supply, releases
       rst_n once vdd is in range and compares ready's rise with the output's settling.
   * - 22
     - minor
     - Switch resistance is worst hot, not cold: a switch sized for 5% at slow_cold gives
       6.6% at slow_hot and about 12% at ss, 3.0 V, 125 C, vicm 1.4 V.
     - The 1-unit switch (96 um) is sized at slow_hot, where its Ron is 40 ohm (3.6% of the
       unit's 1.12 k there). 12% is accepted at the crossing.
     - Row noise_100k at slow_hot; the model bench prints each switch's Ron at every corner;
       the crossing slow_hot_high (doc/crossings.rst).
   * - 23
     - minor
     - 0.5 V peak to peak at gain 8 swings each output from 0.2 to 2.2 V, outside its range.
     - The function bench scales its input so that each output swings 0.5 V at every gain.
     - Rows gain2, gain8 and their typical rows (function bench at 1.0, 0.5 and 0.25 V peak
       to peak differential at the pins).
   * - 24
     - minor
     - A reset at gain 2 or 8 clears all controls at once, so both branches of a pair switch
       at the same instant and the loop is briefly without a branch.
     - The level shifters turn a branch on faster than off: the inverting shifters have twice
       the first-stage pull-up, and the non-inverting ones hold their output PMOS on until
       their first stage is near vdd.
     - Row levelshift_reset_order (levelshift bench, both controls of gain 2 and of gain 8
       falling at once, every corner) and row gainstep_reset_excursion (gain-step bench, a
       reset at gain 2 and one at gain 8 with the logic running, every corner).
   * - 25
     - minor
     - A quick return to the gain in force during a change asks for the old branch both on
       and off in the same edge.
     - A request during a change is held until the change is complete.
     - Row logic_bench: directed returns to the gain in force 1 to 5 cycles after a new code,
       from every gain, and the held requests of the seeded random sequence.
   * - 26
     - minor
     - Cf planned from the pair's 2.5 pF alone, while the switches add 0.4 to 0.5 pF at the
       summing node.
     - Cf from the summing node's capacitance with the switches, then raised on the 4-unit
       branch to 1.1 pF for the gain-2 margin (design notes).
     - Rows dm_phase_margin_modes and cm_phase_margin_modes (stability bench at gains 2 and 8,
       every corner).


Review of the plan for power-down
---------------------------------

Before power-down was designed, its part of the plan was reviewed by reading and hand calculation
with the kit's model cards, given the specification, the plan, the locked limits and the as-built
netlists. Three serious faults and one minor were shown, and the plan was changed for each.

.. list-table::
   :header-rows: 1
   :widths: 4 9 30 30 27

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 27
     - serious
     - The bias never starts again after a power-down. The start-up latch is armed only at
       power-on: after a run, release is high, and with vbn held at vss nothing pulls it low
       again, so no kick comes when pd falls and the core waits for leakage. Holding kick low in
       power-down instead fights the kick pull-up, the whole power-down budget.
     - In power-down the latch is armed again (release pulled down to two diodes above vss)
       and the kick pull-up's path is opened by a series device, so nothing draws current. On
       pd's fall the kick fires as at power-on.
     - Row wake_time (wake bench, a power-down entered after a run and one from the start of
       the run, at gains 4 and 8, every corner) and the planted fault
       startup_not_rearmed.patch, which the same row catches.
   * - 28
     - serious
     - A pd shifter with one 0-to-vdd output puts 3.6 V across the gate oxide of every hold at
       fast_hot and skew_hot.
     - The pd shifter gives an N-domain copy (pd_h_n) for the NMOS holds and a P-domain copy
       (run_p) for the PMOS holds. The default pull-up's source sits a diode below vdd, and its
       gate and the cascode's come from run_n, which is at 0 V only once run_p has fallen.
     - Row pd_gate_voltage (wake bench, every MOS of jda_bias and jda_levelshift and the
       output-stage holds, over the whole run: running, in power-down and through both
       transitions, every corner).
   * - 29
     - serious
     - In power-down a differential input drives a current through Rin, Rf and the two CM
       sense resistors, about 0.9 uA at 100 mV, so an input-current row taken with a
       differential input measures that string, not whether an output is driven.
     - The input current is taken with both pins at vicm, from 1 us after pd's rise. The
       power-down input resistance is stated in the datasheet.
     - Row pd_input_current (wake bench); the bench prints pd_input_kohm from the differential
       input that precedes the second wake-up.
   * - 30
     - minor
     - A wake-up after a short power-down starts warm, with the slow CM path's nodes still near
       0.5 V, so a WAKE_CYCLES taken from it lets ready rise early.
     - The wake bench starts from a long power-down with those nodes at 0 V, at gains 4 and 8.
     - Row wake_time (the first wake-up of each wake run); WAKE_CYCLES is sized on it.


Review of the gain modes as built
---------------------------------

Read from the landed netlists, benches and a whole sign-off run in a clean clone, with jda_ota and
jda_cmfb extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 9 30 30 27

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 31
     - serious
     - The gain's spread under mismatch sits at its limit at every gain: 3 sigma about the mean
       reads 3.9824 against 3.98, 1.9924 against 1.99 and 7.9648 against 7.96 (tt, 40
       samples). Forty samples fix a sigma to about 11%, so another draw or the layout's
       gradients can miss.
     - A larger rppd unit, whose area brings 3 sigma within 0.3% of each gain, with noise,
       margins and settling checked again (design notes).
     - Rows gain_mismatch, gain2_mismatch and gain8_mismatch (function bench, 40 samples at
       tt); noise, stability and settle rows at every corner.
   * - 32
     - minor
     - pd high under 20 ns can stop the bias core with its start-up not armed. After one cycle
       high at slow_hot the wake-up exceeds 5 us.
     - The pin tables ask for 20 ns at least.
     - No bench (signoff/pending).
