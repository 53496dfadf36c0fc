Crossings
=========

The crossings that the specification's ranges allow and CI does not run, each bench once
with no mismatch samples. Made on 2026-12-25 by ``python3 tools/crossings.py``
(``make crossings``), which runs
``signoff sim crossings/jackdiffamp_crossings.toml function noise stability settle cmstep offset startup overdrive levelshift --corner CORNER --samples 0 -j 6`` for each corner of ``crossings/jackdiffamp_crossings.toml``.
The netlists are those of the main configuration, so jda_ota and jda_cmfb are simulated
extracted. signoff's status reads 'schematic' because jda_bias, jda_fbnet and
jda_levelshift stay schematics. Rows judged on mismatch samples have no figure here.
Rows at the gain-2 and gain-8 settings run at every crossing, so slow_cold_low also
holds the gain-2 case with each output swinging to 0.7 and 1.7 V, and slow_hot_high is
the corner where the gain switches' resistance is largest.

A row or bench failed at a crossing, as marked below.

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
     - 3.999552 V/V (at least 3.98, at most 4.02) at fast_cold
   * - gain
     - met on the schematic
     - 3.999552 V/V (at least 3.96, at most 4.04) at fast_cold
   * - supply_current
     - not judged here, held at tt only
     - 1.438413 mA (at most 2) at fast_cold
   * - noise_100k
     - met on the schematic
     - 8.141311 nV/rtHz (at most 15) at fast_cold
   * - noise_10k
     - met on the schematic
     - 12.39988 nV/rtHz (at most 25) at fast_cold
   * - dm_phase_margin
     - met on the schematic
     - 83.51 deg (at least 60) at fast_cold
   * - cm_phase_margin
     - met on the schematic
     - 69.17 deg (at least 55) at fast_cold
   * - cm_phase_margin_stretch
     - met on the schematic
     - 69.17 deg (at least 65) at fast_cold
   * - settling
     - met on the schematic
     - 111.514 ns (at most 300) at fast_cold
   * - cm_step_error
     - met on the schematic
     - 0.864904 mV (at most 5) at fast_cold
   * - cm_step_rebound
     - met on the schematic
     - 7.65403 % (at most 20) at fast_cold
   * - startup
     - met on the schematic
     - 2.54757 mV (at most 10) at fast_cold tramp=1e-05; 2 values from 2.5476 to 2.5476
   * - gain2_typical
     - not judged here, held at tt only
     - 1.99987 V/V (at least 1.99, at most 2.01) at fast_cold gain_setting=2
   * - gain2
     - met on the schematic
     - 1.99987 V/V (at least 1.98, at most 2.02) at fast_cold gain_setting=2
   * - gain8_typical
     - not judged here, held at tt only
     - 7.998582 V/V (at least 7.96, at most 8.04) at fast_cold gain_setting=8
   * - gain8
     - met on the schematic
     - 7.998582 V/V (at least 7.92, at most 8.08) at fast_cold gain_setting=8
   * - dm_phase_margin_modes
     - met on the schematic
     - 69.93 deg (at least 60) at fast_cold gain_setting=2; 2 values from 69.93 to 83.9
   * - cm_phase_margin_modes
     - met on the schematic
     - 69.01 deg (at least 55) at fast_cold gain_setting=8; 2 values from 69.01 to 69.19
   * - overdrive_recovery
     - met on the schematic
     - 291.77 ns (at most 1000) at fast_cold
   * - ocm_error
     - met on the schematic
     - 2.54633 mV (at least -10, at most 10) at fast_cold
   * - startup_logic_absent
     - met on the schematic
     - 2.54757 mV (at most 10) at fast_cold tramp=1e-05 vddl=0; 2 values from 2.5476 to 2.5476
   * - noise_100k_modes
     - met on the schematic
     - 11.28567 nV/rtHz (at most 15) at fast_cold gain_setting=2; 2 values from 7.4525 to 11.286
   * - settling_modes
     - met on the schematic
     - 161.014 ns (at most 300) at fast_cold gain_setting=8; 2 values from 88.142 to 161.01
   * - levelshift_current
     - met on the schematic
     - 4.040404 uA (at most 10) at fast_cold
   * - levelshift_current_gain4
     - met on the schematic
     - 0.001013906 uA (at most 0.1) at fast_cold
   * - levelshift_on_delay
     - met on the schematic
     - 9.661 ns (at most 20) at fast_cold
   * - levelshift_off_delay
     - met on the schematic
     - 19.933 ns (at most 40) at fast_cold
   * - levelshift_reset_order
     - met on the schematic
     - 9.197 ns (at least 0) at fast_cold

