import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from numpy.polynomial import Polynomial

from jackdiffamp.loopgain import (LOOPS, LoopGainError, margins, read_pair,
                                  worst_margin)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RUN_FILES = ("stb_dm_v.dat", "stb_dm_i.dat", "stb_cm_v.dat", "stb_cm_i.dat", "stb_cm_lc.dat")
FIGURES = ("dm_pm_deg", "dm_gm_db", "dm_fc_hz", "dm_gm_bound",
           "cm_pm_deg", "cm_gm_db", "cm_fc_hz", "cm_gm_bound", "cm_pm_lc_deg")
REDUCTION_FIGURES = ("dm_grm_db", "cm_grm_db")


# LOOPS BY HAND
# Values of tests/cases/two_pole.sp and three_pole.sp. The drive side
# is 2 k and the output side 1 k with 40 pF, so the break divides by 3 and adds
# the load pole.

LOAD_DIVIDER = 1e3 / (2e3 + 1e3)
LOAD_POLE = 1 / (40e-12 * (2e3 * 1e3 / (2e3 + 1e3)))

TWO_POLE = {
    "dm": (10 * 1e-3 * 300e3 * LOAD_DIVIDER, [1 / (300e3 * 150e-12), LOAD_POLE]),
    "cm": (4 * 1e-3 * 150e3 * LOAD_DIVIDER, [1 / (150e3 * 100e-12), LOAD_POLE]),
}
TWO_POLE_LC = (4 * 1e-3 * 150e3, [1 / (150e3 * 100e-12)])

THREE_POLE = {
    "dm": (10 * 1e-3 * 30e3 * 1e-3 * 1e3 * LOAD_DIVIDER,
           [1 / (30e3 * 500e-12), 1 / (1e3 * 50e-12), LOAD_POLE]),
    "cm": (5 * 1e-3 * 30e3 * 1e-3 * 1e3 * LOAD_DIVIDER,
           [1 / (30e3 * 1e-9), 1 / (1e3 * 80e-12), LOAD_POLE]),
}
THREE_POLE_LC = (5 * 1e-3 * 30e3 * 1e-3 * 1e3, [1 / (30e3 * 1e-9), 1 / (1e3 * 80e-12)])


def hand_gain(frequency, dc_gain, poles):
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    gain = dc_gain * np.ones_like(s)
    for pole in poles:
        gain = gain / (1 + s / pole)
    return gain


def hand_unity(dc_gain, poles):
    # |T|^2 = 1 is a polynomial in w^2 with one positive root
    polynomial = np.poly1d([1.0])
    for pole in poles:
        polynomial = polynomial * np.poly1d([1 / pole**2, 1.0])
    polynomial = polynomial - dc_gain**2
    roots = [root.real for root in polynomial.roots if abs(root.imag) < 1e-9 * abs(root) and root.real > 0]
    assert len(roots) == 1
    omega = math.sqrt(roots[0])
    phase_margin = 180 - sum(math.degrees(math.atan(omega / pole)) for pole in poles)
    return omega / (2 * math.pi), phase_margin


def hand_two_pole_unity(dc_gain, poles):
    a, b = (pole**2 for pole in poles)
    u = (-(1 / a + 1 / b) + math.sqrt((1 / a + 1 / b) ** 2 + 4 * (dc_gain**2 - 1) / (a * b))) * a * b / 2
    omega = math.sqrt(u)
    return omega / (2 * math.pi), 180 - sum(math.degrees(math.atan(omega / pole)) for pole in poles)


def hand_three_pole_gain_margin(dc_gain, poles):
    # the three phase lags add to 180 degrees where w^2 = p1 p2 + p2 p3 + p1 p3
    p1, p2, p3 = poles
    frequency = math.sqrt(p1 * p2 + p2 * p3 + p1 * p3) / (2 * math.pi)
    return -20 * math.log10(abs(hand_gain(frequency, dc_gain, poles)))


# LOOPS BY POLYNOMIAL ROOTS
# On s = jw the 0 dB crossings of N/D are the roots of |N|^2 - |D|^2 and the
# phase crossings are among the roots of Im(N conj(D)), both polynomials in w.
# The unwrapped phase is the sum of the angles to every zero and pole, each on
# a branch that cannot jump.

TWO_PI = 2 * math.pi
SCALE = TWO_PI * 1e6  # polynomials are in s / SCALE to keep coefficients in range


