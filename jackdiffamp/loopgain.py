import math
import os
import sys
from collections.abc import Mapping
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# RUN FILES
# Each file is written by ngspice wrdata with wr_vecnames and wr_singlescale. The
# header names frequency, then every vector twice (real and imaginary part), and
# each following row holds one frequency in the same order.
LOOPS = {
    "dm": ("stb_dm_v.dat", "stb_dm_i.dat"),
    "cm": ("stb_cm_v.dat", "stb_cm_i.dat"),
}
LC_FILE = "stb_cm_lc.dat"
PROBE_COLUMNS = ("vout", "iprobe")
LC_COLUMNS = ("vdrive", "vout")

MIN_LOW_GAIN_DB = 20.0
MIN_DEPTH_DB = 40.0
MAX_LOW_PHASE_DEG = 90.0


class LoopGainError(Exception):
    pass


@dataclass(frozen=True)
class Margins:
    pm_deg: float
    fc_hz: float
    gm_db: float
    gm_bound: bool
    grm_db: float | None  # None without a phase crossing above 0 dB


# READING

def read_run(path, names):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise LoopGainError(f"{path}: cannot read ({error.strerror})") from None

    header = lines[0].split() if lines else []
    if not header or header[0] != "frequency" or len(header) % 2 != 1 \
            or header[1::2] != header[2::2]:
        raise LoopGainError(f"{path}: line 1: not a wrdata header of complex vectors")
    columns = header[1::2]
    for name in names:
        if name not in columns:
            raise LoopGainError(f"{path}: no column {name} (found {', '.join(columns)})")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise LoopGainError(f"{path}: line {number}: {len(fields)} fields, "
                                f"expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise LoopGainError(f"{path}: line {number}: cannot parse {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise LoopGainError(f"{path}: line {number}: non-finite value")
        rows.append(values)
    if len(rows) < 2:
        raise LoopGainError(f"{path}: fewer than two frequency points")

    data = np.array(rows)
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise LoopGainError(f"{path}: frequencies are not positive and rising")
    vectors = {}
    for name in names:
        column = 1 + 2 * columns.index(name)
        vectors[name] = data[:, column] + 1j * data[:, column + 1]
    return frequency, vectors


def read_pair(folder, voltage_file, current_file):
    frequency, voltage_run = read_run(Path(folder) / voltage_file, PROBE_COLUMNS)
    current_frequency, current_run = read_run(Path(folder) / current_file, PROBE_COLUMNS)
    if frequency.shape != current_frequency.shape \
            or not np.allclose(frequency, current_frequency, rtol=1e-9):
        raise LoopGainError(f"{voltage_file} and {current_file} have different sweeps")
    return frequency, voltage_run, current_run


# LOOP GAIN

def return_ratio(v1, i1, v2, i2):
    """Return ratio from the two injections of Tian et al., "Striving for
    Small-Signal Stability".

    Run 1 raises the drive side over the output side by 1 V and run 2 injects
    1 A into the output side. v is the output-side voltage and i the probe
    current from the drive side to the output side. The result is positive at
    low frequency for negative feedback.
    """
    d = 2 * (i1 * v2 - v1 * i2) - v1 - i2
    return d / (1 - d)


def break_ratio(vdrive, vout):
    """Loop gain with the usual break: an inductor closes the loop at DC and a capacitor
    injects the AC drive behind it."""
    return -vdrive / vout


def _interpolate(x, y, k, target):
    fraction = (target - y[k]) / (y[k + 1] - y[k])
    return fraction, x[k] + fraction * (x[k + 1] - x[k])


def margins(frequency, gain, need_depth=True):
    """Phase margin, crossover, gain margin and gain-reduction margin of a loop
    gain, each judged over the whole sweep.

    need_depth=False leaves out the check that the sweep reaches 40 dB down, for
    a second measurement on the frequencies of a loop that has passed it.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise LoopGainError("loop gain is not finite")
    magnitude_db = 20 * np.log10(np.abs(gain))
    phase_deg = np.degrees(np.unwrap(np.angle(gain)))
    log_frequency = np.log10(frequency)

    # sanity of the sweep
    low_phase = math.degrees(np.angle(gain[0]))
    if abs(low_phase) > MAX_LOW_PHASE_DEG:
        raise LoopGainError(f"phase {low_phase:.1f} deg at {frequency[0]:.3g} Hz is "
                            "positive feedback; is the probe backwards?")
    if magnitude_db[0] < MIN_LOW_GAIN_DB:
        raise LoopGainError(f"loop gain {magnitude_db[0]:.1f} dB at {frequency[0]:.3g} Hz "
                            f"is under {MIN_LOW_GAIN_DB:.0f} dB; is the probe backwards?")
    # A resonant path can lift the loop back over 0 dB above a deep dip, so no
    # part of the sweep is left out. Reaching 40 dB down somewhere shows that the
    # sweep has passed the amplifier's own crossover.
    if need_depth and magnitude_db.min() > -MIN_DEPTH_DB:
        raise LoopGainError(f"loop gain is never below {magnitude_db.min():.1f} dB up to "
                            f"{frequency[-1]:.3g} Hz; the sweep must reach "
                            f"-{MIN_DEPTH_DB:.0f} dB")

    # unity-gain crossings, worst phase margin
    crossings = []
    for k in np.nonzero(np.diff(np.sign(magnitude_db)) != 0)[0]:
        fraction, log_fc = _interpolate(log_frequency, magnitude_db, k, 0.0)
        phase = phase_deg[k] + fraction * (phase_deg[k + 1] - phase_deg[k])
        crossings.append((180.0 + phase, 10 ** log_fc))
    if not crossings:
        raise LoopGainError("loop gain never crosses 0 dB")
    pm_deg, fc_hz = min(crossings)

    # phase crossings at odd multiples of 180 degrees
    # A crossing below 0 dB gives a gain margin. One above 0 dB, as in a
    # conditionally stable loop, gives a gain-reduction margin instead: the fall
    # in gain that would bring that crossing to 0 dB.
    turns = np.floor((phase_deg + 180.0) / 360.0)
    gm_values, grm_values = [], []
    for k in np.nonzero(np.diff(turns) != 0)[0]:
        target = 360.0 * max(turns[k], turns[k + 1]) - 180.0
        fraction, _ = _interpolate(log_frequency, phase_deg, k, target)
        level_db = magnitude_db[k] + fraction * (magnitude_db[k + 1] - magnitude_db[k])
        if level_db > 0:
            grm_values.append(level_db)
        else:
            gm_values.append(-level_db)
    grm_db = min(grm_values) if grm_values else None

    # Without a phase crossing below 0 dB the depth at the sweep's end is given
    # as a lower bound on the gain margin.
    if gm_values:
        return Margins(pm_deg, fc_hz, min(gm_values), False, grm_db)
    return Margins(pm_deg, fc_hz, -magnitude_db[-1], True, grm_db)


# CORNERS

def worst_margin(margins_by_corner):
    """Smallest margin and its corner, from a mapping or (corner, margin) pairs.

    Ties go to the first corner name in sorting order, so the answer does not
    depend on the order given.
    """
    if isinstance(margins_by_corner, Mapping):
        pairs = margins_by_corner.items()
    else:
        pairs = margins_by_corner
    ranked = []
    for corner, value in pairs:
        value = float(value)
        if not math.isfinite(value):
            raise ValueError(f"corner {corner}: margin {value} is not finite")
        ranked.append((value, str(corner)))
    if not ranked:
        raise ValueError("no corners given")
    value, corner = min(ranked)
    return corner, value


# COMMAND LINE

def loop_figures(folder):
    figures = []
    for loop, (voltage_file, current_file) in LOOPS.items():
        frequency, voltage_run, current_run = read_pair(folder, voltage_file, current_file)
        gain = return_ratio(voltage_run["vout"], voltage_run["iprobe"],
                            current_run["vout"], current_run["iprobe"])
        try:
            result = margins(frequency, gain)
        except LoopGainError as error:
            raise LoopGainError(f"{loop} loop: {error}") from None
        if loop == "cm":
            cm_frequency = frequency
        figures += [
            (f"{loop}_pm_deg", f"{result.pm_deg:.4g}"),
            (f"{loop}_gm_db", f"{result.gm_db:.4g}"),
            (f"{loop}_fc_hz", f"{result.fc_hz:.4g}"),
            (f"{loop}_gm_bound", "1" if result.gm_bound else "0"),
        ]
        # A loop without a phase crossing above 0 dB has no gain-reduction
        # margin to give, and no _grm_db line is printed for it.
        if result.grm_db is not None:
            figures.append((f"{loop}_grm_db", f"{result.grm_db:.4g}"))

    # The usual break must be judged on exactly the frequencies of the
    # two-injection CM loop, so both figures speak of the same sweep. That sweep
    # has already been checked for depth.
    frequency, lc = read_run(Path(folder) / LC_FILE, LC_COLUMNS)
    if frequency.shape != cm_frequency.shape \
            or not np.allclose(frequency, cm_frequency, rtol=1e-9):
        raise LoopGainError(f"{LC_FILE} and the cm loop have different sweeps")
    try:
        result = margins(frequency, break_ratio(lc["vdrive"], lc["vout"]), need_depth=False)
    except LoopGainError as error:
        raise LoopGainError(f"cm loop, inductor and capacitor break: {error}") from None
    figures.append(("cm_pm_lc_deg", f"{result.pm_deg:.4g}"))
    return figures


def main(argv):
    if len(argv) > 2:
        print("usage: python3 -m jackdiffamp.loopgain [run folder]", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("loopgain: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    # Nothing is printed until every loop has passed, so a broken run leaves
    # no margin behind.
    try:
        figures = loop_figures(folder)
    except LoopGainError as error:
        print(f"loopgain: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
