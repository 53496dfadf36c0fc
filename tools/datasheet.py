import argparse
import datetime
import hashlib
import io
import json
import math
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

from jackdiffamp import cmstep, loopgain, overdrive, settle, waveform
from jackdiffamp.results import (ResultsError, cell_views, limit_text, read_loops,
                                 read_specification, read_toml, read_values, within)

CONFIG = ROOT / "signoff" / "jackdiffamp.toml"
PENDING = ROOT / "signoff" / "pending"
OUT = ROOT / "doc" / "datasheet"
RST = ROOT / "doc" / "datasheet.rst"
START, END = ".. results: made by tools/datasheet.py", ".. end of results"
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


def figures_by_corner(row, found, corners):
    """Figures of one row by corner, each as (value, qualifier), checked for every corner it must hold at."""
    wanted = expected_corners(row, corners)
    combinations = math.prod(len(value) if isinstance(value, list) else 1
                             for value in row.get("at", {}).values())
    by_corner = {}
    for where, value, _ in found:
        corner, qualifier = corner_of(where, corners)
        if corner not in wanted:
            raise DatasheetError(f"values.csv: row {row['name']} has a figure at {corner}, "
                                 f"where it is not judged")
        by_corner.setdefault(corner, []).append((value, qualifier))
    for corner in wanted:
        count = len(by_corner.get(corner, []))
        if count == 0:
            raise DatasheetError(f"values.csv: row {row['name']} has no figure at {corner}")
        if "at" in row and count != combinations:
            raise DatasheetError(f"values.csv: row {row['name']} has {count} figures at {corner}, "
                                 f"expected {combinations}")
    return by_corner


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


def loop_curves(folder, corner, loop):
    stability = folder / "spec" / "stability" / corner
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


def check_against_log(corner, loop, result, logged):
    pairs = ((f"{loop}_pm_deg", result.pm_deg), (f"{loop}_fc_hz", result.fc_hz),
             (f"{loop}_gm_db", result.gm_db))
    for name, value in pairs:
        if not math.isclose(value, logged[name], rel_tol=2e-3, abs_tol=0.01):
            raise DatasheetError(f"stability/{corner}: {name} is {value:.4g} from the .dat files "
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


def plot_loop(loop, curves, lc, logged, worst):
    title = {"dm": "Differential loop gain", "cm": "Common-mode loop gain"}[loop]
    figure, (magnitude, phase) = new_figure(2)
    for corner, (frequency, gain, result), colour in curves:
        degrees = np.degrees(np.unwrap(np.angle(gain)))
        found = logged[corner]
        label = (f"{corner}: PM {found[f'{loop}_pm_deg']:.4g} deg at "
                 f"{found[f'{loop}_fc_hz'] / 1e6:.4g} MHz, GM "
                 f"{'> ' if found[f'{loop}_gm_bound'] else ''}{found[f'{loop}_gm_db']:.4g} dB")
        if corner == worst and worst != "tt":
            label += " (least PM)"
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
        frequency, gain, result = lc
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), "--", color="0.35",
                           label=f"tt, inductor-and-capacitor break: PM "
                                 f"{logged['tt']['cm_pm_lc_deg']:.4g} deg")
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


def plot_noise(noise, model, colours, limits):
    figure, (axis,) = new_figure()
    for corner, colour in colours.items():
        axis.loglog(noise[corner]["frequency"], noise[corner]["vn"] * 1e9, color=colour, label=corner)
        axis.loglog(model[corner]["frequency"], model[corner]["model"] * 1e9, "--", color=colour)
    axis.plot([], [], "-", color="0.4", label="transistors")
    axis.plot([], [], "--", color="0.4", label="model")
    for frequency, limit, name, stretch in limits:
        axis.plot(frequency, limit, "v", color="k", markersize=8)
        axis.annotate(f"{name}: at most {limit:g}{stretch}", (frequency, limit),
                      textcoords="offset points", xytext=(8, 4), fontsize="small")
    axis.set_xlim(*NOISE_BAND)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (nV/rtHz)")
    axis.set_title("Input-referred noise density")
    axis.yaxis.set_major_formatter(ticker.ScalarFormatter())
    axis.yaxis.set_minor_formatter(ticker.LogFormatter(minor_thresholds=(2, 0.5)))
    axis.grid(True, which="major", alpha=0.5)
    axis.grid(True, which="minor", alpha=0.15)
    axis.legend(fontsize="small", ncols=2, loc="upper right")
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


def row_cells(row, found, corners):
    source = "model" if row["figure"].startswith("model.") else "extracted core"
    lead = [f"{escape(row['about'])} (``{row['name']}``)", limit_text(row), escape(row.get("unit", ""))]
    if not found:
        return lead + ["not measured"] + [""] * (len(corners) + 1) + [source, "not measured"]

    by_corner = figures_by_corner(row, found, corners)
    cells = []
    for corner in corners:
        entries = by_corner.get(corner, [])
        if not entries:
            cells.append("")
            continue
        text = spread(entries)
        if "samples" in row:
            qualifiers = sorted({qualifier for _, qualifier in entries})
            text += f" ({escape(', '.join(qualifiers))})"
        if not all(within(row, value) for value, _ in entries):
            text = f"**{text}**"
        cells.append(text)
    every = [entry for entries in by_corner.values() for entry in entries]
    extremes = []
    for pick in (min, max):
        value = pick(value for value, _ in every)
        extremes.append(number(value) if within(row, value) else f"**{number(value)}**")
    status = "met" if all(within(row, value) for value, _ in every) else "**missed**"
    if row.get("stretch"):
        status += " (stretch)"
    return lead + cells + extremes + [source, status]


