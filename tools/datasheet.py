import argparse
import datetime
import fractions
import hashlib
import io
import itertools
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import matplotlib.ticker as ticker
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from jackdiffamp import blocks, cmstep, gainstep, loopgain, model, overdrive, settle, waveform
from jackdiffamp.results import (GAIN_SETTINGS, LOGIC_RUNNING, LOGIC_SOURCES, MAIN_GAIN, OFFSET_NOTE,
                                 ResultsError, cell_views, limit_text, read_figures, read_figures_from, read_loops,
                                 read_model, read_specification, read_toml, read_values, within)

CONFIG = ROOT / "signoff" / "jackdiffamp.toml"
PENDING = ROOT / "signoff" / "pending"
OUT = ROOT / "doc" / "datasheet"
RST = ROOT / "doc" / "datasheet.rst"
START, END = ".. results: made by tools/datasheet.py", ".. end of results"
GAIN_START, GAIN_END = ".. gain control: made by tools/datasheet.py", ".. end of gain control"
POWER_START, POWER_END = ".. power-down: made by tools/datasheet.py", ".. end of power-down"
LAYOUT_PICTURES = ("jda_ota.png", "jda_cmfb.png")  # made by tools/layout_png.py, next to the rst
LOOP_NAMES = ("dm_pm_deg", "dm_fc_hz", "dm_gm_db", "dm_gm_bound",
              "cm_pm_deg", "cm_fc_hz", "cm_gm_db", "cm_gm_bound", "cm_pm_lc_deg")
REPORT_KEYS = ("name", "verdict", "version", "inputs")

MAX_PNG_BYTES = 150_000
DPI = 110
FIGURE_SIZE = (7.0, 4.2)
NOISE_BAND = (1e3, 10e6)  # Hz
STEP_WINDOW = (-50e-9, 400e-9)  # about the first rising edge of settle.dat
CMSTEP_WINDOW = (-100e-9, 1000e-9)  # about the first input CM step
OVERDRIVE_WINDOW = (-200e-9, 1200e-9)  # about the release
MODE_LOOP_GAINS = (2, 8)
GAIN_COLOURS = {2: "C0", 4: "C2", 8: "C3"}
CONDITION_NAMES = {"gain_setting": "gain", "tramp": "supply ramp"}
CONDITION_UNITS = {"tramp": "s", "vddl": "V", "vdd": "V", "temp": "C"}
SWITCH_BUDGET = 0.05  # of the 1-unit string, at every corner
COUNTS = {2: "two", 3: "three", 4: "four", 5: "five", 6: "six"}

# GAIN CONTROL
GAINSTEP_FIGURES = {
    "settle_ns": "Settling to 0.1% from the taking edge, slowest change",
    "ready_margin_ns": "ready's rise after the output has settled, least",
    "reset_excursion_mv": "Excursion of either output at a reset at gain 2 or 8",
}
FLOW_FIGURES = {
    "clock_period_ns": ("Clock period of the constraints", "ns"),
    "setup_slack_slow_ns": ("Worst setup slack, slow library", "ns"),
    "setup_slack_fast_ns": ("Worst setup slack, fast library", "ns"),
    "hold_slack_slow_ns": ("Worst hold slack, slow library", "ns"),
    "hold_slack_fast_ns": ("Worst hold slack, fast library", "ns"),
    "violations": ("Routing and antenna violations", "count"),
    "cell_count": ("Standard cells", "count"),
    "area_um2": ("Standard-cell area", "um2"),
}
LOGIC_FIGURES = ("failures", "unknowns")
LOGIC_DOES = {"logic": "simulates the RTL and the synthesised netlist in Icarus",
              "flow": "places and routes the logic and times it with OpenSTA"}
LOGIC_LINES = (r"testbench: (?P<failures>\d+) failures in (?P<cycles>\d+) cycles",
               r"reset test: (?P<rtl>\d+) unknowns in the RTL, (?P<gates>\d+) at gate level, "
               r"(?P<reset_cycles>\d+) cycles each")
CODE_GAINS = {(False, False): 2, (True, False): 4, (False, True): 8}  # by gain0 and gain1 high
COSIM_MARKS = ('simulation="ivlng"', "rtl/jda_gain_control.sv")  # in the gain-step deck
GAINSTEP_LEAD = 300e-9  # plotted ahead of the first change
EVENT_ROUNDING = 0.051  # ns, the event list gives one decimal

# POWER-DOWN
WAKE_GAINS = (4, 8)
WAKE_FIGURES = ("pd_ua", "pd_input_ua", "wake_us", "vgs_max_v")
WAKE_PRINTED = "pd_input_kohm"  # printed by the wake bench, judged by no row
WAKE_WINDOW = (-0.5e-6, 6.5e-6)  # about pd's fall in the gain-step run


class DatasheetError(Exception):
    pass


# SPECIFICATION AND RUN

def row_by_figure(rows, figure):
    for row in rows:
        if row.get("figure") == figure:
            return row
    raise DatasheetError(f"no [[spec]] row judges {figure}")


def corner_of(where, corners):
    match = re.match(r"[^\s,]+", where)
    if not match or match.group(0) not in corners:
        raise DatasheetError(f"values.csv: 'where' {where!r} names no corner of the limits")
    return match.group(0), where[match.end():].lstrip(" ,")


def point_of(where, corners):
    """Corner, conditions and statistic of a 'where', as in 'tt gain_setting=2, 3sigma of 40 samples'."""
    corner, rest = corner_of(where, corners)
    match = re.match(r"((?:[\w.]+=[^\s,]+ ?)*)[\s,]*(.*)$", rest)
    conditions = tuple(tuple(condition.split("=", 1)) for condition in match.group(1).split())
    return corner, conditions, match.group(2)


def at_points(row):
    """Every combination of a row's conditions, spelled as signoff spells them in 'where'."""
    at = {name.lower(): value if isinstance(value, list) else [value]
          for name, value in sorted(row.get("at", {}).items())}
    return [tuple(zip(at, (str(value) for value in values))) for values in itertools.product(*at.values())]


def seconds(value):
    for scale, prefix in ((1, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n")):
        if abs(value) >= scale:
            return f"{value / scale:g} {prefix}s"
    return f"{value:g} s"


def condition_label(conditions):
    parts = []
    for name, value in conditions:
        unit = CONDITION_UNITS.get(name)
        try:
            number = float(value)
        except ValueError:
            unit = None
        if unit == "s":
            shown = seconds(number)
        elif unit:
            shown = f"{number:g} {unit}"
        else:
            shown = value
        parts.append(f"{CONDITION_NAMES.get(name, name)} {shown}")
    return ", ".join(parts)


def place(corner, conditions):
    return ", ".join([corner] + [condition_label(conditions)] * bool(conditions))


def expected_corners(row, corners):
    if "corners" in row:
        wanted = list(row["corners"])
    elif "samples" in row:
        wanted = ["tt"]
    else:
        wanted = list(corners)
    unknown = [corner for corner in wanted if corner not in corners]
    if unknown:
        raise DatasheetError(f"row {row['name']}: corner {', '.join(unknown)} is not in the limits")
    return wanted


def figures_by_point(row, found, corners):
    """Figures of one row by (corner, conditions), each as (value, statistic), checked for every
    corner and combination of conditions that the row is judged at."""
    wanted, variants = expected_corners(row, corners), at_points(row)
    by_point = {}
    for where, value, _ in found:
        corner, conditions, statistic = point_of(where, corners)
        if corner not in wanted:
            raise DatasheetError(f"values.csv: row {row['name']} has a figure at {corner}, "
                                 f"where it is not judged")
        if conditions not in variants:
            raise DatasheetError(f"values.csv: row {row['name']} has a figure at {where!r}, "
                                 f"a condition that the row does not set")
        by_point.setdefault((corner, conditions), []).append((value, statistic))
    for corner in wanted:
        for conditions in variants:
            if not by_point.get((corner, conditions)):
                raise DatasheetError(f"values.csv: row {row['name']} has no figure at "
                                     f"{place(corner, conditions)}")
    return by_point


def worst_corner(row, values, corners):
    """Corner of the figure furthest on the failing side of a one-sided limit."""
    found = values.get(row["name"])
    if not found:
        raise DatasheetError(f"values.csv: no figure for row {row['name']}")
    pairs = [(corner_of(where, corners)[0], value if "min" in row else -value)
             for where, value, _ in found]
    return loopgain.worst_margin(pairs)[0]


def read_report(folder):
    path = folder / "report.json"
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error})") from None
    missing = [key for key in REPORT_KEYS if key not in report]
    if missing:
        raise DatasheetError(f"{path}: no key {', '.join(missing)}")
    if not isinstance(report["inputs"], dict):
        raise DatasheetError(f"{path}: 'inputs' is not a table of files")
    return report


