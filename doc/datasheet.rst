jackdiffamp datasheet
=====================

jackdiffamp is a fully differential ADC driver with a gain of 4 and 15 nV/rtHz of input-referred
noise at 100 kHz, for a pressure-sensor chip on IHP SG13G2. It uses the kit's sg13_hv MOS devices,
rppd resistors and cap_cmim capacitors only, runs from 3.0 to 3.6 V over -40 to 125 C, and drives
5 pF on each output with the output common mode set by the vocm pin.

A PMOS-input folded cascode drives two NMOS common-source output stages with Miller
compensation. The gain is set by equal rppd units, one unit for each input resistor and four in
series for each feedback resistor, so it holds over corners and its spread under mismatch stays
within 0.5%. A continuous-time CM amplifier senses the outputs through resistors and steers the
folding nodes on a fast, low-gain path and a slow, filtered trim path. Most of the folding
current comes from a fixed bias, so an overdrive that clips the outputs cannot wind the trim path
up. A constant-gm bias keeps the input pair's gm proportional to one rppd resistor.

Both feedback loops are measured by the two-injection method of Tian et al. ("Striving for
Small-Signal Stability") at the output-stage drains, with controlled-source baluns that separate
the differential and common-mode returns, and with every voltage referred to the amplifier's own
ground behind a 1 nH, 0.1 ohm bond wire.

Block diagram
-------------

::

                  Rf 4k || Cf
          +-----/\/\/-------------------------------------------------+
          |                                                           |
    inp --/\/\/--+ ip   +-----------+ g2p +----------+ drvp --x-- outp --+-- 5 pF
        Rin 1k         | jda_fc    |-----| jda_out  |            |      |
    inn --/\/\/--+ in   | folded    | g2n | CS stage |  drvn --x-- outn --+-- 5 pF
        Rin 1k   |     | cascode   |-----| + Miller |            |
          |      |     +-----------+     +----------+     +------+------+
          +-----/\/\/---------- ^  ^ ------------------- | jda_cmfb    |<-- vocm
                  Rf 4k || Cf   |  |                     | Rs || Cs    |
                           vcmc |  | vcms                | fast pair   |
                                +--+---------------------+ slow pair   |
                                                         +-------------+
          jda_bias: constant-gm core and start-up, bias lines vbf, vbp, vbpc and vbnc
          x: where the stability bench breaks both loops

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Range
     - Notes
   * - inp, inn
     - input
     - common mode 1.0 to 1.4 V
     - through the 1 k input resistors; the benches drive each pin from 50 ohm
   * - outp, outn
     - output
     - 0.7 to 1.7 V each
     - vod is 4 (v(inp) - v(inn)); 5 pF to vss each
   * - vocm
     - input
     - 1.2 V
     - output common-mode reference, a MOS gate behind the sense network
   * - vdd
     - supply
     - 3.0 to 3.6 V
     - 1.6 mA at tt
   * - vss
     - ground
     -
     - the ADC's sampling capacitors return here

Operating conditions
--------------------

Every row below is judged at five corners. Process, supply, temperature and the passives' corner
move together, and the input common mode changes from corner to corner as the table gives.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - vdd (V)
     - Temperature (C)
     - Resistors and capacitors
     - vicm (V)
   * - tt
     - tt
     - 3.3
     - 27
     - typical
     - 1.2
   * - slow_hot
     - ss
     - 3.0
     - 125
     - wcs
     - 1.0
   * - slow_cold
     - ss
     - 3.0
     - -40
     - wcs
     - 1.4
   * - fast_hot
     - ff
     - 3.6
     - 125
     - bcs
     - 1.0
   * - skew_hot
     - ss
     - 3.6
     - 125
     - bcs
     - 1.4

vocm is 1.2 V at every corner. The supply reaches the die through 1 nH and 0.1 ohm in each rail.

Performance
-----------

.. results: made by tools/datasheet.py

The figures and plots come from ``signoff run signoff/jackdiffamp.toml`` (signoff 1.6c, verdict PASS), whose report.json is dated 2026-12-25. When this section was made, the project stood at commit 64eb3ea.

Every bench simulates jda_ota and jda_cmfb from their extracted layout (capacitance only) and jda_bias and jda_fbnet as schematics. signoff's own netlist column reads 'schematic' while any cell of a run is one, so the Source column below says 'extracted core' for every bench figure and 'model' for a figure of the Python model.

The typical figure is the one at tt. A row judged on mismatch samples has its single figure there, with the statistic in parentheses. A corner cell is empty where the row is not judged, and a figure outside its limit is set in bold. Stretch rows gate nothing.

.. list-table:: Specification
   :header-rows: 1

   * - Parameter
     - Limit
     - Unit
     - tt (typical)
     - slow_hot
     - slow_cold
     - fast_hot
     - skew_hot
     - Min
     - Max
     - Source
     - Status
   * - differential gain, input pins to output pins, 100 kHz (``gain_typical``)
     - at least 3.98, at most 4.02
     - V/V
     - 3.9996
     -
     -
     -
     -
     - 3.9996
     - 3.9996
     - extracted core
     - met
   * - differential gain, input pins to output pins, 100 kHz (``gain``)
     - at least 3.96, at most 4.04
     - V/V
     - 3.9996
     - 3.9993
     - 3.9995
     - 3.9994
     - 3.9995
     - 3.9993
     - 3.9996
     - extracted core
     - met
   * - supply current, idle, from a transient (``supply_current``)
     - at most 2
     - mA
     - 1.5774
     -
     -
     -
     -
     - 1.5774
     - 1.5774
     - extracted core
     - met
   * - input-referred noise at 100 kHz, feedback network included (``noise_100k``)
     - at most 15
     - nV/rtHz
     - 9.9905
     - 12.523
     - 9.0997
     - 11.2
     - 11.363
     - 9.0997
     - 12.523
     - extracted core
     - met
   * - input-referred noise at 10 kHz, feedback network included (``noise_10k``)
     - at most 25
     - nV/rtHz
     - 15.446
     - 19.763
     - 13.594
     - 18.169
     - 19.027
     - 13.594
     - 19.763
     - extracted core
     - met (stretch)
   * - differential loop phase margin, two-injection method (``dm_phase_margin``)
     - at least 60
     - deg
     - 82.7
     - 83.84
     - 84.74
     - 79.65
     - 80.48
     - 79.65
     - 84.74
     - extracted core
     - met
   * - common-mode loop phase margin, two-injection method (``cm_phase_margin``)
     - at least 55
     - deg
     - 69.92
     - 69.8
     - 70.37
     - 68.77
     - 68.84
     - 68.77
     - 70.37
     - extracted core
     - met
   * - common-mode loop phase margin, two-injection method (``cm_phase_margin_stretch``)
     - at least 65
     - deg
     - 69.92
     - 69.8
     - 70.37
     - 68.77
     - 68.84
     - 68.77
     - 70.37
     - extracted core
     - met (stretch)
   * - settling to 0.1% after a 0.5 V differential input step (``settling``)
     - at most 300
     - ns
     - 128.14
     - 153.31
     - 174.61
     - 91.781
     - 93.918
     - 91.781
     - 174.61
     - extracted core
     - met
   * - output common-mode error from 200 ns after a 200 mV input common-mode step (``cm_step_error``)
     - at most 5
     - mV
     - 1.0349
     - 1.0621
     - 1.1974
     - 0.85602
     - 0.9305
     - 0.85602
     - 1.1974
     - extracted core
     - met
   * - opposite output common-mode excursion after a 200 mV input common-mode step, as a share of the first (``cm_step_rebound``)
     - at most 20
     - \%
     - 9.1808
     - 8.5915
     - 9.3084
     - 9.0567
     - 9.6316
     - 8.5915
     - 9.6316
     - extracted core
     - met
   * - output error with 100 mV differential input, 20 us after a supply ramp of 10 us and of 1 ms (``startup``)
     - at most 10
     - mV
     - 2.0468
     - 0.96913
     - 0.24223
     - 4.3286
     - 3.6892
     - 0.24223
     - 4.3286
     - extracted core
     - met
   * - input offset sigma, untrimmed (``offset_sigma``)
     - at most 2
     - mV
     - 0.46646 (sigma of 40 samples)
     -
     -
     -
     -
     - 0.46646
     - 0.46646
     - extracted core
     - met
   * - model against transistors, noise integrated from 1 kHz to 1 MHz (``model_noise``)
     - at least -1, at most 1
     - dB
     - -0.0014754
     - -0.0035234
     - -0.0044186
     - -0.0029593
     - -0.0026985
     - -0.0044186
     - -0.0014754
     - model
     - met
   * - after 20 us of 0.75 V differential at the pins, back within 1 mV differential and 5 mV common mode (``overdrive_recovery``)
     - at most 1000
     - ns
     - 318.6
     - 397.75
     - 616.12
     - 235.77
     - 265.84
     - 235.77
     - 616.12
     - extracted core
     - met
   * - differential gain under mismatch, 3 sigma about the mean (``gain_mismatch``)
     - at least 3.98, at most 4.02
     - V/V
     - 3.9861 to 4.0114 (3sigma of 40 samples)
     -
     -
     -
     -
     - 3.9861
     - 4.0114
     - extracted core
     - met
   * - input-referred noise at 100 kHz from the model (``model_noise_100k``)
     - at most 15
     - nV/rtHz
     - 9.9903
     - 12.52
     - 9.0958
     - 11.196
     - 11.36
     - 9.0958
     - 12.52
     - model
     - met

Both loops are broken at the output-stage drains and measured by two injections. The last column is the CM phase margin with the usual inductor-and-capacitor break.

.. list-table:: Loop margins
   :header-rows: 1

   * - Corner
     - DM phase margin (deg)
     - DM crossover (MHz)
     - DM gain margin (dB)
     - CM phase margin (deg)
     - CM crossover (MHz)
     - CM gain margin (dB)
     - CM phase margin, inductor-and-capacitor break (deg)
   * - tt
     - 82.7
     - 9.428
     - 32.88
     - 69.92
     - 3.699
     - 28.26
     - 72.4
   * - slow_hot
     - 83.84
     - 7.464
     - 33.77
     - 69.8
     - 2.997
     - 28.88
     - 72.24
   * - slow_cold
     - 84.74
     - 7.859
     - 33.16
     - 70.37
     - 3.117
     - 29.41
     - 72.66
   * - fast_hot
     - 79.65
     - 11.27
     - 31.59
     - 68.77
     - 4.32
     - 26.6
     - 71.45
   * - skew_hot
     - 80.48
     - 11.18
     - 32
     - 68.84
     - 4.232
     - 27.06
     - 71.44

Items that are not met or not built yet stand in ``signoff/pending``:

.. list-table:: Pending
   :header-rows: 1

   * - Key
     - Reason
   * - ``lu_b``
     - tool: the kit's LU.b flags an N+ transistor only when none of its active lies within 20 um of a substrate tie, while the specification holds every part of every N+ area outside a well to 20 um; the kit's run_drc.py --table=latchup passed a made-up layout whose N+ area has its near edge 12 um and its far edge 27 um from a tie. tools/latchup.py (make latchup) checks every part on each drawn cell in CI and stands in
   * - ``wide_spacing``
     - the specification asks for the wide-line spacing of Metal1 to Metal5 and TopMetal2 to be measured by a script of the project's own as well; signoff's DRC runs those rules (M1.e, M1.f, Mn.e, Mn.f, TM2.bR) as the specification states them, so the project writes no second check of what signoff checks

.. end of results

Curves
------

The plots are made by ``make datasheet`` from the same run as the tables above. Every curve is a
simulation of the extracted core (jda_ota and jda_cmfb, capacitance only) with jda_bias and
jda_fbnet as schematics, except the dashed noise curves, which are the model's.

.. figure:: datasheet/dm_loop.png

   Differential loop gain by two injections, at tt and at the corner of least margin.

.. figure:: datasheet/cm_loop.png

   Common-mode loop gain by two injections, at tt and at the corner of least margin, with the
   inductor-and-capacitor break at tt for comparison.

.. figure:: datasheet/noise.png

   Input-referred noise density of the transistors (solid) and of the model (dashed) at every
   corner, with the 50 ohm source resistance of each pin noiseless.

.. figure:: datasheet/step.png

   Differential output after a 0.5 V differential input step, at tt and at the corner of
   longest settling.

.. figure:: datasheet/cmstep.png

   Output common mode after a 200 mV step of the input common mode.

.. figure:: datasheet/overdrive.png

   Recovery after 20 us of 0.75 V differential input, which clips both outputs.

Model
-----

``jackdiffamp/model.py`` predicts the gain, the noise at the pins and the offset sigma from
block simulations at each corner (the ``model`` bench). The feedback resistors come from an
operating point of jda_fbnet, and the OTA's DC gain and input noise density from jda_ota with
jda_bias and jda_cmfb run open loop, so the OTA's parameters come from the extracted core. The gain is
(Rf/Rin)/(1 + (1 + Rf/Rin)/A0). The OTA's noise reaches the output with the noise gain
1 + Rf/(Rin + Rs) and each input resistor's with Rf/(Rin + Rs), both referred back over the
pin gain Rf/Rin, with Rs the 50 ohm source resistance of each pin. The offset sigma sums the
Pelgrom terms of the pair, the folding sources, the CM trim and control devices and the PMOS
loads, each scaled by its gm over gm1 (from the schematic), with the kit's mismatch
coefficients, times (Rin + Rf)/Rf.

The model's integrated noise from 1 kHz to 1 MHz must agree with the whole amplifier's .noise
within 1 dB at every corner (row model_noise). A fault in a bias leg that moves gm1 moves the
model's noise with the transistors', and the model's own row model_noise_100k catches it.

Crossings
---------

The crossings that the ranges allow and CI does not run (ff at 3.6 V and -40 C, ff at 3.0 V and
125 C, ff with wcs passives at 27 C, ss at 3.0 V and -40 C with vicm 1.0 V) are simulated by
``make crossings`` with every bench once and no mismatch samples. Every row was met at all four,
with the core extracted. The figures are recorded in the crossings record (doc/crossings.rst).

Layout
------

jda_ota (369.4 x 183.5 um) and jda_cmfb (195.3 x 31.5 um) are drawn from the kit's PCells by the
scripts in ``layout/``, pass the kit's DRC and LVS, and are extracted for every bench. The input
pair is a 2 x 4 common-centroid array in its own well, and the A and B nets of the OTA are routed
as images of each other under a half turn, within 0.3% in extracted capacitance.

.. figure:: jda_ota.png

   jda_ota

.. figure:: jda_cmfb.png

   jda_cmfb

Not covered
-----------

- Mismatch runs only at tt (offset, 40 samples, and the gain's spread, 40 samples).
- Extraction is capacitance only. No RC extraction was run.
- jda_bias and jda_fbnet are simulated as schematics with estimated wire loads.
- ngspice has no periodic noise analysis, and none is needed, because nothing is clocked.
