Design notes
============

Failures met while designing, each with its cause and fix. Figures come from schematic runs at
the corner named, with the scratch decks of the time; they are not sign-off figures.

Output common mode 21 mV below vocm
-----------------------------------

The first cut put the output common mode at 1.179 V against a vocm of 1.200 V at tt (operating
point, schematic). The CM amplifier has a low gain by design, so the whole loop holds the output
common mode only as well as the current that the CM control devices must carry matches the
current that the CM amplifier's diode sets. The control devices were 8/1 um and sat at a VDS of
0.37 V against the diode's 0.92 V, so channel-length modulation alone left them 1.6 uA short,
and the CM amplifier needed 21 mV of input to make it up.

Fix: control devices and diode lengthened to 3 um at the same W/L. The output common mode is now
within 1 mV of vocm at tt. The longer devices also cut their flicker noise, and the vcmc pole
stays near 40 MHz, about ten times the CM crossover.

Noise margin at slow_hot with a pair of W/L 600
------------------------------------------------

With four 150/1 um units a side (W/L 600) at 110 uA, the pair ran at about 0.18 uA a square,
where the kit's HV PMOS gives a gm/Id near 13.5 and not the 16 that the budget assumed. The
pair's gm was 1.32 mS at slow_hot, and the noise bench read 14.3 nV/rtHz at 100 kHz against the
limit of 15 (schematic, ``signoff sim signoff/jackdiffamp.toml noise --corner slow_hot``, with a
scratch bias of the same constant-gm core). By hand, the folding sources and the PMOS loads put
more noise at the input than the pair itself, and both fall as 1/gm1 squared.

Fix: four 250/1 um units a side (W/L 1000), with Cf scaled to the larger gate capacitance. The
same run gave gm1 of 1.53 mS and 13.0 nV/rtHz, and both loops kept more than 79 degrees at
every corner. The pair's current of 110 uA a side and the slew rate are unchanged.

Output common mode 10 to 17 mV off with the real bias
------------------------------------------------------

With the constant-gm bias in place, the output common mode sat 10 to 17 mV below vocm at the
five corners (``signoff run signoff/jackdiffamp.toml``, schematic, function bench figure
ocm_err_mv), and the start-up row failed at four of them, because its figure counts the CM
error and its limit is 10 mV. The amplifier itself started every time. The CM amplifier's
transconductance into the folding nodes is only about 0.2 mS, which the CM crossover sets, so
every 1 uA of current-ratio error at a folding node costs 5 mV. The PMOS current unit ran 1.8%
above the NMOS unit (the NMOS that makes vbp sits at a VDS of 2.2 V), and channel-length
modulation in the loads, folding sources and CM control devices added more. Cascoding the vbp
leg in a scratch copy moved the error to +24 to +35 mV and broke start-up, since the cascode's
gate is itself made from vbp. Trimming ratios would also leave the random error that mismatch
adds at each folding node.

A first try at a slow path drove the folding sources from vcmc through a low-pass. It left
+9 to +13 mV, because the vcmc diode (L of 3 um) and the folding sources (L of 8 um) differ in
threshold.

Fix: a second, slow CM pair whose sense-side diode has the folding sources' length drives
them through a 416 k rppd resistor into their own 15 pF of gate capacitance, a 25 kHz
low-pass. At DC the CM loop has about six times the fast path's gain, and at the crossover the
fast path alone acts as before. The output common mode is now within 1.7 mV of vocm at every
corner, both loops keep more than 71 degrees, and the start-up row passes. The bias's vbn no
longer gates any device outside the bias block.

The stability bench's DC solution then failed at tt (gmin and source stepping both gave up),
since the bias has a zero-current state and the CM loop a high DC gain. Nodesets on the bias,
CM and output nodes of both boards fixed it at every corner, with the margins unchanged.

Folding-source margin from simple cascode bias generators
---------------------------------------------------------

The folding sources must keep 0.1 to 0.15 V above their saturation voltage at every corner,
and no more, because the first-stage output sits only about 0.85 V above vss at 125 C. A
self-cascode, a knee replica, a plain diode and resistor schemes all missed that window at one
corner or another (bias block decks at the five corners, schematic). The margin needs a fixed
part of about 0.13 V, but every MOS-only offset made from the constant-gm current rises with
temperature, which spread it by 70 to 150 mV.

