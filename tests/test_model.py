import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from jackdiffamp import blocks, model, results

ROOT = Path(__file__).resolve().parent.parent
FOUR_KT_27C = 4 * 1.380649e-23 * 300.15
CASES = ROOT / "tests" / "cases"


# NOISE SUM

def test_noise_by_hand():
    # Rin 1 k, Rf 4 k, Rs 50 ohm, 6 nV/rtHz from the OTA, 27 C:
    # noise gain 1 + 4000/1050 = 4.809524, Rin's gain 4000/1050 = 3.809524, pin gain 4
    # OTA      (6e-9 x 4.809524)^2            = 8.32735e-16 V^2/Hz
    # two Rin  2 x 1.65761e-20 x 1000 x 14.51247 = 4.81121e-16
    # two Rf   2 x 1.65761e-20 x 4000          = 1.32609e-16
    # sqrt(1.446465e-15) / 4                   = 9.50811e-9 V/rtHz
    value = model.input_noise(6e-9, 1000.0, 4000.0, 27.0)
    assert value == pytest.approx(9.50811e-9, rel=1e-4)


def test_noise_tolerance_catches_the_usual_slips():
    hand = 9.50811e-9
    four_kt = FOUR_KT_27C

    # the OTA counted once for each side
    doubled = math.sqrt(2 * (6e-9 * 4.809524) ** 2 + 4.81121e-16 + 1.32609e-16) / 4
    # Rs left out of both gains
    no_source = math.sqrt((6e-9 * 5) ** 2 + 2 * four_kt * 1000 * 16 + 2 * four_kt * 4000) / 4
    # the two gains swapped
    swapped = math.sqrt((6e-9 * 3.809524) ** 2 + 2 * four_kt * 1000 * 4.809524 ** 2 + 2 * four_kt * 4000) / 4
    # one resistor a side counted as both
    single = math.sqrt((6e-9 * 4.809524) ** 2 + four_kt * 1000 * 14.51247 + four_kt * 4000) / 4
    for wrong in (doubled, no_source, swapped, single):
        assert abs(wrong / hand - 1) > 5e-3


def test_source_resistance_moves_noise_by_about_a_third_of_a_db():
    with_rs = model.input_noise(6.5e-9, 1000.0, 4000.0, 27.0)
    without = model.input_noise(6.5e-9, 1000.0, 4000.0, 27.0, rs=0.0)
    assert 20 * math.log10(without / with_rs) == pytest.approx(0.3, abs=0.08)


def test_integrated_flat_density():
    frequency = np.logspace(3, 7, 201)
    density = np.full_like(frequency, 1e-8)
    assert model.integrated(frequency, density) == pytest.approx(1e-8 * math.sqrt(1e6 - 1e3), rel=1e-9)


def test_integrated_needs_the_band_ends():
    frequency = np.logspace(3.1, 7, 100)
    with pytest.raises(ValueError):
        model.integrated(frequency, np.ones_like(frequency))
    above = np.logspace(6.5, 7, 10)
    with pytest.raises(ValueError):
        model.integrated(above, np.ones_like(above))


def test_density_at_needs_the_point():
    frequency = np.array([1e3, 2e3, 5e3])
    with pytest.raises(ValueError):
        model.density_at(frequency, np.ones(3), 1e4)


# FEEDBACK NETWORK

def test_switch_adds_to_its_own_branch():
    network = blocks.Network("rin2", "rf4", rin=1960.0, ron_in=40.0, rf=3900.0, ron_f=100.0)
    assert model.network_resistances(network) == (2000.0, 4000.0)


def test_switch_noise_counts_as_branch_resistance():
    # Rin 990 + Ron 10 and Rf 3960 + Ron 40 must read as 1 k and 4 k, as in test_noise_by_hand
    rin, rf = model.network_resistances(blocks.Network("rin1", "rf4", 990.0, 10.0, 3960.0, 40.0))
    assert model.input_noise(6e-9, rin, rf, 27.0) == pytest.approx(9.50811e-9, rel=1e-4)


# GAIN

def test_gain_error_for_given_a0():
    # 4 / (1 + 5/1000)
    assert model.closed_loop_gain(1000.0, 4000.0, 1000.0) == pytest.approx(3.9800995, rel=1e-7)
    assert model.closed_loop_gain(1000.0, 4000.0, 1e12) == pytest.approx(4.0, rel=1e-9)


# OFFSET

def test_group_offset_by_hand():
    # 4 units of 250 um2 a side: sqrt(2/4) / sqrt(250e-12) = 44721.4 per metre
    # VT term 4.5e-9 x 44721.4 = 2.01246e-4 V, beta term 0.07 x 4e-9 x 44721.4 = 1.25220e-5 V
    sigma = model.group_offset(4.5e-9, 4e-9, 250e-12, 4, 1.0, 0.07)
    assert sigma == pytest.approx(math.hypot(2.01246e-4, 1.25220e-5), rel=1e-5)


