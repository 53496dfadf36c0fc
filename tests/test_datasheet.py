import csv
import importlib.util
import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from jackdiffamp import blocks, gainstep, loopgain, model

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("datasheet", ROOT / "tools" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

CORNERS = ("tt", "slow_hot", "fast_cold")
PLOTS = ("dm_loop.png", "cm_loop.png", "noise.png", "step.png", "cmstep.png", "overdrive.png",
         "dm_loop_gains.png", "cm_loop_gains.png", "gain_changes.png", "noise_gains.png", "wake.png")
TEMPERATURES = {"tt": 27, "slow_hot": 125, "fast_cold": -40}
LOOP_SHIFT = {2: 1.5, 8: 0.5}  # index offset of each setting's two-pole loop
BEFORE = "Test datasheet\n==============\n\nWritten by hand.\n\n"
MIDDLE = "\nGain control\n------------\n\nWritten by hand as well.\n\n"
BELOW = "\nPower-down\n----------\n\nWritten by hand too.\n\n"
AFTER = "\nAlso written by hand.\n"
GAIN_SEQUENCE = (2, 8, 4, 8, 2, 4, 2)  # from gain 4, as the gain-step bench steps
GAIN_CODES = {2: (0, 0), 4: (1, 0), 8: (0, 1)}  # gain0, gain1
GAIN_CONTROLS = {2: (1, 1, 0, 0), 4: (0, 0, 0, 0), 8: (0, 0, 1, 1)}
VDDL = 1.2
FIRST_CHANGE_NS, CHANGE_SPACING_NS = 2000, 1300
GAINSTEP_HEADER = ["time", "vod", "outp", "outn", "clk", "rst_n", "gain0", "gain1", "ready", "enable", "pd"]
GAINSTEP_HEADER += gainstep.CONTROLS
WAKE_CYCLES = 256
WAKE_LOG = {  # by figure, a function of the gain setting and the corner's index
    "wake_us": lambda setting, index: 2.5 + index if setting == 4 else 2.6 + 1.5 * index,
    "pd_ua": lambda setting, index: 0.2 + 0.05 * index if setting == 4 else 0.25 - 0.05 * index,
    "pd_input_ua": lambda setting, index: (0.05 if setting == 4 else 0.06) + 0.01 * index,
    "vgs_max_v": lambda setting, index: 3.0 + 0.2 * index if setting == 4 else 2.9 + 0.1 * index,
    "pd_input_kohm": lambda setting, index: 110.0 + index if setting == 4 else 112.0 - 2 * index,
}
WAKE_ROWS = {"wake_us": "wake_time", "pd_ua": "pd_current", "pd_input_ua": "pd_input_current",
             "vgs_max_v": "pd_gate_voltage"}
FLOW_LOG = {"setup_slack_slow_ns": 14.9, "setup_slack_fast_ns": 15.4, "hold_slack_slow_ns": 0.17,
            "hold_slack_fast_ns": 0.13, "violations": 0, "clock_period_ns": 20.0, "cell_count": 169,
            "area_um2": 2960.95}
LOGIC_LOG = ("testbench: 0 failures in 1000 cycles\nreset test: 0 unknowns in the RTL, 0 at gate level, "
             "600 cycles each\nfailures = 0\nunknowns = 0\n")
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

[[spec]]
name = "logic_bench"
about = "testbench failures"
figure = "logic.failures"
max = 0
unit = "count"
corners = ["tt"]

[[spec]]
name = "logic_reset"
about = "unknowns after reset"
figure = "logic.unknowns"
max = 0
unit = "count"
corners = ["tt"]

[[spec]]
name = "flow_setup_slow"
about = "setup slack, slow library"
figure = "flow.setup_slack_slow_ns"
min = 0
unit = "ns"
corners = ["tt"]

[[spec]]
name = "flow_hold_fast"
about = "hold slack, fast library"
figure = "flow.hold_slack_fast_ns"
min = 0
unit = "ns"
corners = ["tt"]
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

[[spec]]
name = "gainstep_settling"
about = "settling from the taking edge"
figure = "gainstep.settle_ns"
max = 1000
unit = "ns"

[[spec]]
name = "gainstep_ready_margin"
about = "ready after settling"
figure = "gainstep.ready_margin_ns"
min = 0
unit = "ns"

[[spec]]
name = "gainstep_reset_excursion"
about = "excursion at a reset"
figure = "gainstep.reset_excursion_mv"
max = 300
unit = "mV"

[[spec]]
name = "flow_clock_period"
about = "clock period"
figure = "flow.clock_period_ns"
max = 20
unit = "ns"
corners = ["tt"]

[[spec]]
name = "pd_current"
about = "supply current in power-down"
figure = "wake.pd_ua"
max = 1
unit = "uA"
at = {gain_setting = [4, 8]}

[[spec]]
name = "pd_input_current"
about = "input pin current in power-down"
figure = "wake.pd_input_ua"
max = 1
unit = "uA"
at = {gain_setting = [4, 8]}

[[spec]]
name = "wake_time"
about = "wake-up time"
figure = "wake.wake_us"
max = 5
unit = "us"
at = {gain_setting = [4, 8]}

[[spec]]
name = "pd_gate_voltage"
about = "largest gate-to-source voltage"
figure = "wake.vgs_max_v"
max = 3.3
unit = "V"
at = {gain_setting = [4, 8]}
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


def gainstep_events(index):
    """Settling and ready margin of the start-up and of each change in ns, as the event list prints them."""
    settle = [round((100 + 10 * number) * (1 + 0.3 * index), 1) for number in range(len(GAIN_SEQUENCE))]
    return 1000.0 + index, [(value, round(322 - value, 1)) for value in settle]


def power_down_ns():
    """Times in ns of the gain-step run's power-down: the reset after the changes, the release, enable's
    fall and rise, pd's rise and fall, and the end of the run."""
    reset = FIRST_CHANGE_NS + len(GAIN_SEQUENCE) * CHANGE_SPACING_NS
    release = reset + 1000
    enable_fall, enable_rise = release + 1000, release + 3000
    pd_rise, pd_fall = enable_fall + 131, enable_rise + 71  # three cycles after the taking edge, and at it
    return {"reset": reset, "release": release, "enable": (enable_fall, enable_rise), "pd": (pd_rise, pd_fall),
            "end": pd_fall + WAKE_CYCLES * 20 + 1600}


def write_gainstep(folder, index, pulse=True):
    """Gain-step waveforms: the code changes 10 ns before a clock edge and is taken three edges later.
    After a reset, a power-down at gain 8 and its wake-up."""
    moments = power_down_ns()
    nanoseconds = np.arange(0, moments["end"], 2)
    time = nanoseconds * 1e-9
    clk = np.where((nanoseconds >= 10) & ((nanoseconds - 10) % 20 >= 2) & ((nanoseconds - 10) % 20 <= 10), VDDL, 0.0)
    reset_ns = moments["reset"]
    rst_n = np.where((nanoseconds >= 500) & (nanoseconds < reset_ns), VDDL, 0.0)
    rst_n[(nanoseconds >= moments["release"]) & (nanoseconds < moments["end"] - 200)] = VDDL
    codes = np.zeros((len(time), 2))
    controls = np.zeros((len(time), 4))
    ready = np.where(nanoseconds >= 1500, VDDL, 0.0)
    vod = np.full(len(time), 0.4)
    old = 4
    codes[:] = GAIN_CODES[4]
    for number, new in enumerate(GAIN_SEQUENCE):
        change = FIRST_CHANGE_NS + number * CHANGE_SPACING_NS
        taken = change + 71  # the fourth rising edge, which crosses at 11 ns past each 20 ns
        codes[nanoseconds >= change + 2] = GAIN_CODES[new]
        controls[nanoseconds >= taken + 3] = GAIN_CONTROLS[new]
        ready[(nanoseconds > taken) & (nanoseconds <= taken + 321)] = 0.0
        after = nanoseconds >= taken
        vod[after] = 0.1 * new + 0.1 * (old - new) * np.exp(-(time[after] - taken * 1e-9) / (30e-9 * (1 + 0.3 * index)))
        old = new

    # power-down at gain 8: the output falls, and settles again after a dead time from pd's fall
    voc = np.full(len(time), 1.2)
    enable = np.where((nanoseconds >= moments["enable"][0] + 2) & (nanoseconds < moments["enable"][1] + 2), 0.0, VDDL)
    pd_rise, pd_fall = moments["pd"]
    pd = np.where((nanoseconds > pd_rise) & (nanoseconds <= pd_fall) & pulse, VDDL, 0.0)
    codes[nanoseconds >= reset_ns + 502] = GAIN_CODES[8]
    vod[nanoseconds >= reset_ns + 500] = 0.8
    down = (nanoseconds >= pd_rise) & (nanoseconds < pd_fall + 1000)
    vod[down] = 0.8 * np.exp(-np.clip(nanoseconds[down] - pd_rise, 0, None) / 50.0)
    voc[down] = 0.3 + 0.9 * np.exp(-np.clip(nanoseconds[down] - pd_rise, 0, None) / 100.0)
    awake = nanoseconds >= pd_fall + 1000
    rise = 1 - np.exp(-(nanoseconds[awake] - pd_fall - 1000) / (200.0 * (1 + 0.3 * index)))
    vod[awake] = 0.8 * rise
    voc[awake] = 0.3 + 0.9 * rise
    ready[(nanoseconds > pd_rise) & (nanoseconds <= pd_fall + WAKE_CYCLES * 20)] = 0.0

    columns = [time, vod, voc + vod / 2, voc - vod / 2, clk, rst_n, VDDL * codes[:, 0], VDDL * codes[:, 1],
               ready, enable, pd] + [VDDL * controls[:, column] for column in range(4)]
    write_columns(folder / "gainstep.dat", GAINSTEP_HEADER, columns)

    start_up, changes = gainstep_events(index)
    lines = [f"start-up: settle_ns - ready_margin_ns {start_up:.1f}"]
    lines += [f"change {number}: settle_ns {value:.1f} ready_margin_ns {margin:.1f}"
              for number, (value, margin) in enumerate(changes, start=1)]
    lines += [f"wake-up: settle_ns - ready_margin_ns {2700.0 + index:.1f}"]
    (folder / "gainstep_events.txt").write_text("\n".join(lines) + "\n")
    (folder / "run.sp").write_text('* gain steps\n.model gain_control d_cosim simulation="ivlng" '
                                   'sim_args=["gain_control.vvp"]\n'
                                   '.control\nshell iverilog -o gain_control.vvp $ROOT/rtl/jda_gain_control.sv\n'
                                   '.endc\n.end\n')
    figures = {"settle_ns": max(value for value, _ in changes),
               "ready_margin_ns": min([start_up] + [margin for _, margin in changes]),
               "reset_excursion_mv": 10.0 + index}
    return figures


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
        folder = spec_folder / "gainstep" / corner
        folder.mkdir(parents=True)
        figures = write_gainstep(folder, index)
        values += [("gainstep_settling", corner, figures["settle_ns"]),
                   ("gainstep_ready_margin", corner, figures["ready_margin_ns"]),
                   ("gainstep_reset_excursion", corner, figures["reset_excursion_mv"])]

        # power-down, at gains 4 and 8
        for setting in (4, 8):
            folder = spec_folder / "wake" / f"{corner}_gain_setting_{setting}"
            folder.mkdir(parents=True)
            printed = {name: figure(setting, index) for name, figure in WAKE_LOG.items()}
            (folder / "post.log").write_text("".join(f"{name} = {value:.6g}\n" for name, value in printed.items()))
            values += [(row, f"{corner} gain_setting={setting}", float(f"{printed[name]:.6g}"))
                       for name, row in WAKE_ROWS.items()]

        # gains 2 and 8
        for setting in (2, 8):
            where = f"{corner} gain_setting={setting}"
            folder = spec_folder / "noise" / f"{corner}_gain_setting_{setting}"
            folder.mkdir(parents=True)
            write_columns(folder / "noise_density.dat", ["frequency", "vn"],
                          [frequency, density * (1.4 if setting == 2 else 0.9)])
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
    for bench, log in (("flow", "".join(f"{name} = {value}\n" for name, value in FLOW_LOG.items())),
                       ("logic", LOGIC_LOG)):
        (spec_folder / bench / "tt").mkdir(parents=True)
        (spec_folder / bench / "tt" / "command.log").write_text(log)
    values += [("flow_setup_slow", "tt", FLOW_LOG["setup_slack_slow_ns"]),
               ("flow_hold_fast", "tt", FLOW_LOG["hold_slack_fast_ns"]),
               ("flow_clock_period", "tt", FLOW_LOG["clock_period_ns"]),
               ("logic_bench", "tt", 0.0), ("logic_reset", "tt", 0.0)]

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
    (doc / "datasheet.rst").write_text(f"{BEFORE}{datasheet.START}\nstale results\n{datasheet.END}\n{MIDDLE}"
                                       f"{datasheet.GAIN_START}\nstale gain control\n{datasheet.GAIN_END}\n{BELOW}"
                                       f"{datasheet.POWER_START}\nstale power-down\n{datasheet.POWER_END}\n{AFTER}")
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
             "cm_step_error", "startup", "startup", "offset_sigma", "model_noise", "logic_bench", "logic_reset",
             "flow_setup_slow", "flow_hold_fast", "overdrive_recovery",
             "gain2", "gain8", "gain2_mismatch"] + [name for name in ("dm_phase_margin_modes", "cm_phase_margin_modes",
                                                                      "noise_100k_modes", "settling_modes")
                                                    for _ in range(2)]
    names += ["gainstep_settling", "gainstep_ready_margin", "gainstep_reset_excursion", "flow_clock_period"]
    names += [name for name in ("pd_current", "pd_input_current", "wake_time", "pd_gate_voltage") for _ in range(2)]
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
    assert datasheet.END + "\n" + MIDDLE + datasheet.GAIN_START + "\n" in text
    assert datasheet.GAIN_END + "\n" + BELOW + datasheet.POWER_START + "\n" in text
    assert text.endswith(datasheet.POWER_END + "\n" + AFTER)
    assert "stale gain control" not in text
    assert "stale power-down" not in text
    assert "stale results" not in text


