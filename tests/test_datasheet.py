import csv
import importlib.util
import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from jackdiffamp import blocks, loopgain, model

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("datasheet", ROOT / "tools" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

CORNERS = ("tt", "slow_hot", "fast_cold")
PLOTS = ("dm_loop.png", "cm_loop.png", "noise.png", "step.png", "cmstep.png", "overdrive.png",
         "dm_loop_gains.png", "cm_loop_gains.png")
TEMPERATURES = {"tt": 27, "slow_hot": 125, "fast_cold": -40}
LOOP_SHIFT = {2: 1.5, 8: 0.5}  # index offset of each setting's two-pole loop
BEFORE = "Test datasheet\n==============\n\nWritten by hand.\n\n"
AFTER = "\nAlso written by hand.\n"
LIMITS = """
[[corner]]
name = "tt"
[[corner]]
name = "slow_hot"
[[corner]]
name = "fast_cold"

[[spec]]
name = "gain_typical"
about = "gain at tt"
figure = "function.gain"
min = 3.98
max = 4.02
unit = "V/V"
corners = ["tt"]

[[spec]]
name = "gain"
about = "gain"
figure = "function.gain"
min = 3.96
max = 4.04
unit = "V/V"

[[spec]]
name = "noise_100k"
about = "noise at 100 kHz"
figure = "noise.vn_100k_nv"
max = 15
unit = "nV/rtHz"

[[spec]]
name = "dm_phase_margin"
about = "DM phase margin"
figure = "stability.dm_pm_deg"
min = 60
unit = "deg"

[[spec]]
name = "cm_phase_margin"
about = "CM phase margin"
figure = "stability.cm_pm_deg"
min = 55
unit = "deg"

[[spec]]
name = "settling"
about = "settling"
figure = "settle.settle_ns"
max = 300
unit = "ns"

[[spec]]
name = "cm_step_error"
about = "CM step error"
figure = "cmstep.dev_mv"
max = 5
unit = "mV"

[[spec]]
name = "startup"
about = "start-up error"
figure = "startup.err_mv"
max = 10
unit = "mV"
at = {tramp = [1e-5, 1e-3]}

[[spec]]
name = "offset_sigma"
about = "offset sigma"
figure = "offset.vos_mv"
max = 2
unit = "mV"
samples = 40
statistic = "sigma"

[[spec]]
name = "model_noise"
about = "model noise error"
figure = "model.noise_err_db"
min = -1
max = 1
unit = "dB"
"""
OWN_ROWS = """
[[spec]]
name = "overdrive_recovery"
about = "overdrive recovery"
figure = "overdrive.recover_ns"
max = 1000
unit = "ns"

[[spec]]
name = "gain2"
about = "gain at gain 2"
figure = "function.gain"
min = 1.98
max = 2.02
unit = "V/V"
at = {gain_setting = 2}

[[spec]]
name = "gain8"
about = "gain at gain 8"
figure = "function.gain"
min = 7.92
max = 8.08
unit = "V/V"
at = {gain_setting = 8}

[[spec]]
name = "gain2_mismatch"
about = "gain at gain 2 under mismatch"
figure = "function.gain"
min = 1.99
max = 2.01
unit = "V/V"
at = {gain_setting = 2}
corners = ["tt"]
samples = 40
statistic = "3sigma"

[[spec]]
name = "dm_phase_margin_modes"
about = "DM phase margin at gains 2 and 8"
figure = "stability.dm_pm_deg"
min = 60
unit = "deg"
at = {gain_setting = [2, 8]}

[[spec]]
name = "cm_phase_margin_modes"
about = "CM phase margin at gains 2 and 8"
figure = "stability.cm_pm_deg"
min = 55
unit = "deg"
at = {gain_setting = [2, 8]}

[[spec]]
name = "noise_100k_modes"
about = "noise at 100 kHz at gains 2 and 8"
figure = "noise.vn_100k_nv"
max = 15
unit = "nV/rtHz"
at = {gain_setting = [2, 8]}
stretch = true

[[spec]]
name = "settling_modes"
about = "settling at gains 2 and 8"
figure = "settle.settle_ns"
max = 300
unit = "ns"
at = {gain_setting = [2, 8]}
stretch = true
"""
PENDING = """# ROWS NOT MET
jackdiffamp:spec:model_noise    not measured: the model is not built
# PARTS
datasheet                       the datasheet
"""


# SYNTHETIC RUN

def two_pole(frequency, dc_gain, pole_1, pole_2):
    s = 2j * math.pi * frequency
    return dc_gain / ((1 + s / (2 * math.pi * pole_1)) * (1 + s / (2 * math.pi * pole_2)))


def write_complex(path, frequency, columns):
    header = ["frequency"] + [name for name in columns for _ in range(2)]
    rows = [frequency] + [part for values in columns.values() for part in (values.real, values.imag)]
    np.savetxt(path, np.column_stack(rows), header=" ".join(header), comments="")


def write_columns(path, header, columns):
    np.savetxt(path, np.column_stack(columns), header=" ".join(header), comments="")


def write_stability(folder, index):
    """Probe files whose return ratio is a two-pole loop, and the post.log of their margins.

    With iprobe zero in both runs and vout zero in the second, the return ratio
    D / (1 - D) comes out as T when vout of the first run is -T / (1 + T).
    """
    frequency = np.logspace(0, 10, 201)
    zero = np.zeros_like(frequency, dtype=complex)
    figures = {}
    for loop, dc_gain, pole_2 in (("dm", 1e4, 20e6), ("cm", 3e3, 8e6)):
        gain = two_pole(frequency, dc_gain * (1 + index), 1e3, pole_2 / (1 + 0.2 * index))
        voltage_file, current_file = loopgain.LOOPS[loop]
        write_complex(folder / voltage_file, frequency, {"vout": -gain / (1 + gain), "iprobe": zero})
        write_complex(folder / current_file, frequency, {"vout": zero, "iprobe": zero})
        result = loopgain.margins(frequency, gain)
        figures.update({f"{loop}_pm_deg": result.pm_deg, f"{loop}_gm_db": result.gm_db,
                        f"{loop}_fc_hz": result.fc_hz, f"{loop}_gm_bound": int(result.gm_bound)})
        if loop == "cm":
            lc_gain = 2 * gain
            write_complex(folder / loopgain.LC_FILE, frequency,
                          {"vdrive": -lc_gain, "vout": np.ones_like(lc_gain)})
            figures["cm_pm_lc_deg"] = loopgain.margins(frequency, lc_gain, need_depth=False).pm_deg
    (folder / "post.log").write_text("".join(f"{name} = {value:.4g}\n" for name, value in figures.items()))
    return figures


def write_waveforms(spec_folder, corner, tau):
    step = 2e-9

    # settle.dat: up at 500 ns, down at 2 us
    time = np.arange(0, 3.5e-6, step)
    up, down = time >= 500e-9, time >= 2e-6
    vsrc = np.where(up & ~down, 0.2625, -0.2625)
    vod = np.where(up, 1 - 2 * np.exp(-np.clip(time - 500e-9, 0, None) / tau), -1.0)
    vod = np.where(down, -1 + 2 * np.exp(-np.clip(time - 2e-6, 0, None) / tau), vod)
    folder = spec_folder / "settle" / corner
    folder.mkdir(parents=True)
    write_columns(folder / "settle.dat", ["time", "vod", "vsrc"], [time, vod, vsrc])

    # cmstep.dat: input common mode up at 1 us
    time = np.arange(0, 3e-6, step)
    after = np.clip(time - 1e-6, 0, None)
    vsrc = np.where(time >= 1e-6, 1.2, 0.998)
    voc = 1.2 + np.where(time >= 1e-6, 0.01 * np.exp(-after / (2 * tau)), 0.0)
    folder = spec_folder / "cmstep" / corner
    folder.mkdir(parents=True)
    write_columns(folder / "cmstep.dat", ["time", "voc", "vsrc"], [time, voc, vsrc])

    # overdrive.dat: 0.75 V from 1 us to 4 us, outputs clipped at 2.5 V
    time = np.arange(0, 6e-6, step)
    over, released = (time >= 1e-6) & (time < 4e-6), time >= 4e-6
    after = np.clip(time - 4e-6, 0, None)
    vsrc = np.where(over, 0.7875, 0.2625)
    vod = np.where(over, 2.5, 1.0) + np.where(released, 1.5 * np.exp(-after / tau), 0.0)
    voc = np.where(over, 1.4, 1.2) + np.where(released, 0.2 * np.exp(-after / (2 * tau)), 0.0)
    folder = spec_folder / "overdrive" / corner
    folder.mkdir(parents=True)
    write_columns(folder / "overdrive.dat", ["time", "vod", "voc", "vsrc"], [time, vod, voc, vsrc])


def branch(setting, role, index):
    """String and switch of a branch in the made-up model table, in ohm."""
    units = blocks.BRANCH_UNITS[blocks.GAIN_BRANCHES[setting][0 if role == "Rin" else 1]]
    string = 1000.0 * units * (1 + 0.1 * index)
    return units, string, 0.036 * string * (1 + 0.01 * index)


def model_noise(setting, corner, index):
    rin = sum(branch(setting, "Rin", index)[1:])
    rf = sum(branch(setting, "Rf", index)[1:])
    return 1e9 * model.input_noise(np.array([8e-9 * (1 + 0.1 * index)]), rin, rf, TEMPERATURES[corner])[0]


def write_model_log(folder, corner, index):
    """The model bench's printout: its parameter table, then its figures."""
    rows = []
    for setting in (2, 4, 8):
        for role in ("Rin", "Rf"):
            units, string, switch = branch(setting, role, index)
            rows += [(f"gain {setting}: {role}, {units} unit{'s' if units > 1 else ''}", string, "ohm"),
                     (f"gain {setting}: {role} switch", switch, "ohm")]
    rows += [("A0", 5e4, "V/V"), ("en_ota 100 kHz", 8 * (1 + 0.1 * index), "nV/rtHz")]
    lines = [f"{blocks.TABLE_TITLE} {corner}, {TEMPERATURES[corner]:g} C"]
    lines += [f"{blocks.TABLE_INDENT}{name:<34} {value:>12.5g} {unit:<9} made up" for name, value, unit in rows]
    figures = {"gain": 4.0, "vn_10k_nv": 15.0, "vn_100k_nv": model_noise(4, corner, index), "vn_1k_1m_uv": 10.0,
               "vos_mv": 0.4, "ref_vn_10k_nv": 15.0, "ref_vn_100k_nv": 10.0, "ref_vn_1k_1m_uv": 10.0,
               "noise_err_db": 0.0, "gain2": 2.0, "gain8": 8.0,
               "vn_100k_nv_gain2": model_noise(2, corner, index), "vn_100k_nv_gain8": model_noise(8, corner, index)}
    lines += [f"{name} = {value:.6g}" for name, value in figures.items()]
    (folder / "command.log").write_text("\n".join(lines) + "\n")


def write_run(base):
    """A run folder, its configuration, pending list and datasheet, all in base."""
    signoff = base / "signoff"
    signoff.mkdir()
    (signoff / "jackdiffamp.limits.toml").write_text(LIMITS)
    config = signoff / "jackdiffamp.toml"
    config.write_text(f'include = "{(signoff / "jackdiffamp.limits.toml").as_posix()}"\n{OWN_ROWS}')
    (signoff / "pending").write_text(PENDING)

    run = base / "run"
    spec_folder = run / "spec"
    values = []
    for index, corner in enumerate(CORNERS):
        stability = spec_folder / "stability" / corner
        stability.mkdir(parents=True)
        figures = write_stability(stability, index)
        values += [("dm_phase_margin", corner, float(f"{figures['dm_pm_deg']:.4g}")),
                   ("cm_phase_margin", corner, float(f"{figures['cm_pm_deg']:.4g}"))]

        frequency = np.logspace(3, 7, 41)
        density = 1e-8 * (1 + 0.1 * index) * (1 + 1e4 / frequency)
        for bench, name, header, columns in (
                ("noise", "noise_density.dat", ["frequency", "vn"], [frequency, density]),
                ("model", "model_density.dat", ["frequency", "model", "transistor"],
                 [frequency, 1.05 * density, density])):
            folder = spec_folder / bench / corner
            folder.mkdir(parents=True)
            write_columns(folder / name, header, columns)

        tau = 20e-9 * (1 + 0.3 * index)
        write_waveforms(spec_folder, corner, tau)
        values += [("gain", corner, 4.0 - 0.001 * index), ("noise_100k", corner, 10.0 + index),
                   ("settling", corner, 140.0 * (1 + 0.3 * index)), ("cm_step_error", corner, 1.0 + 0.1 * index),
                   ("overdrive_recovery", corner, [300.0, 500.0, 1200.0][index])]
        values += [("startup", f"{corner} tramp={tramp}", 2.0 + index) for tramp in ("1e-05", "0.001")]
        write_model_log(spec_folder / "model" / corner, corner, index)

        # gains 2 and 8
        for setting in (2, 8):
            where = f"{corner} gain_setting={setting}"
            stability = spec_folder / "stability" / f"{corner}_gain_setting_{setting}"
            stability.mkdir(parents=True)
            figures = write_stability(stability, index + LOOP_SHIFT[setting])
            values += [("dm_phase_margin_modes", where, float(f"{figures['dm_pm_deg']:.4g}")),
                       ("cm_phase_margin_modes", where, float(f"{figures['cm_pm_deg']:.4g}")),
                       (f"gain{setting}", where, setting * (1 - 0.0005 * index)),
                       ("noise_100k_modes", where, {2: 14.0, 8: 9.0}[setting] + index),
                       ("settling_modes", where, {2: 120.0, 8: 200.0}[setting] + 10 * index)]
    values += [("gain_typical", "tt", 4.0), ("offset_sigma", "tt, sigma of 40 samples", 0.47)]
    values += [("gain2_mismatch", "tt gain_setting=2, 3sigma of 40 samples", value) for value in (1.995, 2.004)]

    with (spec_folder / "values.csv").open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        writer.writerows([row, where, value, "", "schematic"] for row, where, value in values)
    (run / "report.json").write_text(json.dumps(
        {"name": "jackdiffamp", "verdict": "TESTVERDICT", "version": "0.0-test", "inputs": {}, "figures": {}}))
    for run in ["function/tt", "offset/tt_sample_1"] + [f"startup/{corner}_tramp_{tramp}" for corner in CORNERS
                                                        for tramp in ("1e-05", "0.001")]:
        (spec_folder / run).mkdir(parents=True)
    for run in spec_folder.glob("*/*"):
        (run / "cells.spice").write_text(f"* The cells of bench {run.parent.name}\n* jda_ota, extracted by Magic\n"
                                         "* jda_bias\n")

    doc = base / "doc"
    doc.mkdir()
    for name in datasheet.LAYOUT_PICTURES:
        (doc / name).write_bytes(b"picture")
    (doc / "datasheet.rst").write_text(f"{BEFORE}{datasheet.START}\nstale results\n{datasheet.END}\n{AFTER}")
    return base


def run_tool(base):
    return datasheet.main([str(base / "run"), "--out", str(base / "out"), "--rst", str(base / "doc" / "datasheet.rst"),
                           "--config", str(base / "signoff" / "jackdiffamp.toml"),
                           "--pending", str(base / "signoff" / "pending")])


@pytest.fixture(scope="module")
def pristine(tmp_path_factory):
    return write_run(tmp_path_factory.mktemp("pristine"))


@pytest.fixture(scope="module")
def made(pristine, tmp_path_factory):
    base = tmp_path_factory.mktemp("made")
    shutil.copytree(pristine, base, dirs_exist_ok=True)
    assert run_tool(base) == 0
    return base, (base / "doc" / "datasheet.rst").read_text()


@pytest.fixture
def copy(pristine, tmp_path):
    shutil.copytree(pristine, tmp_path, dirs_exist_ok=True)
    return tmp_path


def table_rows(text, title):
    """Cells of a list-table of the generated rst, by row."""
    lines = text.splitlines()
    start = lines.index(f".. list-table:: {title}")
    rows = []
    for line in lines[start + 3:]:
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     -"):
            rows[-1].append(line[7:])
        else:
            break
    return rows


def row_named(text, name, condition=""):
    found = [cells for cells in table_rows(text, "Specification")
             if f"(``{name}``)" in cells[0] and cells[1] == condition]
    assert len(found) == 1
    return found[0]


# GOOD RUN

def test_table_holds_every_row_and_corner(made):
    _, text = made
    rows = table_rows(text, "Specification")
    assert rows[0][1] == "Condition"
    assert rows[0][4:7] == ["tt (typical)", "slow_hot", "fast_cold"]
    names = ["gain_typical", "gain", "noise_100k", "dm_phase_margin", "cm_phase_margin", "settling",
             "cm_step_error", "startup", "startup", "offset_sigma", "model_noise", "overdrive_recovery",
             "gain2", "gain8", "gain2_mismatch"] + [name for name in ("dm_phase_margin_modes", "cm_phase_margin_modes",
                                                                      "noise_100k_modes", "settling_modes")
                                                    for _ in range(2)]
    assert [cells[0].split("(``")[1].rstrip("`)") for cells in rows[1:]] == names
    assert all(len(cells) == len(rows[0]) for cells in rows)
    assert row_named(text, "gain")[4:7] == ["4", "3.999", "3.998"]
    assert row_named(text, "gain_typical")[4:7] == ["4", "", ""]
    assert row_named(text, "offset_sigma")[4] == "0.47 (sigma of 40 samples)"
    assert [cells[0] for cells in table_rows(text, "Loop margins at gain 4")[1:]] == list(CORNERS)


def test_variants_have_a_line_each(made):
    _, text = made
    assert row_named(text, "startup", "supply ramp 10 us")[4:7] == ["2", "3", "4"]
    assert row_named(text, "startup", "supply ramp 1 ms")[4:7] == ["2", "3", "4"]
    assert row_named(text, "gain2", "gain 2")[4:7] == ["2", "1.999", "1.998"]
    assert row_named(text, "gain2_mismatch", "gain 2")[4] == "1.995 to 2.004 (3sigma of 40 samples)"
    noise = row_named(text, "noise_100k_modes", "gain 2")
    assert noise[4:7] == ["14", "15", "**16**"] and noise[-1] == "**missed** (stretch)"
    assert row_named(text, "noise_100k_modes", "gain 8")[4:7] == ["9", "10", "11"]
    assert row_named(text, "settling_modes", "gain 8")[4:7] == ["200", "210", "220"]


def test_row_without_figure_reads_not_measured(made):
    _, text = made
    cells = row_named(text, "model_noise")
    assert cells[4] == "not measured" and cells[-1] == "not measured, pending"
    assert cells[-2] == ""
    assert row_named(text, "gain")[-2] == "extracted core"


def test_schematic_bench_is_named(copy, capsys):
    for netlist in (copy / "run" / "spec" / "settle").glob("*/cells.spice"):
        netlist.write_text("* The cells of bench settle\n* jda_bias\n")
    assert run_tool(copy) == 0
    text = (copy / "doc" / "datasheet.rst").read_text()
    assert row_named(text, "settling")[-2] == "schematic"
    assert row_named(text, "gain")[-2] == "extracted core"
    assert "The settle bench simulates schematics alone, so its rows say 'schematic'." in text
    gain2 = {cells[0].split(",")[0]: cells[1:] for cells in table_rows(text, "Gain 2")[1:]}
    assert gain2["Settling to 0.1%"][5].endswith(", schematic")


def test_missed_row_is_marked(made):
    _, text = made
    cells = row_named(text, "overdrive_recovery")
    assert cells[4:7] == ["300", "500", "**1200**"]
    assert cells[-1] == "**missed**"
    assert row_named(text, "settling")[-1] == "met"


def loop_figures(base, run):
    return dict(line.split(" = ") for line in
                (base / "run" / "spec" / "stability" / run / "post.log").read_text().splitlines())


def test_gain_tables(made):
    base, text = made
    gain2 = {cells[0].split(",")[0]: cells[1:] for cells in table_rows(text, "Gain 2")[1:]}
    assert gain2["Gain"] == ["1.998 (fast_cold)", "2", "2 (tt)", "V/V", "1.98 to 2.02",
                             "function bench (``gain2``), extracted core"]
    assert gain2["Input resistance of each pin"][:4] == ["2072 (tt)", "2072", "2488.1 (fast_cold)", "ohm"]
    assert gain2["Input-referred noise at 100 kHz"][:5] == ["", "14", "**16** (fast_cold)", "nV/rtHz",
                                                           "at most 15 (stretch)"]
    assert "``noise/fast_cold_gain_setting_2`` (``noise_100k_modes``)" in gain2["Input-referred noise at 100 kHz"][5]
    # the least margin of the made-up loops is at the last corner
    margin = float(loop_figures(base, "fast_cold_gain_setting_2")["dm_pm_deg"])
    shown = f"{margin:.5g}" if margin >= 60 else f"**{margin:.5g}**"
    assert gain2["DM phase margin"][0] == f"{shown} (fast_cold)"
    assert "``stability/fast_cold_gain_setting_2``" in gain2["DM phase margin"][5]
    assert gain2["Settling to 0.1%"][:3] == ["", "120", "140 (fast_cold)"]

    gain4 = {cells[0].split(",")[0]: cells[1:] for cells in table_rows(text, "Gain 4")[1:]}
    assert gain4["Gain"][:5] == ["3.998 (fast_cold)", "4", "4 (tt)", "V/V", "3.96 to 4.04, 3.98 to 4.02 at tt"]
    assert gain4["Input resistance of each pin"][:3] == ["1036 (tt)", "1036", "1244.1 (fast_cold)"]
    assert gain4["Input-referred noise at 100 kHz"][2] == "12 (fast_cold)"
    assert "``settle/fast_cold`` (``settling``)" in gain4["Settling to 0.1%"][5]

    gain8 = {cells[0].split(",")[0]: cells[1:] for cells in table_rows(text, "Gain 8")[1:]}
    assert gain8["Gain"][:3] == ["7.992 (fast_cold)", "8", "8 (tt)"]
    assert gain8["Settling to 0.1%"][2] == "220 (fast_cold)"
    crossover = float(loop_figures(base, "tt_gain_setting_8")["dm_fc_hz"])
    assert gain8["DM crossover"][1] == f"{crossover / 1e6:.5g}"


def test_gain_notes_and_figures(made):
    _, text = made
    assert "At gain 2 the noise at 100 kHz is over 15 nV/rtHz at fast_cold (16 nV/rtHz)." in text
    assert "``noise_100k_modes`` is a stretch row and gates nothing" in text
    assert "The largest part is the OTA's, whose input noise reaches the pins" in text
    assert "At gain 8 the noise" not in text
    assert "The 1-unit switch is at most 3.67% of its string, at fast_cold, within its budget of 5%." in text
    assert ".. figure:: ../out/dm_loop_gains.png" in text
    assert "at gain 2 at fast_cold and gain 8 at fast_cold" in text


def test_run_sentence_and_pending(made):
    _, text = made
    assert "TESTVERDICT" in text and "signoff 0.0-test" in text
    assert ["``datasheet``", "the datasheet"] in table_rows(text, "Pending")


def test_only_the_results_are_replaced(made):
    _, text = made
    assert text.startswith(BEFORE + datasheet.START + "\n")
    assert text.endswith(datasheet.END + "\n" + AFTER)
    assert "stale results" not in text


def test_plots_are_written_and_small(made):
    base, _ = made
    for name in PLOTS:
        size = (base / "out" / name).stat().st_size
        assert 0 < size <= datasheet.MAX_PNG_BYTES


# FAILURES

def fails(base, capsys, words):
    rst = base / "doc" / "datasheet.rst"
    before = rst.read_text()
    assert run_tool(base) == 1
    message = capsys.readouterr().err.strip()
    assert "\n" not in message
    for word in words:
        assert word in message
    assert rst.read_text() == before
    assert not (base / "out").exists()


@pytest.mark.parametrize("bench, name", [("noise", "noise_density.dat"), ("model", "model_density.dat")])
def test_missing_density_fails(copy, capsys, bench, name):
    (copy / "run" / "spec" / bench / "slow_hot" / name).unlink()
    fails(copy, capsys, [name, "slow_hot"])


@pytest.mark.parametrize("path", ["noise/tt/noise_density.dat", "model/fast_cold/model_density.dat",
                                  "stability/tt/stb_cm_i.dat", "settle/tt/settle.dat",
                                  "overdrive/slow_hot/overdrive.dat"])
def test_garbled_line_fails(copy, capsys, path):
    data = copy / "run" / "spec" / path
    lines = data.read_text().splitlines()
    lines[5] = lines[5].replace(lines[5].split()[1], "1.2.3", 1)
    data.write_text("\n".join(lines) + "\n")
    fails(copy, capsys, [data.name, "line 6"])


def test_non_finite_value_fails(copy, capsys):
    path = copy / "run" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("gain,slow_hot,3.999,", "gain,slow_hot,nan,"))
    fails(copy, capsys, ["values.csv", "non-finite"])