def _conjugate(polynomial):
    return Polynomial(np.conj(polynomial.coef))


def _on_axis(polynomial):
    return Polynomial(polynomial.coef * 1j ** np.arange(len(polynomial.coef)))


def _positive_real_roots_hz(coefficients):
    roots = Polynomial(coefficients).roots()
    return sorted(root.real * SCALE / TWO_PI for root in roots
                  if root.real > 0 and abs(root.imag) <= 1e-6 * abs(root))


class Rational:
    def __init__(self, numerator, denominator):
        self.numerator = numerator
        self.denominator = denominator

    @classmethod
    def factored(cls, gain, poles=(), zeros=()):
        numerator, denominator = Polynomial([gain]), Polynomial([1.0])
        for zero in zeros:
            numerator = numerator * Polynomial([1.0, SCALE / zero])
        for pole in poles:
            denominator = denominator * Polynomial([1.0, SCALE / pole])
        return cls(numerator, denominator)

    @classmethod
    def bandpass(cls, peak, omega, quality):
        # peak at omega, where its phase is zero
        return cls(Polynomial([0.0, peak * SCALE / (quality * omega)]),
                   Polynomial([1.0, SCALE / (quality * omega), (SCALE / omega) ** 2]))

    def __add__(self, other):
        return Rational(self.numerator * other.denominator + other.numerator * self.denominator,
                        self.denominator * other.denominator)

    def __call__(self, frequency):
        x = 1j * TWO_PI * np.asarray(frequency, dtype=float) / SCALE
        return self.numerator(x) / self.denominator(x)

    def db(self, frequency):
        return 20 * np.log10(np.abs(self(frequency)))

    def _angles(self, frequency):
        x = 1j * TWO_PI * np.asarray(frequency, dtype=float) / SCALE

        def branch(root):
            return np.angle(x - root) if root.real < 0 else np.angle(root - x)

        return (sum(branch(root) for root in self.numerator.roots())
                - sum(branch(root) for root in self.denominator.roots()))

    def phase_deg(self, frequency, first_hz):
        # unwrapped from its principal value at first_hz
        offset = np.angle(self(first_hz)) - self._angles(first_hz)
        return np.degrees(self._angles(frequency) + offset)

    def unity_hz(self):
        numerator, denominator = _on_axis(self.numerator), _on_axis(self.denominator)
        difference = numerator * _conjugate(numerator) - denominator * _conjugate(denominator)
        return _positive_real_roots_hz(difference.coef.real)

    def phase_crossings_hz(self, first_hz):
        product = _on_axis(self.numerator) * _conjugate(_on_axis(self.denominator))
        crossings = []
        for frequency in _positive_real_roots_hz(product.coef.imag):
            turns = self.phase_deg(frequency, first_hz) / 180
            if round(turns) % 2 and abs(turns - round(turns)) < 1e-6:
                crossings.append(frequency)
        return crossings


def hand_margins(loop, first_hz):
    """Phase margins, gain margins and gain-reduction margins, each as
    (margin, frequency) in rising frequency."""
    unity = [(180 + loop.phase_deg(frequency, first_hz), frequency)
             for frequency in loop.unity_hz()]
    levels = [(loop.db(frequency), frequency) for frequency in loop.phase_crossings_hz(first_hz)]
    return (unity,
            [(-level, frequency) for level, frequency in levels if level <= 0],
            [(level, frequency) for level, frequency in levels if level > 0])


# Three doublets take the phase past -180 degrees twice while the gain is
# high, and three poles above the crossover take it past once more.
CONDITIONAL = Rational.factored(1e5, poles=[TWO_PI * 1e3] * 3 + [TWO_PI * 2e6, TWO_PI * 10e6, TWO_PI * 30e6],
                                zeros=[TWO_PI * 30e3] * 3)
CONDITIONAL_NO_GM = Rational.factored(1e5, poles=[TWO_PI * 1e3] * 3 + [TWO_PI * 1e6, TWO_PI * 20e6],
                                      zeros=[TWO_PI * 30e3] * 3)

# Values of tests/cases/conditional.sp, whose cm loop is the two-pole one.
CONDITIONAL_DECK_DM = Rational.factored(
    10 * (0.1e-3 * 290e3) ** 3 * (0.1e-3 * 10e3) * (1e-3 * 1e3) * LOAD_DIVIDER,
    poles=[1 / ((290e3 + 10e3) * 500e-12)] * 3 + [1 / (10e3 * 8e-12), 1 / (1e3 * 5e-12), LOAD_POLE],
    zeros=[1 / (10e3 * 500e-12)] * 3)