def test_plots_are_written_and_small(made):
    base, _ = made
    for name in PLOTS:
        size = (base / "out" / name).stat().st_size
        assert 0 < size <= datasheet.MAX_PNG_BYTES


def test_gain_control_tables(made):
    _, text = made
    steps = {cells[0].split(",")[0]: cells[3:] for cells in table_rows(text, "Gain steps")[1:]}
    assert steps["Settling to 0.1% from the taking edge"] == ["160", "208", "256", "``gainstep_settling``"]
    assert steps["ready's rise after the output has settled"] == ["162", "114", "66", "``gainstep_ready_margin``"]
    changes = table_rows(text, "Gain changes")
    assert changes[0][4:] == ["Settling at tt (ns)", "Settling at fast_cold (ns)", "ready margin at tt (ns)",
                              "ready margin at fast_cold (ns)"]
    assert changes[1] == ["start-up", "4", "", "", "", "", "1000.0", "1002.0"]
    assert [cells[1] for cells in changes[2:-1]] == ["4 to 2", "2 to 8", "8 to 4", "4 to 8", "8 to 2", "2 to 4",
                                                     "4 to 2"]
    assert changes[-1] == ["wake-up", "", "", "", "", "", "2700.0", "2702.0"]
    assert "its wake-up line that from the output's settling after pd's fall to ready's rise." in text
    assert changes[2][2:] == ["2.0710", "70.0", "100.0", "160.0", "222.0", "162.0"]
    assert changes[8][2:4] == ["9.8710", "70.0"]
    assert "The slowest change is change 7, from gain 4 to gain 2, which settles in 256 ns at fast_cold." in text
    assert "ready rose 322.0 ns after every taking edge (16.10 clock cycles) at tt and fast_cold." in text
    assert "clocked at 50 MHz" in text and "with jda_ota extracted and jda_bias as schematics" in text
    logic = {cells[0]: cells[1:] for cells in table_rows(text, "Gain control logic")[1:]}
    assert logic["Clock period of the constraints"] == ["20", "ns", "at most 20", "``flow_clock_period``"]
    assert logic["Worst hold slack, fast library"] == ["0.13", "ns", "at least 0", "``flow_hold_fast``"]
    assert logic["Standard-cell area"] == ["2960.95", "um2", "", ""]
    assert logic["Testbench cycles that disagree with the reference model"][0] == "0 (of 1000 cycles)"
    assert logic["Unknown outputs after reset"][0] == "0 (0 in the RTL and 0 at gate level, 600 cycles each)"
    assert "run ``flow/tt``" in text and "run ``logic/tt``" in text
    assert row_named(text, "flow_setup_slow")[-2:] == ["routed logic", "met"]
    assert row_named(text, "logic_bench")[-2] == "RTL and gate-level netlist"
    assert row_named(text, "gainstep_settling")[-2] == "extracted core, logic as RTL"
    assert "The logic bench simulates the RTL and the synthesised netlist in Icarus, so its rows say " in text