Fix: vbnc is a cascode replica stacked on a node held by a weak-inversion NMOS follower, whose
gate is a long PMOS diode to vss. The difference of the PMOS and NMOS thresholds gives the fixed
part, and the spread is now 29 mV. The headroom table shows 106 to 138 mV on the folding
sources over the corners.

Start-up latch held in its start state
--------------------------------------

The first start-up latch could stay set at fast_hot, where the core started by leakage before
the kick device acted, and about 5 uA then fought in the latch. The weak devices were 0.5/10 um,
which at full gate drive still carry 5 to 27 uA in this kit.

Fix: pull-ups of 0.3/40 um (1.2 uA at most) against a full unit that releases the latch, and an
11/1 um release pull-up. The first latch also put 3.6 V from gate to drain on two devices that
were off; cascodes gated from the rails now keep every gate within 3.09 V of the other
terminals at fast_hot. In the bias block's own decks, start-up now completes on 10 us and 1 ms
ramps at the five corners and at three crossing corners, and the start-up devices carry at most
9 pA once the core runs.

CM loop gain that never fell 40 dB
----------------------------------

The first stability runs, with the 5 pF loads returned to the bench ground outside the bond
wire, showed the CM loop gain falling to -42 dB near 100 MHz and then rising to -1 dB at
10 GHz, with more 0 dB crossings there (schematic, scratch bias, tt). That return is the bond
wire resonating with the loads, a passive path that holds none of the amplifier's gain, and
sweeping further did not reach -40 dB.

Fix: the loads return to the die's vss, where the ADC's sampling capacitors on the same chip
return. The loop-gain code first ended the band at the first point 40 dB down. It now judges
every 0 dB and phase crossing over the whole sweep and asks only that the sweep reach 40 dB
down somewhere, since a band that ends early hides a resonant path that climbs back above
0 dB. Its tests hold such a loop. The inductor-and-capacitor break is judged on the same
frequencies as the two-injection CM loop.

Slow CM path wound up by an overdrive
-------------------------------------

An overdrive of 0.75 V differential at the pins for 20 us clips both outputs, and the sensed
common mode then sits 185 mV high (tt), because the output that rises has more room than the
one that falls. The slow path held all of the folding current, so it cut that current by more
than the fast path's 40 uA can restore, and after the overdrive the output common mode fell to
0.47 V and took 4.0 to 4.8 us to come back within 5 mV. The project's overdrive bench
(``signoff sim signoff/jackdiffamp.toml overdrive --corner C``, schematic) records three
attempts, each at the five corners:

- Attempt 1. Most of each folding source moved to a fixed bias (vbf, a current unit into a
  diode at the folding sources' length), and a trim device of 30 uA a side on vcms, so the slow
  path could move the folding current by 30 uA at most. The recovery was 1.8 to 2.2 us. The
  slow path still wound fully, and the fast path needed about 75 mV of CM error to make up
  30 uA while vcms recovered with a time constant near 0.8 us.
- Attempt 2. The downward authority made small. A steering device takes 0.8 of the reference
  side's current from the sense side's diode, so the diode idles at 2 uA and the trim devices
  (twice the diode) at 4 uA, while the comparison's gain rises 1.8 times. An overdrive can take
  away only those 4 uA, and the upward reach is 36 uA. The recovery was 0.80 to 1.27 us, set by
  vcms climbing back from 0 V through the 416 k filter resistor.
- Attempt 3. The filter resistor cut to 208 k, a pole near 500 kHz. The recovery is 0.29 to
  0.45 us (worst at slow_cold) and the differential output recovers in 0.20 to 0.28 us. The CM
  margin dropped by about 2 degrees, to 67.7 degrees at fast_hot. With jda_ota and jda_cmfb
  extracted the recovery is 0.62 us at slow_cold (``signoff run signoff/jackdiffamp.toml``).

The overdrive recovery is now a row of the project's own, overdrive_recovery, at most 1000 ns
at every corner.

Output common mode under mismatch
---------------------------------

With the slow path's gain limited by its small authority, the CM loop's DC transconductance
fell from about 2.7 mS to 0.9 mS (by hand, from the pairs' currents and the mirror ratios), and
the output CM offset under mismatch rose from a sigma of 1.07 mV to 4.9 mV (function bench, 40
samples at tt, schematic, figure ocm_err_mv). The largest error was the fixed folding bias, a
single current unit whose mismatch reaches both folding nodes alike. Four units into a diode
four times as wide brought the sigma to 2.8 mV on the schematic (2.1 mV with the core
extracted), for 30 uA more supply current. The nominal offset is 0.2 to 4.3 mV over the corners (largest at
fast_hot), against 1.7 mV before. The start-up row counts this error and has 5.7 mV of room at
its worst corner.

Gain spread of the feedback network
-----------------------------------

The gain at tt under mismatch had a sigma of 0.37% with rppd units of 2 x 7.47 um, so 4 of 20
samples fell outside the typical gain limits of 3.98 to 4.02. The units are now 5 x 19.01 um
(95 um2, six times the area), still one unit for Rin and four in series for Rf. Over 40 samples
at tt the gain spans 3.9871 to 4.0064 with a sigma of 0.11%, and 3 sigma about the mean lies
within 3.9861 to 4.0114 (function bench, schematic). The differential margin moved by 0.1
degree. The row gain_mismatch holds this at tt.

Operating point of the extracted core
-------------------------------------

With jda_ota and jda_cmfb extracted, the stability bench's DC solution failed at tt (gmin and
source stepping both gave up, then the transient fallback stopped on a small time step), and
the function, noise, settle, CM step, offset and overdrive benches converged only through
ngspice's transient fallback, which signoff notes because it can leave a bias loop unsettled
(``signoff run signoff/jackdiffamp.toml``, extracted). The extracted netlist splits every
finger into its own device and adds about 200 wiring capacitors, which the solver's
continuation methods did not get through from a cold start.

Fix: guesses at the working point of the bias nets, the CM control nodes and the first-stage
outputs, in ``benches/operating_point.inc`` for the benches that instantiate the amplifier as
xdut and in the stability bench for both of its boards, and the starting output levels in the
settle and overdrive benches. Every nominal run at tt now converges without the fallback. In
the last ``signoff run``, 13 of the 40 mismatch samples of the function and offset benches, and
the function, noise and CM step benches at slow_cold, still reached their operating point
through it, which signoff notes. Those runs are kept, because each of these benches checks that
the slow CM node is at rest before it measures, and the stability bench, whose AC runs would
take a bad operating point as it is, converges at every corner.

Input coupling in the drawn pair
--------------------------------

The first drawing of jda_ota ran the gate tracks of ip and in 0.3 um apart, which coupled the
two inputs by 40 fF in the extraction (``signoff extract signoff/jda_ota.toml jda_ota``). At
1 um apart the coupling is 14.8 fF. Most of the remaining 224 fF on each input is the gate area
of the pair as the extraction books it (about 160 fF to the well on s), not wiring.

Working point of the model's OTA deck
-------------------------------------

The first OTA block deck of the model closed the differential loop at DC through 1 GH
inductors to a copy of jda_fbnet and injected the AC drive through 1 F capacitors, so that the
loop was open above a few millihertz. At slow_cold the DC solution failed and ngspice's
transient fallback could not settle a loop with time constants of days, and with the bias leg
of the second planted fault it came to rest with the bias off: A0 read 3e-7 and noise_err_db
62 dB (``signoff sim signoff/jackdiffamp.toml noise model function``, on a copy with the fault).

Fix: the deck runs the core open loop at every frequency, with its inputs at the closed loop's
common mode, its outputs held at vocm by the CM amplifier, and each output loaded by a
noiseless resistor of Rf to vocm. Nothing in the deck is asymmetric, so the differential
output rests at zero without a DC feedback path. Its working point now converges directly at
all five corners, with and without the fault, and the model agrees with the whole amplifier
within 0.005 dB (``signoff sim signoff/jackdiffamp.toml model``).

gm1 from nets
-------------

The model takes gm1 as 2 pi f Cc ``|A|`` at 1 MHz from the OTA block deck, because the extracted
netlist has no device names to probe. At tt that reads 1.55 mS, while the schematic's operating
point gives 1.74 mS for the four devices of a side, and the schematic block deck gives the same
1.55 mS as the extracted one. So the difference lies in the method, not in the layout. Its cause
was not traced. gm1 enters the model only through the pair's and the folding devices' current
mismatch terms, which are below 0.02 mV each.

Gain-2 margin with Cf sized for gain 4
--------------------------------------

The first switched network put 0.75 pF across the 4-unit feedback branch, Rin Cin / Rf for the
1 k input branch and about 3 pF at the summing node. At gain 2 the 2 k input branch doubles
the feedback pole's time constant while the crossover rises to 17 MHz, and the DM margin read
64.7 degrees at fast_hot and 65.7 at skew_hot against 60 (``signoff sim
signoff/jackdiffamp.toml stability --corner fast_hot``, core extracted, the level shifters then
a placeholder that put vdd or 0 V on the switch gates).

Fix: 1.1 pF on the 4-unit branch, between the 0.75 pF of gain 4 and the 1.5 pF of gain 2. The
same run gave 68.6 degrees at gain 2 and 82.3 at gain 4 at fast_hot, and the gain-4 settling at
slow_cold grew from 174 to 184 ns against 300 (``signoff sim signoff/jackdiffamp.toml settle
--corner slow_cold``). A full 1.5 pF gave 72.6 degrees at gain 2 but 195 ns of settling. The
8-unit branch keeps 0.38 pF, since only the 1 k input branch is used with it.

Level shifter current at skew_hot
---------------------------------

The first cut of jda_levelshift gave each shifter about 3 uA of first-stage pull-up at tt. The
current follows the bias unit, which is largest at 125 C with bcs passives, and two controls
high drew 9.8 uA at skew_hot against the budget of 10 uA (levelshift bench, schematic). Fix:
the pull-ups were halved. The bench now reads 6.3 uA at skew_hot with two controls high, and
the slowest edge at slow_cold, an rin2 branch turning off, took 15.6 ns. With the estimated
wire loads added later (30 fF on each gate line) it takes 26 ns, against two clock cycles of
40 ns.

Working point at gain 2
-----------------------

With the level shifters in place, the stability bench at tt and gain 2 and one mismatch sample
of the function bench at gain 2 (tt, sample 24) found no operating point. Gmin and source
stepping failed, and so did ngspice's transient fallback ("timestep too small"), with a
singular matrix reported at the inner nodes of an idle branch (``signoff sim
signoff/jackdiffamp.toml stability --corner tt``, core extracted). The idle branches hang from
the pins and outputs through up to eight rppd units and an off switch, and the level shifters'
nodes start anywhere. Working-point guesses for the switch gates, the level shifters' first
stages and the network's inner nodes, each at its level for the gain in gain_setting, cut the
fallbacks among the function bench's 120 mismatch samples at tt from 32 to 21, but with the
estimated wire loads added another sample at gain 2 (sample 21) failed the same way.

Fix: the guesses stay, and the configuration allows 1000 Newton iterations for the DC solution
(itl1, 100 by default), so that it converges before gmin and source stepping are tried. Every
one of the 123 runs of ``signoff sim signoff/jackdiffamp.toml function --corner tt --samples
40`` then converged directly, with the same figures as before to the digits printed.

Logic clocked twice a cycle in d_cosim
--------------------------------------

The first gain-step deck passed the clock to Icarus through an adc_bridge with in_low 0.4 V and
in_high 0.8 V. A short deck with START_CYCLES of 8 raised ready after about 80 ns instead of
160 ns. The bridge gives an unknown value while its input lies between the two thresholds, and
Verilog counts both 0 to x and x to 1 as rising edges, so every flop was clocked twice a cycle.
Fix: the deck's input bridge has one threshold, vddl/2, for both in_low and in_high, and every
code and reset edge of the deck lies 10 ns from a clock edge. The same deck then counted the
cycles as the RTL testbench does.

Settle count sized on the gain-step bench
-----------------------------------------

The RTL first held ready low for 32 cycles after the overlap, a guess. The gain-step bench then
ran at the five corners (``signoff sim signoff/jackdiffamp.toml gainstep``, jda_ota and jda_cmfb
extracted). Its slowest change was 4 to 8 at slow_hot, 273.6 ns from the taking edge to 0.1%,
slightly slower than 2 to 8 (257.1 ns), which the plan's review had named. Fix: SETTLE_CYCLES is
14, the least count that leaves ready two cycles behind that settling at 50 MHz, since ready
rises 2 + SETTLE_CYCLES cycles after the taking edge.

Power-down defaults on vbn
--------------------------

The first pd shifter took the gates of its default pull-up and its cascode from vbn, which sits
near 0.9 V while the amplifier runs and at 0 V in power-down. The wake bench (``signoff sim
signoff/jackdiffamp.toml wake --corner tt``, jda_ota as a schematic) read 3.26 V from gate to
source on the default pull-up at vdd of 3.3 V. After pd falls the shifter's output run_p reaches
vdd within about 0.3 us, while vbn stays at 0 V until the bias core has started, so the default
saw almost the whole supply for that time at each wake-up, and would at 3.6 V. Fix: both gates
come from run_n, the shifter's N-domain copy of run_p, which is 0 V only once run_p has fallen
and rises with it. The same run then read 2.99 V at tt, the largest on the release cascode, and
the shifter no longer needs vbn.

Start-up latch not armed again at -40 C
---------------------------------------

The first re-arm device was an NMOS gated by pd_h_n that pulled release down onto a PMOS, and
then onto two NMOS diodes, so that release would stop about 1 V above vss and keep the supply
off the oxides of the release cascode and the kick pull-up. At slow_cold the wake bench's second
wake-up never came: release stayed at 2.97 V through the power-down. pd_h_n is vdd less an NMOS
threshold with body effect, 2.07 V at 3.0 V and -40 C, and the diodes held the device's source
at 1.26 V, which left it under threshold. Fix: the re-arm device's gate is pd_h, the shifter's
full-swing output, whose source stays at two diode drops (0.7 V hot, 1.3 V cold), so its
gate-to-source voltage is at most 2.9 V. The kick pull-up was shortened from 40 to 20 um, since
it now starts from release at up to 1.3 V instead of 0 V. Wake-up at slow_cold is then 4.1 us
at both gains, with every corner's largest gate voltage at most 3.23 V (fast_hot, release
cascode).

