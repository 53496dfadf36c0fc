import datetime
import re
import subprocess
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "jackdiffamp.limits.toml"
CORNERS = [corner["name"] for corner in tomllib.loads(LIMITS.read_text())["corner"]]
EXTRACT = "signoff extract signoff/{cell}.toml {cell}"
STABILITY = "signoff sim signoff/jackdiffamp.toml stability --corner {corner} --at gain_setting=4 -j 1"
GRADIENT_COMMAND = "python3 tools/fbnet_gradient.py build/gds/jda_fbnet.gds"

# NETS
# Net, the cells it is drawn in, and the wire load the schematic carried before the cell was
# drawn (fF, None where it carried none). Inner nets of jda_fc keep the instance prefix that
# the flat extraction gives them.
NETS = {
    "s": (["jda_ota"], ["xfc_s", "s"], 40),
    "fa": (["jda_ota"], ["xfc_fa", "fa"], 30),
    "fb": (["jda_ota"], ["xfc_fb", "fb"], 30),
    "g2p": (["jda_ota"], ["g2p"], 20),
    "g2n": (["jda_ota"], ["g2n"], 20),
    "drvp": (["jda_ota"], ["drvp"], 50),
    "drvn": (["jda_ota"], ["drvn"], 50),
    "ip": (["jda_ota", "jda_fbnet"], ["ip"], 40),
    "in": (["jda_ota", "jda_fbnet"], ["in"], 40),
    "sw_rin1": (["jda_fbnet", "jda_levelshift"], ["sw_rin1"], 30),
    "sw_rin2": (["jda_fbnet", "jda_levelshift"], ["sw_rin2"], 30),
    "sw_rf4": (["jda_fbnet", "jda_levelshift"], ["sw_rf4"], 30),
    "sw_rf8": (["jda_fbnet", "jda_levelshift"], ["sw_rf8"], 30),
    "rin1_inverse": (["jda_levelshift"], ["rin1_inverse"], 3),
    "rf4_inverse": (["jda_levelshift"], ["rf4_inverse"], 3),
    "run_p": (["jda_levelshift", "jda_bias"], ["run_p"], 20),
    "pd_h_n": (["jda_levelshift", "jda_bias", "jda_ota"], ["pd_h_n"], 30),
    "pd_h_p": (["jda_levelshift", "jda_bias"], ["pd_h_p"], 10),
    "vbp": (["jda_bias"], ["vbp"], None),
    "vbn": (["jda_bias"], ["vbn"], None),
    "vbf": (["jda_bias"], ["vbf"], 50),
    "vbpc": (["jda_bias"], ["vbpc"], 50),
    "vbnc": (["jda_bias"], ["vbnc"], 50),
    "cm": (["jda_cmfb"], ["cm"], None),
    "vcmc": (["jda_ota", "jda_cmfb"], ["vcmc"], None),
    "vcms": (["jda_ota", "jda_cmfb"], ["vcms"], None),
}
PAIRS = [("ip", "in"), ("fa", "fb"), ("g2p", "g2n"), ("drvp", "drvn")]
MATCH_PCT = 2.0
CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+([-+\d.eE]+)\s*$")


def extracted(cell):
    done = subprocess.run(EXTRACT.format(cell=cell).split(), cwd=ROOT, capture_output=True, text=True)
    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    if done.returncode != 0 or not netlist.exists():
        sys.exit(f"extraction of {cell} failed:\n{done.stdout}{done.stderr}")
    return netlist.read_text()


def net_capacitance(text):
    """Total wiring capacitance on each net, coupling to any other net included, and the
    capacitance between each pair of nets, in fF."""
    total = defaultdict(float)
    between = defaultdict(float)
    for line in text.splitlines():
        if not line.startswith("C"):
            continue
        match = CAPACITOR.match(line)
        if match is None:
            sys.exit(f"cannot read the capacitor line {line!r}")
        first, second, value = match.groups()
        total[first] += 1e15 * float(value)
        total[second] += 1e15 * float(value)
        between[frozenset((first, second))] += 1e15 * float(value)
    return total, between


def top_level_estimates():
    """The estimated wire loads between cells, as 'net value' from cells/jackdiffamp.spice."""
    text = (ROOT / "cells" / "jackdiffamp.spice").read_text()
    found = re.findall(r"(?m)^cwire_\S+\s+(\S+)\s+vss\s+(\S+)\s*$", text)
    if not found:
        sys.exit("cells/jackdiffamp.spice: no estimated wire load found")
    return [f"{net} {value}" for net, value in found]


def gradient_table():
    done = subprocess.run([sys.executable] + GRADIENT_COMMAND.split()[1:], cwd=ROOT, capture_output=True,
                          text=True)
    if done.returncode != 0 or not done.stdout.strip():
        sys.exit(f"the gradient check failed:\n{done.stdout}{done.stderr}")
    return done.stdout.strip().splitlines()


def margins(corner, schematic):
    """Both margins at gain 4, or None and the bench's own line where it gave none."""
    command = STABILITY.format(corner=corner) + (" --schematic" if schematic else "")
    done = subprocess.run(command.split(), cwd=ROOT, capture_output=True, text=True)
    line = next((line for line in done.stdout.splitlines()
                 if re.match(rf"stability {corner}( gain_setting=4)?:", line)), None)
    if line is None:
        sys.exit(f"stability bench did not run at {corner}:\n{done.stdout}{done.stderr}")
    found = dict(re.findall(r"(dm_pm_deg|cm_pm_deg)=([-\d.eE+]+)", line))
    if len(found) == 2:
        return (float(found["dm_pm_deg"]), float(found["cm_pm_deg"])), None
    return None, line.split(":", 1)[1].strip()