def test_power_down_table(made):
    _, text = made
    rows = table_rows(text, "Power-down and wake-up")
    assert rows[0][4:6] == ["Wake-up time at gain 4 (us)", "Wake-up time at gain 8 (us)"]
    lines = {cells[0]: cells[1:] for cells in rows[1:]}
    assert list(lines) == list(CORNERS) + ["Limit"]
    # the larger of gains 4 and 8, gain 8's supply current at tt and gain 4's at the others
    assert [lines[corner][0] for corner in CORNERS] == ["0.25", "0.25", "0.3"]
    assert [lines[corner][1] for corner in CORNERS] == ["0.06", "0.07", "0.08"]
    # the smaller resistance, gain 4's at tt and gain 8's at fast_cold
    assert [lines[corner][2] for corner in CORNERS] == ["110", "110", "108"]
    assert lines["slow_hot"][3:] == ["3.5", "4.1", "3.2"]
    assert lines["fast_cold"][3:] == ["4.5", "**5.6**", "**3.4**"]
    assert lines["Limit"] == ["at most 1 (``pd_current``)", "at most 1 (``pd_input_current``)", "",
                              "at most 5 (``wake_time``)", "at most 5 (``wake_time``)",
                              "at most 3.3 (``pd_gate_voltage``)"]
    assert ("(folders ``wake/CORNER_gain_setting_4`` and ``wake/CORNER_gain_setting_8``), simulated on the "
            "extracted core.") in text
    assert "The figures come from the wake bench of ``signoff run " in text
    assert row_named(text, "wake_time", "gain 8")[4:7] == ["2.6", "4.1", "**5.6**"]


