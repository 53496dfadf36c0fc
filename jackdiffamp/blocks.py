import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from jackdiffamp import waveform

ROOT = Path(__file__).resolve().parents[1]
KIT = "ihp-sg13g2"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER}|nan|inf|-inf)\s*$", re.IGNORECASE)
NGSPICE_FAILURE = re.compile(r"^\s*(error|simulation interrupted|no simulations run|.*measure.*failed)", re.IGNORECASE)
RUN_SECONDS = 900  # a hung run fails the bench instead of holding the corner
TABLE_TITLE = "MODEL PARAMETERS AT"  # the parameter table, read back by jackdiffamp.results
TABLE_INDENT = "  "

# Input and feedback branch of each gain setting, by their names in the model_fbnet deck
GAIN_BRANCHES = {2: ("rin2", "rf4"), 4: ("rin1", "rf4"), 8: ("rin1", "rf8")}
GAIN_SETTINGS = tuple(GAIN_BRANCHES)
MAIN_GAIN = 4  # the benches' own gain_setting, whose figures keep their plain names
BRANCH_UNITS = {"rin1": 1, "rin2": 2, "rf4": 4, "rf8": 8}


class BlockError(Exception):
    pass


@dataclass
class Env:
    header: Path
    netlist: Path
    folder: Path
    corner: str
    temp_c: float


@dataclass
class Network:
    input_branch: str
    feedback_branch: str
    rin: float      # input string alone, ohm
    ron_in: float   # its switch
    rf: float       # feedback string alone
    ron_f: float    # its switch


@dataclass
class Corner:
    parameters: dict
    networks: dict
    frequency: np.ndarray
    en_ota: np.ndarray
    transistor_density: np.ndarray
    transistor: dict
    groups: dict
    mismatch: dict


def signoff_env(environ=os.environ):
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP")
               if not environ.get(name)]
    if missing:
        raise BlockError(f"{', '.join(missing)} not set; the model runs as a signoff command bench")
    try:
        temp_c = float(environ["SIGNOFF_TEMP"])
    except ValueError:
        raise BlockError(f"SIGNOFF_TEMP is not a number: {environ['SIGNOFF_TEMP']!r}") from None
    env = Env(Path(environ["SIGNOFF_HEADER"]), Path(environ["SIGNOFF_NETLIST"]), Path(environ["SIGNOFF_DIR"]),
              environ.get("SIGNOFF_CORNER", "?"), temp_c)
    for path in (env.header, env.netlist):
        if not path.is_file():
            raise BlockError(f"{path} does not exist")
    return env


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


# READING RESULTS

def sweep_index(frequency, target, where="the sweep"):
    """Index of the sweep's point at target, which must lie on the sweep."""
    index = int(np.argmin(np.abs(np.asarray(frequency) / target - 1)))
    if abs(frequency[index] / target - 1) > 1e-6:
        raise ValueError(f"{where} has no point at {target:g} Hz")
    return index


def read_printed(text, names, deck):
    """Values printed as 'name = number'; every name must be there and finite."""
    values = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    result = {}
    for name in names:
        if name not in values:
            raise BlockError(f"{deck}: no line '{name} = number' in its output")
        if not math.isfinite(values[name]):
            raise BlockError(f"{deck}: {name} is not finite ({values[name]})")
        result[name] = values[name]
    return result


def read_columns(path, names):
    """Frequency and the named columns of a wrdata file, as arrays."""
    try:
        columns = waveform.read_wrdata(str(path), names, scale="frequency")
    except waveform.WaveformError as error:
        raise BlockError(str(error)) from None
    return [np.asarray(columns[name], dtype=float) for name in ["frequency"] + list(names)]


