import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "jda_gain_control.sv"
BENCH = ROOT / "benches" / "gain_control_tb.sv"
RESET_BENCH = ROOT / "benches" / "gain_control_reset_tb.sv"
TOP = "jda_gain_control"
TOOLS = ("iverilog", "vvp", "yosys")
CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell"
LIBERTY = f"{CELLS}/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
CELL_MODELS = f"{CELLS}/verilog/sg13g2_stdcell.v"
PRIMITIVES = f"{CELLS}/verilog/sg13g2_udp.v"
RUN_SECONDS = 600  # a hung simulation fails the bench
COUNT = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")

# Icarus cannot parse the cell models' ifnone edge paths, so they are dropped from a copy. Each
# repeats a conditional path of the same 0.0 delay. Without -gspecify Icarus then skips the
# remaining paths and timing checks, and the netlist simulates as plain zero-delay logic.
IFNONE = re.compile(r"\bifnone\s*\([^;]*;")


class LogicError(Exception):
    pass


def check_tools():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise LogicError(f"{', '.join(missing)} not on PATH")


def kit_file(environ, name):
    if not environ.get("PDK_ROOT"):
        raise LogicError("PDK_ROOT is not set")
    path = Path(environ["PDK_ROOT"]) / name
    if not path.is_file():
        raise LogicError(f"{path} does not exist")
    return path


def work_folder(environ):
    if environ.get("SIGNOFF_DIR"):
        folder = Path(environ["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
        return folder
    (ROOT / "build").mkdir(exist_ok=True)
    return Path(tempfile.mkdtemp(prefix="logic-", dir=ROOT / "build"))


def run(command, folder, log):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{command[0]} timed out after {RUN_SECONDS} s") from None
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{command[0]} failed (exit code {result.returncode}), see {folder / log}")
    return result.stdout


def read_counts(text, names):
    """Counts printed as 'name = N', each exactly once."""
    counts = {}
    for line in text.splitlines():
        match = COUNT.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in counts:
            raise LogicError(f"{name} is printed twice")
        if not re.fullmatch(r"[0-9]+", value):
            raise LogicError(f"garbled count: {line.strip()!r}")
        counts[name] = int(value)
    missing = [name for name in names if name not in counts]
    if missing:
        raise LogicError(f"no count of {', '.join(missing)}")
    if counts.get("cycles") == 0:
        raise LogicError("the bench checked no cycle")
    return counts


def simulate(folder, name, bench, sources, names):
    run(["iverilog", "-g2012", "-o", f"{name}.vvp", str(bench)] + [str(source) for source in sources],
        folder, f"{name}_compile.log")
    return read_counts(run(["vvp", "-n", f"{name}.vvp"], folder, f"{name}.log"), names)


def synthesise(folder, liberty):
    netlist = folder / f"{TOP}_gates.v"
    script = folder / "synth.ys"
    script.write_text(
        f"read_slang {RTL}\n"
        f"synth -top {TOP} -flatten\n"
        f"dfflibmap -liberty {liberty}\n"
        f"abc -liberty {liberty}\n"
        "opt_clean\n"
        f"write_verilog -noattr {netlist}\n"
    )
    run(["yosys", "-q", "-s", str(script)], folder, "synth.log")
    if not netlist.is_file():
        raise LogicError(f"yosys wrote no {netlist}")
    return netlist


def plain_models(folder, models):
    copy = folder / "sg13g2_stdcell_plain.v"
    copy.write_text(IFNONE.sub("", models.read_text()))
    return copy


def main(environ=os.environ):
    try:
        check_tools()
        liberty = kit_file(environ, LIBERTY)
        models = kit_file(environ, CELL_MODELS)
        primitives = kit_file(environ, PRIMITIVES)
        folder = work_folder(environ)

        bench = simulate(folder, "bench", BENCH, [RTL], ("cycles", "failures"))
        netlist = synthesise(folder, liberty)
        gates = simulate(folder, "reset_gates", RESET_BENCH, [netlist, plain_models(folder, models), primitives],
                         ("cycles", "unknowns"))
        rtl = simulate(folder, "reset_rtl", RESET_BENCH, [RTL], ("cycles", "unknowns"))
    except (LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"testbench: {bench['failures']} failures in {bench['cycles']} cycles")
    print(f"reset test: {rtl['unknowns']} unknowns in the RTL, {gates['unknowns']} at gate level, "
          f"{rtl['cycles']} cycles each")
    print(f"failures = {bench['failures']}")
    print(f"unknowns = {rtl['unknowns'] + gates['unknowns']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