Gain controls held through power-down in the wake bench
-------------------------------------------------------

The first wake bench held the controls of gain 8 through the power-down and read 37 to 246 uA of
supply current there: the shifters' first-stage sinks pulled against the holds of run_p. The
logic holds every control at 0 in power-down, so this was a fault of the bench, not of the
circuit. Fix: the gain controls of every bench fall to 0 V while pd is asked for and return when
it falls, as the logic drives them. The power-down current is then 0.10 to 0.27 uA at both gains.

Gain spread at its limit at every gain
--------------------------------------

With the 5 x 19.01 um units (95 um2), 3 sigma about the mean of the gain under mismatch reached
3.9824 at gain 4, 1.9924 at gain 2 and 7.9648 at gain 8, each at its limit of 3.98, 1.99 and
7.96 (function bench, 40 samples at tt, in the last ``signoff run signoff/jackdiffamp.toml``). A
sigma from 40 samples is known only to about 11%, so another draw, or the gradients of the
drawn network, could miss.

In the kit's rppd model the local sigma of the sheet resistance is 1.5% um over sqrt(W L), and
W and L each vary by 0.01 um^1.5 over the square root of the other dimension. The sheet term
dominates, so a unit's sigma falls almost as the square root of its area. For the old unit the
law gives 0.162%. Since the two sides of the network average, the gain's sigma is the unit's
times 0.79 at gain 4, 0.61 at gain 2 and 0.75 at gain 8.

