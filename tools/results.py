import argparse
import csv
import datetime
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "jackdiffamp.limits.toml"
CONFIG = ROOT / "signoff" / "jackdiffamp.toml"
LOOP_FIGURES = ("dm_pm_deg", "dm_fc_hz", "dm_gm_db", "cm_pm_deg", "cm_fc_hz", "cm_gm_db", "cm_pm_lc_deg")
START, END = "<!-- results: made by tools/results.py -->", "<!-- end of results -->"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def within(row, value):
    return row.get("min", -float("inf")) <= value <= row.get("max", float("inf"))


def read_values(folder):
    path = folder / "spec" / "values.csv"
    values = {}
    with path.open() as handle:
        for entry in csv.DictReader(handle):
            values.setdefault(entry["row"], []).append(
                (entry["where"], float(entry["value"]), entry["netlist"]))
    return values


def read_loops(folder, corners):
    loops = {}
    for corner in corners:
        log = folder / "spec" / "stability" / corner / "post.log"
        found = dict(re.findall(r"(?m)^(\w+) = (\S+)$", log.read_text()))
        missing = [name for name in LOOP_FIGURES if name not in found]
        if missing:
            sys.exit(f"{log}: no {', '.join(missing)}")
        loops[corner] = {name: float(found[name]) for name in LOOP_FIGURES}
    return loops


def cell_views(folder):
    """Cells of the run, each as extracted or schematic, from the typical function run."""
    netlist = folder / "spec" / "function" / "tt" / "cells.spice"
    views = {}
    for line in netlist.read_text().splitlines()[1:]:
        match = re.match(r"^\* (\w+)(, extracted by Magic)?$", line)
        if match:
            views[match.group(1)] = "extracted" if match.group(2) else "schematic"
    if not views:
        sys.exit(f"{netlist}: no cell headers")
    return views


def rows_table(rows, values):
    lines = ["| Row | Limit | Unit | tt | Worst | Where | Netlist | Status |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        name = row["name"]
        found = values.get(name, [])
        if not found:
            lines.append(f"| {name} | {limit_text(row)} | {row.get('unit', '')} | | | | | not measured |")
            continue
        typical = next((value for where, value, _ in found if re.match(r"tt\b", where)), None)
        if row.get("statistic"):
            worst = found[0]
        elif "min" in row and "max" in row:
            middle = (row["min"] + row["max"]) / 2
            worst = max(found, key=lambda entry: abs(entry[1] - middle))
        elif "min" in row:
            worst = min(found, key=lambda entry: entry[1])
        else:
            worst = max(found, key=lambda entry: entry[1])
        where, value, netlist = worst
        status = "met" if all(within(row, entry[1]) for entry in found) else "missed"
        if row.get("stretch"):
            status += " (stretch)"
        shown = "" if typical is None else f"{typical:.5g}"
        lines.append(f"| {name} | {limit_text(row)} | {row.get('unit', '')} | {shown} | {value:.5g} | "
                     f"{where} | {netlist} | {status} |")
    return lines


def loops_table(loops):
    lines = ["| Corner | DM margin (deg) | DM crossover (MHz) | DM gain margin (dB) | CM margin (deg) | "
             "CM crossover (MHz) | CM gain margin (dB) | CM margin, inductor and capacitor break (deg) |",
             "|---|---|---|---|---|---|---|---|"]
    for corner, found in loops.items():
        cells = [f"{found[name]:.1f}" if name.endswith(("deg", "db")) else f"{found[name] / 1e6:.2f}"
                 for name in LOOP_FIGURES]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Rewrite or print the README results section from a signoff run.")
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "jackdiffamp"),
                        help="folder of a signoff run")
    parser.add_argument("--readme", help="rewrite the results section of this file")
    args = parser.parse_args(argv)

    folder = Path(args.run)
    limits = tomllib.loads(LIMITS.read_text())
    # the locked rows, then the project's own
    rows = limits["spec"] + tomllib.loads(CONFIG.read_text()).get("spec", [])
    values = read_values(folder)
    loops = read_loops(folder, [corner["name"] for corner in limits["corner"]])
    netlists = sorted({netlist for found in values.values() for _, _, netlist in found})
    day = datetime.date.fromtimestamp((folder / "spec" / "values.csv").stat().st_mtime).isoformat()

    views = cell_views(folder)
    extracted = [cell for cell, view in views.items() if view == "extracted"]
    schematic = [cell for cell, view in views.items() if view == "schematic"]
    where = (f"with {' and '.join(extracted)} extracted (capacitance only) and {' and '.join(schematic)} "
             "as schematics" if extracted else "from the schematic netlists")
    text = [START, "",
            f"Made by `signoff run signoff/jackdiffamp.toml` on {day}, {where}, at the five corners of "
            "the locked limits. Worst is the figure furthest from its limit over all corners and, for "
            "start-up, both supply ramps. Rows below the locked ones are the project's own.", ""]
    if extracted and schematic:
        text += [f"signoff labels a figure 'schematic' while any cell of its run is one, so the Netlist "
                 f"column reads {' and '.join(netlists)} although {' and '.join(extracted)} are "
                 "simulated extracted in every bench.", ""]
    text += rows_table(rows, values)
    text += ["", "Both loops, from the stability bench of the same run (two injections at the output-stage "
             f"drains, the same netlists):", ""]
    text += loops_table(loops)
    lc_excess = [found["cm_pm_lc_deg"] - found["cm_pm_deg"] for found in loops.values()]
    text += ["", f"The inductor-and-capacitor break reads the CM margin {min(lc_excess):.1f} to "
             f"{max(lc_excess):.1f} degrees higher than the two injections, because it opens the "
             "drive side from the output-side load and ignores reverse transmission through the break.", "", END]
    block = "\n".join(text)

    if args.readme:
        path = Path(args.readme)
        readme = path.read_text()
        if START not in readme:
            sys.exit(f"{path}: no results section to replace")
        readme = readme[:readme.index(START)] + block + readme[readme.index(END) + len(END):]
        path.write_text(readme)
    else:
        print(block)


if __name__ == "__main__":
    main()