def read_pending(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from None
    pending = []
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split(None, 1)
        if len(fields) != 2:
            raise DatasheetError(f"{path}: line {number}: no reason after {fields[0]!r}")
        pending.append((fields[0], fields[1].strip()))
    if not pending:
        raise DatasheetError(f"{path}: no rows")
    return pending


def git(*arguments):
    done = subprocess.run(["git", "-C", str(ROOT), *arguments], capture_output=True, text=True)
    if done.returncode != 0:
        raise DatasheetError(f"git {' '.join(arguments)} failed: {done.stderr.strip()}")
    return done.stdout


def changed_inputs(inputs):
    changed = []
    for name, digest in sorted(inputs.items()):
        path = ROOT / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    return changed


# DATA FILES

def read_columns(path, names):
    """Columns of a frequency sweep, each positive throughout."""
    columns = {name: np.array(values) for name, values in
               waveform.read_wrdata(str(path), names, scale="frequency").items()}
    if columns["frequency"][0] <= 0:
        raise DatasheetError(f"{path}: frequencies are not positive")
    for name in names:
        if np.any(columns[name] <= 0):
            raise DatasheetError(f"{path}: column {name} is not positive throughout")
    return columns


def read_noise(path):
    columns = read_columns(path, ["vn"])
    frequency = columns["frequency"]
    if frequency[0] > NOISE_BAND[0] * (1 + 1e-6) or frequency[-1] < NOISE_BAND[1] * (1 - 1e-6):
        raise DatasheetError(f"{path}: does not span 1 kHz to 10 MHz")
    return columns


def noise_limits(rows):
    """Limits of the spot-noise rows, each frequency and limit once, with every row that sets it
    and the gains that row judges."""
    marks = {}
    for row in rows:
        match = re.fullmatch(r"noise\.vn_(\d+)k_nv", row["figure"])
        if not match or "max" not in row:
            continue
        settings = sorted({int(float(dict(point).get("gain_setting", MAIN_GAIN))) for point in at_points(row)})
        gains = f"gain{'s' if len(settings) > 1 else ''} {words(str(setting) for setting in settings)}"
        stretch = ", stretch" if row.get("stretch") else ""
        marks.setdefault((float(match.group(1)) * 1e3, row["max"]), []).append(f"{row['name']} ({gains}{stretch})")
    if not marks:
        raise DatasheetError("no [[spec]] row limits a spot noise figure")
    return marks


def read_wake_up(path):
    """The gain-step run over WAKE_WINDOW about pd's last fall, or to the end of the run: outputs, pd
    and ready with time from the fall, ready's delay and the gain on the pins.

    pd and ready are taken at the threshold that the gain-step reader uses for the logic.
    """
    names = list(dict.fromkeys(gainstep.COLUMNS + ["pd"]))
    try:
        data = waveform.read_wrdata(str(path), names)
        threshold = gainstep.gain_changes(data)["threshold"]
    except waveform.WaveformError as error:
        raise DatasheetError(f"{path}: {error}") from None
    time = np.array(data["time"])
    rises = gainstep.crossings(data["time"], data["pd"], threshold, True)
    falls = [moment for moment in gainstep.crossings(data["time"], data["pd"], threshold, False)
             if rises and moment > rises[0]]
    if not falls:
        raise DatasheetError(f"{path}: no pd pulse")
    fall = falls[-1]
    start, stop = fall + WAKE_WINDOW[0], min(fall + WAKE_WINDOW[1], time[-1])
    if start < time[0]:
        raise DatasheetError(f"{path}: pd falls {fall * 1e6:.4g} us into the run, too early for the plot")
    ready = gainstep.first_after(gainstep.crossings(data["time"], data["ready"], threshold, True), fall, stop)
    if ready is None:
        raise DatasheetError(f"{path}: ready does not rise within {(stop - fall) * 1e6:.3g} us of pd's fall")
    keep = (time >= start) & (time <= stop)
    outp, outn = np.array(data["outp"])[keep], np.array(data["outn"])[keep]
    return {"time": time[keep] - fall, "vod": np.array(data["vod"])[keep], "voc": (outp + outn) / 2,
            "pd": np.array(data["pd"])[keep], "ready": np.array(data["ready"])[keep], "fall": fall,
            "ready_delay": ready - fall, "gain": code_gain(data, fall, threshold, path)}


def run_name(where):
    """Folder of one run under its bench's folder, as signoff names it after the 'where'."""
    return re.sub(r"[^\w.+-]", "_", where)


def loop_curves(folder, run, loop):
    stability = folder / "spec" / "stability" / run
    frequency, voltage_run, current_run = loopgain.read_pair(stability, *loopgain.LOOPS[loop])
    gain = loopgain.return_ratio(voltage_run["vout"], voltage_run["iprobe"],
                                 current_run["vout"], current_run["iprobe"])
    try:
        result = loopgain.margins(frequency, gain)
    except loopgain.LoopGainError as error:
        raise DatasheetError(f"{stability}: {loop} loop: {error}") from None
    return frequency, gain, result


def lc_curve(folder, corner):
    stability = folder / "spec" / "stability" / corner
    frequency, lc = loopgain.read_run(stability / loopgain.LC_FILE, loopgain.LC_COLUMNS)
    gain = loopgain.break_ratio(lc["vdrive"], lc["vout"])
    try:
        result = loopgain.margins(frequency, gain, need_depth=False)
    except loopgain.LoopGainError as error:
        raise DatasheetError(f"{stability}: inductor and capacitor break: {error}") from None
    return frequency, gain, result


def check_against_log(run, loop, result, logged):
    pairs = ((f"{loop}_pm_deg", result.pm_deg), (f"{loop}_fc_hz", result.fc_hz),
             (f"{loop}_gm_db", result.gm_db))
    for name, value in pairs:
        if not math.isclose(value, logged[name], rel_tol=2e-3, abs_tol=0.01):
            raise DatasheetError(f"stability/{run}: {name} is {value:.4g} from the .dat files "
                                 f"but {logged[name]:.4g} in post.log")


def waveform_window(path, names, window, rising, bench):
    """Samples about the first rising or falling edge of vsrc, with time from the edge's start.

    bench is the module of the bench's post script, whose step size and final window are used.
    """
    data = waveform.read_wrdata(path, list(names) + ["vsrc"])
    edges = waveform.find_edges(data["time"], data["vsrc"], bench.MIN_STIMULUS_STEP)
    chosen = [edge for edge in edges if (edge[2] > edge[1]) == rising]
    if not chosen:
        raise DatasheetError(f"{path}: no {'rising' if rising else 'falling'} edge in vsrc")
    start = chosen[0][0]
    following = [edge[0] for edge in edges if edge[0] > start]
    end = following[0] if following else data["time"][-1]
    if start + window[0] < data["time"][0] or start + window[1] > end:
        raise DatasheetError(f"{path}: the window {window[0] * 1e9:.0f} to {window[1] * 1e9:.0f} ns "
                             f"about the edge at {start * 1e9:.0f} ns is not inside the data")
    time = np.array(data["time"])
    keep = (time >= start + window[0]) & (time <= start + window[1])
    # final levels as the bench's post script takes them
    finals = {name: waveform.window_mean(data["time"], data[name], end - bench.FINAL_WINDOW, end)
              for name in names}
    return {"time": time[keep] - start, "start": start, "end": end, "data": data,
            **{name: np.array(data[name])[keep] for name in names}, "final": finals}


def read_events(path):
    """Settling and ready margin in ns of the start-up, of each gain change and of the wake-up, if the
    run has one, from the gain-step event list."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from None
    start_up, changes, wake_up = None, [], None
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"(start-up|wake-up|change (\d+)): settle_ns (-|\d+(?:\.\d+)?) "
                             r"ready_margin_ns (-?\d+(?:\.\d+)?)", line.strip())
        if not match:
            raise DatasheetError(f"{path}: line {number}: cannot parse {line.strip()!r}")
        name, index, settle_text, margin = match.groups()
        if wake_up is not None:
            raise DatasheetError(f"{path}: line {number}: the wake-up must come last")
        if name == "wake-up":
            if not changes or settle_text != "-":
                raise DatasheetError(f"{path}: line {number}: the wake-up must follow the gain changes, "
                                     "without a settling time")
            wake_up = float(margin)
        elif name == "start-up":
            if start_up is not None or changes or settle_text != "-":
                raise DatasheetError(f"{path}: line {number}: the start-up must come first, once, "
                                     "without a settling time")
            start_up = float(margin)
        elif start_up is None or int(index) != len(changes) + 1 or settle_text == "-":
            raise DatasheetError(f"{path}: line {number}: expected change {len(changes) + 1} with its settling time")
        else:
            changes.append((float(settle_text), float(margin)))
    if start_up is None or not changes:
        raise DatasheetError(f"{path}: no start-up line and gain changes")
    return {"start-up": start_up, "changes": changes, "wake-up": wake_up}


def code_gain(data, moment, threshold, path):
    high = tuple(waveform.value_at(data["time"], data[name], moment) > threshold for name in ("gain0", "gain1"))
    if high not in CODE_GAINS:
        raise DatasheetError(f"{path}: code 11 on the gain pins at {moment * 1e6:.4g} us")
    return CODE_GAINS[high]


def read_gain_changes(path):
    """Waveforms of the gain-step bench with every change between the release and the first reset:
    when the pins change, the clock edge that takes the code, and the gains before and after.

    The bench's post script finds the changes with the same function, so they pair with its event list.
    """
    try:
        data = waveform.read_wrdata(str(path), gainstep.COLUMNS)
        events = gainstep.gain_changes(data)
    except waveform.WaveformError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if len(events["clock"]) < 2:
        raise DatasheetError(f"{path}: fewer than two clock edges")
    changes = [{"pins": change, "taken": taken,
                "from": code_gain(data, change - gainstep.SAME_EDGE, events["threshold"], path),
                "to": code_gain(data, end - gainstep.SAME_EDGE, events["threshold"], path)}
               for change, end, taken in events["changes"]]
    return {"time": np.array(data["time"]), "vod": np.array(data["vod"]), "ready": np.array(data["ready"]),
            "changes": changes, "reset": events["resets"][0],
            "period": float(np.median(np.diff(events["clock"])))}


def read_logic_log(path):
    """The logic bench's counts: its two summary lines and the figures below them."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from None
    found, rest = {}, []
    for line in lines:
        match = next((match for match in (re.fullmatch(pattern, line.strip()) for pattern in LOGIC_LINES) if match),
                     None)
        if match:
            found.update({name: int(value) for name, value in match.groupdict().items()})
        rest.append("" if match else line)
    figures = read_figures_from(path, rest)
    missing = [name for name in ("failures", "cycles", "rtl", "gates", "reset_cycles") if name not in found]
    missing += [name for name in LOGIC_FIGURES if name not in figures]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    if figures["failures"] != found["failures"] or figures["unknowns"] != found["rtl"] + found["gates"]:
        raise DatasheetError(f"{path}: the figures disagree with the summary lines")
    return dict(found, **figures)


# PLOTS

def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=FIGURE_SIZE, sharex=True, squeeze=False,
                                layout="constrained")
    return figure, list(axes[:, 0])


def render(figure):
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    return buffer.getvalue()


def loop_label(name, loop, found):
    return (f"{name}: PM {found[f'{loop}_pm_deg']:.4g} deg at {found[f'{loop}_fc_hz'] / 1e6:.4g} MHz, "
            f"GM {'> ' if found[f'{loop}_gm_bound'] else ''}{found[f'{loop}_gm_db']:.4g} dB")