# Worst crossing first or last in the sweep. The resonant path of the second
# gives a loop two more 0 dB crossings, each past -180 degrees. The inverted
# path of the last peaks at -12 dB where its phase passes -180 degrees.
PM_WORST_FIRST = Rational.factored(1e4, poles=[TWO_PI * 100, TWO_PI * 1e4] + [TWO_PI * 3e9] * 3,
                                   zeros=[TWO_PI * 2e6] * 3)
PM_WORST_LAST = (Rational.factored(1e4, poles=[TWO_PI * 100, TWO_PI * 2e6])
                 + Rational.bandpass(2.0, TWO_PI * 3e9, 10.0))
GM_WORST_FIRST = Rational.factored(2e3, poles=[TWO_PI * 1e3, TWO_PI * 3e6, TWO_PI * 3e6, TWO_PI * 3e8,
                                               TWO_PI * 3e8, TWO_PI * 1e9],
                                   zeros=[TWO_PI * 3e7] * 2)
GM_WORST_LAST = (Rational.factored(1e3, poles=[TWO_PI * 1e3, TWO_PI * 2e6, TWO_PI * 4e6],
                                   zeros=[TWO_PI * 4e7])
                 + Rational.bandpass(-0.25, TWO_PI * 3e8, 5.0))


# RUNNING

def simulate(deck, folder):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    result = subprocess.run([ngspice, "-b", str(CASES / deck)], cwd=folder,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    for name in RUN_FILES:
        assert (Path(folder) / name).is_file(), f"{deck} wrote no {name}"
    return Path(folder)


def loopgain(folder, env=None):
    command = [sys.executable, "-m", "jackdiffamp.loopgain"]
    if folder is not None:
        command.append(str(folder))
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=env)


def figures_of(result, extra=()):
    expected = FIGURES + tuple(extra)
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals and name in expected and name not in figures, f"stray line {line!r}"
        figures[name] = float(value)
    assert sorted(figures) == sorted(expected)
    return figures


def assert_fails(result):
    assert result.returncode != 0
    assert result.stderr.strip()
    names = FIGURES + REDUCTION_FIGURES
    assert not any(line.split(" = ")[0] in names for line in result.stdout.splitlines())


@pytest.fixture(scope="module")
def two_pole_run(tmp_path_factory):
    return simulate("two_pole.sp", tmp_path_factory.mktemp("two_pole"))


@pytest.fixture(scope="module")
def three_pole_run(tmp_path_factory):
    return simulate("three_pole.sp", tmp_path_factory.mktemp("three_pole"))


@pytest.fixture(scope="module")
def conditional_run(tmp_path_factory):
    return simulate("conditional.sp", tmp_path_factory.mktemp("conditional"))