def miller_capacitor(netlist):
    """Width and length of the Miller capacitors of jda_ota, read from the netlist's devices."""
    sizes, inside = [], False
    for line in Path(netlist).read_text().splitlines():
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == "jda_ota"
        elif words[0] == ".ends":
            inside = False
        elif inside and "cap_cmim" in words:
            size = dict(word.split("=", 1) for word in words if "=" in word)
            if "w" not in size or "l" not in size:
                raise BlockError(f"a cap_cmim of jda_ota has no w or l: {line.strip()}")
            sizes.append((size["w"], size["l"]))
    if len(sizes) != 2 or sizes[0] != sizes[1]:
        raise BlockError(f"jda_ota should hold two equal cap_cmim Miller capacitors, found {sizes}")
    return sizes[0]


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(rf"({NUMBER})(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise BlockError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def unit_sizes(schematic, prefix):
    """Count and area of the side-A units whose instance names start with prefix."""
    areas = []
    for line in Path(schematic).read_text().splitlines():
        words = line.lower().split()
        if words and re.fullmatch(rf"{prefix}\d*", words[0]):
            size = dict(word.split("=", 1) for word in words if "=" in word)
            areas.append(spice_number(size["w"]) * spice_number(size["l"]))
    if not areas:
        raise BlockError(f"{Path(schematic).name} has no instance {prefix}")
    if max(areas) > min(areas) * (1 + 1e-9):
        raise BlockError(f"the units {prefix} of {Path(schematic).name} differ in size")
    return len(areas), areas[0]


def kit_mismatch(root):
    """Pelgrom coefficients of the kit's HV devices, in V m and in a fraction times m."""
    path = Path(root) / KIT / "libs.tech" / "ngspice" / "models" / "sg13g2_moshv_mismatch.lib"
    try:
        text = path.read_text()
    except OSError as error:
        raise BlockError(f"the kit's mismatch parameters cannot be read: {error}") from None
    coefficients = {}
    for kind in ("nmos", "pmos"):
        found = {}
        for key in ("delvto", "factuo"):
            match = re.search(rf"\.param\s+sg13g2_hv_{kind}_{key}_mm\s*=\s*({NUMBER})", text)
            if not match:
                raise BlockError(f"{path.name} has no sg13g2_hv_{kind}_{key}_mm")
            found[key] = float(match.group(1))
        # The kit divides by sqrt(W L) in square micrometres.
        coefficients[kind] = {"avt": found["delvto"] * 1e-6, "abeta": found["factuo"] * 1e-6}
    return coefficients


# RUNNING DECKS

def compose(template, env, with_netlist, parameters):
    """The deck as signoff would run it: models and cells after the title line."""
    lines = Path(template).read_text().splitlines()
    out = [lines[0], f".include {env.header}"]
    if with_netlist:
        out.append(f".include {env.netlist}")
    out += [f".param {name}={value:.9g}" for name, value in parameters.items()]
    for line in lines[1:]:
        match = re.match(r"^(\.include\s+)(cells|benches)/(\S+)\s*$", line, re.IGNORECASE)
        out.append(f"{match.group(1)}{ROOT / match.group(2) / match.group(3)}" if match else line)
    return "\n".join(out) + "\n"


def run_deck(name, env, with_netlist=True, parameters=None):
    folder = env.folder
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(compose(ROOT / "benches" / f"{name}.sp", env, with_netlist, parameters or {}))

    # The kit's init file loads its compiled device models, and finds them through PDK.
    init = pdk_root() / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise BlockError(f"the kit's ngspice init file {init} is missing")
    shutil.copyfile(init, folder / ".spiceinit")
    run_env = dict(os.environ, PDK=KIT, PDK_ROOT=str(pdk_root()), OMP_NUM_THREADS="1")

    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=run_env, capture_output=True,
                                text=True, timeout=RUN_SECONDS)
    except FileNotFoundError:
        raise BlockError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BlockError(f"{name}: ngspice ran past {RUN_SECONDS} s") from None
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise BlockError(f"{name}: ngspice exited with {result.returncode}; see {log}")
    for line in text.splitlines():
        if NGSPICE_FAILURE.match(line):
            raise BlockError(f"{name}: {line.strip()}; see {log}")
    return text