def test_plots_take_their_runs(copy, monkeypatch):
    seen = {}
    for name in ("plot_noise_gains", "plot_wake"):
        def spy(*arguments, name=name, draw=getattr(datasheet, name)):
            seen[name] = arguments
            return draw(*arguments)
        monkeypatch.setattr(datasheet, name, spy)
    assert run_tool(copy) == 0

    # noise at every gain at tt and at the corner of the greatest noise, gain 2 at fast_cold
    curves, marks = seen["plot_noise_gains"]
    assert [(setting, corner, spot) for setting, corner, _, spot in curves] == [
        (2, "tt", 14), (2, "fast_cold", 16), (4, "tt", 10), (4, "fast_cold", 12), (8, "tt", 9), (8, "fast_cold", 11)]
    assert curves[0][2]["vn"][0] == pytest.approx(1.4 * curves[2][2]["vn"][0])
    assert curves[5][2]["vn"][0] == pytest.approx(0.9 * curves[3][2]["vn"][0])
    assert list(marks) == [(1e5, 15)]

    # wake-up at tt and at the corner of the longest wake-up time
    runs, _ = seen["plot_wake"]
    assert list(runs) == ["tt", "fast_cold"]
    moments = power_down_ns()
    for run in runs.values():
        assert run["fall"] == pytest.approx(moments["pd"][1] * 1e-9, abs=1e-10)
        assert run["ready_delay"] == pytest.approx(WAKE_CYCLES * 20e-9, abs=1e-10)
        assert run["gain"] == 8
        assert run["time"][0] == pytest.approx(datasheet.WAKE_WINDOW[0], abs=2e-9)
        assert run["time"][-1] == pytest.approx(datasheet.WAKE_WINDOW[1], abs=2e-9)
        assert run["voc"][-1] == pytest.approx(1.2, abs=1e-3)