Figures printed by the benches::

    function fast_cold: gain=3.9996, idd_ma=1.4384, ocm_err_mv=2.5463
    noise fast_cold: vn_100k_nv=8.1413, vn_10k_nv=12.4, vn_1k_1m_uv=8.0359
    stability fast_cold: dm_pm_deg=83.51, dm_gm_db=29.43, dm_fc_hz=1.214e+07, dm_gm_bound=0, cm_pm_deg=69.17, cm_gm_db=27, cm_fc_hz=4.539e+06, cm_gm_bound=0, cm_pm_lc_deg=71.87
    settle fast_cold: settle_ns=111.51
    cmstep fast_cold: dev_mv=0.8649, rebound_pct=7.654
    startup fast_cold tramp=1e-05: err_mv=2.5476, idd_ma=1.4384, ibias_ua=9.2297
    startup fast_cold tramp=0.001: err_mv=2.5476, idd_ma=1.4384, ibias_ua=9.2297
    function fast_cold gain_setting=2: gain=1.9999, idd_ma=1.4425, ocm_err_mv=2.5185
    function fast_cold gain_setting=8: gain=7.9986, idd_ma=1.4424, ocm_err_mv=2.563
    stability fast_cold gain_setting=2: dm_pm_deg=69.93, dm_gm_db=28.05, dm_fc_hz=1.835e+07, dm_gm_bound=0, cm_pm_deg=69.19, cm_gm_db=27.37, cm_fc_hz=4.573e+06, cm_gm_bound=0, cm_pm_lc_deg=71.9
    stability fast_cold gain_setting=8: dm_pm_deg=83.9, dm_gm_db=36.07, dm_fc_hz=6.923e+06, dm_gm_bound=0, cm_pm_deg=69.01, cm_gm_db=26.77, cm_fc_hz=4.657e+06, cm_gm_bound=0, cm_pm_lc_deg=71.76
    overdrive fast_cold: dm_recover_ns=227.97, cm_recover_ns=291.77, recover_ns=291.77
    startup fast_cold tramp=1e-05 vddl=0: err_mv=2.5476, idd_ma=1.4384, ibias_ua=9.2297
    startup fast_cold tramp=0.001 vddl=0: err_mv=2.5476, idd_ma=1.4384, ibias_ua=9.2297
    noise fast_cold gain_setting=2: vn_100k_nv=11.286, vn_10k_nv=16.12, vn_1k_1m_uv=11.169
    noise fast_cold gain_setting=8: vn_100k_nv=7.4525, vn_10k_nv=11.2, vn_1k_1m_uv=7.3622
    settle fast_cold gain_setting=2: settle_ns=88.142
    settle fast_cold gain_setting=8: settle_ns=161.01
    levelshift fast_cold: rin2_rise=1.0005e-06, rin2_on1=1.0018e-06, rin2_fall=1.5005e-06, rin2_off1=1.5204e-06, rin1_rise=2.0005e-06, rin1_off1=2.0016e-06, rin1_fall=2.5005e-06, rin1_on1=2.5102e-06, rf8_rise=3.0005e-06, rf8_on1=3.0018e-06, rf8_fall=3.5005e-06, rf8_off1=3.5192e-06, rf4_rise=4.0005e-06, rf4_off1=4.0014e-06, rf4_fall=4.5005e-06, rf4_on1=4.51e-06, reset2=6.0005e-06, rin2_off2=6.0204e-06, rin1_on2=6.0102e-06, reset8=7.5005e-06, rf8_off2=7.5192e-06, rf4_on2=7.51e-06, current_gain4_early=-2.6733e-11, current_gain4_late=-1.0139e-09, current_rin2=-2.0185e-06, current_rin1=-2.0216e-06, current_rf8=-2.0194e-06, current_rf4=-2.0218e-06, current_gain2=-4.0399e-06, current_gain8=-4.0404e-06 and 6 more
    offset fast_cold: vos_mv=3.1725e-10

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
     - 3.997423 V/V (at least 3.98, at most 4.02) at fast_hot_low
   * - gain
     - met on the schematic
     - 3.997423 V/V (at least 3.96, at most 4.04) at fast_hot_low
   * - supply_current
     - not judged here, held at tt only
     - 2.340362 mA (at most 2) at fast_hot_low
   * - noise_100k
     - met on the schematic
     - 11.37275 nV/rtHz (at most 15) at fast_hot_low
   * - noise_10k
     - met on the schematic
     - 18.29773 nV/rtHz (at most 25) at fast_hot_low
   * - dm_phase_margin
     - met on the schematic
     - 82.69 deg (at least 60) at fast_hot_low
   * - cm_phase_margin
     - met on the schematic
     - 68.75 deg (at least 55) at fast_hot_low
   * - cm_phase_margin_stretch
     - met on the schematic
     - 68.75 deg (at least 65) at fast_hot_low
   * - settling
     - met on the schematic
     - 101.177 ns (at most 300) at fast_hot_low
   * - cm_step_error
     - met on the schematic
     - 0.790088 mV (at most 5) at fast_hot_low
   * - cm_step_rebound
     - met on the schematic
     - 6.89908 % (at most 20) at fast_hot_low
   * - startup
     - met on the schematic
     - 4.146469 mV (at most 10) at fast_hot_low tramp=0.001; 2 values from 4.1465 to 4.1465
   * - gain2_typical
     - not judged here, held at tt only
     - 1.998927 V/V (at least 1.99, at most 2.01) at fast_hot_low gain_setting=2
   * - gain2
     - met on the schematic
     - 1.998927 V/V (at least 1.98, at most 2.02) at fast_hot_low gain_setting=2
   * - gain8_typical
     - not judged here, held at tt only
     - 7.993948 V/V (at least 7.96, at most 8.04) at fast_hot_low gain_setting=8
   * - gain8
     - met on the schematic
     - 7.993948 V/V (at least 7.92, at most 8.08) at fast_hot_low gain_setting=8
   * - dm_phase_margin_modes
     - met on the schematic
     - 68.98 deg (at least 60) at fast_hot_low gain_setting=2; 2 values from 68.98 to 83.59
   * - cm_phase_margin_modes
     - met on the schematic
     - 68.66 deg (at least 55) at fast_hot_low gain_setting=8; 2 values from 68.66 to 68.78
   * - overdrive_recovery
     - met on the schematic
     - 229.37 ns (at most 1000) at fast_hot_low
   * - ocm_error
     - met on the schematic
     - 4.147048 mV (at least -10, at most 10) at fast_hot_low
   * - startup_logic_absent
     - met on the schematic
     - 4.146469 mV (at most 10) at fast_hot_low tramp=0.001 vddl=0; 2 values from 4.1465 to 4.1465
   * - noise_100k_modes
     - missed on the schematic
     - 15.62623 nV/rtHz (at most 15) at fast_hot_low gain_setting=2; 2 values from 10.402 to 15.626, 1 outside
   * - settling_modes
     - met on the schematic
     - 160.897 ns (at most 300) at fast_hot_low gain_setting=8; 2 values from 71.349 to 160.9
   * - levelshift_current
     - met on the schematic
     - 6.004037 uA (at most 10) at fast_hot_low
   * - levelshift_current_gain4
     - met on the schematic
     - 0.006868731 uA (at most 0.1) at fast_hot_low
   * - levelshift_on_delay
     - met on the schematic
     - 7.785 ns (at most 20) at fast_hot_low
   * - levelshift_off_delay
     - met on the schematic
     - 14.227 ns (at most 40) at fast_hot_low
   * - levelshift_reset_order
     - met on the schematic
     - 6.185 ns (at least 0) at fast_hot_low