@pytest.fixture
def two_pole_copy(two_pole_run, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(two_pole_run, folder)
    return folder


# TWO-POLE LOOP

@pytest.mark.parametrize("loop", ["dm", "cm"])
def test_two_pole_phase_margin(two_pole_run, loop):
    figures = figures_of(loopgain(two_pole_run))
    dc_gain, poles = TWO_POLE[loop]
    fc_hz, pm_deg = hand_two_pole_unity(dc_gain, poles)
    assert figures[f"{loop}_pm_deg"] == pytest.approx(pm_deg, abs=0.5)
    assert figures[f"{loop}_fc_hz"] == pytest.approx(fc_hz, rel=0.01)


@pytest.mark.parametrize("loop", ["dm", "cm"])
def test_two_pole_gain_margin_is_bound(two_pole_run, loop):
    figures = figures_of(loopgain(two_pole_run))
    dc_gain, poles = TWO_POLE[loop]
    # the depth at the sweep's end, 10 GHz
    depth_db = -20 * math.log10(abs(hand_gain(1e10, dc_gain, poles)))
    assert figures[f"{loop}_gm_bound"] == 1
    assert figures[f"{loop}_gm_db"] == pytest.approx(depth_db, abs=0.5)


def test_two_pole_lc_break(two_pole_run):
    figures = figures_of(loopgain(two_pole_run))
    # The open drive side carries no current, so this break sees the loop
    # without the divider and the load pole.
    _, pm_deg = hand_unity(*TWO_POLE_LC)
    assert figures["cm_pm_lc_deg"] == pytest.approx(pm_deg, abs=0.5)


def test_one_sided_estimate_differs(two_pole_run):
    figures = figures_of(loopgain(two_pole_run))
    dc_gain, poles = TWO_POLE["dm"]
    fc_hz, pm_deg = hand_two_pole_unity(dc_gain, poles)
    assert figures["dm_pm_deg"] == pytest.approx(pm_deg, abs=0.5)

    # The voltage run alone: the drive side sits 1 above the output side, and
    # the loop gain would be read as -v(drive side) / v(output side).
    frequency, voltage_run, _ = read_pair(two_pole_run, *LOOPS["dm"])
    one_sided = -(voltage_run["vout"] + 1) / voltage_run["vout"]
    at_fc_db = np.interp(math.log10(fc_hz), np.log10(frequency), 20 * np.log10(np.abs(one_sided)))
    assert abs(at_fc_db) > 3.0


# THREE-POLE LOOP

@pytest.mark.parametrize("loop", ["dm", "cm"])
def test_three_pole_gain_margin(three_pole_run, loop):
    figures = figures_of(loopgain(three_pole_run))
    dc_gain, poles = THREE_POLE[loop]
    fc_hz, pm_deg = hand_unity(dc_gain, poles)
    assert figures[f"{loop}_gm_bound"] == 0
    assert figures[f"{loop}_gm_db"] == pytest.approx(hand_three_pole_gain_margin(dc_gain, poles), abs=0.5)
    assert figures[f"{loop}_pm_deg"] == pytest.approx(pm_deg, abs=0.5)
    assert figures[f"{loop}_fc_hz"] == pytest.approx(fc_hz, rel=0.01)


def test_three_pole_lc_break(three_pole_run):
    figures = figures_of(loopgain(three_pole_run))
    _, pm_deg = hand_unity(*THREE_POLE_LC)
    assert figures["cm_pm_lc_deg"] == pytest.approx(pm_deg, abs=0.5)


# CONDITIONALLY STABLE LOOP

def test_conditional_deck_figures(conditional_run):
    figures = figures_of(loopgain(conditional_run), extra=["dm_grm_db"])
    unity, gain_margins, reduction_margins = hand_margins(CONDITIONAL_DECK_DM, 1.0)
    assert len(unity) == 1 and len(gain_margins) == 1 and len(reduction_margins) == 2
    (pm_deg, fc_hz), = unity
    (gm_db, gm_hz), = gain_margins
    assert gm_hz > fc_hz
    assert figures["dm_pm_deg"] == pytest.approx(pm_deg, abs=0.5)
    assert figures["dm_fc_hz"] == pytest.approx(fc_hz, rel=0.01)
    assert figures["dm_gm_bound"] == 0
    assert figures["dm_gm_db"] == pytest.approx(gm_db, abs=0.5)
    assert figures["dm_grm_db"] == pytest.approx(min(reduction_margins)[0], abs=0.5)

    # the two-pole cm loop, with no grm line of its own
    fc_hz, pm_deg = hand_two_pole_unity(*TWO_POLE["cm"])
    assert figures["cm_pm_deg"] == pytest.approx(pm_deg, abs=0.5)
    _, pm_deg = hand_unity(*TWO_POLE_LC)
    assert figures["cm_pm_lc_deg"] == pytest.approx(pm_deg, abs=0.5)


def test_run_folder_from_environment(two_pole_run):
    env = dict(os.environ, SIGNOFF_DIR=str(two_pole_run))
    assert figures_of(loopgain(None, env=env)) == figures_of(loopgain(two_pole_run))


# CORNERS

def test_worst_corner_independent_of_order():
    pairs = [("tt", 64.2), ("slow_hot", 58.7), ("slow_cold", 59.1),
             ("fast_hot", 61.9), ("skew_hot", 60.3)]
    expected = ("slow_hot", 58.7)
    assert worst_margin(pairs) == expected
    assert worst_margin(list(reversed(pairs))) == expected
    assert worst_margin(dict(pairs)) == expected
    assert worst_margin(dict(reversed(pairs))) == expected


def test_worst_corner_rejects_non_finite():
    with pytest.raises(ValueError):
        worst_margin({"tt": 64.2, "slow_hot": float("nan")})
    with pytest.raises(ValueError):
        worst_margin([])


# FAILURES

def test_backwards_probe_fails(tmp_path):
    assert_fails(loopgain(simulate("two_pole_backwards.sp", tmp_path)))


@pytest.mark.parametrize("name", RUN_FILES)
def test_missing_result_fails(two_pole_copy, name):
    (two_pole_copy / name).unlink()
    assert_fails(loopgain(two_pole_copy))


def test_missing_folder_fails(tmp_path):
    assert_fails(loopgain(tmp_path / "absent"))
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    assert_fails(loopgain(None, env=env))


def _edit_line(path, number, edit):
    lines = path.read_text().splitlines(keepends=True)
    lines[number] = edit(lines[number])
    path.write_text("".join(lines))


@pytest.mark.parametrize("edit", [
    lambda line: line.replace("e", "x", 1),
    lambda line: " ".join(line.split()[:-1]) + "\n",
    lambda line: line.split()[0] + " nan" * (len(line.split()) - 1) + "\n",
    lambda line: line.replace(line.split()[2], "inf", 1),
    lambda line: line[: len(line) // 2] + "\n",
], ids=["letter", "short_row", "nan", "inf", "cut"])
def test_garbled_result_fails(two_pole_copy, edit):
    _edit_line(two_pole_copy / "stb_cm_i.dat", 120, edit)
    assert_fails(loopgain(two_pole_copy))


def test_missing_column_fails(two_pole_copy):
    _edit_line(two_pole_copy / "stb_dm_v.dat", 0, lambda line: line.replace("iprobe", "iprb"))
    assert_fails(loopgain(two_pole_copy))


def test_short_sweep_fails(two_pole_copy):
    # stop every run at 1 MHz, where the loops still have gain
    for name in RUN_FILES:
        path = two_pole_copy / name
        lines = path.read_text().splitlines(keepends=True)
        path.write_text("".join(lines[: 1 + 6 * 40 + 1]))
    assert_fails(loopgain(two_pole_copy))


def test_mismatched_sweeps_fail(two_pole_copy):
    path = two_pole_copy / "stb_dm_i.dat"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:-1]))
    assert_fails(loopgain(two_pole_copy))