def loop_cells(corner, found):
    def bounded(loop):
        prefix = "> " if found[f"{loop}_gm_bound"] else ""
        return f"{prefix}{found[f'{loop}_gm_db']:.4g}"
    return [corner, f"{found['dm_pm_deg']:.4g}", f"{found['dm_fc_hz'] / 1e6:.4g}", bounded("dm"),
            f"{found['cm_pm_deg']:.4g}", f"{found['cm_fc_hz'] / 1e6:.4g}", bounded("cm"),
            f"{found['cm_pm_lc_deg']:.4g}"]


def results_block(facts):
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
    if extracted:
        text += [f"Every bench simulates {' and '.join(extracted)} from their extracted layout "
                 f"(capacitance only) and {' and '.join(schematic) or 'no cell'} as schematics. "
                 "signoff's own netlist column reads 'schematic' while any cell of a run is one, so "
                 "the Source column below says 'extracted core' for every bench figure and 'model' "
                 "for a figure of the Python model.", ""]
    else:
        text += ["Every bench simulates the schematics, and no cell of the run is extracted.", ""]
    text += ["The typical figure is the one at tt. A row judged on mismatch samples has its single "
             "figure there, with the statistic in parentheses. A corner cell is empty where the "
             "row is not judged, and a figure outside its limit is set in bold. Stretch rows gate "
             "nothing.", ""]

    corners = facts["corners"]
    header = (["Parameter", "Limit", "Unit", "tt (typical)"] + corners[1:]
              + ["Min", "Max", "Source", "Status"])
    rows = [row_cells(row, facts["values"].get(row["name"], []), corners) for row in facts["rows"]]
    text += list_table("Specification", header, rows) + [""]

    text += ["Both loops are broken at the output-stage drains and measured by two injections. "
             "The last column is the CM phase margin with the usual inductor-and-capacitor break.", ""]
    header = ["Corner", "DM phase margin (deg)", "DM crossover (MHz)", "DM gain margin (dB)",
              "CM phase margin (deg)", "CM crossover (MHz)", "CM gain margin (dB)",
              "CM phase margin, inductor-and-capacitor break (deg)"]
    loops = facts["loops"]
    text += list_table("Loop margins", header, [loop_cells(corner, loops[corner]) for corner in corners])
    if any(loops[corner][f"{loop}_gm_bound"] for corner in corners for loop in ("dm", "cm")):
        text += ["", "A gain margin given as > X has no phase crossing in the sweep, so X is the "
                 "depth at the sweep's end."]
    text.append("")

    text += ["Items that are not met or not built yet stand in ``signoff/pending``:", ""]
    text += list_table("Pending", ["Key", "Reason"],
                       [[f"``{key}``", escape(reason)] for key, reason in facts["pending"]])
    text += ["", END]
    return text


def replace_block(text, block, path):
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.rstrip() == START]
    ends = [index for index, line in enumerate(lines) if line.rstrip() == END]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise DatasheetError(f"{path}: needs one line '{START}' followed by one line '{END}'")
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
            figures_by_corner(row, values[row["name"]], corners)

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
    }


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
            curves.append((corner, result, plots["colours"][corner]))
        lc = None
        if loop == "cm":
            lc = lc_curve(folder, "tt")
            if not math.isclose(lc[2].pm_deg, loops["tt"]["cm_pm_lc_deg"], rel_tol=2e-3, abs_tol=0.01):
                raise DatasheetError(f"stability/tt: cm_pm_lc_deg is {lc[2].pm_deg:.4g} from "
                                     f"{loopgain.LC_FILE} but {loops['tt']['cm_pm_lc_deg']:.4g} in post.log")
        plots[loop] = (curves, lc, worst)

    # noise of the transistors and of the model
    noise, model = {}, {}
    for corner in corners:
        path = spec / "noise" / corner / "noise_density.dat"
        noise[corner] = read_columns(path, ["vn"])
        frequency = noise[corner]["frequency"]
        if frequency[0] > NOISE_BAND[0] * (1 + 1e-6) or frequency[-1] < NOISE_BAND[1] * (1 - 1e-6):
            raise DatasheetError(f"{path}: does not span 1 kHz to 10 MHz")
        model[corner] = read_columns(spec / "model" / corner / "model_density.dat", ["model", "transistor"])
    limits = []
    for row in rows:
        match = re.fullmatch(r"noise\.vn_(\d+)k_nv", row["figure"])
        if match and "max" in row:
            limits.append((float(match.group(1)) * 1e3, row["max"], row["name"],
                           " (stretch)" if row.get("stretch") else ""))
    if not limits:
        raise DatasheetError("no [[spec]] row limits a spot noise figure")
    plots["noise"] = (noise, model, limits)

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
    return plots


def render_plots(plots, loops):
    colours = plots["colours"]
    drawings = [
        ("dm_loop.png", lambda: plot_loop("dm", *plots["dm"][:2], loops, plots["dm"][2])),
        ("cm_loop.png", lambda: plot_loop("cm", *plots["cm"][:2], loops, plots["cm"][2])),
        ("noise.png", lambda: plot_noise(*plots["noise"][:2], colours, plots["noise"][2])),
        ("step.png", lambda: plot_step(plots["step"], colours)),
        ("cmstep.png", lambda: plot_cmstep(plots["cmstep"][0], colours, plots["cmstep"][1])),
        ("overdrive.png", lambda: plot_overdrive(plots["overdrive"], colours)),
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
        for name in LAYOUT_PICTURES:
            if not (rst.parent / name).is_file():
                raise DatasheetError(f"{rst.parent / name}: missing (made by tools/layout_png.py)")

        facts = collect(folder, Path(args.config), Path(args.pending))
        plots = read_plot_data(folder, facts)
        updated = replace_block(original, results_block(facts), rst)
        pictures = render_plots(plots, facts["loops"])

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