Figures printed by the benches::

    function fast_hot_low: gain=3.9974, idd_ma=2.3404, ocm_err_mv=4.147
    noise fast_hot_low: vn_100k_nv=11.373, vn_10k_nv=18.298, vn_1k_1m_uv=11.2
    stability fast_hot_low: dm_pm_deg=82.69, dm_gm_db=28.93, dm_fc_hz=1.128e+07, dm_gm_bound=0, cm_pm_deg=68.75, cm_gm_db=26.96, cm_fc_hz=4.288e+06, cm_gm_bound=0, cm_pm_lc_deg=71.46
    settle fast_hot_low: settle_ns=101.18
    cmstep fast_hot_low: dev_mv=0.79009, rebound_pct=6.8991
    startup fast_hot_low tramp=1e-05: err_mv=4.1465, idd_ma=2.3403, ibias_ua=14.937
    startup fast_hot_low tramp=0.001: err_mv=4.1465, idd_ma=2.3403, ibias_ua=14.937
    function fast_hot_low gain_setting=2: gain=1.9989, idd_ma=2.3464, ocm_err_mv=4.0743
    function fast_hot_low gain_setting=8: gain=7.9939, idd_ma=2.3463, ocm_err_mv=4.1923
    stability fast_hot_low gain_setting=2: dm_pm_deg=68.98, dm_gm_db=27.24, dm_fc_hz=1.711e+07, dm_gm_bound=0, cm_pm_deg=68.78, cm_gm_db=27.35, cm_fc_hz=4.319e+06, cm_gm_bound=0, cm_pm_lc_deg=71.49
    stability fast_hot_low gain_setting=8: dm_pm_deg=83.59, dm_gm_db=35.29, dm_fc_hz=6.449e+06, dm_gm_bound=0, cm_pm_deg=68.66, cm_gm_db=26.77, cm_fc_hz=4.403e+06, cm_gm_bound=0, cm_pm_lc_deg=71.4
    overdrive fast_hot_low: dm_recover_ns=184.68, cm_recover_ns=229.37, recover_ns=229.37
    startup fast_hot_low tramp=1e-05 vddl=0: err_mv=4.1465, idd_ma=2.3403, ibias_ua=14.937
    startup fast_hot_low tramp=0.001 vddl=0: err_mv=4.1465, idd_ma=2.3403, ibias_ua=14.937
    noise fast_hot_low gain_setting=2: vn_100k_nv=15.626, vn_10k_nv=23.547, vn_1k_1m_uv=15.434
    noise fast_hot_low gain_setting=8: vn_100k_nv=10.402, vn_10k_nv=16.518, vn_1k_1m_uv=10.252
    settle fast_hot_low gain_setting=2: settle_ns=71.349
    settle fast_hot_low gain_setting=8: settle_ns=160.9
    levelshift fast_hot_low: rin2_rise=1.0005e-06, rin2_on1=1.0028e-06, rin2_fall=1.5005e-06, rin2_off1=1.5147e-06, rin1_rise=2.0005e-06, rin1_off1=2.0014e-06, rin1_fall=2.5005e-06, rin1_on1=2.5083e-06, rf8_rise=3.0005e-06, rf8_on1=3.003e-06, rf8_fall=3.5005e-06, rf8_off1=3.5142e-06, rf4_rise=4.0005e-06, rf4_off1=4.0014e-06, rf4_fall=4.5005e-06, rf4_on1=4.508e-06, reset2=6.0005e-06, rin2_off2=6.0147e-06, rin1_on2=6.0083e-06, reset8=7.5005e-06, rf8_off2=7.5142e-06, rf4_on2=7.508e-06, current_gain4_early=-5.5083e-09, current_gain4_late=-6.8687e-09, current_rin2=-3.0026e-06, current_rin1=-3.0054e-06, current_rf8=-3.0042e-06, current_rf4=-3.0065e-06, current_gain2=-6.0023e-06, current_gain8=-6.004e-06 and 6 more
    offset fast_hot_low: vos_mv=5.8691e-10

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
     - 3.999429 V/V (at least 3.98, at most 4.02) at fast_wcs
   * - gain
     - met on the schematic
     - 3.999429 V/V (at least 3.96, at most 4.04) at fast_wcs
   * - supply_current
     - not judged here, held at tt only
     - 1.373984 mA (at most 2) at fast_wcs
   * - noise_100k
     - met on the schematic
     - 10.43542 nV/rtHz (at most 15) at fast_wcs
   * - noise_10k
     - met on the schematic
     - 15.48708 nV/rtHz (at most 25) at fast_wcs
   * - dm_phase_margin
     - met on the schematic
     - 87.74 deg (at least 60) at fast_wcs
   * - cm_phase_margin
     - met on the schematic
     - 70.57 deg (at least 55) at fast_wcs
   * - cm_phase_margin_stretch
     - met on the schematic
     - 70.57 deg (at least 65) at fast_wcs
   * - settling
     - met on the schematic
     - 170.075 ns (at most 300) at fast_wcs
   * - cm_step_error
     - met on the schematic
     - 1.0224 mV (at most 5) at fast_wcs
   * - cm_step_rebound
     - met on the schematic
     - 6.95505 % (at most 20) at fast_wcs
   * - startup
     - met on the schematic
     - 2.172574 mV (at most 10) at fast_wcs tramp=0.001; 2 values from 2.1726 to 2.1726
   * - gain2_typical
     - not judged here, held at tt only
     - 1.999891 V/V (at least 1.99, at most 2.01) at fast_wcs gain_setting=2
   * - gain2
     - met on the schematic
     - 1.999891 V/V (at least 1.98, at most 2.02) at fast_wcs gain_setting=2
   * - gain8_typical
     - not judged here, held at tt only
     - 7.997626 V/V (at least 7.96, at most 8.04) at fast_wcs gain_setting=8
   * - gain8
     - met on the schematic
     - 7.997626 V/V (at least 7.92, at most 8.08) at fast_wcs gain_setting=8
   * - dm_phase_margin_modes
     - met on the schematic
     - 77.03 deg (at least 60) at fast_wcs gain_setting=2; 2 values from 77.03 to 86.77
   * - cm_phase_margin_modes
     - met on the schematic
     - 70.64 deg (at least 55) at fast_wcs gain_setting=8; 2 values from 70.64 to 70.65
   * - overdrive_recovery
     - met on the schematic
     - 365.147 ns (at most 1000) at fast_wcs
   * - ocm_error
     - met on the schematic
     - 2.172895 mV (at least -10, at most 10) at fast_wcs
   * - startup_logic_absent
     - met on the schematic
     - 2.172574 mV (at most 10) at fast_wcs tramp=0.001 vddl=0; 2 values from 2.1726 to 2.1726
   * - noise_100k_modes
     - met on the schematic
     - 14.37144 nV/rtHz (at most 15) at fast_wcs gain_setting=2; 2 values from 9.5594 to 14.371
   * - settling_modes
     - met on the schematic
     - 250.621 ns (at most 300) at fast_wcs gain_setting=8; 2 values from 102.58 to 250.62
   * - levelshift_current
     - met on the schematic
     - 3.69781 uA (at most 10) at fast_wcs
   * - levelshift_current_gain4
     - met on the schematic
     - 0.001332835 uA (at most 0.1) at fast_wcs
   * - levelshift_on_delay
     - met on the schematic
     - 10.581 ns (at most 20) at fast_wcs
   * - levelshift_off_delay
     - met on the schematic
     - 21.801 ns (at most 40) at fast_wcs
   * - levelshift_reset_order
     - met on the schematic
     - 10.498 ns (at least 0) at fast_wcs