def main():
    cells = sorted({cell for cells, _, _ in NETS.values() for cell in cells})
    capacitance, coupling = {}, {}
    for cell in cells:
        capacitance[cell], coupling[cell] = net_capacitance(extracted(cell))
    figures = {}
    for net, (in_cells, names, _) in NETS.items():
        value = 0.0
        for cell in in_cells:
            name = next((name for name in names if name in capacitance[cell]), None)
            if name is None:
                sys.exit(f"no net {' or '.join(names)} in the extracted {cell}")
            value += capacitance[cell][name]
        figures[net] = value

    lines = [
        "Extraction",
        "==========",
        "",
        "Wiring capacitance of the nets that set the margins, from Magic's capacitance-only",
        "extraction of the drawn cells. Each figure is the sum of every extracted capacitor on the",
        "net, coupling to other nets included. Nets that two cells share add both cells' wiring;",
        "the wiring between the cells at the top level is not drawn, so it is in neither.",
        "",
        f"Made on {datetime.date.today().isoformat()} by ``python3 tools/extraction.py``",
        "(``make extraction``), which runs ``" + EXTRACT.format(cell="CELL") + "`` for each drawn",
        "cell and ``" + STABILITY.format(corner="CORNER") + "`` with and without ``--schematic``.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Net",
        "     - Drawn in",
        "     - Extracted (fF)",
        "     - Schematic estimate (fF)",
    ]
    for net, (in_cells, _, estimate) in NETS.items():
        lines += [f"   * - {net}", f"     - {', '.join(in_cells)}", f"     - {figures[net]:.1f}",
                  f"     - {estimate if estimate is not None else 'none'}"]

    lines += ["", "Each A net against its B image, which the floorplan holds within "
              f"{MATCH_PCT:.0f}%:", "", ".. list-table::", "   :header-rows: 1", "",
              "   * - Pair", "     - A (fF)", "     - B (fF)", "     - Difference (%)", "     - Within"]
    unmatched = []
    for first, second in PAIRS:
        a, b = figures[first], figures[second]
        difference = 100 * abs(a - b) / ((a + b) / 2)
        within = difference <= MATCH_PCT
        if not within:
            unmatched.append(f"{first}/{second}")
        lines += [f"   * - {first} / {second}", f"     - {a:.1f}", f"     - {b:.1f}",
                  f"     - {difference:.2f}", f"     - {'yes' if within else 'no'}"]

    lines += ["", "Phase margins of both loops with the schematic of every cell and with the drawn",
              "cells extracted (stability bench, degrees):", "", ".. list-table::", "   :header-rows: 1", "",
              "   * - Corner", "     - DM, schematic", "     - DM, extracted", "     - CM, schematic",
              "     - CM, extracted"]
    gains, failures = [], []
    for corner in CORNERS:
        before, why_before = margins(corner, schematic=True)
        after, why_after = margins(corner, schematic=False)
        if after is None:
            sys.exit(f"stability bench failed at {corner} with the drawn cells extracted: {why_after}")
        if before is None:
            failures.append(f"{corner}: {why_before}")
            before = (None, None)
        else:
            gains += [after[0] - before[0], after[1] - before[1]]
        shown = ["no figure" if value is None else f"{value:.1f}" for value in (*before, *after)]
        lines += [f"   * - {corner}", f"     - {shown[0]}", f"     - {shown[2]}", f"     - {shown[1]}",
                  f"     - {shown[3]}"]
    source_to_input = coupling["jda_ota"][frozenset(("xfc_s", "ip"))]
    lines += ["", "Most of s, ip and in is capacitance that the extraction books between the input pair's",
              f"gates and its well on s ({source_to_input:.0f} fF from s to ip alone), not routing.",
              f"The extracted netlist reads {min(gains):+.1f} to {max(gains):+.1f} degrees of margin against",
              "the schematic over both loops, at every corner where both runs gave a margin. Where it",
              "reads more, we have not traced",
              "why: the junction areas and perimeters of the extracted pair devices equal those that the",
              "kit's model computes for the schematic, so the junctions are not the cause."]
    if failures:
        lines += ["", "The schematic run gave no margin at these corners (the bench's own line). The design",
                  "notes trace such a line to ngspice's transient start of the operating point:", ""]
        lines += [f"- {failure}" for failure in failures]
    if unmatched:
        lines += ["", f"Outside {MATCH_PCT:.0f}%: {', '.join(unmatched)}."]

    lines += ["", "The schematic estimates in the first table are those that each cell carried before it was",
              "drawn. A drawn cell carries none, and the schematic runs above have none either. The wires",
              "between cells keep their own estimates in cells/jackdiffamp.spice in both runs, since the top",
              "level is not drawn: " + ", ".join(top_level_estimates()) + ".",
              "The margins above are the whole cost of every difference together, since the extracted",
              "run changes every net at once. The switch gate lines' excess over their estimates sets no",
              "margin; it slows the switches' edges, which the levelshift bench judges."]

    lines += ["", "Gain error of the drawn jda_fbnet under a linear sheet-resistance gradient, from",
              "``" + GRADIENT_COMMAND + "``, which traces each rppd unit to its branch and side:", "",
              "::", ""]
    lines += ["   " + line for line in gradient_table()]
    lines.append("")
    (ROOT / "doc" / "extraction.rst").write_text("\n".join(lines))
    return 1 if unmatched else 0


if __name__ == "__main__":
    sys.exit(main())