def test_offset_sum_at_the_pins():
    # sqrt(2e-4^2 + 1.5e-4^2) = 2.5e-4 at the OTA, times (1k + 4k) / 4k
    assert model.offset_sigma([2e-4, 1.5e-4], 1000.0, 4000.0) == pytest.approx(3.125e-4, rel=1e-9)


def test_folding_sources_scale_with_their_gm():
    low = model.group_offset(7e-9, 5e-9, 563e-12, 4, 0.3, 0.0)
    high = model.group_offset(7e-9, 5e-9, 563e-12, 4, 0.6, 0.0)
    assert high == pytest.approx(2 * low, rel=1e-9)


# BLOCK RESULTS

def test_printed_values():
    text = "Doing analysis at TEMP = 27\nrin_ohm = 1.000157e+03\nrf_ohm = 4.000628e+03\n"
    assert blocks.read_printed(text, ["rin_ohm", "rf_ohm"], "deck") == {"rin_ohm": 1000.157, "rf_ohm": 4000.628}


def test_printed_value_missing():
    with pytest.raises(blocks.BlockError, match="a0"):
        blocks.read_printed("rin_ohm = 1e3\n", ["a0"], "deck")


def test_printed_value_not_finite():
    with pytest.raises(blocks.BlockError, match="not finite"):
        blocks.read_printed("a0 = nan\n", ["a0"], "deck")


def test_printed_value_garbled():
    with pytest.raises(blocks.BlockError):
        blocks.read_printed("a0 = 8.2e+0x4\n", ["a0"], "deck")


def write_table(path, rows, header=" frequency gain en_ota\n"):
    path.write_text(header + "".join(" ".join(f"{value:.6e}" for value in row) + "\n" for row in rows))


def test_block_table(tmp_path):
    write_table(tmp_path / "ota.dat", [(1e3, 4e4, 3e-8), (1e4, 4e3, 1e-8), (1e5, 4e2, 6e-9)])
    frequency, gain, en_ota = blocks.read_columns(tmp_path / "ota.dat", ["gain", "en_ota"])
    assert list(frequency) == [1e3, 1e4, 1e5]
    assert gain[2] == pytest.approx(400)


def test_block_table_garbled(tmp_path):
    write_table(tmp_path / "ota.dat", [(1e3, 4e4, 3e-8), (1e4, 4e3, 1e-8), (1e5, 4e2, 6e-9)])
    with open(tmp_path / "ota.dat", "a") as handle:
        handle.write(" 1.0e6 4.0e1\n")
    with pytest.raises(blocks.BlockError, match="fields"):
        blocks.read_columns(tmp_path / "ota.dat", ["gain", "en_ota"])


def test_block_table_missing_column(tmp_path):
    write_table(tmp_path / "ota.dat", [(1e3, 4e4), (1e4, 4e3), (1e5, 4e2)], header=" frequency gain\n")
    with pytest.raises(blocks.BlockError, match="en_ota"):
        blocks.read_columns(tmp_path / "ota.dat", ["gain", "en_ota"])