Figures printed by the benches::

    function fast_wcs: gain=3.9994, idd_ma=1.374, ocm_err_mv=2.1729
    noise fast_wcs: vn_100k_nv=10.435, vn_10k_nv=15.487, vn_1k_1m_uv=10.31
    stability fast_wcs: dm_pm_deg=87.74, dm_gm_db=30.54, dm_fc_hz=8.036e+06, dm_gm_bound=0, cm_pm_deg=70.57, cm_gm_db=29.37, cm_fc_hz=3.202e+06, cm_gm_bound=0, cm_pm_lc_deg=73.07
    settle fast_wcs: settle_ns=170.07
    cmstep fast_wcs: dev_mv=1.0224, rebound_pct=6.955
    startup fast_wcs tramp=1e-05: err_mv=2.1726, idd_ma=1.374, ibias_ua=8.7864
    startup fast_wcs tramp=0.001: err_mv=2.1726, idd_ma=1.374, ibias_ua=8.7864
    function fast_wcs gain_setting=2: gain=1.9999, idd_ma=1.3777, ocm_err_mv=2.1733
    function fast_wcs gain_setting=8: gain=7.9976, idd_ma=1.3777, ocm_err_mv=2.1727
    stability fast_wcs gain_setting=2: dm_pm_deg=77.03, dm_gm_db=29.45, dm_fc_hz=1.261e+07, dm_gm_bound=0, cm_pm_deg=70.65, cm_gm_db=29.98, cm_fc_hz=3.227e+06, cm_gm_bound=0, cm_pm_lc_deg=73.11
    stability fast_wcs gain_setting=8: dm_pm_deg=86.77, dm_gm_db=37.27, dm_fc_hz=4.551e+06, dm_gm_bound=0, cm_pm_deg=70.64, cm_gm_db=29.41, cm_fc_hz=3.286e+06, cm_gm_bound=0, cm_pm_lc_deg=73.04
    overdrive fast_wcs: dm_recover_ns=310.24, cm_recover_ns=365.15, recover_ns=365.15
    startup fast_wcs tramp=1e-05 vddl=0: err_mv=2.1726, idd_ma=1.374, ibias_ua=8.7864
    startup fast_wcs tramp=0.001 vddl=0: err_mv=2.1726, idd_ma=1.374, ibias_ua=8.7864
    noise fast_wcs gain_setting=2: vn_100k_nv=14.371, vn_10k_nv=20.071, vn_1k_1m_uv=14.232
    noise fast_wcs gain_setting=8: vn_100k_nv=9.5594, vn_10k_nv=14.022, vn_1k_1m_uv=9.4529
    settle fast_wcs gain_setting=2: settle_ns=102.58
    settle fast_wcs gain_setting=8: settle_ns=250.62
    levelshift fast_wcs: rin2_rise=1.0005e-06, rin2_on1=1.0021e-06, rin2_fall=1.5005e-06, rin2_off1=1.5223e-06, rin1_rise=2.0005e-06, rin1_off1=2.0016e-06, rin1_fall=2.5005e-06, rin1_on1=2.5111e-06, rf8_rise=3.0005e-06, rf8_on1=3.0022e-06, rf8_fall=3.5005e-06, rf8_off1=3.5213e-06, rf4_rise=4.0005e-06, rf4_off1=4.0015e-06, rf4_fall=4.5005e-06, rf4_on1=4.5109e-06, reset2=6.0005e-06, rin2_off2=6.0223e-06, rin1_on2=6.0111e-06, reset8=7.5005e-06, rf8_off2=7.5214e-06, rf4_on2=7.5109e-06, current_gain4_early=-6.5658e-11, current_gain4_late=-1.3328e-09, current_rin2=-1.8475e-06, current_rin1=-1.8499e-06, current_rf8=-1.8487e-06, current_rf4=-1.8502e-06, current_gain2=-3.6972e-06, current_gain8=-3.6978e-06 and 6 more
    offset fast_wcs: vos_mv=4.2881e-10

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
     - 3.999789 V/V (at least 3.98, at most 4.02) at slow_cold_low
   * - gain
     - met on the schematic
     - 3.999789 V/V (at least 3.96, at most 4.04) at slow_cold_low
   * - supply_current
     - not judged here, held at tt only
     - 1.10757 mA (at most 2) at slow_cold_low
   * - noise_100k
     - met on the schematic
     - 9.139405 nV/rtHz (at most 15) at slow_cold_low
   * - noise_10k
     - met on the schematic
     - 13.62331 nV/rtHz (at most 25) at slow_cold_low
   * - dm_phase_margin
     - met on the schematic
     - 86.16 deg (at least 60) at slow_cold_low
   * - cm_phase_margin
     - met on the schematic
     - 69.56 deg (at least 55) at slow_cold_low
   * - cm_phase_margin_stretch
     - met on the schematic
     - 69.56 deg (at least 65) at slow_cold_low
   * - settling
     - met on the schematic
     - 181.491 ns (at most 300) at slow_cold_low
   * - cm_step_error
     - met on the schematic
     - 1.16736 mV (at most 5) at slow_cold_low
   * - cm_step_rebound
     - met on the schematic
     - 7.51289 % (at most 20) at slow_cold_low
   * - startup
     - met on the schematic
     - 0.2527342 mV (at most 10) at slow_cold_low tramp=0.001; 2 values from 0.25273 to 0.25273
   * - gain2_typical
     - not judged here, held at tt only
     - 2.000082 V/V (at least 1.99, at most 2.01) at slow_cold_low gain_setting=2
   * - gain2
     - met on the schematic
     - 2.000082 V/V (at least 1.98, at most 2.02) at slow_cold_low gain_setting=2
   * - gain8_typical
     - not judged here, held at tt only
     - 7.998316 V/V (at least 7.96, at most 8.04) at slow_cold_low gain_setting=8
   * - gain8
     - met on the schematic
     - 7.998316 V/V (at least 7.92, at most 8.08) at slow_cold_low gain_setting=8
   * - dm_phase_margin_modes
     - met on the schematic
     - 75.08 deg (at least 60) at slow_cold_low gain_setting=2; 2 values from 75.08 to 86.15
   * - cm_phase_margin_modes
     - met on the schematic
     - 69.7 deg (at least 55) at slow_cold_low gain_setting=2; 2 values from 69.7 to 69.79
   * - overdrive_recovery
     - met on the schematic
     - 615.724 ns (at most 1000) at slow_cold_low
   * - ocm_error
     - met on the schematic
     - -0.2523315 mV (at least -10, at most 10) at slow_cold_low
   * - startup_logic_absent
     - met on the schematic
     - 0.2527342 mV (at most 10) at slow_cold_low tramp=0.001 vddl=0; 2 values from 0.25273 to 0.25273
   * - noise_100k_modes
     - met on the schematic
     - 12.59612 nV/rtHz (at most 15) at slow_cold_low gain_setting=2; 2 values from 8.3697 to 12.596
   * - settling_modes
     - met on the schematic
     - 259.603 ns (at most 300) at slow_cold_low gain_setting=8; 2 values from 114.23 to 259.6
   * - levelshift_current
     - met on the schematic
     - 3.067775 uA (at most 10) at slow_cold_low
   * - levelshift_current_gain4
     - met on the schematic
     - 0.0009408512 uA (at most 0.1) at slow_cold_low
   * - levelshift_on_delay
     - met on the schematic
     - 14.485 ns (at most 20) at slow_cold_low
   * - levelshift_off_delay
     - met on the schematic
     - 26.879 ns (at most 40) at slow_cold_low
   * - levelshift_reset_order
     - met on the schematic
     - 12.062 ns (at least 0) at slow_cold_low

