import datetime
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "crossings/jackdiffamp_crossings.toml"
BENCHES = "function noise stability settle cmstep offset startup overdrive levelshift wake"
COMMAND = f"signoff sim {CONFIG} {BENCHES} --corner {{corner}} --samples 0 -j 6"
INTRO_LINES = 13  # title and the paragraph on how the record was made
ROW = re.compile(r"^row (\w+), ([^:]+): (.*)$")


def row_corners():
    """Rows that the specification holds at named corners only."""
    limited = {}
    for name in ("signoff/jackdiffamp.limits.toml", "signoff/jackdiffamp.toml"):
        for spec in tomllib.loads((ROOT / name).read_text()).get("spec", []):
            if "corners" in spec:
                limited[spec["name"]] = spec["corners"]
    return limited


def corners():
    config = tomllib.loads((ROOT / CONFIG).read_text())
    return [(corner["name"], corner) for corner in config["corner"]]


def run(corner):
    done = subprocess.run(COMMAND.format(corner=corner).split(), cwd=ROOT, capture_output=True, text=True)
    rows, figures, errors = [], [], []
    for line in done.stdout.splitlines():
        match = ROW.match(line)
        if match:
            rows.append(match.groups())
        elif line.startswith(tuple(BENCHES.split())) and f" {corner}" in line:
            (figures if "=" in line.split(":", 1)[1][:40] else errors).append(line)
    if not rows:
        errors.append(f"signoff sim printed no row (exit {done.returncode}): {done.stderr.strip()[-300:]}")
    return rows, figures, errors, done.returncode


def describe(corner):
    passives = corner.get("res", "typ")
    return (f"{corner['process']}, {corner['vdd']} V, {corner['temp']} C, passives {passives}, "
            f"vicm {corner['params']['vicm']} V")


def main():
    today = datetime.date.today().isoformat()
    lines = [
        "Crossings",
        "=========",
        "",
        "The crossings that the specification's ranges allow and CI does not run, each bench once",
        "with no mismatch samples. Made on " + today + " by ``python3 tools/crossings.py``",
        "(``make crossings``), which runs",
        f"``{COMMAND.format(corner='CORNER')}`` for each corner of ``{CONFIG}``.",
        "The netlists are those of the main configuration, so every analog cell is simulated",
        "extracted (capacitance only). Rows judged on mismatch samples have no figure here.",
        "Rows at the gain-2 and gain-8 settings run at every crossing, so slow_cold_low also",
        "holds the gain-2 case with each output swinging to 0.7 and 1.7 V, and slow_hot_high is",
        "the corner where the gain switches' resistance is largest.",
        "",
    ]
    failed = False
    limited = row_corners()
    for name, corner in corners():
        rows, figures, errors, code = run(name)
        lines += [name, "-" * len(name), "", describe(corner) + ".", ""]
        lines += [".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Status", "     - Figure"]
        missed = False
        for row, status, detail in rows:
            if row in limited:
                status = f"not judged here, held at {', '.join(limited[row])} only"
            else:
                missed |= not status.startswith("met")
            lines += [f"   * - {row}", f"     - {status}", f"     - {detail}"]
        # signoff sim exits 1 on any missed row, one held at other corners too
        if code != 0 and not missed and not any(row in limited for row, _, _ in rows):
            errors.append(f"signoff sim exited with {code}")
        failed |= missed
        lines += ["", "Figures printed by the benches::", ""]
        lines += [f"    {figure}" for figure in figures]
        if errors:
            failed = True
            lines += ["", "Failures::", ""] + [f"    {error}" for error in errors]
        lines.append("")
    summary = ("A row or bench failed at a crossing, as marked below." if failed else
               "Every row that holds at these corners was met at all of them, and every bench ran.")
    lines.insert(INTRO_LINES, summary)
    lines.insert(INTRO_LINES + 1, "")
    (ROOT / "doc" / "crossings.rst").write_text("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