NOISE_ROWS = [
    {"name": "noise_10k", "figure": "noise.vn_10k_nv", "max": 25, "stretch": True},
    {"name": "noise_100k", "figure": "noise.vn_100k_nv", "max": 15},
    {"name": "noise_100k_modes", "figure": "noise.vn_100k_nv", "max": 15, "at": {"gain_setting": [2, 8]},
     "stretch": True},
    {"name": "noise_100k_tt", "figure": "noise.vn_100k_nv", "max": 12, "corners": ["tt"]},
    {"name": "model_noise_100k", "figure": "model.vn_100k_nv", "max": 15},
]


def test_noise_limits_share_their_marker():
    assert datasheet.noise_limits(NOISE_ROWS) == {
        (1e4, 25): ["noise_10k (gain 4, stretch)"],
        (1e5, 15): ["noise_100k (gain 4)", "noise_100k_modes (gains 2 and 8, stretch)"],
        (1e5, 12): ["noise_100k_tt (gain 4)"],
    }


def test_noise_labels_do_not_overlap(monkeypatch):
    figures = []
    monkeypatch.setattr(datasheet, "render", lambda figure: figures.append(figure) or b"")
    frequency = np.logspace(3, 7, 41)
    density = {"frequency": frequency, "vn": 1e-8 * (1 + 1e4 / frequency)}
    marks = datasheet.noise_limits(NOISE_ROWS)
    datasheet.plot_noise({"tt": density}, {"tt": {"frequency": frequency, "model": density["vn"]}}, {"tt": "C0"}, marks)
    curves = [(setting, corner, density, 10.0) for setting in (2, 4, 8) for corner in ("tt", "slow_hot")]
    datasheet.plot_noise_gains(curves, marks)
    for figure in figures:
        figure.canvas.draw()
        (axis,) = figure.axes
        boxes = [text.get_window_extent() for text in axis.texts]
        assert len(boxes) == 2
        assert not boxes[0].overlaps(boxes[1])
        assert all(axis.bbox.x0 <= box.x0 and box.x1 <= axis.bbox.x1 for box in boxes)
        labels = "\n".join(text.get_text() for text in axis.texts)
        for row in NOISE_ROWS[:4]:
            assert labels.count(f"{row['name']} (") == 1
        assert "at most 15: noise_100k (gain 4),\nnoise_100k_modes" in labels
        assert len([line for line in axis.lines if line.get_marker() == "v"]) == 3
        datasheet.plt.close(figure)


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