def test_lc_sweep_differs_from_cm_loop(two_pole_copy):
    path = two_pole_copy / "stb_cm_lc.dat"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:-1]))
    result = loopgain(two_pole_copy)
    assert_fails(result)
    assert "different sweeps" in result.stderr


# MARGINS ALONE

# A bandpass path of gain 2 and Q 10 lifts a two-pole loop back over 0 dB far
# above its crossover. Where the path dominates, |H| = 1 at
# u = (-+sqrt(3) / Q + sqrt(3 / Q^2 + 4)) / 2 of its centre, with its phase at
# +60 and -60 degrees. It takes over from a loop just above -180 degrees and
# turning down, so the unwrapped phase there is one turn lower.
RESONANCE_QUALITY = 10.0


def resonant_loop(frequency, resonance_hz):
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    omega, quality = 2 * math.pi * resonance_hz, RESONANCE_QUALITY
    amplifier = hand_gain(frequency, 1e4, [2 * math.pi * 1e2, 2 * math.pi * 2e6])
    path = 2.0 * (s / (quality * omega)) / (1 + s / (quality * omega) + (s / omega) ** 2)
    return amplifier, path


@pytest.mark.parametrize("resonance_hz, decades, deep_dip", [
    (3e9, 10, True),
    (3e8, 11, False),
], ids=["deep_dip", "shallow_dip"])
def test_resonance_above_dip_is_judged(resonance_hz, decades, deep_dip):
    frequency = np.logspace(0, decades, 100 * decades + 1)
    amplifier, path = resonant_loop(frequency, resonance_hz)
    level_db = 20 * np.log10(np.abs(amplifier + path))
    dip_db = level_db[(frequency > 1e7) & (frequency < resonance_hz)].min()
    if deep_dip:
        assert dip_db < -40 < level_db[-1]
    else:
        assert -40 < dip_db < -30 and level_db[-1] < -40

    quality = RESONANCE_QUALITY
    lower, upper = ((sign * math.sqrt(3) / quality + math.sqrt(3 / quality**2 + 4)) / 2
                    for sign in (-1, 1))
    crossings_hz = [lower * resonance_hz, upper * resonance_hz]
    amplifier_share, _ = resonant_loop(crossings_hz, resonance_hz)
    assert np.all(np.abs(amplifier_share) < 1e-4)

    # margins of -120 and -240 degrees, the second the worst
    result = margins(frequency, amplifier + path)
    assert result.pm_deg == pytest.approx(180 + (-60 - 360), abs=1)
    assert result.fc_hz == pytest.approx(crossings_hz[1], rel=0.005)


