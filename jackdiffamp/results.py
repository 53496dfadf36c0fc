import csv
import math
import re
import tomllib
from pathlib import Path

from jackdiffamp.blocks import GAIN_SETTINGS, MAIN_GAIN, TABLE_INDENT, TABLE_TITLE

LOOP_FIGURES = ("dm_pm_deg", "dm_fc_hz", "dm_gm_db", "cm_pm_deg", "cm_fc_hz", "cm_gm_db", "cm_pm_lc_deg")
MODEL_FIGURES = ("gain", "vn_10k_nv", "vn_100k_nv", "vn_1k_1m_uv", "vos_mv", "ref_vn_10k_nv",
                 "ref_vn_100k_nv", "ref_vn_1k_1m_uv", "noise_err_db", "gain2", "gain8", "vn_100k_nv_gain2",
                 "vn_100k_nv_gain8")
VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")
LOGIC_SOURCES = {"logic": "RTL and gate-level netlist", "flow": "routed logic"}  # benches that simulate no cell
LOGIC_RUNNING = ("gainstep",)  # benches of the amplifier with the logic in d_cosim

# Beside the offset row wherever its figure comes from an extracted netlist
OFFSET_NOTE = ("The {row} figure comes from the offset bench on the extracted netlists. The specification "
               "names schematic Monte Carlo, which reads higher, because the kit draws one channel-length "
               "error for each device instance. A schematic device carries all its fingers in one instance, "
               "while the extraction gives each finger an instance of its own, so the extracted netlist "
               "averages that error over the fingers.")


class ResultsError(Exception):
    pass


# SPECIFICATION

def read_toml(path):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except OSError as error:
        raise ResultsError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise ResultsError(f"{path}: {error}") from None


def read_specification(config, root):
    """Corner names and rows of a configuration, the included (locked) files first."""
    settings = read_toml(config)
    included = settings.get("include", [])
    if isinstance(included, str):
        included = [included]
    parts = [read_toml(Path(root) / name) for name in included] + [settings]
    corners = [corner["name"] for part in parts for corner in part.get("corner", [])]
    rows = [row for part in parts for row in part.get("spec", [])]
    if not corners:
        raise ResultsError(f"{config}: no [[corner]] in it or its included files")
    if not rows:
        raise ResultsError(f"{config}: no [[spec]] in it or its included files")
    return corners, rows


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def within(row, value):
    return row.get("min", -float("inf")) <= value <= row.get("max", float("inf"))


# RUN FOLDER

def read_values(folder):
    """Figures of spec/values.csv by row, each as (where, value, netlist)."""
    path = Path(folder) / "spec" / "values.csv"
    try:
        text = path.read_text()
    except OSError as error:
        raise ResultsError(f"{path}: cannot read ({error.strerror})") from None
    reader = csv.DictReader(text.splitlines())
    missing = [name for name in VALUE_COLUMNS if name not in (reader.fieldnames or [])]
    if missing:
        raise ResultsError(f"{path}: no column {', '.join(missing)}")

    values = {}
    for entry in reader:
        line = reader.line_num
        if None in entry or None in entry.values():
            raise ResultsError(f"{path}: line {line}: expected {len(reader.fieldnames)} fields")
        try:
            value = float(entry["value"])
        except ValueError:
            raise ResultsError(f"{path}: line {line}: cannot parse {entry['value']!r}") from None
        if not math.isfinite(value):
            raise ResultsError(f"{path}: line {line}: non-finite value")
        values.setdefault(entry["row"], []).append((entry["where"], value, entry["netlist"]))
    return values


def figure_by_gain(rows, values, figure):
    """A bench figure by (corner, gain setting), from the rows that judge it at nominal.

    Mismatch rows are left out, since their value is a statistic of the samples. A row run
    at a gain setting is stored at 'CORNER gain_setting=G'; a row without one ran at gain 4.
    """
    found = {}
    for row in rows:
        if row["figure"] != figure or row.get("samples"):
            continue
        for where, value, _ in values.get(row["name"], []):
            corner, *conditions = where.split()
            if any("=" not in condition for condition in conditions):
                raise ResultsError(f"values.csv: row {row['name']}: cannot read the conditions of {where!r}")
            settings = dict(condition.split("=", 1) for condition in conditions)
            if set(settings) - {"gain_setting"}:
                continue
            try:
                setting = float(settings.get("gain_setting", MAIN_GAIN))
            except ValueError:
                raise ResultsError(f"values.csv: row {row['name']}: gain_setting in {where!r}") from None
            found.setdefault((corner, setting), value)
    return found


def model_by_gain(found):
    """The model's gain and 100 kHz noise by gain setting, from its figures at one corner."""
    return {setting: (found["gain"], found["vn_100k_nv"]) if setting == MAIN_GAIN
            else (found[f"gain{setting}"], found[f"vn_100k_nv_gain{setting}"])
            for setting in GAIN_SETTINGS}


def read_figures(path):
    """Figures printed as 'name = number', one a line, as by a bench's post script."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ResultsError(f"{path}: cannot read ({error.strerror})") from None
    return read_figures_from(path, lines)


def read_figures_from(path, lines):
    figures = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        match = re.match(r"^(\w+) = (\S+)$", line)
        try:
            value = float(match.group(2)) if match else None
        except ValueError:
            value = None
        if value is None:
            raise ResultsError(f"{path}: line {number}: cannot parse {line.strip()!r}")
        if not math.isfinite(value):
            raise ResultsError(f"{path}: line {number}: non-finite value")
        figures[match.group(1)] = value
    return figures


def read_model(folder, corners, names=MODEL_FIGURES):
    """Figures of the model bench at each corner, from the output below its parameter table."""
    models = {}
    for corner in corners:
        log = Path(folder) / "spec" / "model" / corner / "command.log"
        try:
            lines = log.read_text().splitlines()
        except OSError as error:
            raise ResultsError(f"{log}: cannot read ({error.strerror})") from None
        figures = [line for line in lines if not line.startswith((TABLE_TITLE, TABLE_INDENT))]
        found = read_figures_from(log, figures)
        missing = [name for name in names if name not in found]
        if missing:
            raise ResultsError(f"{log}: no {', '.join(missing)}")
        models[corner] = {name: found[name] for name in names}
    return models


def read_loops(folder, corners, names=LOOP_FIGURES):
    loops = {}
    for corner in corners:
        log = Path(folder) / "spec" / "stability" / corner / "post.log"
        found = read_figures(log)
        missing = [name for name in names if name not in found]
        if missing:
            raise ResultsError(f"{log}: no {', '.join(missing)}")
        loops[corner] = {name: found[name] for name in names}
    return loops


def cell_views(folder, bench="function"):
    """Cells of the run, each as extracted or schematic, from a bench's typical run."""
    netlist = Path(folder) / "spec" / bench / "tt" / "cells.spice"
    try:
        lines = netlist.read_text().splitlines()
    except OSError as error:
        raise ResultsError(f"{netlist}: cannot read ({error.strerror})") from None
    views = {}
    for line in lines[1:]:
        match = re.match(r"^\* (\w+)(, extracted by Magic)?$", line)
        if match:
            views[match.group(1)] = "extracted" if match.group(2) else "schematic"
    if not views:
        raise ResultsError(f"{netlist}: no cell headers")
    return views