def edit_events(base, corner, change):
    path = base / "run" / "spec" / "gainstep" / corner / "gainstep_events.txt"
    path.write_text(change(path.read_text()))
    return path


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("change 3: settle_ns", "change 3: settle"), ["gainstep_events.txt", "line 4"]),
    (lambda text: text.replace("change 3:", "change 4:"), ["gainstep_events.txt", "expected change 3"]),
    (lambda text: text.replace("wake-up", "change 8: settle_ns 100.0 ready_margin_ns 222.0\nwake-up"),
     ["8 in gainstep_events.txt"]),
    (lambda text: text + "change 8: settle_ns 100.0 ready_margin_ns 222.0\n", ["line 10", "wake-up must come last"]),
    (lambda text: text.replace("wake-up: settle_ns -", "wake-up: settle_ns 10.0"), ["line 9", "without a settling"]),
    (lambda text: text.replace("settle_ns 256.0", "settle_ns 128.0"), ["settle_ns 240", "values.csv 256"]),
    (lambda text: "", ["gainstep_events.txt", "no start-up"]),
])
def test_bad_event_list_fails(copy, capsys, change, words):
    edit_events(copy, "fast_cold", change)
    fails(copy, capsys, words)


def test_events_of_a_corner_not_shown_are_not_needed(copy):
    (copy / "run" / "spec" / "gainstep" / "slow_hot" / "gainstep_events.txt").unlink()
    assert run_tool(copy) == 0