def test_missing_corner_fails(copy, capsys):
    path = copy / "run" / "spec" / "values.csv"
    lines = [line for line in path.read_text().splitlines() if not line.startswith("settling,fast_cold,")]
    path.write_text("\n".join(lines) + "\n")
    fails(copy, capsys, ["settling", "fast_cold"])


def test_missing_report_key_fails(copy, capsys):
    path = copy / "run" / "report.json"
    report = json.loads(path.read_text())
    del report["verdict"]
    path.write_text(json.dumps(report))
    fails(copy, capsys, ["report.json", "verdict"])


def test_missing_loop_figure_fails(copy, capsys):
    path = copy / "run" / "spec" / "stability" / "fast_cold" / "post.log"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines()
                            if not line.startswith("cm_pm_lc_deg")))
    fails(copy, capsys, ["post.log", "cm_pm_lc_deg"])


def test_missing_run_folder_fails(copy, capsys):
    shutil.rmtree(copy / "run")
    fails(copy, capsys, ["no run folder"])


def test_missing_markers_fail(copy, capsys):
    rst = copy / "doc" / "datasheet.rst"
    rst.write_text(rst.read_text().replace(datasheet.END, "end"))
    fails(copy, capsys, ["datasheet.rst", datasheet.END])


def test_missing_layout_picture_fails(copy, capsys):
    (copy / "doc" / "jda_cmfb.png").unlink()
    fails(copy, capsys, ["jda_cmfb.png"])