def run_corner(env, groups):
    cc_w, cc_l = miller_capacitor(env.netlist)

    # Passives
    text = run_deck("model_fbnet", env, parameters={"cc_w": spice_number(cc_w), "cc_l": spice_number(cc_l)})
    passives = read_printed(text, network_names() + ["cc_f"], "model_fbnet")
    networks = {}
    for gain, (input_branch, feedback_branch) in GAIN_BRANCHES.items():
        networks[gain] = Network(input_branch, feedback_branch,
                                 rin=passives[f"{input_branch}_ohm_g{gain}"],
                                 ron_in=passives[f"{input_branch}_ron_ohm_g{gain}"],
                                 rf=passives[f"{feedback_branch}_ohm_g{gain}"],
                                 ron_f=passives[f"{feedback_branch}_ron_ohm_g{gain}"])

    # OTA block, loop open for AC, loaded by the gain-4 feedback branch
    load = networks[4].rf + networks[4].ron_f
    text = run_deck("model_ota", env, parameters={"rf_ohm": load})
    a0 = read_printed(text, ["a0"], "model_ota")["a0"]
    frequency, gain, en_ota = read_columns(env.folder / "ota_block.dat", ["gain", "en_ota"])
    at_1m = sweep_index(frequency, 1e6, "ota_block.dat")
    gm1 = 2 * math.pi * frequency[at_1m] * passives["cc_f"] * gain[at_1m]

    # Schematic operating point
    names = [f"{quantity}_{key}" for key, _, _, _ in groups for quantity in ("gm", "id")]
    text = run_deck("model_gm", env, with_netlist=False)
    printed = read_printed(text, names, "model_gm")
    schematic = ROOT / "cells" / "jda_fc.spice"
    devices = {}
    for key, _, prefix, _ in groups:
        units, area = unit_sizes(schematic, prefix)
        devices[key] = {"units": units, "unit_area": area, "gm": abs(printed[f"gm_{key}"]),
                        "id": abs(printed[f"id_{key}"])}

    # Whole amplifier, the transistor reference
    text = run_deck("noise", env)
    transistor = read_printed(text, ["vn_10k_nv", "vn_100k_nv", "vn_1k_1m_uv"], "noise")
    reference_frequency, reference = read_columns(env.folder / "noise_density.dat", ["vn"])
    if len(reference_frequency) != len(frequency) or not np.allclose(reference_frequency, frequency, rtol=1e-9):
        raise BlockError("the whole amplifier's noise sweep and the block's are on different frequencies")

    parameters = {"cc_f": passives["cc_f"], "a0": a0, "gm1": gm1}
    return Corner(parameters, networks, frequency, en_ota, reference, transistor, devices, kit_mismatch(pdk_root()))


def network_names():
    """Names that model_fbnet prints for each gain: both strings and both switches."""
    names = []
    for gain, branches in GAIN_BRANCHES.items():
        for branch in branches:
            names += [f"{branch}_ohm_g{gain}", f"{branch}_ron_ohm_g{gain}"]
    return names


# OUTPUT

def print_table(env, corner, groups, sigmas):
    p = corner.parameters
    rows = []
    for gain, network in corner.networks.items():
        for role, branch, string, ron in (("Rin", network.input_branch, network.rin, network.ron_in),
                                          ("Rf", network.feedback_branch, network.rf, network.ron_f)):
            units = BRANCH_UNITS[branch]
            rows.append((f"gain {gain}: {role}, {units} unit{'s' if units > 1 else ''}", string, "ohm",
                         "jda_fbnet, rppd string at the gain's summing node"))
            rows.append((f"gain {gain}: {role} switch", ron, "ohm",
                         f"jda_fbnet, gate at vdd, {100 * ron / string:.2f}% of its string"))
    rows += [
        ("A0", p["a0"], "V/V", "OTA block deck at 1 Hz, gain-4 Rf as load"),
        ("Cc", p["cc_f"] * 1e12, "pF", "kit capacitor at the netlist's size"),
        ("gm1", p["gm1"] * 1e3, "mS", "2 pi f Cc |A| at 1 MHz, OTA block deck"),
        ("en_ota 10 kHz", corner.en_ota[sweep_index(corner.frequency, 1e4)] * 1e9, "nV/rtHz", "OTA block deck"),
        ("en_ota 100 kHz", corner.en_ota[sweep_index(corner.frequency, 1e5)] * 1e9, "nV/rtHz", "OTA block deck"),
    ]
    pair_gm = corner.groups["pair"]["gm"]
    for (key, name, _, kind), sigma in zip(groups, sigmas):
        group = corner.groups[key]
        rows.append((f"{name}: gm/gm1", group["gm"] / pair_gm, "", "schematic operating point, over its own gm1"))
        rows.append((f"{name}: units, um2 each", group["unit_area"] * 1e12, f"x {group['units']}", "schematic"))
        rows.append((f"{name}: sigma at OTA input", sigma * 1e3, "mV",
                     f"avt {corner.mismatch[kind]['avt'] * 1e9:g} mV um, kit"))
    print(f"{TABLE_TITLE} {env.corner}, {env.temp_c:g} C")
    for name, value, unit, source in rows:
        print(f"{TABLE_INDENT}{name:<34} {value:>12.5g} {unit:<9} {source}")


def write_density(path, frequency, model, transistor):
    with open(path, "w") as handle:
        handle.write(f" {'frequency':<17}{'model':<17}{'transistor':<17}\n")
        for row in zip(frequency, model, transistor):
            handle.write("".join(f" {value:.10e}" for value in row) + " \n")