@pytest.mark.parametrize("name", ["gainstep_events.txt", "gainstep.dat", "run.sp", "cells.spice"])
def test_missing_gainstep_file_fails(copy, capsys, name):
    corner = "fast_cold" if name in ("gainstep_events.txt", "gainstep.dat") else "tt"
    (copy / "run" / "spec" / "gainstep" / corner / name).unlink()
    fails(copy, capsys, [name])


def test_logic_not_in_icarus_fails(copy, capsys):
    path = copy / "run" / "spec" / "gainstep" / "tt" / "run.sp"
    path.write_text(path.read_text().replace('"ivlng"', '"none"'))
    fails(copy, capsys, ["run.sp", "ivlng"])


def test_missing_gainstep_figure_fails(copy, capsys):
    path = copy / "run" / "spec" / "values.csv"
    lines = [line for line in path.read_text().splitlines()
             if not line.startswith("gainstep_reset_excursion,slow_hot,")]
    path.write_text("\n".join(lines) + "\n")
    fails(copy, capsys, ["gainstep_reset_excursion", "slow_hot"])


@pytest.mark.parametrize("bench, change, words", [
    ("flow", lambda text: text.replace("area_um2 = 2960.95\n", ""), ["command.log", "area_um2"]),
    ("flow", lambda text: text.replace("hold_slack_fast_ns = 0.13", "hold_slack_fast_ns = 0.26"),
     ["hold_slack_fast_ns", "values.csv"]),
    ("flow", lambda text: text + "routing finished\n", ["command.log", "cannot parse"]),
    ("logic", lambda text: text.replace("testbench: 0 failures in 1000 cycles\n", ""), ["command.log", "cycles"]),
    ("logic", lambda text: text.replace("unknowns = 0", "unknowns = 1"), ["command.log", "summary"]),
])
def test_bad_logic_log_fails(copy, capsys, bench, change, words):
    path = copy / "run" / "spec" / bench / "tt" / "command.log"
    path.write_text(change(path.read_text()))
    fails(copy, capsys, words)


def test_missing_gain_control_markers_fail(copy, capsys):
    rst = copy / "doc" / "datasheet.rst"
    rst.write_text(rst.read_text().replace(datasheet.GAIN_START, "start"))
    fails(copy, capsys, ["datasheet.rst", datasheet.GAIN_START])


def test_code_11_in_the_changes_fails(copy, capsys):
    path = copy / "run" / "spec" / "gainstep" / "tt" / "gainstep.dat"
    data = np.loadtxt(path, skiprows=1)
    header = GAINSTEP_HEADER
    gain0, gain1 = header.index("gain0"), header.index("gain1")
    # the code goes to 11 instead of 10 for change 2
    during = (data[:, 0] > 3.301e-6) & (data[:, 0] < 4.6e-6)
    data[during, gain0] = VDDL
    write_columns(path, header, data.T)
    fails(copy, capsys, ["gainstep.dat", "code 11"])