Fix: every unit is 10 x 38.19 um (382 um2, four times the area), which the law puts at 0.079%.
The length is a little short of twice 19.01 um because the contact heads' resistance halves
with the width, so the unit reads 998.8 ohm at tt and 1119.6 ohm at slow_hot against 1000.2 and
1119.7 before (model bench). Cf is unchanged.

The seeds and the devices are the same as before, so the function bench drew the same samples,
and every sample's gain error fell to about half. We aimed for both ends of mean plus and minus
3 sigma within 0.3% of each gain. They now lie within 0.25%, so the lower end at gain 4 allows
a sigma 25% larger than this draw's. A second draw (``--seed 2``) gave 3.9910 to 4.0083, 1.9969
to 2.0029 and 7.9847 to 8.0124.

The units' capacitance to substrate rose from about 10 fF to 37 fF each (one unit, AC at tt).
It lies along the strings and at the switch ends. The least DM margin fell by 0.7 to 1.0 degree
(fast_hot), and at gain 2 the crossover there moved from 17.29 to 17.16 MHz. By hand, the extra
capacitance along the 4-unit string alone puts a few tenths of a degree of lag into the
feedback at that crossover. The CM margin fell by 0.1 to 0.15 degree, and settling became
slightly faster. Noise did not move, because the units' resistance is the same.