Figures printed by the benches::

    function slow_cold_low: gain=3.9998, idd_ma=1.1076, ocm_err_mv=-0.25233
    noise slow_cold_low: vn_100k_nv=9.1394, vn_10k_nv=13.623, vn_1k_1m_uv=9.0288
    stability slow_cold_low: dm_pm_deg=86.16, dm_gm_db=30.88, dm_fc_hz=7.892e+06, dm_gm_bound=0, cm_pm_deg=69.56, cm_gm_db=28.18, cm_fc_hz=3.096e+06, cm_gm_bound=0, cm_pm_lc_deg=72.28
    settle slow_cold_low: settle_ns=181.49
    cmstep slow_cold_low: dev_mv=1.1674, rebound_pct=7.5129
    startup slow_cold_low tramp=1e-05: err_mv=0.25273, idd_ma=1.1075, ibias_ua=7.0856
    startup slow_cold_low tramp=0.001: err_mv=0.25273, idd_ma=1.1075, ibias_ua=7.0856
    function slow_cold_low gain_setting=2: gain=2.0001, idd_ma=1.1106, ocm_err_mv=-0.21685
    function slow_cold_low gain_setting=8: gain=7.9983, idd_ma=1.1107, ocm_err_mv=-0.27297
    stability slow_cold_low gain_setting=2: dm_pm_deg=75.08, dm_gm_db=29.34, dm_fc_hz=1.243e+07, dm_gm_bound=0, cm_pm_deg=69.7, cm_gm_db=28.75, cm_fc_hz=3.127e+06, cm_gm_bound=0, cm_pm_lc_deg=72.34
    stability slow_cold_low gain_setting=8: dm_pm_deg=86.15, dm_gm_db=37.45, dm_fc_hz=4.502e+06, dm_gm_bound=0, cm_pm_deg=69.79, cm_gm_db=28.39, cm_fc_hz=3.192e+06, cm_gm_bound=0, cm_pm_lc_deg=72.35
    overdrive slow_cold_low: dm_recover_ns=290.23, cm_recover_ns=615.72, recover_ns=615.72
    startup slow_cold_low tramp=1e-05 vddl=0: err_mv=0.25273, idd_ma=1.1075, ibias_ua=7.0856
    startup slow_cold_low tramp=0.001 vddl=0: err_mv=0.25273, idd_ma=1.1075, ibias_ua=7.0856
    noise slow_cold_low gain_setting=2: vn_100k_nv=12.596, vn_10k_nv=17.661, vn_1k_1m_uv=12.473
    noise slow_cold_low gain_setting=8: vn_100k_nv=8.3697, vn_10k_nv=12.319, vn_1k_1m_uv=8.2765
    settle slow_cold_low gain_setting=2: settle_ns=114.23
    settle slow_cold_low gain_setting=8: settle_ns=259.6
    levelshift slow_cold_low: rin2_rise=1.0005e-06, rin2_on1=1.0035e-06, rin2_fall=1.5005e-06, rin2_off1=1.5274e-06, rin1_rise=2.0005e-06, rin1_off1=2.0037e-06, rin1_fall=2.5005e-06, rin1_on1=2.515e-06, rf8_rise=3.0005e-06, rf8_on1=3.0038e-06, rf8_fall=3.5005e-06, rf8_off1=3.5267e-06, rf4_rise=4.0005e-06, rf4_off1=4.0028e-06, rf4_fall=4.5005e-06, rf4_on1=4.5147e-06, reset2=6.0005e-06, rin2_off2=6.0274e-06, rin1_on2=6.015e-06, reset8=7.5005e-06, rf8_off2=7.5268e-06, rf4_on2=7.5147e-06, current_gain4_early=-7.2325e-14, current_gain4_late=-9.4085e-10, current_rin2=-1.5328e-06, current_rin1=-1.5347e-06, current_rf8=-1.5336e-06, current_rf4=-1.535e-06, current_gain2=-3.0673e-06, current_gain8=-3.0678e-06 and 6 more
    offset slow_cold_low: vos_mv=-1.1727e-10

