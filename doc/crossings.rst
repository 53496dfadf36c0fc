Crossings
=========

The crossings that the specification's ranges allow and CI does not run, each bench once
with no mismatch samples. Made on 2026-12-25 by ``python3 tools/crossings.py``
(``make crossings``), which runs
``signoff sim crossings/jackdiffamp_crossings.toml function noise stability settle cmstep offset startup overdrive --corner CORNER --samples 0 -j 4`` for each corner of ``crossings/jackdiffamp_crossings.toml``.
The netlists are those of the main configuration, so jda_ota and jda_cmfb are simulated
extracted. signoff's status reads 'schematic' because jda_bias and jda_fbnet stay
schematics. Rows judged on mismatch samples have no figure here.

Every row that holds at these corners was met at all of them, and every bench ran.

fast_cold
---------

ff, 3.6 V, -40 C, passives bcs, vicm 1.4 V.

.. list-table::
   :header-rows: 1

   * - Row
     - Status
     - Figure
   * - gain_typical
     - not judged here, held at tt only
     - 3.999703 V/V (at least 3.98, at most 4.02) at fast_cold
   * - gain
     - met on the schematic
     - 3.999703 V/V (at least 3.96, at most 4.04) at fast_cold
   * - supply_current
     - not judged here, held at tt only
     - 1.438413 mA (at most 2) at fast_cold
   * - noise_100k
     - met on the schematic
     - 8.106715 nV/rtHz (at most 15) at fast_cold
   * - noise_10k
     - met on the schematic
     - 12.37274 nV/rtHz (at most 25) at fast_cold
   * - dm_phase_margin
     - met on the schematic
     - 80.66 deg (at least 60) at fast_cold
   * - cm_phase_margin
     - met on the schematic
     - 69.35 deg (at least 55) at fast_cold
   * - cm_phase_margin_stretch
     - met on the schematic
     - 69.35 deg (at least 65) at fast_cold
   * - settling
     - met on the schematic
     - 105.012 ns (at most 300) at fast_cold
   * - cm_step_error
     - met on the schematic
     - 0.886879 mV (at most 5) at fast_cold
   * - cm_step_rebound
     - met on the schematic
     - 9.54245 % (at most 20) at fast_cold
   * - startup
     - met on the schematic
     - 2.546144 mV (at most 10) at fast_cold tramp=1e-05; 2 values from 2.5461 to 2.5461
   * - overdrive_recovery
     - met on the schematic
     - 292.128 ns (at most 1000) at fast_cold

Figures printed by the benches::

    function fast_cold: gain=3.9997, idd_ma=1.4384, ocm_err_mv=2.5464
    noise fast_cold: vn_100k_nv=8.1067, vn_10k_nv=12.373, vn_1k_1m_uv=8.0008
    stability fast_cold: dm_pm_deg=80.66, dm_gm_db=31.63, dm_fc_hz=1.199e+07, dm_gm_bound=0, cm_pm_deg=69.35, cm_gm_db=27.17, cm_fc_hz=4.537e+06, cm_gm_bound=0, cm_pm_lc_deg=71.87
    settle fast_cold: settle_ns=105.01
    cmstep fast_cold: dev_mv=0.88688, rebound_pct=9.5425
    startup fast_cold tramp=1e-05: err_mv=2.5461, idd_ma=1.4384, ibias_ua=9.2296
    startup fast_cold tramp=0.001: err_mv=2.5461, idd_ma=1.4384, ibias_ua=9.2296
    overdrive fast_cold: dm_recover_ns=221.33, cm_recover_ns=292.13, recover_ns=292.13
    offset fast_cold: vos_mv=2.6004e-09

fast_hot_low
------------

ff, 3.0 V, 125 C, passives bcs, vicm 1.4 V.