Before is the last ``signoff run``. After is ``signoff sim signoff/jackdiffamp.toml function
--corner tt``, ``noise stability settle`` at the five corners and ``model --corner
tt,slow_hot``. In both, jda_fbnet is its schematic and jda_ota and jda_cmfb are extracted. The
worst corner is given in parentheses.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Before
     - After
   * - Gain 4 under mismatch, mean and sigma
     - function, tt, 40 samples
     - 3.9985, 0.0054 (0.135%)
     - 3.9989, 0.0029 (0.072%)
   * - Gain 4, mean plus and minus 3 sigma
     - function, tt, 40 samples
     - 3.9824 to 4.0147
     - 3.9902 to 4.0075
   * - Gain 2 under mismatch, mean and sigma
     - function, tt, 40 samples
     - 1.9995, 0.0024 (0.119%)
     - 1.9997, 0.0012 (0.058%)
   * - Gain 2, mean plus and minus 3 sigma
     - function, tt, 40 samples
     - 1.9924 to 2.0066
     - 1.9962 to 2.0032
   * - Gain 8 under mismatch, mean and sigma
     - function, tt, 40 samples
     - 7.9967, 0.0106 (0.133%)
     - 7.9973, 0.0055 (0.069%)
   * - Gain 8, mean plus and minus 3 sigma
     - function, tt, 40 samples
     - 7.9648 to 8.0285
     - 7.9808 to 8.0137
   * - Noise at 100 kHz, gain 4, nV/rtHz
     - noise, slow_hot
     - 12.621
     - 12.619
   * - Noise at 100 kHz, gains 2 and 8, nV/rtHz
     - noise, slow_hot
     - 17.267 and 11.546
     - 17.265 and 11.545
   * - Least DM margin at gains 2, 4 and 8, degrees
     - stability, five corners
     - 68.4, 82.2, 83.5 (fast_hot)
     - 67.4, 81.5, 82.6 (fast_hot)
   * - Least CM margin at gains 2, 4 and 8, degrees
     - stability, five corners
     - 68.7, 68.6 (fast_hot), 68.6 (skew_hot)
     - 68.5, 68.5 (fast_hot), 68.5 (skew_hot)
   * - Slowest settling at gains 2, 4 and 8, ns
     - settle, five corners
     - 119.5, 183.5, 260.7 (slow_cold)
     - 116.4, 182.0, 257.3 (slow_cold)
   * - Model against transistors, noise from 1 kHz to 1 MHz, dB
     - model, tt and slow_hot
     - -0.0050 (slow_hot)
     - -0.0041 (slow_hot)

The notes below come from runs with the drawn cells extracted, each named with its bench and
corner (``signoff sim signoff/jackdiffamp.toml BENCH --corner CORNER``).

Level shifters' P-domain copies floating in power-down
------------------------------------------------------