def plot_loop(title, curves, lc=None):
    figure, (magnitude, phase) = new_figure(2)
    for label, (frequency, gain, result), colour in curves:
        degrees = np.degrees(np.unwrap(np.angle(gain)))
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), color=colour, label=label)
        phase.semilogx(frequency, degrees, color=colour)
        for axis in (magnitude, phase):
            axis.axvline(result.fc_hz, color=colour, linestyle=":", linewidth=1)
        magnitude.plot(result.fc_hz, 0, "o", color=colour, markersize=4)
        phase.plot([result.fc_hz] * 2, [-180, result.pm_deg - 180], color=colour, linewidth=3,
                   solid_capstyle="butt")
    leftmost = min(result.fc_hz for _, (_, _, result), _ in curves)
    phase.annotate("PM", (leftmost, -180), textcoords="offset points", xytext=(-6, 6),
                   ha="right", fontsize="small")
    if lc is not None:
        label, (frequency, gain, _) = lc
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), "--", color="0.35", label=label)
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), "--", color="0.35")
    magnitude.axhline(0, color="k", linewidth=0.8)
    phase.axhline(-180, color="k", linewidth=0.8)
    magnitude.set_ylabel("magnitude (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.yaxis.set_major_locator(ticker.MultipleLocator(90))
    magnitude.set_title(title)
    magnitude.legend(fontsize="small", loc="lower left")
    for axis in (magnitude, phase):
        axis.grid(True, which="major", alpha=0.5)
        axis.grid(True, which="minor", alpha=0.15)
    return render(figure)


def mark_limits(axis, marks):
    # One label for each frequency, a line for each row, so that rows sharing a frequency cannot
    # print over each other
    by_frequency = {}
    for (frequency, limit), names in sorted(marks.items(), key=lambda item: (item[0][0], -item[0][1])):
        axis.plot(frequency, limit, "v", color="k", markersize=8)
        by_frequency.setdefault(frequency, (limit, []))[1].append(f"at most {limit:g}: " + ",\n".join(names))
    for frequency, (top, lines) in by_frequency.items():
        axis.annotate("\n".join(lines), (frequency, top), textcoords="offset points", xytext=(8, 4),
                      va="bottom", fontsize="small",
                      bbox={"boxstyle": "square,pad=0.15", "facecolor": "white", "edgecolor": "none", "alpha": 0.8})


def noise_axis(axis, title):
    axis.set_xlim(*NOISE_BAND)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (nV/rtHz)")
    axis.set_title(title)
    axis.yaxis.set_major_formatter(ticker.ScalarFormatter())
    axis.yaxis.set_minor_formatter(ticker.LogFormatter(minor_thresholds=(2, 0.5)))
    axis.grid(True, which="major", alpha=0.5)
    axis.grid(True, which="minor", alpha=0.15)


def plot_noise(noise, model, colours, limits):
    figure, (axis,) = new_figure()
    for corner, colour in colours.items():
        axis.loglog(noise[corner]["frequency"], noise[corner]["vn"] * 1e9, color=colour, label=corner)
        axis.loglog(model[corner]["frequency"], model[corner]["model"] * 1e9, "--", color=colour)
    axis.plot([], [], "-", color="0.4", label="transistors")
    axis.plot([], [], "--", color="0.4", label="model")
    mark_limits(axis, limits)
    noise_axis(axis, f"Input-referred noise density at gain {MAIN_GAIN}")
    axis.legend(fontsize="small", ncols=2, loc="upper right")
    return render(figure)


def plot_noise_gains(curves, limits):
    figure, (axis,) = new_figure()
    corners = list(dict.fromkeys(corner for _, corner, _, _ in curves))
    for setting, corner, columns, spot in curves:
        axis.loglog(columns["frequency"], columns["vn"] * 1e9, "--" if corners.index(corner) else "-",
                    color=GAIN_COLOURS[setting], label=f"gain {setting}, {corner}: {spot:.3g}")
    mark_limits(axis, limits)
    noise_axis(axis, f"Input-referred noise density at gains {words(str(setting) for setting in GAIN_SETTINGS)}")
    # headroom above the noisiest curve for the legend
    top = max(np.max(columns["vn"][(columns["frequency"] >= NOISE_BAND[0]) & (columns["frequency"] <= NOISE_BAND[1])])
              for _, _, columns, _ in curves)
    axis.set_ylim(top=2.2e9 * top)
    axis.legend(fontsize="small", ncols=len(GAIN_SETTINGS), loc="upper right",
                title="transistors, nV/rtHz at 100 kHz", title_fontsize="small")
    return render(figure)


def plot_step(steps, colours):
    figure, (level, error) = new_figure(2)
    for corner, step in steps.items():
        colour = colours[corner]
        final = step["final"]["vod"]
        level.plot(step["time"] * 1e9, step["vod"], color=colour,
                   label=f"{corner}: settled in {step['settle'] * 1e9:.4g} ns")
        error.plot(step["time"] * 1e9, (step["vod"] - final) * 1e3, color=colour)
        error.axvline(step["settle"] * 1e9, color=colour, linestyle=":", linewidth=1)
    band = max(step["band"] for step in steps.values()) * 1e3
    error.axhspan(-band, band, color="0.85", zorder=0,
                  label=f"within {settle.TOLERANCE * 100:g}% of the output step")
    error.set_ylim(-8 * band, 8 * band)
    level.set_ylabel("vod (V)")
    error.set_ylabel("vod error (mV)")
    error.set_xlabel("time from the input step (ns)")
    level.set_title("Settling after a 0.5 V differential input step")
    level.legend(fontsize="small", loc="lower right")
    error.legend(fontsize="small", loc="upper right")
    for axis in (level, error):
        axis.grid(True, alpha=0.5)
    return render(figure)


def plot_cmstep(steps, colours, limit_mv):
    figure, (axis,) = new_figure()
    for corner, step in steps.items():
        axis.plot(step["time"] * 1e9, (step["voc"] - step["final"]["voc"]) * 1e3,
                  color=colours[corner], label=corner)
    hold_off = cmstep.HOLD_OFF * 1e9
    axis.fill_between([hold_off, CMSTEP_WINDOW[1] * 1e9], -limit_mv, limit_mv, color="0.85",
                      zorder=0, label=f"within {limit_mv:g} mV from {hold_off:g} ns")
    axis.axvline(hold_off, color="k", linestyle=":", linewidth=1)
    axis.set_xlim(CMSTEP_WINDOW[0] * 1e9, CMSTEP_WINDOW[1] * 1e9)
    axis.set_xlabel("time from the input common-mode step (ns)")
    axis.set_ylabel("voc about its rest value (mV)")
    axis.set_title("Output common mode after a 200 mV input common-mode step")
    axis.grid(True, alpha=0.5)
    axis.legend(fontsize="small", loc="upper right")
    return render(figure)


def plot_overdrive(releases, colours):
    figure, (differential, common) = new_figure(2)
    # Each legend goes where its error never reaches, below zero for vod and above it for voc
    # once the CM loop has let go.
    panels = ((differential, "vod", overdrive.DM_BAND, "dm", "lower right", 3),
              (common, "voc", overdrive.CM_BAND, "cm", "upper right", 2))
    for axis, name, band, key, place, columns in panels:
        for corner, release in releases.items():
            axis.plot(release["time"] * 1e9, (release[name] - release["final"][name]) * 1e3,
                      color=colours[corner], label=f"{corner}: {release[key] * 1e9:.4g} ns")
        band_mv = band * 1e3
        axis.axhspan(-band_mv, band_mv, color="0.85", zorder=0)
        # The error spans volts during the clip and tenths of a millivolt at the end, so
        # the axis is logarithmic outside +-1 mV.
        axis.set_yscale("symlog", linthresh=1.0)
        axis.set_ylim(-3000, 3000)
        axis.set_yticks([-1000, -10, 0, 10, 1000])
        axis.yaxis.set_major_formatter(ticker.FuncFormatter(lambda value, _: f"{value:g}"))
        axis.set_ylabel(f"{name} error (mV)")
        axis.grid(True, alpha=0.5)
        axis.legend(fontsize="small", ncols=columns, loc=place,
                    title=f"back within {band_mv:g} mV (shaded) after", title_fontsize="small")
    common.set_xlabel("time from the release (ns)")
    differential.set_title("Recovery after 20 us of 0.75 V differential overdrive")
    return render(figure)


def plot_gain_changes(runs, colours):
    figure, (output, ready) = plt.subplots(2, 1, figsize=FIGURE_SIZE, sharex=True, layout="constrained",
                                           height_ratios=(3, 1))
    first = next(iter(runs.values()))
    start, stop = first["changes"][0]["pins"] - GAINSTEP_LEAD, first["reset"]
    for number, (corner, run) in enumerate(runs.items()):
        keep = (run["time"] >= start) & (run["time"] <= stop)
        style = "--" if number else "-"
        slowest = max(settle_time for settle_time, _ in run["events"])
        output.plot(run["time"][keep] * 1e6, run["vod"][keep], style, color=colours[corner],
                    label=f"{corner}: slowest change settled in {slowest:.4g} ns")
        ready.plot(run["time"][keep] * 1e6, run["ready"][keep], style, color=colours[corner])

    # taking edges, with the gains on either side
    for change in first["changes"]:
        for axis in (output, ready):
            axis.axvline(change["taken"] * 1e6, color="0.45", linestyle=":", linewidth=1)
        output.annotate(f"{change['from']}\u2192{change['to']}", (change["taken"] * 1e6, 1),
                        xycoords=("data", "axes fraction"), xytext=(3, -12), textcoords="offset points",
                        fontsize="small")
    top = max(np.max(run["vod"][(run["time"] >= start) & (run["time"] <= stop)]) for run in runs.values())
    output.set_ylim(0, 1.45 * top)
    output.set_xlim(start * 1e6, stop * 1e6)
    output.set_ylabel("vod (V)")
    ready.set_ylabel("ready (V)")
    ready.set_xlabel("time from the bench's start (us)")
    output.set_title("Gain changes with the logic running; dotted lines at the taking edges")
    output.legend(fontsize="small", loc="upper center", bbox_to_anchor=(0.5, 0.9), ncols=2)
    for axis in (output, ready):
        axis.grid(True, alpha=0.5)
    return render(figure)


def plot_wake(runs, colours):
    figure, (output, common, logic) = plt.subplots(3, 1, figsize=FIGURE_SIZE, sharex=True, layout="constrained",
                                                   height_ratios=(3, 2, 2))
    for number, (corner, run) in enumerate(runs.items()):
        style, colour, time = "--" if number else "-", colours[corner], run["time"] * 1e6
        output.plot(time, run["vod"], style, color=colour, label=f"{corner}, gain {run['gain']}")
        common.plot(time, run["voc"], style, color=colour)
        logic.plot(time, run["ready"], style, color=colour)
    first = next(iter(runs.values()))
    logic.plot(first["time"] * 1e6, first["pd"], ":", color="k", label="pd")
    delays = {corner: f"{run['ready_delay'] * 1e6:.3g} us" for corner, run in runs.items()}
    if len(set(delays.values())) == 1:
        ready_label = f"ready, {first['ready_delay'] * 1e6:.3g} us after pd's fall"
    else:
        ready_label = f"ready, {words(f'{delay} at {corner}' for corner, delay in delays.items())} after pd's fall"
    logic.plot([], [], "-", color="0.4", label=ready_label)
    for axis in (output, common, logic):
        axis.axvline(0, color="0.45", linestyle=":", linewidth=1)
        axis.grid(True, alpha=0.5)
    output.set_xlim(WAKE_WINDOW[0] * 1e6, max(run["time"][-1] for run in runs.values()) * 1e6)
    output.set_ylabel("vod (V)")
    common.set_ylabel("voc (V)")
    logic.set_ylabel("logic (V)")
    logic.set_xlabel("time from pd's fall (us)")
    output.set_title(f"Wake-up at gain {first['gain']} with the logic running")
    output.legend(fontsize="small", loc="lower right")
    logic.legend(fontsize="small", loc="center", ncols=2)
    return render(figure)


# TABLES

def escape(text):
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    text = re.sub(r"(\w)_(?=\W|$)", r"\1\\_", text)
    # A cell of punctuation alone, such as the unit %, would read as a transition.
    return "\\" + text if re.fullmatch(r"[^\w\s\\]+", text) else text


def list_table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for cells in [header] + rows:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    return lines


def number(value):
    return f"{value:.5g}"


def spread(entries):
    low, high = number(min(value for value, _ in entries)), number(max(value for value, _ in entries))
    return low if low == high else f"{low} to {high}"


def row_lines(row, found, corners, sources, pending):
    """Cells of a row's lines in the specification table, one line for each combination of its conditions."""
    lead = [f"{escape(row['about'])} (``{row['name']}``)"]
    tail = [limit_text(row), escape(row.get("unit", ""))]
    if not found:
        status = "not measured, pending" if row["name"] in pending else "not measured"
        return [lead + [escape(condition_label(conditions))] + tail + ["not measured"]
                + [""] * (len(corners) + 2) + [status] for conditions in at_points(row)]

    source = sources[row["figure"].split(".")[0]]

    by_point = figures_by_point(row, found, corners)
    lines = []
    for conditions in at_points(row):
        cells, every = [], []
        for corner in corners:
            entries = by_point.get((corner, conditions), [])
            every += entries
            if not entries:
                cells.append("")
                continue
            text = spread(entries)
            if "samples" in row:
                statistics = sorted({statistic for _, statistic in entries})
                text += f" ({escape(', '.join(statistics))})"
            if not all(within(row, value) for value, _ in entries):
                text = f"**{text}**"
            cells.append(text)
        extremes = []
        for pick in (min, max):
            value = pick(value for value, _ in every)
            extremes.append(number(value) if within(row, value) else f"**{number(value)}**")
        status = "met" if all(within(row, value) for value, _ in every) else "**missed**"
        if row.get("stretch"):
            status += " (stretch)"
        lines.append(lead + [escape(condition_label(conditions))] + tail + cells + extremes + [source, status])
    return lines


def loop_cells(corner, found):
    def bounded(loop):
        prefix = "> " if found[f"{loop}_gm_bound"] else ""
        return f"{prefix}{found[f'{loop}_gm_db']:.4g}"
    return [corner, f"{found['dm_pm_deg']:.4g}", f"{found['dm_fc_hz'] / 1e6:.4g}", bounded("dm"),
            f"{found['cm_pm_deg']:.4g}", f"{found['cm_fc_hz'] / 1e6:.4g}", bounded("cm"),
            f"{found['cm_pm_lc_deg']:.4g}"]


def words(items):
    items = list(items)
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


def range_text(row):
    text = f"{row['min']:g} to {row['max']:g}" if "min" in row and "max" in row else limit_text(row)
    if "corners" in row:
        text += f" at {', '.join(row['corners'])}"
    return text + " (stretch)" * bool(row.get("stretch"))


def mode_cells(parameter, by_corner, picks, unit, judging, corners, source):
    """One line of a gain table: the least, typical and greatest figures that picks asks for."""
    def shown(corner, named):
        value = by_corner[corner]
        text = number(value)
        if not all(within(row, value) for row in judging if corner in expected_corners(row, corners)):
            text = f"**{text}**"
        return f"{text} ({corner})" if named else text

    least = min(corners, key=lambda corner: by_corner[corner])
    greatest = max(corners, key=lambda corner: by_corner[corner])
    cells = [shown(least, True) if "min" in picks else "", shown("tt", False),
             shown(greatest, True) if "max" in picks else ""]
    limits = ", ".join(range_text(row) for row in judging)
    return [parameter] + cells + [unit, limits, source]


def row_names(judging):
    return ", ".join(f"``{row['name']}``" for row in judging)


def worst_run(by_corner, judging, corners, bench):
    """Run folder of the figure furthest on the failing side, named with its bench."""
    pick = min if "min" in judging[0] else max
    corner = pick(corners, key=lambda corner: by_corner[corner][0])
    return f"``{bench}/{by_corner[corner][1]}`` ({row_names(judging)})"


def mode_table(setting, mode, corners, sources, network_view):
    names = ("gain", "noise", "dm", "cm", "settle")
    figures = {name: {corner: value for corner, (value, _) in mode[name][0].items()} for name in names}
    judging = {name: mode[name][1] for name in names}

    def worst(name, bench):
        return f"{worst_run(mode[name][0], judging[name], corners, bench)}, {sources[bench]}"

    _, units = branch_name(setting, "Rin")
    resistance = {corner: mode["network"][corner]["Rin"] for corner in corners}
    crossover = {corner: mode["logs"][mode["dm"][0][corner][1]]["dm_fc_hz"] / 1e6 for corner in corners}
    lines = [
        mode_cells("Gain, input pins to output pins, 100 kHz", figures["gain"], ("min", "max"), "V/V",
                   judging["gain"], corners,
                   f"function bench ({row_names(judging['gain'])}), {sources['function']}"),
        mode_cells(f"Input resistance of each pin, {units} k nominal, string and switch", resistance,
                   ("min", "max"), "ohm", [], corners, f"model bench, jda_fbnet ({network_view})"),
        mode_cells("Input-referred noise at 100 kHz", figures["noise"], ("max",), "nV/rtHz", judging["noise"],
                   corners, worst("noise", "noise")),
        mode_cells("DM phase margin", figures["dm"], ("min",), "deg", judging["dm"], corners,
                   worst("dm", "stability")),
        mode_cells("DM crossover", crossover, ("min", "max"), "MHz", [], corners,
                   f"stability bench, post.log, {sources['stability']}"),
        mode_cells("CM phase margin", figures["cm"], ("min",), "deg", judging["cm"], corners,
                   worst("cm", "stability")),
        mode_cells("Settling to 0.1%, 2 V differential output step", figures["settle"], ("max",), "ns",
                   judging["settle"], corners, worst("settle", "settle")),
    ]
    header = ["Parameter", "Min", "Typ (tt)", "Max", "Unit", "Limit", "Source"]
    return list_table(f"Gain {setting}", header, lines)


def noise_notes(modes, corners):
    """A plain statement for each setting whose noise at 100 kHz is outside a row's limit."""
    text = []
    for setting, mode in modes.items():
        found, judging = mode["noise"]
        over = [corner for corner in corners
                if not all(within(row, found[corner][0]) for row in judging if corner in expected_corners(row, corners))]
        if not over:
            continue
        worst = max(corners, key=lambda corner: found[corner][0])
        limits = sorted({row["max"] for row in judging if "max" in row})
        parts = mode["noise_parts"][worst]
        _, input_units = branch_name(setting, "Rin")
        _, feedback_units = branch_name(setting, "Rf")
        stretch = [row["name"] for row in judging if row.get("stretch")]
        binding = [row["name"] for row in judging if not row.get("stretch")]
        greatest = f"{number(found[worst][0])} nV/rtHz"
        sentence = (f"At gain {setting} the noise at 100 kHz is over {words(f'{limit:g}' for limit in limits)} "
                    f"nV/rtHz at {words(over)}"
                    + (f", up to {greatest} at {worst}. " if len(over) > 1 else f" ({greatest}). "))
        if binding:
            sentence += f"This misses {words(f'``{name}``' for name in binding)}. "
        else:
            sentence += (f"{words(f'``{name}``' for name in stretch)} is a stretch row and gates nothing, "
                         "so the miss does not hold back the sign-off. ")
        named = {"ota": "the OTA's", "input": f"the {input_units} k input branches'",
                 "feedback": f"the {feedback_units} k feedback branches'"}
        largest = max(named, key=lambda part: parts[part])
        sentence += (f"At {worst} the model bench puts {parts['ota']:.3g} nV/rtHz of its {parts['total']:.4g} "
                     f"on the OTA, {parts['input']:.3g} on the {input_units} k input branches and "
                     f"{parts['feedback']:.3g} on the {feedback_units} k feedback branches, each branch with "
                     f"its switch. The largest part is {named[largest]}")
        if largest == "ota":
            sentence += f", whose input noise reaches the pins {parts['factor']:.3g} times at this gain"
            if setting != MAIN_GAIN:
                sentence += (f" against {modes[MAIN_GAIN]['noise_parts'][worst]['factor']:.3g} times at "
                             f"gain {MAIN_GAIN}")
        sentence += "."
        text += [sentence, ""]
    return text


def modes_block(facts, figure_folder):
    corners, modes, views = facts["corners"], facts["modes"], facts["views"]
    extracted = [cell for cell, view in views.items() if view == "extracted"]
    schematic = [cell for cell, view in views.items() if view == "schematic"]
    text = ["Gain modes", "~~~~~~~~~~", "",
            "The four controls select the gain as the pin table gives. Gain 4 is every bench's own "
            "setting, and the function, noise, stability and settle benches run again at gains 2 and 8 "
            "(folders CORNER_gain_setting_G). Each table gives a setting's figures over the "
            f"{COUNTS.get(len(corners), len(corners))} corners, with the corner of the least and greatest "
            "figure in parentheses. The "
            "bench figures come from the extracted core"
            + (f" ({words(extracted)} extracted, {words(schematic)} as schematics)" if extracted and schematic else "")
            + ". The input resistance is the model bench's, from an operating point of jda_fbnet "
            f"({views.get('jda_fbnet', 'schematic')}): the branch's rppd string with its switch in series.", ""]
    for setting in GAIN_SETTINGS:
        text += mode_table(setting, modes[setting], corners, facts["sources"],
                           views.get("jda_fbnet", "schematic")) + [""]
    text += noise_notes(modes, corners)

    shares = [(mode["network"][corner][f"{role} share"], corner)
              for mode in modes.values() for corner in corners for role in ("Rin", "Rf")]
    unit_switch = max((modes[setting]["network"][corner]["Rin share"], corner)
                      for setting in GAIN_SETTINGS if branch_name(setting, "Rin")[1] == 1 for corner in corners)
    state = "within" if unit_switch[0] <= SWITCH_BUDGET else "over"
    text += [f"Over the corners and gains each branch's switch adds {100 * min(shares)[0]:.2f} to "
             f"{100 * max(shares)[0]:.2f}% to its rppd string (model bench). The 1-unit switch is at most "
             f"{100 * unit_switch[0]:.2f}% of its string, at {unit_switch[1]}, {state} its budget of "
             f"{100 * SWITCH_BUDGET:g}%.", ""]

    crossover = {setting: modes[setting]["logs"][modes[setting]["dm"][0]["tt"][1]]["dm_fc_hz"]
                 for setting in GAIN_SETTINGS}
    others = [setting for setting in GAIN_SETTINGS if setting != MAIN_GAIN]
    ratios = [f"{crossover[setting] / crossover[MAIN_GAIN]:.3g} times gain {MAIN_GAIN}'s at gain {setting}"
              for setting in others]
    factors = [str(feedback_factor(setting) / feedback_factor(MAIN_GAIN)) for setting in others]
    text += [f"At tt the DM crossover is {words(ratios)}, where the feedback factors alone give "
             f"{words(factors)}. A lower crossover settles more slowly.", ""]

    runs = {setting: f"``stability/{modes[setting]['loop_run']}``" for setting in MODE_LOOP_GAINS}
    at = words(f"gain {setting} at {modes[setting]['loop_corner']}" for setting in MODE_LOOP_GAINS)
    text += [f".. figure:: {figure_folder}/dm_loop_gains.png", "",
             f"   Differential loop gain by two injections at {at}, each the corner of least DM phase "
             f"margin at that gain (runs {words(runs.values())}).", "",
             f".. figure:: {figure_folder}/cm_loop_gains.png", "",
             f"   Common-mode loop gain by two injections in the same runs.", ""]
    return text


def results_block(facts, figure_folder):
    config, report = facts["config"], facts["report"]
    day = datetime.date.fromtimestamp(facts["report_time"]).isoformat()
    state = " with uncommitted changes" if facts["dirty"] else ""
    text = [START, "",
            f"The figures and plots come from ``signoff run {config}`` (signoff {escape(str(report['version']))}, "
            f"verdict {escape(str(report['verdict']))}), whose report.json is dated {day}. When this "
            f"section was made, the project stood at commit {facts['commit']}{state}."]
    changed = facts["changed"]
    if changed:
        files = ", ".join(f"``{name}``" for name in changed)
        text.append(f"Of the {len(report['inputs'])} input files that the run read, "
                    f"{len(changed)} {'has' if len(changed) == 1 else 'have'} changed since: {files}.")
    text.append("")

    views = facts["views"]
    extracted = [cell for cell, view in views.items() if view == "extracted"]
    schematic = [cell for cell, view in views.items() if view == "schematic"]
    alone = sorted(bench for bench, source in facts["sources"].items() if source == "schematic")
    if extracted and not schematic:
        text += [f"The benches of the whole amplifier simulate every analog cell ({words(extracted)}) from "
                 "its extracted layout (capacitance only), and signoff's own netlist column reads "
                 "'configured'. The Source column below says 'extracted core' for a bench's figure and "
                 "'model' for a figure of the Python model.", ""]
    elif extracted:
        text += [f"The benches of the whole amplifier simulate {words(extracted)} from their extracted "
                 f"layout (capacitance only) and {words(schematic)} as "
                 "schematics. signoff's own netlist column reads 'schematic' while any cell of a run is "
                 "one, so the Source column below says 'extracted core' for such a bench's figure and "
                 "'model' for a figure of the Python model."]
        if alone:
            text.append(f"The {words(alone)} bench{'es' if len(alone) > 1 else ''} simulate"
                        f"{'' if len(alone) > 1 else 's'} schematics alone, so "
                        f"{'their' if len(alone) > 1 else 'its'} rows say 'schematic'.")
        text.append("")
    else:
        text += ["Every bench simulates the schematics, and no cell of the run is extracted.", ""]
    logic = [bench for bench in LOGIC_SOURCES if bench in facts["sources"]]
    if logic:
        text += [" ".join(f"The {bench} bench {LOGIC_DOES[bench]}, so its rows say '{LOGIC_SOURCES[bench]}'."
                          for bench in logic), ""]
    text += ["The typical figure is the one at tt. A row run under more than one condition (a gain "
             "setting, a supply ramp) has a line for each, named in the Condition column. A row judged "
             "on mismatch samples has its single figure at tt, with the statistic in parentheses. A "
             "corner cell is empty where the row is not judged, and a figure outside its limit is set "
             "in bold. Stretch rows gate nothing.", ""]

    corners = facts["corners"]
    header = (["Parameter", "Condition", "Limit", "Unit", "tt (typical)"] + corners[1:]
              + ["Min", "Max", "Source", "Status"])
    pending = {key.rsplit(":", 1)[1] for key, _ in facts["pending"] if key.startswith(f"{report['name']}:spec:")}
    rows = [line for row in facts["rows"]
            for line in row_lines(row, facts["values"].get(row["name"], []), corners, facts["sources"], pending)]
    text += list_table("Specification", header, rows) + [""]
    if facts["sources"].get("offset") == "extracted core":
        text += [OFFSET_NOTE.format(row="``offset_sigma``"), ""]

    text += [f"Both loops are broken at the output-stage drains and measured by two injections, here at "
             f"gain {MAIN_GAIN}. The last column is the CM phase margin with the usual "
             "inductor-and-capacitor break.", ""]
    header = ["Corner", "DM phase margin (deg)", "DM crossover (MHz)", "DM gain margin (dB)",
              "CM phase margin (deg)", "CM crossover (MHz)", "CM gain margin (dB)",
              "CM phase margin, inductor-and-capacitor break (deg)"]
    loops = facts["loops"]
    text += list_table(f"Loop margins at gain {MAIN_GAIN}", header,
                       [loop_cells(corner, loops[corner]) for corner in corners])
    if any(loops[corner][f"{loop}_gm_bound"] for corner in corners for loop in ("dm", "cm")):
        text += ["", "A gain margin given as > X has no phase crossing in the sweep, so X is the "
                 "depth at the sweep's end."]
    text.append("")

    text += modes_block(facts, figure_folder)

    text += ["Pending items", "~~~~~~~~~~~~~", "",
             "Items that are not met or not built yet stand in ``signoff/pending``:", ""]
    text += list_table("Pending", ["Key", "Reason"],
                       [[f"``{key}``", escape(reason)] for key, reason in facts["pending"]])
    text += ["", END]
    return text


def cell(row, value):
    return number(value) if within(row, value) else f"**{number(value)}**"


def gain_control_block(facts, figure_folder):
    corners, gain = facts["corners"], facts["gain_control"]
    runs, slowest = gain["runs"], gain["slowest"]
    extracted = [name for name, view in gain["views"].items() if view == "extracted"]
    schematic = [name for name, view in gain["views"].items() if view == "schematic"]
    period = runs["tt"]["period"]
    text = [GAIN_START, "",
            "The gain-step bench of the run named under Performance (folders ``gainstep/CORNER``) simulates the "
            f"whole amplifier, {cells_words(extracted, schematic)}, and runs jda_gain_control as RTL "
            f"in Icarus through ngspice's d_cosim, clocked at {1e-6 / period:.4g} MHz. Settling and ready are "
            "timed from the taking edge.", ""]

    header = ["Parameter", "Limit", "Unit", "tt (typical)"] + corners[1:] + ["Row"]
    lines = []
    for name, parameter in GAINSTEP_FIGURES.items():
        row = gain["rows"][name]
        lines.append([escape(parameter), limit_text(row), escape(row.get("unit", ""))]
                     + [cell(row, gain["figures"][name][corner]) for corner in corners] + [f"``{row['name']}``"])
    text += list_table("Gain steps", header, lines) + [""]

    # each change at tt and at the slowest corner
    compared = list(runs)
    first = runs["tt"]
    worst = max(range(len(runs[slowest]["events"])), key=lambda index: runs[slowest]["events"][index][0])
    change = runs[slowest]["changes"][worst]
    delays = [settle_time + margin for run in runs.values() for settle_time, margin in run["events"]]
    delay_text, cycles_text = f"{min(delays):.1f}", f"{min(delays) * 1e-9 / period:.2f}"
    if f"{max(delays):.1f}" != delay_text:
        delay_text += f" to {max(delays):.1f}"
        cycles_text += f" to {max(delays) * 1e-9 / period:.2f}"
    text += [f"The slowest change is change {worst + 1}, from gain {change['from']} to gain {change['to']}, which "
             f"settles in {number(runs[slowest]['events'][worst][0])} ns at {slowest}. ready rose "
             f"{delay_text} ns after every taking edge ({cycles_text} clock cycles) at "
             f"{words(compared)}. The table gives each change at these corners (runs "
             f"{words(f'``gainstep/{corner}``' for corner in compared)}), and its start-up line gives the time "
             "from the output's settling after the supply ramp to ready's first rise"
             + (", its wake-up line that from the output's settling after pd's fall to ready's rise"
                if first["wake_up"] is not None else "") + ".", ""]
    header = ["Change", "Gain", "Taking edge (us)", "Taking edge after the pins (ns)"]
    header += [f"Settling at {corner} (ns)" for corner in compared]
    header += [f"ready margin at {corner} (ns)" for corner in compared]
    lines = [["start-up", "4", "", ""] + [""] * len(compared)
             + [f"{runs[corner]['start_up']:.1f}" for corner in compared]]
    for index, change in enumerate(first["changes"]):
        lines.append([str(index + 1), f"{change['from']} to {change['to']}", f"{change['taken'] * 1e6:.4f}",
                      f"{(change['taken'] - change['pins']) * 1e9:.1f}"]
                     + [f"{runs[corner]['events'][index][0]:.1f}" for corner in compared]
                     + [f"{runs[corner]['events'][index][1]:.1f}" for corner in compared])
    if first["wake_up"] is not None:
        lines.append(["wake-up", "", "", ""] + [""] * len(compared)
                     + [f"{runs[corner]['wake_up']:.1f}" for corner in compared])
    text += list_table("Gain changes", header, lines) + [""]

    text += [f".. figure:: {figure_folder}/gain_changes.png", "",
             f"   Differential output and ready over the gain changes at {words(compared)}, from just before the "
             f"first change to the first reset (runs {words(f'``gainstep/{corner}``' for corner in compared)}).", ""]

    # the logic's own benches
    flow, logic = gain["flow"], gain["logic"]
    rows = facts["rows"]

    def judged(bench, name):
        judging = rows_of(rows, f"{bench}.{name}")
        return ", ".join(limit_text(row) for row in judging), ", ".join(f"``{row['name']}``" for row in judging)

    def shown(bench, name, value):
        text = f"{value:.6g}"
        return text if all(within(row, value) for row in rows_of(rows, f"{bench}.{name}")) else f"**{text}**"

    lines = []
    for name, (parameter, unit) in FLOW_FIGURES.items():
        lines.append([parameter, shown("flow", name, flow[name]), unit, *judged("flow", name)])
    for name, parameter, detail in (
            ("failures", "Testbench cycles that disagree with the reference model",
             f"of {logic['cycles']} cycles"),
            ("unknowns", "Unknown outputs after reset",
             f"{logic['rtl']} in the RTL and {logic['gates']} at gate level, {logic['reset_cycles']} cycles each")):
        lines.append([parameter, f"{shown('logic', name, logic[name])} ({detail})", "count", *judged("logic", name)])
    text += [f"The flow bench (run ``flow/{gain['flow_run']}``) places and routes jda_gain_control with the "
             "kit's standard cells and times it at the slow and fast libraries. The logic bench (run "
             f"``logic/{gain['logic_run']}``) runs the self-checking testbench on the RTL and the reset test on the "
             "RTL and on the synthesised netlist, in Icarus.", ""]
    text += list_table("Gain control logic", ["Parameter", "Value", "Unit", "Limit", "Row"], lines)
    text += ["", GAIN_END]
    return text


def power_down_block(facts):
    corners, power = facts["corners"], facts["power_down"]
    figures, judging = power["figures"], power["judging"]

    def shown(name, setting, corner, value):
        rows = [row for row in judging[name][setting] if corner in expected_corners(row, corners)]
        return number(value) if all(within(row, value) for row in rows) else f"**{number(value)}**"

    def larger(name, corner):
        setting = max(WAKE_GAINS, key=lambda setting: figures[name][setting][corner])
        return shown(name, setting, corner, figures[name][setting][corner])

    def limits(name, settings):
        judged = {row["name"]: row for setting in settings for row in judging[name][setting]}
        return ", ".join(f"{limit_text(row)} (``{row['name']}``)" for row in judged.values())

    gains = words(str(setting) for setting in WAKE_GAINS)
    header = ["Corner", "Supply current in power-down (uA)", "Input pin current in power-down, larger pin (uA)",
              "Differential input resistance in power-down (kohm)"]
    header += [f"Wake-up time at gain {setting} (us)" for setting in WAKE_GAINS]
    header += ["Largest gate-to-source voltage (V)"]
    lines = []
    for corner in corners:
        resistance = min(power["resistance"][corner].values())
        lines.append([corner, larger("pd_ua", corner), larger("pd_input_ua", corner), number(resistance)]
                     + [shown("wake_us", setting, corner, figures["wake_us"][setting][corner])
                        for setting in WAKE_GAINS]
                     + [larger("vgs_max_v", corner)])
    lines.append(["Limit", limits("pd_ua", WAKE_GAINS), limits("pd_input_ua", WAKE_GAINS), ""]
                 + [limits("wake_us", [setting]) for setting in WAKE_GAINS] + [limits("vgs_max_v", WAKE_GAINS)])

    folders = words(f"``wake/{run_name(f'CORNER gain_setting={setting}')}``" for setting in WAKE_GAINS)
    text = [POWER_START, ""]
    text += list_table("Power-down and wake-up", header, lines) + [""]
    text += [f"The figures come from the wake bench of ``signoff run {facts['config']}`` (folders {folders}), "
             f"simulated on the {facts['sources']['wake']}. Where a column names no gain, it gives the worse "
             f"figure of gains {gains}, which is the larger current or voltage and the smaller resistance.",
             "", POWER_END]
    return text


def replace_block(text, block, path, start=START, end=END):
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.rstrip() == start]
    ends = [index for index, line in enumerate(lines) if line.rstrip() == end]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise DatasheetError(f"{path}: needs one line '{start}' followed by one line '{end}'")
    lines = lines[:starts[0]] + block + lines[ends[0] + 1:]
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")


