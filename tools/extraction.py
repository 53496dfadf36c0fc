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
STABILITY = "signoff sim signoff/jackdiffamp.toml stability --corner {corner} -j 1"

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


def margins(corner, schematic):
    command = STABILITY.format(corner=corner) + (" --schematic" if schematic else "")
    done = subprocess.run(command.split(), cwd=ROOT, capture_output=True, text=True)
    found = dict(re.findall(r"(dm_pm_deg|cm_pm_deg)=([-\d.eE+]+)", done.stdout))
    if done.returncode != 0 or len(found) != 2:
        sys.exit(f"stability bench failed at {corner}:\n{done.stdout}{done.stderr}")
    return float(found["dm_pm_deg"]), float(found["cm_pm_deg"])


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
    gains = []
    for corner in CORNERS:
        dm_before, cm_before = margins(corner, schematic=True)
        dm_after, cm_after = margins(corner, schematic=False)
        gains += [dm_after - dm_before, cm_after - cm_before]
        lines += [f"   * - {corner}", f"     - {dm_before:.1f}", f"     - {dm_after:.1f}",
                  f"     - {cm_before:.1f}", f"     - {cm_after:.1f}"]
    source_to_input = coupling["jda_ota"][frozenset(("xfc_s", "ip"))]
    lines += ["", "Most of s, ip and in is capacitance that the extraction books between the input pair's",
              f"gates and its well on s ({source_to_input:.0f} fF from s to ip alone), not routing.",
              f"The extracted netlist reads {min(gains):+.1f} to {max(gains):+.1f} degrees of margin against",
              "the schematic over both loops and every corner. Where it reads more, we have not traced",
              "why: the junction areas and perimeters of the extracted pair devices equal those that the",
              "kit's model computes for the schematic, so the junctions are not the cause."]
    if unmatched:
        lines += ["", f"Outside {MATCH_PCT:.0f}%: {', '.join(unmatched)}."]

    lines += ["", "jda_bias is drawn and extracted here, but the benches of the amplifier still simulate",
              "its schematic, with vbf, vbpc and vbnc loaded by the estimates in cells/jackdiffamp.spice,",
              "so its nets do not enter the margins above."]
    lines.append("")
    (ROOT / "doc" / "extraction.rst").write_text("\n".join(lines))
    return 1 if unmatched else 0


if __name__ == "__main__":
    sys.exit(main())