With jda_levelshift extracted, the wake bench read 119.5 uA in the long power-down at tt and
60 uA at slow_cold, against the 1 uA of pd_current. The four P-domain copies (rin2_inverse_p,
rf8_inverse_p, rin1_inverse_p, rf4_inverse_p) have no hold in power-down: their pull-ups sit on
vbp, which is at vdd, and their followers' gates are held at vdd as well. The DC solution fell
back to ngspice's transient start, which left them at 1.7 to 2.1 V, and every shifter's output
PMOS and NMOS were then both partly on. On silicon these nodes would drift by leakage alone, so
the schematic's 3 fF estimates had only hidden the fault.

Fix: a 0.5/0.5 um PMOS hold from vdd on each P-domain copy, gated by run_p like the first-stage
holds. It sets the state that gain 4 has anyway and draws no current. The long power-down then
reads 0.10 uA at slow_cold.

Wake-up over 5 us with every cell extracted
-------------------------------------------

With all five cells extracted, the wake-up at slow_cold and gain 8 took 5.006 us against the 5 us
of wake_time. On a wake-up, only the default pull-up lifts run_p until pd_h falls and the latch
takes over, and at -40 C it carries about 0.1 uA. run_p now has 27 fF of wiring inside
jda_levelshift on top of the 20 fF estimated between cells, where the schematic had carried
20 fF in all. pd_h fell 1.09 us after pd, and the extracted bias added about 0.3 us to its own
start.

Fix, in two steps at slow_cold, gain 8:

- pd_h's inverter PMOS went from 1/0.5 to 0.3/2 um, so pd_h falls while run_p is still near 1.8 V.
  pd_h then fell 0.78 us after pd. A stronger inverter NMOS and a weaker pd_h_p pull-up as well
  were tried and gained nothing (4.70 against 4.65 us, with jda_bias as its schematic), so they
  were left out.
- The default went from 0.3/60 to 0.3/30 um. The power-down current rises from 0.10 to 0.17 uA at
  slow_cold and from 0.27 to 0.43 uA at fast_hot, within the 1 uA of pd_current.

The wake-up now takes 4.77 us at slow_cold, gain 8. The margin is small, and the slow part is the
bias itself, whose vbp line must discharge its 50 x 50 um decoupling capacitor by about 1.1 V.

Release cascode at 3.31 V at fast_hot
-------------------------------------

With jda_bias extracted, pd_gate_voltage read 3.307 V at fast_hot against 3.3 V, on the release
cascode, whose gate is at vdd. In power-down the re-arm diodes hold release at 0.38 V at 125 C,
and as pd_h falls on a wake-up it pulled release down to 0.29 V. The schematic read 3.23 V. The
extraction adds 2.1 fF of wire from pd_h to release and 2.4 fF from core_gate, which falls with
the kick, against a hold capacitor of 10 x 10 um.

Fix: the hold capacitor is 14 x 14 um, about twice the capacitance. The figure is now 3.273 V at
fast_hot, a margin of 27 mV that rests on the re-arm diodes' level at 125 C.

Stability bench in ngspice's transient fallback
-----------------------------------------------

The stability bench with every cell as its schematic (``--schematic`` at tt, as ``make
extraction`` runs it) reported positive feedback at 1 Hz in the CM loop of the second board. Its
operating point had failed Newton, gmin and source stepping, and the transient fallback cannot
build current in the 1 GH inductors of the inductor-and-capacitor break, so that board's outputs
ended at 8 mV with drvp at vdd. The two boards have the same DC equations, so the trouble was
only in which start the solver took.

Fix: nodesets on the start-up latch (release at vdd, kick at 0 V) and the power-down lines
(run_p at vdd, pd_h and pd_h_n at 0 V) of both boards, on top of the bias lines and switch gates
already set, and a 1 Tohm shunt from every node to ground (``.option rshunt=1e12``), in this
bench only. Nodesets alone were not enough: guesses at the bias core's levels made Newton fail at
slow_cold and sent each of its runs past signoff's 30-minute limit, and without them it failed
at tt and gain 2. With the shunt, the first AC analysis of all 15 runs (five corners, three
gains) converged without the transient fallback, in 7 to 53 s, on the extracted netlists of the
CI run. The shunt conducts 1 pA per volt, far below any current the bench measures. With every
cell as its schematic the bench was not run again with the shunt, and ``make extraction``
records what it gives.