# COLLECTING

def collect(folder, config, pending_path):
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no run folder")
    corners, rows = read_specification(config, ROOT)
    if "tt" not in corners:
        raise DatasheetError(f"{config}: no corner tt")
    corners = ["tt"] + [corner for corner in corners if corner != "tt"]
    for row in rows:
        missing = [key for key in ("name", "figure", "about") if key not in row]
        if missing:
            raise DatasheetError(f"{config}: [[spec]] {row.get('name', '?')} has no {', '.join(missing)}")

    report = read_report(folder)
    values = read_values(folder)
    names = {row["name"] for row in rows}
    unknown = sorted(set(values) - names)
    if unknown:
        raise DatasheetError(f"values.csv: row {', '.join(unknown)} is not in the configuration")
    for row in rows:
        if values.get(row["name"]):
            figures_by_point(row, values[row["name"]], corners)

    settings_name = read_toml(config).get("name", Path(config).stem)
    if report["name"] != settings_name:
        raise DatasheetError(f"{folder}: a run of {report['name']}, not of {settings_name}")

    try:
        shown = Path(config).resolve().relative_to(ROOT)
    except ValueError:
        shown = Path(config)
    commit = git("rev-parse", "--short", "HEAD").strip()
    dirty = bool(git("status", "--porcelain", "--untracked-files=no").strip())
    return {
        "config": shown.as_posix(), "report": report, "report_time": (folder / "report.json").stat().st_mtime,
        "commit": commit, "dirty": dirty, "changed": changed_inputs(report["inputs"]),
        "views": cell_views(folder), "corners": corners, "rows": rows, "values": values,
        "loops": read_loops(folder, corners, LOOP_NAMES), "pending": read_pending(pending_path),
        "modes": collect_modes(folder, corners, rows, values), "sources": bench_sources(folder, rows, values),
        "gain_control": collect_gain_control(folder, corners, rows, values),
        "power_down": collect_power_down(folder, corners, rows, values),
    }