.. list-table::
   :header-rows: 1

   * - Row
     - Status
     - Figure
   * - gain_typical
     - not judged here, held at tt only
     - 3.999428 V/V (at least 3.98, at most 4.02) at fast_hot_low
   * - gain
     - met on the schematic
     - 3.999428 V/V (at least 3.96, at most 4.04) at fast_hot_low
   * - supply_current
     - not judged here, held at tt only
     - 2.340357 mA (at most 2) at fast_hot_low
   * - noise_100k
     - met on the schematic
     - 11.2466 nV/rtHz (at most 15) at fast_hot_low
   * - noise_10k
     - met on the schematic
     - 18.1961 nV/rtHz (at most 25) at fast_hot_low
   * - dm_phase_margin
     - met on the schematic
     - 80.51 deg (at least 60) at fast_hot_low
   * - cm_phase_margin
     - met on the schematic
     - 68.93 deg (at least 55) at fast_hot_low
   * - cm_phase_margin_stretch
     - met on the schematic
     - 68.93 deg (at least 65) at fast_hot_low
   * - settling
     - met on the schematic
     - 95.066 ns (at most 300) at fast_hot_low
   * - cm_step_error
     - met on the schematic
     - 0.832524 mV (at most 5) at fast_hot_low
   * - cm_step_rebound
     - met on the schematic
     - 8.58541 % (at most 20) at fast_hot_low
   * - startup
     - met on the schematic
     - 4.146878 mV (at most 10) at fast_hot_low tramp=0.001; 2 values from 4.1469 to 4.1469
   * - overdrive_recovery
     - met on the schematic
     - 231.188 ns (at most 1000) at fast_hot_low

Figures printed by the benches::

    function fast_hot_low: gain=3.9994, idd_ma=2.3404, ocm_err_mv=4.1475
    noise fast_hot_low: vn_100k_nv=11.247, vn_10k_nv=18.196, vn_1k_1m_uv=11.072
    stability fast_hot_low: dm_pm_deg=80.51, dm_gm_db=31.94, dm_fc_hz=1.115e+07, dm_gm_bound=0, cm_pm_deg=68.93, cm_gm_db=27.06, cm_fc_hz=4.279e+06, cm_gm_bound=0, cm_pm_lc_deg=71.47
    settle fast_hot_low: settle_ns=95.066
    cmstep fast_hot_low: dev_mv=0.83252, rebound_pct=8.5854
    startup fast_hot_low tramp=1e-05: err_mv=4.1469, idd_ma=2.3403, ibias_ua=14.937
    startup fast_hot_low tramp=0.001: err_mv=4.1469, idd_ma=2.3403, ibias_ua=14.937
    overdrive fast_hot_low: dm_recover_ns=180.76, cm_recover_ns=231.19, recover_ns=231.19
    offset fast_hot_low: vos_mv=2.8388e-09

fast_wcs
--------

ff, 3.3 V, 27 C, passives wcs, vicm 1.2 V.

.. list-table::
   :header-rows: 1

   * - Row
     - Status
     - Figure
   * - gain_typical
     - not judged here, held at tt only
     - 3.999469 V/V (at least 3.98, at most 4.02) at fast_wcs
   * - gain
     - met on the schematic
     - 3.999469 V/V (at least 3.96, at most 4.04) at fast_wcs
   * - supply_current
     - not judged here, held at tt only
     - 1.374002 mA (at most 2) at fast_wcs
   * - noise_100k
     - met on the schematic
     - 10.38774 nV/rtHz (at most 15) at fast_wcs
   * - noise_10k
     - met on the schematic
     - 15.44935 nV/rtHz (at most 25) at fast_wcs
   * - dm_phase_margin
     - met on the schematic
     - 84.62 deg (at least 60) at fast_wcs
   * - cm_phase_margin
     - met on the schematic
     - 70.74 deg (at least 55) at fast_wcs
   * - cm_phase_margin_stretch
     - met on the schematic
     - 70.74 deg (at least 65) at fast_wcs
   * - settling
     - met on the schematic
     - 160.475 ns (at most 300) at fast_wcs
   * - cm_step_error
     - met on the schematic
     - 1.04686 mV (at most 5) at fast_wcs
   * - cm_step_rebound
     - met on the schematic
     - 8.64636 % (at most 20) at fast_wcs
   * - startup
     - met on the schematic
     - 2.172559 mV (at most 10) at fast_wcs tramp=1e-05; 2 values from 2.1726 to 2.1726
   * - overdrive_recovery
     - met on the schematic
     - 365.665 ns (at most 1000) at fast_wcs

