import argparse
import datetime
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from jackdiffamp.results import (LOGIC_RUNNING, LOGIC_SOURCES, LOOP_FIGURES, OFFSET_NOTE, ResultsError,
                                 cell_views, figure_by_gain, limit_text, model_by_gain, read_loops, read_model,
                                 read_specification, read_values, within)

CONFIG = ROOT / "signoff" / "jackdiffamp.toml"
START, END = "<!-- results: made by tools/results.py -->", "<!-- end of results -->"
SCHEMATIC_BENCHES = ("levelshift.",)  # benches whose cells are all schematics


def names(cells):
    return " and ".join(cells) if len(cells) < 3 else ", ".join(cells[:-1]) + " and " + cells[-1]


def rows_table(rows, values, bench_source):
    lines = ["| Row | Limit | Unit | tt | Worst | Where | Source | Status |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        name = row["name"]
        found = values.get(name, [])
        if not found:
            lines.append(f"| {name} | {limit_text(row)} | {row.get('unit', '')} | | | | | not measured |")
            continue
        typical = next((value for where, value, _ in found if re.match(r"tt\b", where)), None)
        if "min" in row and "max" in row:
            middle = (row["min"] + row["max"]) / 2
            worst = max(found, key=lambda entry: abs(entry[1] - middle))
        elif "min" in row:
            worst = min(found, key=lambda entry: entry[1])
        else:
            worst = max(found, key=lambda entry: entry[1])
        where, value, netlist = worst
        bench = row["figure"].split(".")[0]
        if row["figure"].startswith("model."):
            source = "model"
        elif bench_source == "extracted core" and row["figure"].startswith(SCHEMATIC_BENCHES):
            source = "schematic"
        elif bench in LOGIC_SOURCES:
            source = LOGIC_SOURCES[bench]
            where = "no corner"
        elif bench in LOGIC_RUNNING:
            source = f"{bench_source or netlist}, logic as RTL"
        else:
            source = bench_source or netlist
        status = "met" if all(within(row, entry[1]) for entry in found) else "missed"
        if row.get("stretch"):
            status += " (stretch)"
        shown = "" if typical is None else f"{typical:.5g}"
        # A 3-sigma row has two figures, the ends of its range, and the worse one is judged.
        if row.get("statistic") and len(found) > 1:
            shown = " to ".join(f"{entry[1]:.5g}" for entry in sorted(found, key=lambda entry: entry[1]))
        lines.append(f"| {name} | {limit_text(row)} | {row.get('unit', '')} | {shown} | {value:.5g} | "
                     f"{where} | {source} | {status} |")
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


def gains_table(models, gains, noise):
    lines = ["| Corner | Gain setting | Gain, model | Gain, transistors | 100 kHz, model | "
             "100 kHz, transistors | Difference (dB) |",
             "|---|---|---|---|---|---|---|"]
    for corner, found in models.items():
        for setting, (gain, density) in model_by_gain(found).items():
            measured_gain = gains.get((corner, setting))
            measured_noise = noise.get((corner, setting))
            gain_cell = "not measured" if measured_gain is None else f"{measured_gain:.5g}"
            noise_cell = "not measured" if measured_noise is None else f"{measured_noise:.4g}"
            difference = "" if measured_noise is None else f"{20 * math.log10(density / measured_noise):+.3f}"
            lines.append(f"| {corner} | {setting} | {gain:.5g} | {gain_cell} | {density:.4g} | {noise_cell} | "
                         f"{difference} |")
    return lines


def model_table(models):
    lines = ["| Corner | 10 kHz, model | 10 kHz, transistors | 100 kHz, model | 100 kHz, transistors | "
             "1 kHz to 1 MHz, model (uV) | 1 kHz to 1 MHz, transistors (uV) | Difference (dB) |",
             "|---|---|---|---|---|---|---|---|"]
    for corner, found in models.items():
        lines.append(f"| {corner} | {found['vn_10k_nv']:.4g} | {found['ref_vn_10k_nv']:.4g} | "
                     f"{found['vn_100k_nv']:.4g} | {found['ref_vn_100k_nv']:.4g} | {found['vn_1k_1m_uv']:.4g} | "
                     f"{found['ref_vn_1k_1m_uv']:.4g} | {found['noise_err_db']:+.3f} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Rewrite or print the README results section from a signoff run.")
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "jackdiffamp"),
                        help="folder of a signoff run")
    parser.add_argument("--readme", help="rewrite the results section of this file")
    args = parser.parse_args(argv)

    folder = Path(args.run)
    try:
        # the locked rows, then the project's own
        corners, rows = read_specification(CONFIG, ROOT)
        values = read_values(folder)
        loops = read_loops(folder, corners)
        models = read_model(folder, corners)
        views = cell_views(folder)
        gains = figure_by_gain(rows, values, "function.gain")
        noise = figure_by_gain(rows, values, "noise.vn_100k_nv")
    except ResultsError as error:
        sys.exit(str(error))
    netlists = sorted({netlist for row in rows if row["figure"].split(".")[0] not in LOGIC_SOURCES
                       for _, _, netlist in values.get(row["name"], [])})
    day = datetime.date.fromtimestamp((folder / "spec" / "values.csv").stat().st_mtime).isoformat()

    extracted = [cell for cell, view in views.items() if view == "extracted"]
    schematic = [cell for cell, view in views.items() if view == "schematic"]
    if extracted and schematic:
        where = f"with {names(extracted)} extracted (capacitance only) and {names(schematic)} as schematics"
    elif extracted:
        where = f"with every analog cell ({names(extracted)}) extracted (capacitance only)"
    else:
        where = "from the schematic netlists"
    text = [START, "",
            f"Made by `signoff run signoff/jackdiffamp.toml` on {day}, {where}, at the five corners of "
            "the locked limits. Worst is the figure furthest from its limit over all corners and, for "
            "start-up, both supply ramps. Rows below the locked ones are the project's own.", ""]
    bench_source = None
    if extracted and schematic:
        bench_source = "extracted core"
        text += [f"The Source column says 'extracted core' for a bench figure, simulated with "
                 f"{names(extracted)} extracted, 'schematic' for the level shifters' own bench, "
                 f"and 'model' for a figure of the Python model. The gain-step bench runs the "
                 f"gain control logic's RTL in Icarus through d_cosim, the logic bench simulates the "
                 f"RTL and a gate-level netlist, and the flow's figures come from the routed logic. "
                 f"signoff's own label for these runs is {' and '.join(netlists)}, because "
                 f"{names(schematic)} stay schematics.", ""]
    elif extracted:
        bench_source = "extracted"
        text += [f"The Source column says 'extracted' for a bench figure, simulated with every analog cell "
                 f"extracted, and 'model' for a figure of the Python model. signoff's own label for these "
                 f"runs is {' and '.join(netlists)}. The gain-step bench runs the gain control logic's RTL in "
                 "Icarus through d_cosim, the logic bench simulates the RTL and a gate-level netlist, and the "
                 "flow's figures come from the routed logic.", ""]
    text += rows_table(rows, values, bench_source)
    if bench_source:
        text += ["", OFFSET_NOTE.format(row="offset_sigma")]
    text += ["", "Both loops at gain 4, from the stability bench of the same run (two injections at the "
             "output-stage drains, the same netlists). The datasheet gives them at gains 2 and 8 as well.", ""]
    text += loops_table(loops)
    lc_excess = [found["cm_pm_lc_deg"] - found["cm_pm_deg"] for found in loops.values()]
    text += ["", f"The inductor-and-capacitor break reads the CM margin {min(lc_excess):.1f} to "
             f"{max(lc_excess):.1f} degrees higher than the two injections, because it opens the "
             "drive side from the output-side load and ignores reverse transmission through the break.", ""]

    text += ["The model against the transistors at each gain setting, from the model bench of the same "
             "run. The model's parameters come from block decks on the same netlists, so it sees the "
             "extracted core. The transistors' gain is the function bench's at 100 kHz and their noise is "
             "the noise bench's, each run at that gain setting. Noise is input-referred, in nV/rtHz.", ""]
    text += gains_table(models, gains, noise)
    text += ["", "At gain 4 the model bench runs the noise bench's deck itself, and the model_noise row "
             "judges the two over the band:", ""]
    text += model_table(models)
    offsets = [found["vos_mv"] for found in models.values()]
    mismatch = values.get("offset_sigma", [])
    if len(mismatch) != 1:
        sys.exit("values.csv: offset_sigma should have one figure, the sigma of its samples")
    where, sigma, _ = mismatch[0]
    text += ["", f"The model's offset sigma is {min(offsets):.3g} to {max(offsets):.3g} mV over the corners, "
             f"against {sigma:.3g} mV from the offset bench's mismatch run ({where}). The model leaves out "
             "the cascodes, the output stage and the tail, and 40 samples fix a sigma only to about "
             "11% (one standard error).", "", END]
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