def test_bad_pending_line_fails(copy, capsys):
    path = copy / "signoff" / "pending"
    path.write_text(path.read_text() + "lonely_key\n")
    fails(copy, capsys, ["pending", "lonely_key"])


def test_large_picture_fails(copy, capsys, monkeypatch):
    monkeypatch.setattr(datasheet, "MAX_PNG_BYTES", 1000)
    fails(copy, capsys, ["dm_loop.png", "over 1000"])


@pytest.mark.parametrize("row, where, words", [
    ("noise_100k_modes", "slow_hot gain_setting=2", ["noise_100k_modes", "slow_hot, gain 2"]),
    ("gain8", "tt gain_setting=8", ["gain8", "tt, gain 8"]),
    ("settling_modes", "fast_cold gain_setting=8", ["settling_modes", "fast_cold, gain 8"]),
])
def test_missing_gain_figure_fails(copy, capsys, row, where, words):
    path = copy / "run" / "spec" / "values.csv"
    lines = [line for line in path.read_text().splitlines() if not line.startswith(f"{row},{where},")]
    path.write_text("\n".join(lines) + "\n")
    fails(copy, capsys, words)


def test_figure_at_an_unknown_setting_fails(copy, capsys):
    path = copy / "run" / "spec" / "values.csv"
    path.write_text(path.read_text() + "gain8,tt gain_setting=6,6.0,,schematic\n")
    fails(copy, capsys, ["gain8", "gain_setting=6"])