Figures printed by the benches::

    function fast_wcs: gain=3.9995, idd_ma=1.374, ocm_err_mv=2.1744
    noise fast_wcs: vn_100k_nv=10.388, vn_10k_nv=15.449, vn_1k_1m_uv=10.262
    stability fast_wcs: dm_pm_deg=84.62, dm_gm_db=33.16, dm_fc_hz=7.915e+06, dm_gm_bound=0, cm_pm_deg=70.74, cm_gm_db=29.47, cm_fc_hz=3.199e+06, cm_gm_bound=0, cm_pm_lc_deg=73.07
    settle fast_wcs: settle_ns=160.47
    cmstep fast_wcs: dev_mv=1.0469, rebound_pct=8.6464
    startup fast_wcs tramp=1e-05: err_mv=2.1726, idd_ma=1.374, ibias_ua=8.7864
    startup fast_wcs tramp=0.001: err_mv=2.1726, idd_ma=1.374, ibias_ua=8.7864
    overdrive fast_wcs: dm_recover_ns=298.58, cm_recover_ns=365.67, recover_ns=365.67
    offset fast_wcs: vos_mv=3.0579e-09

slow_cold_low
-------------

ss, 3.0 V, -40 C, passives wcs, vicm 1.0 V.

.. list-table::
   :header-rows: 1

   * - Row
     - Status
     - Figure
   * - gain_typical
     - not judged here, held at tt only
     - 3.999503 V/V (at least 3.98, at most 4.02) at slow_cold_low
   * - gain
     - met on the schematic
     - 3.999503 V/V (at least 3.96, at most 4.04) at slow_cold_low
   * - supply_current
     - not judged here, held at tt only
     - 1.107585 mA (at most 2) at slow_cold_low
   * - noise_100k
     - met on the schematic
     - 9.09695 nV/rtHz (at most 15) at slow_cold_low
   * - noise_10k
     - met on the schematic
     - 13.59014 nV/rtHz (at most 25) at slow_cold_low
   * - dm_phase_margin
     - met on the schematic
     - 83.15 deg (at least 60) at slow_cold_low
   * - cm_phase_margin
     - met on the schematic
     - 69.74 deg (at least 55) at slow_cold_low
   * - cm_phase_margin_stretch
     - met on the schematic
     - 69.74 deg (at least 65) at slow_cold_low
   * - settling
     - met on the schematic
     - 171.861 ns (at most 300) at slow_cold_low
   * - cm_step_error
     - met on the schematic
     - 1.19743 mV (at most 5) at slow_cold_low
   * - cm_step_rebound
     - met on the schematic
     - 9.30838 % (at most 20) at slow_cold_low
   * - startup
     - met on the schematic
     - 0.2528466 mV (at most 10) at slow_cold_low tramp=0.001; 2 values from 0.25285 to 0.25285
   * - overdrive_recovery
     - met on the schematic
     - 438.834 ns (at most 1000) at slow_cold_low

Figures printed by the benches::

    function slow_cold_low: gain=3.9995, idd_ma=1.1076, ocm_err_mv=-0.25101
    noise slow_cold_low: vn_100k_nv=9.0969, vn_10k_nv=13.59, vn_1k_1m_uv=8.9858
    stability slow_cold_low: dm_pm_deg=83.15, dm_gm_db=33.39, dm_fc_hz=7.777e+06, dm_gm_bound=0, cm_pm_deg=69.74, cm_gm_db=28.31, cm_fc_hz=3.093e+06, cm_gm_bound=0, cm_pm_lc_deg=72.27
    settle slow_cold_low: settle_ns=171.86
    cmstep slow_cold_low: dev_mv=1.1974, rebound_pct=9.3084
    startup slow_cold_low tramp=1e-05: err_mv=0.25285, idd_ma=1.1075, ibias_ua=7.0856
    startup slow_cold_low tramp=0.001: err_mv=0.25285, idd_ma=1.1075, ibias_ua=7.0856
    overdrive slow_cold_low: dm_recover_ns=276, cm_recover_ns=438.83, recover_ns=438.83
    offset slow_cold_low: vos_mv=2.6109e-09