def cells_words(extracted, schematic):
    if not schematic:
        return f"with every analog cell ({words(extracted)}) extracted"
    return (f"with {words(extracted) if extracted else 'no cell'} extracted and {words(schematic)} "
            "as schematics")


def bench_sources(folder, rows, values):
    """Source of each bench's figures: the model, the extracted core, or schematics alone."""
    sources = {}
    for row in rows:
        bench = row["figure"].split(".")[0]
        if bench in sources or not values.get(row["name"]):
            continue
        if bench == "model":
            sources[bench] = "model"
            continue
        if bench in LOGIC_SOURCES:
            sources[bench] = LOGIC_SOURCES[bench]
            continue
        netlists = sorted((folder / "spec" / bench).glob("*/cells.spice"))
        if not netlists:
            raise DatasheetError(f"{folder / 'spec' / bench}: no run with a cells.spice")
        extracted = re.search(r"(?m)^\* \w+, extracted by Magic$", netlists[0].read_text())
        sources[bench] = "extracted core" if extracted else "schematic"
        if bench in LOGIC_RUNNING:
            sources[bench] += ", logic as RTL"
    return sources


def rows_at_gain(rows, figure, setting):
    """Rows that judge a bench figure at one gain setting, with no sample or other condition."""
    chosen = []
    for row in rows:
        at = {name.lower(): value for name, value in row.get("at", {}).items()}
        if row["figure"] != figure or row.get("samples") or set(at) - {"gain_setting"}:
            continue
        settings = at.get("gain_setting", MAIN_GAIN)
        if setting in (settings if isinstance(settings, list) else [settings]):
            chosen.append(row)
    if not chosen:
        raise DatasheetError(f"no [[spec]] row judges {figure} at gain {setting}")
    # the rows of every corner first
    return sorted(chosen, key=lambda row: "corners" in row)


