import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "jackdiffamp.limits.toml"
CORNERS = [corner["name"] for corner in tomllib.loads(LIMITS.read_text())["corner"]]
DEVICES = {
    "xt1": "tail, one of two halves",
    "xpa1": "input pair, one unit of four a side",
    "xla": "PMOS load",
    "xqa": "PMOS cascode",
    "xfa1": "folding source, one unit of four a side",
    "xsa": "CM trim device",
    "xca": "CM control device",
    "xna": "NMOS cascode",
}
COMMAND = "signoff sim signoff/jackdiffamp.toml headroom --corner {corner} --schematic -j 1"


def margins(corner):
    done = subprocess.run(COMMAND.format(corner=corner).split(), cwd=ROOT, capture_output=True, text=True)
    line = next((line for line in done.stdout.splitlines() if line.startswith(f"headroom {corner}:")), None)
    if done.returncode != 0 or line is None:
        sys.exit(f"headroom bench failed at {corner}:\n{done.stdout}{done.stderr}")
    found = {name: float(value) for name, value in re.findall(r"hr_(\w+)=([-\d.eE+]+)", line)}
    gm1 = re.search(r"gm1_ms=([-\d.eE+]+)", line)
    if gm1 is None:
        sys.exit(f"headroom bench at {corner} printed no gm1_ms")
    found["gm1_ms"] = float(gm1.group(1))
    missing = [device for device in DEVICES if device not in found]
    if missing:
        sys.exit(f"headroom bench at {corner} printed no figure for {', '.join(missing)}")
    return found


def main():
    table = {corner: margins(corner) for corner in CORNERS}
    lines = [
        "Headroom",
        "========",
        "",
        "VDS less the saturation voltage (vdss) of each first-stage device, in mV, from the schematic",
        "at the working point 10 us after power-up. One device of each matched group is listed; its",
        "twins on the other side read the same. The stack budget asks for 100 mV or more everywhere.",
        "The last line is the transconductance of one side of the input pair (four units), which the",
        "noise budget holds above 1.2 mS. The bench reads device probes, which only the schematic",
        "has, so it runs on the schematic even where a cell is drawn.",
        "",
        "Made by ``python3 tools/headroom.py``, which runs",
        f"``{COMMAND.format(corner='CORNER')}`` for each corner.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Device",
        "     - Instance",
    ]
    lines += [f"     - {corner}" for corner in CORNERS]
    for device, about in DEVICES.items():
        lines.append(f"   * - {about}")
        lines.append(f"     - {device}")
        lines += [f"     - {table[corner][device]:.0f}" for corner in CORNERS]
    lines.append("   * - input pair gm, one side (mS)")
    lines.append("     - xpa1..4")
    lines += [f"     - {table[corner]['gm1_ms']:.2f}" for corner in CORNERS]
    worst = min((table[corner][device], device, corner) for corner in CORNERS for device in DEVICES)
    lines += ["", f"The smallest margin is {worst[0]:.0f} mV, on {worst[1]} at {worst[2]}.", ""]
    (ROOT / "doc" / "headroom.rst").write_text("\n".join(lines))


if __name__ == "__main__":
    main()