def test_block_table_missing_file(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.read_columns(tmp_path / "ota.dat", ["gain", "en_ota"])


NETLIST = """.subckt jda_ota ip in drvp drvn vcmc vcms vbf vbp vbpc vbnc pd_h_n vdd vss
X161 xout_zp drvp cap_cmim l=60.5u w=60.5u
X242 xout_zn drvn cap_cmim l=60.5u w=60.5u
C1 drvp vss 1.2f
.ends
.subckt jda_cmfb outp outn vocm vcmc vcms vbp vdd vss
X1 outp sense cap_cmim l=10u w=10u
.ends
"""


def test_miller_capacitor(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    assert blocks.miller_capacitor(tmp_path / "cells.spice") == ("60.5u", "60.5u")


def test_miller_capacitor_missing(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST.replace("X242 xout_zn drvn cap_cmim l=60.5u w=60.5u\n", ""))
    with pytest.raises(blocks.BlockError, match="two equal"):
        blocks.miller_capacitor(tmp_path / "cells.spice")


def test_unit_sizes_of_the_pair():
    units, area = blocks.unit_sizes(ROOT / "cells" / "jda_fc.spice", "xpa")
    assert units == 4
    assert area == pytest.approx(250e-12)


def test_kit_mismatch(tmp_path):
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    lines = [".param sg13g2_hv_nmos_delvto_mm  = 0.007", ".param sg13g2_hv_nmos_factuo_mm  = 0.005",
             ".param sg13g2_hv_pmos_delvto_mm  = 0.0045", ".param sg13g2_hv_pmos_factuo_mm  = 0.004"]
    (models / "sg13g2_moshv_mismatch.lib").write_text("\n".join(lines) + "\n")
    mismatch = blocks.kit_mismatch(tmp_path)
    assert mismatch["pmos"]["avt"] == pytest.approx(4.5e-9)
    assert mismatch["nmos"]["abeta"] == pytest.approx(5e-9)

    (models / "sg13g2_moshv_mismatch.lib").write_text("\n".join(lines[:3]) + "\n")
    with pytest.raises(blocks.BlockError, match="pmos_factuo"):
        blocks.kit_mismatch(tmp_path)


# RESULTS BY GAIN

VALUE_ROWS = [
    {"name": "gain_typical", "figure": "function.gain"},
    {"name": "gain", "figure": "function.gain"},
    {"name": "gain2", "figure": "function.gain", "at": {"gain_setting": 2}},
    {"name": "gain8", "figure": "function.gain", "at": {"gain_setting": 8}},
    {"name": "gain8_mismatch", "figure": "function.gain", "at": {"gain_setting": 8}, "samples": 40},
    {"name": "noise_100k", "figure": "noise.vn_100k_nv"},
    {"name": "noise_100k_modes", "figure": "noise.vn_100k_nv", "at": {"gain_setting": [2, 8]}},
    {"name": "startup_logic_absent", "figure": "startup.err_mv", "at": {"vddl": 0}},
]


def test_figures_by_gain_setting(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text((CASES / "model_values.csv").read_text())
    values = results.read_values(tmp_path)
    gains = results.figure_by_gain(VALUE_ROWS, values, "function.gain")
    assert gains == {("tt", 4): 3.9995, ("slow_hot", 4): 4.0002, ("tt", 2): 1.9999, ("tt", 8): 7.9982}
    noise = results.figure_by_gain(VALUE_ROWS, values, "noise.vn_100k_nv")
    assert noise == {("tt", 4): 10.046, ("tt", 2): 13.831, ("tt", 8): 9.1949}


def test_figures_by_gain_setting_garbled():
    values = {"gain2": [("tt gain_setting 2", 1.9999, "schematic")]}
    with pytest.raises(results.ResultsError, match="gain2"):
        results.figure_by_gain(VALUE_ROWS, values, "function.gain")


def test_model_figures_by_gain_setting():
    found = {"gain": 3.98, "vn_100k_nv": 10.0, "gain2": 1.99, "vn_100k_nv_gain2": 13.8, "gain8": 7.93,
             "vn_100k_nv_gain8": 9.2}
    assert results.model_by_gain(found) == {2: (1.99, 13.8), 4: (3.98, 10.0), 8: (7.93, 9.2)}


# THE BENCH

def bench_env(tmp_path, ngspice_script):
    """A run folder, a made-up kit and an ngspice stand-in that prints what the test asks."""
    kit = tmp_path / "kit" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    kit.mkdir(parents=True)
    (kit / ".spiceinit").write_text("* stand-in\n")
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "ngspice").write_text("#!/bin/sh\n" + ngspice_script)
    (tools / "ngspice").chmod(0o755)
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "header.spice").write_text("* header\n")
    (folder / "cells.spice").write_text(NETLIST)
    return dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}", PDK_ROOT=str(tmp_path / "kit"),
                SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
                SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_TEMP="27", SIGNOFF_CORNER="tt")