slow_hot_high
-------------

ss, 3.0 V, 125 C, passives wcs, vicm 1.4 V.

.. list-table::
   :header-rows: 1

   * - Row
     - Status
     - Figure
   * - gain_typical
     - not judged here, held at tt only
     - 3.996359 V/V (at least 3.98, at most 4.02) at slow_hot_high
   * - gain
     - met on the schematic
     - 3.996359 V/V (at least 3.96, at most 4.04) at slow_hot_high
   * - supply_current
     - not judged here, held at tt only
     - 1.862124 mA (at most 2) at slow_hot_high
   * - noise_100k
     - met on the schematic
     - 12.67332 nV/rtHz (at most 15) at slow_hot_high
   * - noise_10k
     - met on the schematic
     - 19.88427 nV/rtHz (at most 25) at slow_hot_high
   * - dm_phase_margin
     - met on the schematic
     - 87.22 deg (at least 60) at slow_hot_high
   * - cm_phase_margin
     - met on the schematic
     - 69.96 deg (at least 55) at slow_hot_high
   * - cm_phase_margin_stretch
     - met on the schematic
     - 69.96 deg (at least 65) at slow_hot_high
   * - settling
     - met on the schematic
     - 163.992 ns (at most 300) at slow_hot_high
   * - cm_step_error
     - met on the schematic
     - 1.01352 mV (at most 5) at slow_hot_high
   * - cm_step_rebound
     - met on the schematic
     - 6.95473 % (at most 20) at slow_hot_high
   * - startup
     - met on the schematic
     - 1.750593 mV (at most 10) at slow_hot_high tramp=1e-05; 2 values from 1.7506 to 1.7506
   * - gain2_typical
     - not judged here, held at tt only
     - 1.998516 V/V (at least 1.99, at most 2.01) at slow_hot_high gain_setting=2
   * - gain2
     - met on the schematic
     - 1.998516 V/V (at least 1.98, at most 2.02) at slow_hot_high gain_setting=2
   * - gain8_typical
     - not judged here, held at tt only
     - 7.990867 V/V (at least 7.96, at most 8.04) at slow_hot_high gain_setting=8
   * - gain8
     - met on the schematic
     - 7.990867 V/V (at least 7.92, at most 8.08) at slow_hot_high gain_setting=8
   * - dm_phase_margin_modes
     - met on the schematic
     - 76.44 deg (at least 60) at slow_hot_high gain_setting=2; 2 values from 76.44 to 86.44
   * - cm_phase_margin_modes
     - met on the schematic
     - 69.99 deg (at least 55) at slow_hot_high gain_setting=8; 2 values from 69.99 to 70
   * - overdrive_recovery
     - met on the schematic
     - 344.015 ns (at most 1000) at slow_hot_high
   * - ocm_error
     - met on the schematic
     - 1.750971 mV (at least -10, at most 10) at slow_hot_high
   * - startup_logic_absent
     - met on the schematic
     - 1.750593 mV (at most 10) at slow_hot_high tramp=1e-05 vddl=0; 2 values from 1.7506 to 1.7506
   * - noise_100k_modes
     - missed on the schematic
     - 17.33955 nV/rtHz (at most 15) at slow_hot_high gain_setting=2; 2 values from 11.602 to 17.34, 1 outside
   * - settling_modes
     - met on the schematic
     - 254.42 ns (at most 300) at slow_hot_high gain_setting=8; 2 values from 88.89 to 254.42
   * - levelshift_current
     - met on the schematic
     - 4.730934 uA (at most 10) at slow_hot_high
   * - levelshift_current_gain4
     - met on the schematic
     - 0.002062949 uA (at most 0.1) at slow_hot_high
   * - levelshift_on_delay
     - met on the schematic
     - 10.453 ns (at most 20) at slow_hot_high
   * - levelshift_off_delay
     - met on the schematic
     - 18.69 ns (at most 40) at slow_hot_high
   * - levelshift_reset_order
     - met on the schematic
     - 8.174 ns (at least 0) at slow_hot_high

