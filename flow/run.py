#!/usr/bin/env python3
import math
import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
DESIGN = "jda_gain_control"
PLATFORM = "ihp-sg13g2"
FLOW_MINUTES = 15
STA_MINUTES = 2
LIBRARIES = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
TOOLS = ["make", "yosys", "openroad", "klayout", "sta"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# The routed netlist is timed with the SPEF that OpenRCX extracted from the
# routed layout in the flow's final step. The area is the core cells' area, the
# sum of the Liberty areas of the netlist's cells (fill cells are not in it).
STA_SCRIPT = """\
read_liberty {library}
read_verilog {results}/6_final.v
link_design {design}
read_sdc {sdc}
set_propagated_clock [all_clocks]
set_timing_derate -late 1.05
set_timing_derate -early 0.95
read_spef {results}/6_final.spef

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4

set area 0.0
foreach cell [get_cells *] {{
    set area [expr {{$area + [get_property [get_property $cell liberty_cell] area]}}]
}}
puts "clock_period [get_property [get_clocks clk] period]"
puts "cell_count [llength [get_cells *]]"
puts "cell_area $area"
"""


class FlowError(Exception):
    pass


# PARSING

def parse_number(text, label):
    values = re.findall(rf"^{re.escape(label)} ({NUMBER})\s*$", text, re.M)
    if len(values) != 1:
        raise FlowError(f"expected one line '{label} NUMBER', found {len(values)}")
    value = float(values[0])
    if not math.isfinite(value):
        raise FlowError(f"{label} is not a finite number")
    return value


def parse_worst_slack(text, kind):
    """Worst slack of report_worst_slack -max or -min, in ns"""
    lines = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.M)
    if len(lines) != 1:
        raise FlowError(f"expected one 'worst slack {kind}' line, found {len(lines)}")
    if not re.fullmatch(NUMBER, lines[0]):
        raise FlowError(f"worst slack {kind} is '{lines[0]}', not a number")
    return float(lines[0])


def parse_drc_report(text):
    """Violations in the detailed router's DRC report; an empty report has none"""
    if not text.strip():
        return 0
    count = len(re.findall(r"^\s*violation type:", text, re.M))
    boxes = len(re.findall(rf"^\s*bbox = \(\s*{NUMBER},\s*{NUMBER}\s*\)", text, re.M))
    if count == 0 or boxes != count:
        raise FlowError("DRC report not understood")
    return count


def parse_antenna_log(text):
    """Net violations of the last antenna check in the routing log"""
    counts = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", text)
    if not counts:
        raise FlowError("no antenna check in the routing log")
    return int(counts[-1])


# RUNNING

def run(command, log_path, minutes, **options):
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT,
                                   start_new_session=True, **options)
        try:
            code = process.wait(timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{command[0]} timed out after {minutes} minutes, see {log_path}")
    if code != 0:
        raise FlowError(f"{command[0]} failed with code {code}, see {log_path}")


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def check_setup():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError("missing tools: " + " ".join(missing))
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no Makefile in {flow_home}")
    library_dir = Path(os.environ["PDK_ROOT"]) / PLATFORM / "libs.ref/sg13g2_stdcell/lib"
    libraries = {corner: library_dir / name for corner, name in LIBRARIES.items()}
    for library in libraries.values():
        if not library.is_file():
            raise FlowError(f"missing {library}")
    return flow_home, libraries


def run_flow(flow_home, work):
    # A stale run would let make skip steps, so every run starts empty.
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # yosys's abc hangs with a long TMPDIR when TERM is unset or dumb
    environment = dict(os.environ, TMPDIR="/tmp", FLOW_HOME=str(flow_home),
                       WORK_HOME=str(work), NUM_CORES="2")
    command = ["make", "-f", str(flow_home / "Makefile"),
               f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}", f"FLOW_HOME={flow_home}",
               f"WORK_HOME={work}", "NUM_CORES=2"]
    run(command, work / "make.log", FLOW_MINUTES, cwd=work, env=environment)


def time_corner(corner, library, results, run_dir):
    script = run_dir / f"sta_{corner}.tcl"
    script.write_text(STA_SCRIPT.format(library=library, results=results, design=DESIGN,
                                        sdc=FLOW_DIR / "constraint.sdc"))
    for name in ("6_final.v", "6_final.spef"):
        read(results / name)
    log_path = run_dir / f"sta_{corner}.log"
    run(["sta", "-no_init", "-no_splash", "-exit", str(script)], log_path, STA_MINUTES,
        cwd=run_dir)
    text = read(log_path)
    errors = [line for line in text.splitlines() if line.startswith("Error")]
    if errors:
        raise FlowError(f"OpenSTA at {corner}: {errors[0]}")
    return text


def measure(run_dir):
    flow_home, libraries = check_setup()
    work = run_dir / "orfs"
    run_flow(flow_home, work)

    branch = Path(PLATFORM) / DESIGN / "base"
    results = work / "results" / branch
    reports = work / "reports" / branch
    logs = work / "logs" / branch

    read(reports / "drt_antennas.log")
    violations = (parse_drc_report(read(reports / "5_route_drc.rpt"))
                  + parse_antenna_log(read(logs / "5_2_route.log")))

    figures = {}
    timing = {corner: time_corner(corner, library, results, run_dir)
              for corner, library in libraries.items()}
    for corner, text in timing.items():
        figures[f"setup_slack_{corner}_ns"] = parse_worst_slack(text, "max")
    for corner, text in timing.items():
        figures[f"hold_slack_{corner}_ns"] = parse_worst_slack(text, "min")
    figures["violations"] = violations
    figures["clock_period_ns"] = parse_number(timing["slow"], "clock_period")
    figures["cell_count"] = int(parse_number(timing["slow"], "cell_count"))
    figures["area_um2"] = round(parse_number(timing["slow"], "cell_area"), 2)
    return figures


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    try:
        figures = measure(run_dir.resolve())
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