def mode_figures(rows, values, corners, figure, setting):
    """A figure at one gain setting by corner, as (value, run folder), and the rows that judge it."""
    judging = rows_at_gain(rows, figure, setting)
    by_corner = {}
    for row in judging:
        found = values.get(row["name"])
        if not found:
            raise DatasheetError(f"values.csv: no figure for row {row['name']}, which the gain-{setting} "
                                 f"table needs")
        for (corner, conditions), entries in figures_by_point(row, found, corners).items():
            if float(dict(conditions).get("gain_setting", MAIN_GAIN)) != setting:
                continue
            where = " ".join([corner] + [f"{name}={value}" for name, value in conditions])
            by_corner.setdefault(corner, (entries[0][0], run_name(where)))
    for corner in corners:
        if corner not in by_corner:
            raise DatasheetError(f"values.csv: no {figure} at {corner}, gain {setting}")
    return by_corner, judging


def read_model_table(folder, corners):
    """The model bench's parameter table at each corner: temperature and each named value."""
    tables = {}
    for corner in corners:
        log = folder / "spec" / "model" / corner / "command.log"
        try:
            lines = log.read_text().splitlines()
        except OSError as error:
            raise DatasheetError(f"{log}: cannot read ({error.strerror})") from None
        titles = [line for line in lines if line.startswith(blocks.TABLE_TITLE)]
        match = re.search(r", (-?[\d.]+) C$", titles[0]) if len(titles) == 1 else None
        if not match:
            raise DatasheetError(f"{log}: no single title line '{blocks.TABLE_TITLE} CORNER, TEMP C'")
        entries = [line.strip() for line in lines if line.startswith(blocks.TABLE_INDENT)]
        tables[corner] = {"temp_c": float(match.group(1)), "lines": entries, "log": log}
    return tables