Figures printed by the benches::

    function slow_hot_high: gain=3.9964, idd_ma=1.8621, ocm_err_mv=1.751
    noise slow_hot_high: vn_100k_nv=12.673, vn_10k_nv=19.884, vn_1k_1m_uv=12.493
    stability slow_hot_high: dm_pm_deg=87.22, dm_gm_db=30.04, dm_fc_hz=7.616e+06, dm_gm_bound=0, cm_pm_deg=69.96, cm_gm_db=29.41, cm_fc_hz=3.015e+06, cm_gm_bound=0, cm_pm_lc_deg=72.43
    settle slow_hot_high: settle_ns=163.99
    cmstep slow_hot_high: dev_mv=1.0135, rebound_pct=6.9547
    startup slow_hot_high tramp=1e-05: err_mv=1.7506, idd_ma=1.8621, ibias_ua=11.875
    startup slow_hot_high tramp=0.001: err_mv=1.7506, idd_ma=1.8621, ibias_ua=11.875
    function slow_hot_high gain_setting=2: gain=1.9985, idd_ma=1.8669, ocm_err_mv=1.6757
    function slow_hot_high gain_setting=8: gain=7.9909, idd_ma=1.8668, ocm_err_mv=1.7985
    stability slow_hot_high gain_setting=2: dm_pm_deg=76.44, dm_gm_db=28.78, dm_fc_hz=1.199e+07, dm_gm_bound=0, cm_pm_deg=70, cm_gm_db=29.86, cm_fc_hz=3.037e+06, cm_gm_bound=0, cm_pm_lc_deg=72.44
    stability slow_hot_high gain_setting=8: dm_pm_deg=86.44, dm_gm_db=36.69, dm_fc_hz=4.314e+06, dm_gm_bound=0, cm_pm_deg=69.99, cm_gm_db=29.33, cm_fc_hz=3.092e+06, cm_gm_bound=0, cm_pm_lc_deg=72.39
    overdrive slow_hot_high: dm_recover_ns=267.6, cm_recover_ns=344.01, recover_ns=344.01
    startup slow_hot_high tramp=1e-05 vddl=0: err_mv=1.7506, idd_ma=1.8621, ibias_ua=11.875
    startup slow_hot_high tramp=0.001 vddl=0: err_mv=1.7506, idd_ma=1.8621, ibias_ua=11.875
    noise slow_hot_high gain_setting=2: vn_100k_nv=17.34, vn_10k_nv=25.542, vn_1k_1m_uv=17.139
    noise slow_hot_high gain_setting=8: vn_100k_nv=11.602, vn_10k_nv=17.973, vn_1k_1m_uv=11.449
    settle slow_hot_high gain_setting=2: settle_ns=88.89
    settle slow_hot_high gain_setting=8: settle_ns=254.42
    levelshift slow_hot_high: rin2_rise=1.0005e-06, rin2_on1=1.0041e-06, rin2_fall=1.5005e-06, rin2_off1=1.5192e-06, rin1_rise=2.0005e-06, rin1_off1=2.0037e-06, rin1_fall=2.5005e-06, rin1_on1=2.511e-06, rf8_rise=3.0005e-06, rf8_on1=3.0046e-06, rf8_fall=3.5005e-06, rf8_off1=3.5189e-06, rf4_rise=4.0005e-06, rf4_off1=4.0029e-06, rf4_fall=4.5005e-06, rf4_on1=4.5107e-06, reset2=6.0005e-06, rin2_off2=6.0192e-06, rin1_on2=6.011e-06, reset8=7.5005e-06, rf8_off2=7.5189e-06, rf4_on2=7.5107e-06, current_gain4_early=-5.3202e-10, current_gain4_late=-2.0629e-09, current_rin2=-2.3639e-06, current_rin1=-2.367e-06, current_rf8=-2.3654e-06, current_rf4=-2.3674e-06, current_gain2=-4.7302e-06, current_gain8=-4.7309e-06 and 6 more
    offset slow_hot_high: vos_mv=-1.5439e-10