def test_missing_model_parameter_fails(copy, capsys):
    path = copy / "run" / "spec" / "model" / "slow_hot" / "command.log"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines()
                            if "gain 2: Rin switch" not in line))
    fails(copy, capsys, ["command.log", "gain 2: Rin switch"])


def test_model_noise_against_its_parts(copy, capsys):
    path = copy / "run" / "spec" / "model" / "tt" / "command.log"
    text = path.read_text()
    printed = next(line for line in text.splitlines() if line.startswith("vn_100k_nv_gain8 = "))
    path.write_text(text.replace(printed, "vn_100k_nv_gain8 = 30"))
    fails(copy, capsys, ["command.log", "gain-8", "vn_100k_nv_gain8"])


@pytest.mark.parametrize("name", ["post.log", "stb_dm_v.dat", "stb_cm_i.dat"])
def test_missing_gain_loop_file_fails(copy, capsys, name):
    (copy / "run" / "spec" / "stability" / "fast_cold_gain_setting_8" / name).unlink()
    fails(copy, capsys, ["fast_cold_gain_setting_8", name])


def test_bench_without_netlist_fails(copy, capsys):
    for netlist in (copy / "run" / "spec" / "startup").glob("*/cells.spice"):
        netlist.unlink()
    fails(copy, capsys, ["startup", "cells.spice"])