def table_value(table, name):
    for text in table["lines"]:
        rest = text[len(name):]
        if text.startswith(name) and rest[:1].isspace():
            try:
                return float(rest.split()[0])
            except ValueError:
                break
    raise DatasheetError(f"{table['log']}: the parameter table has no number for '{name}'")


def branch_name(setting, role):
    units = blocks.BRANCH_UNITS[blocks.GAIN_BRANCHES[setting][0 if role == "Rin" else 1]]
    return f"gain {setting}: {role}, {units} unit{'s' if units > 1 else ''}", units


def network(table, setting):
    """Input and feedback branch of a setting, each string with its switch, and the switches' shares."""
    found = {}
    for role in ("Rin", "Rf"):
        name, _ = branch_name(setting, role)
        string = table_value(table, name)
        switch = table_value(table, f"gain {setting}: {role} switch")
        found[role] = string + switch
        found[f"{role} share"] = switch / string
    return found


def feedback_factor(setting):
    units_in, units_feedback = (blocks.BRANCH_UNITS[branch] for branch in blocks.GAIN_BRANCHES[setting])
    return fractions.Fraction(units_in, units_in + units_feedback)


def noise_parts(table, setting):
    """The model's noise at 100 kHz at the pins, split into the OTA's part and each branch's, in nV/rtHz."""
    branches = network(table, setting)
    parts = model.noise_parts(1e-9 * table_value(table, "en_ota 100 kHz"), branches["Rin"], branches["Rf"],
                              table["temp_c"])
    return {name: value if name == "factor" else 1e9 * value for name, value in parts.items()}


def collect_modes(folder, corners, rows, values):
    tables = read_model_table(folder, corners)
    models = read_model(folder, corners)
    modes = {}
    for setting in GAIN_SETTINGS:
        mode = {name: mode_figures(rows, values, corners, figure, setting)
                for name, figure in (("gain", "function.gain"), ("noise", "noise.vn_100k_nv"),
                                     ("dm", "stability.dm_pm_deg"), ("cm", "stability.cm_pm_deg"),
                                     ("settle", "settle.settle_ns"))}
        mode["network"] = {corner: network(tables[corner], setting) for corner in corners}

        # the model's own noise, against its parts
        printed = "vn_100k_nv" if setting == MAIN_GAIN else f"vn_100k_nv_gain{setting}"
        mode["noise_parts"] = {}
        for corner in corners:
            parts = noise_parts(tables[corner], setting)
            total = math.sqrt(parts["ota"] ** 2 + parts["input"] ** 2 + parts["feedback"] ** 2)
            if not math.isclose(total, models[corner][printed], rel_tol=0.02):
                raise DatasheetError(f"{tables[corner]['log']}: the parts of the gain-{setting} noise from "
                                     f"the parameter table add to {total:.4g}, but {printed} is "
                                     f"{models[corner][printed]:.4g}")
            mode["noise_parts"][corner] = dict(parts, total=models[corner][printed])

        # post.log of every stability run of the setting
        mode["logs"] = {}
        for corner, (_, run) in mode["dm"][0].items():
            log = folder / "spec" / "stability" / run / "post.log"
            found = read_figures(log)
            missing = [name for name in LOOP_NAMES if name not in found]
            if missing:
                raise DatasheetError(f"{log}: no {', '.join(missing)}")
            mode["logs"][run] = found
        margins = [(corner, value) for corner, (value, _) in mode["dm"][0].items()]
        mode["loop_corner"] = loopgain.worst_margin(margins)[0]
        mode["loop_run"] = mode["dm"][0][mode["loop_corner"]][1]
        modes[setting] = mode
    return modes


def rows_of(rows, figure):
    return [row for row in rows if row.get("figure") == figure]


def command_run(rows, values, bench):
    """Single run folder of a bench without corners, from the 'where' of its rows' figures."""
    wheres = {where for row in rows if row["figure"].split(".")[0] == bench
              for where, _, _ in values.get(row["name"], [])}
    if not wheres:
        raise DatasheetError(f"values.csv: no figure of the {bench} bench")
    if len(wheres) != 1:
        raise DatasheetError(f"values.csv: the {bench} bench has figures at {', '.join(sorted(wheres))}, "
                             f"expected one run")
    return run_name(wheres.pop())


def checked_figures(bench, run, figures, rows, values):
    """A bench's printed figures, each judged one checked against values.csv."""
    for row in rows:
        prefix, _, name = row["figure"].partition(".")
        if prefix != bench:
            continue
        found = values.get(row["name"])
        if not found:
            raise DatasheetError(f"values.csv: no figure for row {row['name']}, which the gain control section needs")
        if name not in figures:
            raise DatasheetError(f"{bench}/{run}: command.log has no {name}, which row {row['name']} judges")
        if not all(math.isclose(value, figures[name], rel_tol=1e-6, abs_tol=1e-9) for _, value, _ in found):
            raise DatasheetError(f"{bench}/{run}: {name} is {figures[name]:g} in command.log but "
                                 f"{found[0][1]:g} in values.csv")
    return figures


def collect_gain_control(folder, corners, rows, values):
    spec = folder / "spec"
    gain = {"rows": {}, "figures": {}}
    for name in GAINSTEP_FIGURES:
        row = row_by_figure(rows, f"gainstep.{name}")
        found = values.get(row["name"])
        if not found:
            raise DatasheetError(f"values.csv: no figure for row {row['name']}")
        by_point = figures_by_point(row, found, corners)
        gain["rows"][name] = row
        gain["figures"][name] = {corner: by_point[(corner, ())][0][0] for corner in corners}

    # the runs behind the table and the plot
    gain["slowest"] = worst_corner(gain["rows"]["settle_ns"], values, corners)
    gain["runs"] = {}
    for corner in dict.fromkeys(["tt", gain["slowest"]]):
        run = spec / "gainstep" / corner
        events = read_events(run / "gainstep_events.txt")
        waves = read_gain_changes(run / "gainstep.dat")
        if len(waves["changes"]) != len(events["changes"]):
            raise DatasheetError(f"{run}: {len(waves['changes'])} gain changes in gainstep.dat but "
                                 f"{len(events['changes'])} in gainstep_events.txt")
        slowest = max(settle_time for settle_time, _ in events["changes"])
        margins = [events["start-up"]] + [margin for _, margin in events["changes"]]
        if events["wake-up"] is not None:
            margins.append(events["wake-up"])
        least = min(margins)
        for name, value in (("settle_ns", slowest), ("ready_margin_ns", least)):
            if abs(value - gain["figures"][name][corner]) > EVENT_ROUNDING:
                raise DatasheetError(f"{run}: gainstep_events.txt gives {name} {value:g} but values.csv "
                                     f"{gain['figures'][name][corner]:g}")
        gain["runs"][corner] = dict(waves, start_up=events["start-up"], events=events["changes"],
                                    wake_up=events["wake-up"])
    steps = {corner: [(change["from"], change["to"], round(change["taken"] * 1e9)) for change in run["changes"]]
             for corner, run in gain["runs"].items()}
    if steps[gain["slowest"]] != steps["tt"]:
        raise DatasheetError(f"gainstep/{gain['slowest']}: its gain changes or taking edges differ from those at tt")
    if len({run["wake_up"] is None for run in gain["runs"].values()}) > 1:
        raise DatasheetError(f"gainstep/{gain['slowest']}: gainstep_events.txt has a wake-up line at one of "
                             f"tt and {gain['slowest']} only")

    # what the gain-step bench simulated
    tt_run = spec / "gainstep" / "tt"
    try:
        deck = (tt_run / "run.sp").read_text()
    except OSError as error:
        raise DatasheetError(f"{tt_run / 'run.sp'}: cannot read ({error.strerror})") from None
    missing = [mark for mark in COSIM_MARKS if mark not in deck]
    if missing:
        raise DatasheetError(f"{tt_run / 'run.sp'}: no {', '.join(missing)}, so the logic did not run as RTL")
    gain["views"] = cell_views(folder, "gainstep")

    # the logic's own benches
    gain["flow_run"] = command_run(rows, values, "flow")
    log = spec / "flow" / gain["flow_run"] / "command.log"
    printed = read_figures(log)
    missing = [name for name in FLOW_FIGURES if name not in printed]
    if missing:
        raise DatasheetError(f"{log}: no {', '.join(missing)}")
    gain["flow"] = checked_figures("flow", gain["flow_run"], printed, rows, values)
    gain["logic_run"] = command_run(rows, values, "logic")
    gain["logic"] = checked_figures("logic", gain["logic_run"],
                                    read_logic_log(spec / "logic" / gain["logic_run"] / "command.log"), rows, values)
    return gain