def test_missing_power_down_markers_fail(copy, capsys):
    rst = copy / "doc" / "datasheet.rst"
    rst.write_text(rst.read_text().replace(datasheet.POWER_END, "end"))
    fails(copy, capsys, ["datasheet.rst", datasheet.POWER_START])


@pytest.mark.parametrize("change, words", [
    (lambda folder: (folder / "post.log").unlink(), ["fast_cold_gain_setting_8", "post.log", "cannot read"]),
    (lambda folder: shutil.rmtree(folder), ["fast_cold_gain_setting_8", "post.log"]),
    (lambda folder: (folder / "post.log").write_text(
        (folder / "post.log").read_text().replace("pd_input_kohm = 108\n", "")), ["post.log", "pd_input_kohm"]),
    (lambda folder: (folder / "post.log").write_text(
        (folder / "post.log").read_text().replace("wake_us = 5.6", "wake_us = 4.6")),
     ["post.log", "wake_us is 4.6", "5.6 in values.csv"]),
])
def test_bad_wake_run_fails(copy, capsys, change, words):
    change(copy / "run" / "spec" / "wake" / "fast_cold_gain_setting_8")
    fails(copy, capsys, words)


def test_missing_wake_figure_fails(copy, capsys):
    path = copy / "run" / "spec" / "values.csv"
    lines = [line for line in path.read_text().splitlines()
             if not line.startswith("wake_time,slow_hot gain_setting=4,")]
    path.write_text("\n".join(lines) + "\n")
    fails(copy, capsys, ["wake_time", "slow_hot, gain 4"])


@pytest.mark.parametrize("change, words", [
    (lambda path: shutil.rmtree(path.parent), ["fast_cold_gain_setting_8", "noise_density.dat"]),
    (lambda path: path.write_text(path.read_text().replace("frequency vn", "frequency vx", 1)),
     ["noise_density.dat", "vn"]),
])
def test_bad_noise_at_a_gain_fails(copy, capsys, change, words):
    change(copy / "run" / "spec" / "noise" / "fast_cold_gain_setting_8" / "noise_density.dat")
    fails(copy, capsys, words)


@pytest.mark.parametrize("column, level, after_pd, words", [
    ("pd", 0.0, False, ["tt/gainstep.dat", "no pd pulse"]),
    ("ready", 0.0, True, ["tt/gainstep.dat", "ready does not rise", "of pd's fall"]),
    ("gain0", VDDL, True, ["tt/gainstep.dat", "code 11"]),
])
def test_bad_wake_up_fails(copy, capsys, column, level, after_pd, words):
    path = copy / "run" / "spec" / "gainstep" / "tt" / "gainstep.dat"
    data = np.loadtxt(path, skiprows=1)
    start = power_down_ns()["pd"][0] * 1e-9 if after_pd else 0.0
    data[data[:, 0] >= start, GAINSTEP_HEADER.index(column)] = level
    write_columns(path, GAINSTEP_HEADER, data.T)
    fails(copy, capsys, words)


def test_gainstep_without_pd_fails(copy, capsys):
    path = copy / "run" / "spec" / "gainstep" / "fast_cold" / "gainstep.dat"
    data = np.loadtxt(path, skiprows=1)
    keep = [index for index, name in enumerate(GAINSTEP_HEADER) if name != "pd"]
    write_columns(path, [GAINSTEP_HEADER[index] for index in keep], data[:, keep].T)
    fails(copy, capsys, ["fast_cold/gainstep.dat", "column(s)", "pd"])


def test_run_without_the_wake_bench_fails(copy, capsys):
    path = copy / "run" / "spec" / "values.csv"
    lines = [line for line in path.read_text().splitlines() if line.split(",")[0] not in WAKE_ROWS.values()]
    path.write_text("\n".join(lines) + "\n")
    fails(copy, capsys, ["values.csv", "pd_current", "power-down table"])