def run_bench(env):
    return subprocess.run([sys.executable, "-m", "jackdiffamp.model"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_bench_without_signoff():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = run_bench(env)
    assert result.returncode != 0
    assert result.stdout == ""


def test_bench_fails_when_a_block_simulation_fails(tmp_path):
    result = run_bench(bench_env(tmp_path, 'echo "Error: no such model"\n'))
    assert result.returncode != 0
    assert "model_fbnet" in result.stderr
    assert " = " not in result.stdout


def test_bench_fails_when_ngspice_exits_with_an_error(tmp_path):
    result = run_bench(bench_env(tmp_path, "exit 1\n"))
    assert result.returncode != 0
    assert "exited" in result.stderr


def model_case_env(tmp_path, printout):
    env = bench_env(tmp_path, f'exec sh "{CASES / "model_ngspice.sh"}" "$@"\n')
    models = tmp_path / "kit" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir()
    (models / "sg13g2_moshv_mismatch.lib").write_text(
        ".param sg13g2_hv_nmos_delvto_mm = 0.007\n.param sg13g2_hv_nmos_factuo_mm = 0.005\n"
        ".param sg13g2_hv_pmos_delvto_mm = 0.0045\n.param sg13g2_hv_pmos_factuo_mm = 0.004\n")
    (tmp_path / "fbnet.txt").write_text(printout)
    env["FBNET_PRINTOUT"] = str(tmp_path / "fbnet.txt")
    return env


def printed_figures(stdout):
    figures = {}
    for line in stdout.splitlines():
        if not line.startswith((blocks.TABLE_TITLE, blocks.TABLE_INDENT)):
            name, value = line.split(" = ")
            figures[name] = float(value)
    return figures


def test_bench_gains_and_noise_by_hand(tmp_path):
    # Made-up strings and switches (tests/cases/model_fbnet_printout.txt), A0 1000, OTA 6 nV/rtHz,
    # Rs 50 ohm, 27 C. Every gain's switches are out of proportion to its strings, so a switch
    # left out moves its gain by 0.5% or more.
    # gain 2: 1960 + 40 = 2 k in, 3900 + 100 = 4 k back, 2 / (1 + 3/1000)          = 1.9940179
    #   OTA (6e-9 x 2.951220)^2 = 3.13549e-16, Rin 2 x 1.65761e-20 x 2000 x 1.951220^2 = 2.52438e-16,
    #   Rf 2 x 1.65761e-20 x 4000 = 1.32609e-16, sqrt(6.98595e-16) / 2              = 13.2155 nV/rtHz
    # gain 8: 980 + 20 = 1 k in, 7800 + 200 = 8 k back, 8 / (1 + 9/1000)           = 7.9286422
    #   OTA (6e-9 x 8.619048)^2 = 2.67437e-15, Rin 2 x 1.65761e-20 x 1000 x 7.619048^2 = 1.92448e-15,
    #   Rf 2 x 1.65761e-20 x 8000 = 2.65217e-16, sqrt(4.86406e-15) / 8              = 8.71785 nV/rtHz
    # gain 4: 1000 + 25 in, 3950 + 150 back, 4 / (1 + 5/1000)                      = 3.9800995
    #   sqrt(8.34269e-16 + 4.94295e-16 + 1.35924e-16) / 4                           = 9.56716 nV/rtHz
    result = run_bench(model_case_env(tmp_path, (CASES / "model_fbnet_printout.txt").read_text()))
    assert result.returncode == 0, result.stderr
    figures = printed_figures(result.stdout)

    assert figures["gain2"] == pytest.approx(1.9940179, rel=1e-5)
    assert figures["gain8"] == pytest.approx(7.9286422, rel=1e-5)
    assert figures["gain"] == pytest.approx(3.9800995, rel=1e-5)
    assert figures["vn_100k_nv_gain2"] == pytest.approx(13.2155, rel=1e-4)
    assert figures["vn_100k_nv_gain8"] == pytest.approx(8.71785, rel=1e-4)
    assert figures["vn_100k_nv"] == pytest.approx(9.56716, rel=1e-4)

    # flat density over 1 kHz to 1 MHz
    band = math.sqrt(1e6 - 1e3)
    assert figures["vn_1k_1m_uv_gain2"] == pytest.approx(13.2155e-3 * band, rel=1e-4)
    assert figures["vn_1k_1m_uv_gain8"] == pytest.approx(8.71785e-3 * band, rel=1e-4)
    assert figures["gain2_err_pct"] == pytest.approx(100 * (1.9940179 / 2 - 1), rel=1e-4)
    assert figures["noise_err_db"] == pytest.approx(20 * math.log10(9.56716 / 9.6), rel=1e-3)

    # each gain's strings and switches in the parameter table
    table = [line for line in result.stdout.splitlines() if line.startswith(blocks.TABLE_INDENT)]
    assert any("gain 8: Rf switch" in line and "200" in line for line in table)
    assert any("gain 2: Rin, 2 units" in line and "1960" in line for line in table)


def test_bench_fails_on_a_missing_parameter(tmp_path):
    printout = (CASES / "model_fbnet_printout.txt").read_text().replace("rf8_ron_ohm_g8 = 2.000000e+02\n", "")
    result = run_bench(model_case_env(tmp_path, printout))
    assert result.returncode != 0
    assert "rf8_ron_ohm_g8" in result.stderr
    assert " = " not in result.stdout


def test_bench_fails_on_a_garbled_parameter(tmp_path):
    printout = (CASES / "model_fbnet_printout.txt").read_text().replace("4.000000e+01", "4.0000x0e+01")
    result = run_bench(model_case_env(tmp_path, printout))
    assert result.returncode != 0
    assert "rin2_ron_ohm_g2" in result.stderr


def test_bench_fails_on_a_parameter_that_is_not_finite(tmp_path):
    printout = (CASES / "model_fbnet_printout.txt").read_text().replace("rf4_ohm_g4 = 3.950000e+03", "rf4_ohm_g4 = nan")
    result = run_bench(model_case_env(tmp_path, printout))
    assert result.returncode != 0
    assert "rf4_ohm_g4" in result.stderr