def collect_power_down(folder, corners, rows, values):
    """The wake bench's figures by name, gain and corner, each checked against the post.log of its
    run, with the input resistance that post.log alone gives."""
    for row in rows:
        if row["figure"].split(".")[0] == "wake" and not values.get(row["name"]):
            raise DatasheetError(f"values.csv: no figure for row {row['name']}, which the power-down table needs")

    power = {"figures": {}, "judging": {}, "resistance": {}}
    runs = {}
    for name in WAKE_FIGURES:
        for setting in WAKE_GAINS:
            by_corner, judging = mode_figures(rows, values, corners, f"wake.{name}", setting)
            power["figures"].setdefault(name, {})[setting] = {corner: value for corner, (value, _) in by_corner.items()}
            power["judging"].setdefault(name, {})[setting] = judging
            for corner, (_, run) in by_corner.items():
                runs[(setting, corner)] = run

    for (setting, corner), run in runs.items():
        log = folder / "spec" / "wake" / run / "post.log"
        printed = read_figures(log)
        missing = [name for name in WAKE_FIGURES + (WAKE_PRINTED,) if name not in printed]
        if missing:
            raise DatasheetError(f"{log}: no {', '.join(missing)}")
        for name in WAKE_FIGURES:
            value = power["figures"][name][setting][corner]
            if not math.isclose(value, printed[name], rel_tol=1e-6, abs_tol=1e-9):
                raise DatasheetError(f"{log}: {name} is {printed[name]:g}, but {value:g} in values.csv")
        power["resistance"].setdefault(corner, {})[setting] = printed[WAKE_PRINTED]
    return power


def limit_of(rows, figure, key):
    row = row_by_figure(rows, figure)
    if key not in row:
        raise DatasheetError(f"row {row['name']} has no {key}")
    return row[key]


def read_plot_data(folder, facts):
    """Every curve of the plots, read and checked before anything is drawn."""
    corners, rows, values, loops = facts["corners"], facts["rows"], facts["values"], facts["loops"]
    spec = folder / "spec"
    plots = {"colours": {corner: f"C{index}" for index, corner in enumerate(corners)}}

    # loops at tt and at the corner of least margin
    for loop in loopgain.LOOPS:
        worst = worst_corner(row_by_figure(rows, f"stability.{loop}_pm_deg"), values, corners)
        curves = []
        for corner in dict.fromkeys(["tt", worst]):
            result = loop_curves(folder, corner, loop)
            check_against_log(corner, loop, result[2], loops[corner])
            label = loop_label(corner, loop, loops[corner]) + " (least PM)" * (corner == worst != "tt")
            curves.append((label, result, plots["colours"][corner]))
        lc = None
        if loop == "cm":
            lc = lc_curve(folder, "tt")
            if not math.isclose(lc[2].pm_deg, loops["tt"]["cm_pm_lc_deg"], rel_tol=2e-3, abs_tol=0.01):
                raise DatasheetError(f"stability/tt: cm_pm_lc_deg is {lc[2].pm_deg:.4g} from "
                                     f"{loopgain.LC_FILE} but {loops['tt']['cm_pm_lc_deg']:.4g} in post.log")
            lc = (f"tt, inductor-and-capacitor break: PM {loops['tt']['cm_pm_lc_deg']:.4g} deg", lc)
        plots[loop] = (curves, lc)

    # both loops at gains 2 and 8, each at its corner of least DM margin
    for loop in loopgain.LOOPS:
        curves = []
        for setting in MODE_LOOP_GAINS:
            run = facts["modes"][setting]["loop_run"]
            result = loop_curves(folder, run, loop)
            check_against_log(run, loop, result[2], facts["modes"][setting]["logs"][run])
            name = f"gain {setting}, {facts['modes'][setting]['loop_corner']}"
            curves.append((loop_label(name, loop, facts["modes"][setting]["logs"][run]), result,
                           GAIN_COLOURS[setting]))
        plots[f"{loop}_modes"] = curves

    # noise of the transistors and of the model
    noise, model = {}, {}
    for corner in corners:
        noise[corner] = read_noise(spec / "noise" / corner / "noise_density.dat")
        model[corner] = read_columns(spec / "model" / corner / "model_density.dat", ["model", "transistor"])
    limits = noise_limits(rows)
    plots["noise"] = (noise, model, limits)

    # transistor noise at every gain, at tt and at the corner of the greatest noise at 100 kHz
    spot = {setting: facts["modes"][setting]["noise"][0] for setting in GAIN_SETTINGS}
    noisiest = max((found[corner][0], corner) for found in spot.values() for corner in corners)[1]
    curves = []
    for setting in GAIN_SETTINGS:
        for corner in dict.fromkeys(["tt", noisiest]):
            value, run = spot[setting][corner]
            curves.append((setting, corner, read_noise(spec / "noise" / run / "noise_density.dat"), value))
    plots["noise_gains"] = (curves, limits)

    # differential step at tt and at the corner of longest settling
    worst = worst_corner(row_by_figure(rows, "settle.settle_ns"), values, corners)
    steps = {}
    for corner in dict.fromkeys(["tt", worst]):
        path = spec / "settle" / corner / "settle.dat"
        step = waveform_window(path, ["vod"], STEP_WINDOW, True, settle)
        data = step["data"]
        step["settle"] = settle.settling_times(data["time"], data["vod"], data["vsrc"])[0]
        level = waveform.window_mean(data["time"], data["vod"], step["start"] - settle.FINAL_WINDOW,
                                     step["start"])
        step["band"] = settle.TOLERANCE * abs(step["final"]["vod"] - level)
        steps[corner] = step
    plots["step"] = steps

    # first input CM step
    plots["cmstep"] = ({corner: waveform_window(spec / "cmstep" / corner / "cmstep.dat", ["voc"],
                                                CMSTEP_WINDOW, True, cmstep)
                        for corner in corners},
                       limit_of(rows, "cmstep.dev_mv", "max"))

    # overdrive release
    releases = {}
    for corner in corners:
        release = waveform_window(spec / "overdrive" / corner / "overdrive.dat", ["vod", "voc"],
                                  OVERDRIVE_WINDOW, False, overdrive)
        data = release["data"]
        release["dm"], release["cm"] = overdrive.recovery(data["time"], data["vod"], data["voc"],
                                                          data["vsrc"])
        releases[corner] = release
    plots["overdrive"] = releases
    plots["gain_changes"] = facts["gain_control"]["runs"]

    # wake-up in the gain-step run, at tt and at the corner of the longest wake-up time
    slowest = worst_corner(row_by_figure(rows, "wake.wake_us"), values, corners)
    plots["wake"] = {corner: read_wake_up(spec / "gainstep" / corner / "gainstep.dat")
                     for corner in dict.fromkeys(["tt", slowest])}
    return plots


def render_plots(plots):
    colours = plots["colours"]
    drawings = [
        ("dm_loop.png", lambda: plot_loop("Differential loop gain", *plots["dm"])),
        ("cm_loop.png", lambda: plot_loop("Common-mode loop gain", *plots["cm"])),
        ("dm_loop_gains.png", lambda: plot_loop("Differential loop gain at gains 2 and 8",
                                                plots["dm_modes"])),
        ("cm_loop_gains.png", lambda: plot_loop("Common-mode loop gain at gains 2 and 8",
                                                plots["cm_modes"])),
        ("noise.png", lambda: plot_noise(*plots["noise"][:2], colours, plots["noise"][2])),
        ("noise_gains.png", lambda: plot_noise_gains(*plots["noise_gains"])),
        ("step.png", lambda: plot_step(plots["step"], colours)),
        ("cmstep.png", lambda: plot_cmstep(plots["cmstep"][0], colours, plots["cmstep"][1])),
        ("overdrive.png", lambda: plot_overdrive(plots["overdrive"], colours)),
        ("gain_changes.png", lambda: plot_gain_changes(plots["gain_changes"], colours)),
        ("wake.png", lambda: plot_wake(plots["wake"], colours)),
    ]
    pictures = {}
    for name, draw in drawings:
        pictures[name] = draw()
        if len(pictures[name]) > MAX_PNG_BYTES:
            raise DatasheetError(f"{name}: {len(pictures[name])} bytes, over {MAX_PNG_BYTES}")
    return pictures


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="Make the plots and the results section of the "
                                                 "datasheet from a whole signoff run.")
    parser.add_argument("run", help="folder of a signoff run of the configuration")
    parser.add_argument("--out", default=str(OUT), help="folder for the plots")
    parser.add_argument("--rst", default=str(RST), help="datasheet whose results section is rewritten")
    parser.add_argument("--config", default=str(CONFIG), help="configuration of the run")
    parser.add_argument("--pending", default=str(PENDING), help="pending list")
    args = parser.parse_args(argv)

    folder, out, rst = Path(args.run), Path(args.out), Path(args.rst)
    try:
        try:
            original = rst.read_text()
        except OSError as error:
            raise DatasheetError(f"{rst}: cannot read ({error.strerror})") from None
        replace_block(original, [], rst)
        replace_block(original, [], rst, GAIN_START, GAIN_END)
        replace_block(original, [], rst, POWER_START, POWER_END)
        for name in LAYOUT_PICTURES:
            if not (rst.parent / name).is_file():
                raise DatasheetError(f"{rst.parent / name}: missing (made by tools/layout_png.py)")

        facts = collect(folder, Path(args.config), Path(args.pending))
        plots = read_plot_data(folder, facts)
        figure_folder = Path(os.path.relpath(out.resolve(), rst.resolve().parent)).as_posix()
        updated = replace_block(original, results_block(facts, figure_folder), rst)
        updated = replace_block(updated, gain_control_block(facts, figure_folder), rst, GAIN_START, GAIN_END)
        updated = replace_block(updated, power_down_block(facts), rst, POWER_START, POWER_END)
        pictures = render_plots(plots)

        out.mkdir(parents=True, exist_ok=True)
        for name, picture in pictures.items():
            (out / name).write_bytes(picture)
            size = (out / name).stat().st_size
            if size > MAX_PNG_BYTES:
                raise DatasheetError(f"{out / name}: {size} bytes, over {MAX_PNG_BYTES}")
        rst.write_text(updated)
    except (DatasheetError, ResultsError, loopgain.LoopGainError, waveform.WaveformError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"datasheet: {error.filename}: {error.strerror}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