def test_sweep_must_reach_forty_db_down():
    # the shallow dip again, with the sweep ending at 1 GHz
    frequency = np.logspace(0, 9, 901)
    amplifier, path = resonant_loop(frequency, 3e8)
    assert (20 * np.log10(np.abs(amplifier + path))).min() > -40
    with pytest.raises(LoopGainError, match="-40 dB"):
        margins(frequency, amplifier + path)


def test_conditionally_stable_margins():
    frequency = np.logspace(0, 10, 1001)
    unity, gain_margins, reduction_margins = hand_margins(CONDITIONAL, frequency[0])
    assert len(unity) == 1 and len(gain_margins) == 1 and len(reduction_margins) == 2
    (pm_deg, fc_hz), = unity
    (gm_db, gm_hz), = gain_margins
    assert gm_hz > fc_hz and gm_db > 10
    # the upward phase crossing, nearer 0 dB, sets the gain-reduction margin
    grm_db, grm_hz = min(reduction_margins)
    assert grm_hz == reduction_margins[1][1]

    result = margins(frequency, CONDITIONAL(frequency))
    assert result.pm_deg == pytest.approx(pm_deg, abs=0.5)
    assert result.fc_hz == pytest.approx(fc_hz, rel=0.01)
    assert not result.gm_bound
    assert result.gm_db == pytest.approx(gm_db, abs=0.2)
    assert result.grm_db == pytest.approx(grm_db, abs=0.2)


def test_reduction_margin_without_gain_margin():
    frequency = np.logspace(0, 10, 1001)
    _, gain_margins, reduction_margins = hand_margins(CONDITIONAL_NO_GM, frequency[0])
    assert not gain_margins and len(reduction_margins) == 2
    result = margins(frequency, CONDITIONAL_NO_GM(frequency))
    assert result.gm_bound
    assert result.gm_db == pytest.approx(-CONDITIONAL_NO_GM.db(frequency[-1]), abs=0.01)
    assert result.grm_db == pytest.approx(min(reduction_margins)[0], abs=0.2)


def test_no_reduction_margin_without_crossing_above_0_db():
    frequency = np.logspace(0, 10, 1001)
    dc_gain, poles = THREE_POLE["dm"]
    assert margins(frequency, hand_gain(frequency, dc_gain, poles)).grm_db is None


@pytest.mark.parametrize("loop, worst", [(PM_WORST_FIRST, 0), (PM_WORST_LAST, -1)],
                         ids=["first", "last"])
def test_worst_phase_margin_in_either_order(loop, worst):
    frequency = np.logspace(0, 10, 1001)
    unity, _, _ = hand_margins(loop, frequency[0])
    assert len(unity) == 3 and min(unity) == unity[worst]
    pm_deg, fc_hz = unity[worst]
    result = margins(frequency, loop(frequency))
    assert result.pm_deg == pytest.approx(pm_deg, abs=1)
    assert result.fc_hz == pytest.approx(fc_hz, rel=0.01)


@pytest.mark.parametrize("loop, worst", [(GM_WORST_FIRST, 0), (GM_WORST_LAST, -1)],
                         ids=["first", "last"])
def test_worst_gain_margin_in_either_order(loop, worst):
    frequency = np.logspace(0, 10, 1001)
    _, gain_margins, reduction_margins = hand_margins(loop, frequency[0])
    assert len(gain_margins) == 3 and not reduction_margins
    assert min(gain_margins) == gain_margins[worst]
    result = margins(frequency, loop(frequency))
    assert not result.gm_bound
    assert result.gm_db == pytest.approx(gain_margins[worst][0], abs=0.2)


def test_no_unity_crossing_fails():
    frequency = np.logspace(0, 10, 401)
    gain = hand_gain(frequency, 1e4, [1e2]) + 0.5
    with pytest.raises(LoopGainError):
        margins(frequency, gain)


def test_low_gain_fails():
    frequency = np.logspace(0, 10, 401)
    with pytest.raises(LoopGainError):
        margins(frequency, hand_gain(frequency, 5.0, [1e3, 1e6]))


def test_positive_feedback_sign_fails():
    frequency = np.logspace(0, 10, 401)
    with pytest.raises(LoopGainError):
        margins(frequency, -hand_gain(frequency, 1e3, [1e3, 1e6]))
