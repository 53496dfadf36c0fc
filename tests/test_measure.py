import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from jackdiffamp import cmstep, overdrive, settle, waveform

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

NS = 1e-9
US = 1e-6


# SYNTHETIC WAVEFORMS

def grid(stop, step):
    count = int(round(stop / step))
    return [index * step for index in range(count + 1)]


def stepped(time, start, levels, edges, ramp=2 * NS):
    """Levels joined by straight ramps that start at the edge times."""
    values = []
    for moment in time:
        value = start
        for edge, level in zip(edges, levels):
            if moment >= edge + ramp:
                value = level
            elif moment > edge:
                value = value + (level - value) * (moment - edge) / ramp
                break
            else:
                break
        values.append(value)
    return values


def write_wrdata(folder, name, columns):
    names = list(columns)
    rows = zip(*columns.values())
    with open(folder / name, "w") as stream:
        stream.write(" " + "".join(f"{label:<18}" for label in names) + "\n")
        for row in rows:
            stream.write("".join(f" {value:.10e}" for value in row) + " \n")


def run_post(module, folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(
        [sys.executable, "-m", f"jackdiffamp.{module}"],
        cwd=ROOT, env=env, capture_output=True, text=True,
    )


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, _, number = line.partition(" = ")
        values[name] = float(number)
    return values


# SETTLING

SETTLE_EDGES = (0.5 * US, 2.0 * US)
SETTLE_STOP = 3.5 * US


def settle_waveform(tau_first, tau_second, first_up=True):
    """Exponential settling from the start of each stimulus ramp."""
    time = grid(SETTLE_STOP, 1 * NS)
    sign = 1.0 if first_up else -1.0
    vsrc = stepped(time, -sign * 0.2625, (sign * 0.2625, -sign * 0.2625), SETTLE_EDGES)
    vod = []
    for moment in time:
        if moment < SETTLE_EDGES[0]:
            value = -sign
        elif moment < SETTLE_EDGES[1]:
            value = sign - 2 * sign * math.exp(-(moment - SETTLE_EDGES[0]) / tau_first)
        else:
            level = sign - 2 * sign * math.exp(-(SETTLE_EDGES[1] - SETTLE_EDGES[0]) / tau_first)
            value = -sign + (level + sign) * math.exp(-(moment - SETTLE_EDGES[1]) / tau_second)
        vod.append(value)
    return time, vod, vsrc


def test_settle_exponential_each_edge():
    time, vod, vsrc = settle_waveform(20 * NS, 35 * NS)
    first, second = settle.settling_times(time, vod, vsrc)
    # 0.1% of the step is reached after tau * ln(1000)
    assert first == pytest.approx(20 * NS * math.log(1000), abs=0.2 * NS)
    assert second == pytest.approx(35 * NS * math.log(1000), abs=0.2 * NS)


@pytest.mark.parametrize("first_up", [True, False])
@pytest.mark.parametrize("taus", [(20 * NS, 35 * NS), (35 * NS, 20 * NS)])
def test_settle_worst_edge_in_any_order(tmp_path, first_up, taus):
    time, vod, vsrc = settle_waveform(*taus, first_up=first_up)
    write_wrdata(tmp_path, "settle.dat", {"time": time, "vod": vod, "vsrc": vsrc})
    result = run_post("settle", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"settle_ns": pytest.approx(35 * math.log(1000), abs=0.2)}


def test_settle_with_slewing():
    # Slews for 100 ns, then settles with a 20 ns time constant.
    time, _, vsrc = settle_waveform(20 * NS, 20 * NS)
    vod = []
    for moment in time:
        if moment < SETTLE_EDGES[0]:
            vod.append(-1.0)
        elif moment < SETTLE_EDGES[0] + 100 * NS:
            vod.append(-1.0 + 1.5 * (moment - SETTLE_EDGES[0]) / (100 * NS))
        elif moment < SETTLE_EDGES[1]:
            vod.append(1.0 - 0.5 * math.exp(-(moment - SETTLE_EDGES[0] - 100 * NS) / (20 * NS)))
        else:
            vod.append(1.0 - 2.0 * (1 - math.exp(-(moment - SETTLE_EDGES[1]) / (20 * NS))))
    first, _ = settle.settling_times(time, vod, vsrc)
    # The band is 2 mV, and the tail starts 0.5 V away.
    assert first == pytest.approx(100 * NS + 20 * NS * math.log(250), abs=0.2 * NS)


def test_settle_inverted_output(tmp_path):
    time, vod, vsrc = settle_waveform(20 * NS, 35 * NS)
    write_wrdata(tmp_path, "settle.dat", {"time": time, "vod": [-value for value in vod], "vsrc": vsrc})
    result = run_post("settle", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "does not follow" in result.stderr


def test_edge_start_off_the_sampling_grid():
    time = grid(3 * US, 0.7 * NS)
    vsrc = stepped(time, -0.2625, (0.2625,), (1.0003 * US,))
    edges = waveform.find_edges(time, vsrc, 0.1)
    assert len(edges) == 1
    assert edges[0][0] == pytest.approx(1.0003 * US, abs=0.01 * NS)


def test_settle_never_settles(tmp_path):
    time, vod, vsrc = settle_waveform(20 * NS, 35 * NS)
    ringing = [value + (0.01 * math.sin(2 * math.pi * 10e6 * moment) if moment > SETTLE_EDGES[1] else 0.0)
               for moment, value in zip(time, vod)]
    write_wrdata(tmp_path, "settle.dat", {"time": time, "vod": ringing, "vsrc": vsrc})
    result = run_post("settle", tmp_path)
    assert result.returncode != 0
    assert "settle_ns" not in result.stdout
    assert "never settles" in result.stderr


def test_settle_no_step(tmp_path):
    time = grid(SETTLE_STOP, 1 * NS)
    write_wrdata(tmp_path, "settle.dat", {"time": time, "vod": [-1.0] * len(time), "vsrc": [-0.2625] * len(time)})
    result = run_post("settle", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no step" in result.stderr


def test_settle_output_does_not_follow(tmp_path):
    time, _, vsrc = settle_waveform(20 * NS, 20 * NS)
    write_wrdata(tmp_path, "settle.dat", {"time": time, "vod": [0.0] * len(time), "vsrc": vsrc})
    result = run_post("settle", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_settle_missing_file(tmp_path):
    result = run_post("settle", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "cannot read" in result.stderr


def test_settle_garbled_file(tmp_path):
    (tmp_path / "settle.dat").write_text((CASES / "bench_settle_garbled.dat").read_text())
    result = run_post("settle", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "line 5" in result.stderr


def test_settle_without_signoff_dir():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "jackdiffamp.settle"],
                            cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


# COMMON-MODE STEPS

CM_EDGES = (0.5 * US, 2.0 * US, 3.5 * US, 5.0 * US)
CM_LEVELS = (1.2, 1.4, 1.2, 1.0)
CM_STOP = 6.5 * US


def cm_waveform(kicks, finals, ringing=False):
    """Output common mode after each step: a straight-line kick, a rebound, then rest.

    Measured from the interval's final value, the output leaves the previous
    level at the step, reaches the kick at 50 ns and minus the rebound at
    150 ns, and is back at 300 ns.
    """
    time = grid(CM_STOP, 2 * NS)
    vsrc = stepped(time, 1.0, CM_LEVELS, CM_EDGES)
    voc = []
    for moment in time:
        value = finals[0]
        for edge, (kick, rebound), previous, final in zip(CM_EDGES, kicks, finals, finals[1:]):
            if moment <= edge:
                break
            points = [(0.0, previous - final), (50 * NS, kick), (150 * NS, -rebound), (300 * NS, 0.0)]
            value = final
            for (t_left, e_left), (t_right, e_right) in zip(points, points[1:]):
                if t_left <= moment - edge < t_right:
                    value = final + e_left + (e_right - e_left) * (moment - edge - t_left) / (t_right - t_left)
        if ringing and moment > CM_EDGES[-1]:
            value += 1e-3 * math.sin(2 * math.pi * 5e6 * moment)
        voc.append(value)
    return time, voc, vsrc


# Kick and rebound in volts, and the final level of each interval.
CM_KICKS = [(4e-3, 0.6e-3), (-3e-3, -1.05e-3), (2e-3, 0.2e-3), (-5e-3, -1.2e-3)]
CM_FINALS = [1.2, 1.2001, 1.2002, 1.2001, 1.1999]


def test_cmstep_known_kick_and_rebound():
    results = cmstep.step_responses(*cm_waveform(CM_KICKS, CM_FINALS))
    # 200 ns after the step the deviation is two thirds of the rebound.
    expected = [(2 / 3 * abs(rebound), abs(rebound / kick)) for kick, rebound in CM_KICKS]
    for (deviation, share), (want_deviation, want_share) in zip(results, expected):
        assert deviation == pytest.approx(want_deviation, rel=1e-3)
        assert share == pytest.approx(want_share, rel=1e-3)


def test_cmstep_figures(tmp_path):
    time, voc, vsrc = cm_waveform(CM_KICKS, CM_FINALS)
    write_wrdata(tmp_path, "cmstep.dat", {"time": time, "voc": voc, "vsrc": vsrc})
    result = run_post("cmstep", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {
        "dev_mv": pytest.approx(0.8, rel=1e-3),
        "rebound_pct": pytest.approx(35.0, rel=1e-3),
    }


def test_cmstep_worst_step_in_any_order():
    forward = cmstep.step_responses(*cm_waveform(CM_KICKS, CM_FINALS))
    backward = cmstep.step_responses(*cm_waveform(CM_KICKS[::-1], CM_FINALS))
    for pick in (0, 1):
        assert max(result[pick] for result in forward) == pytest.approx(max(result[pick] for result in backward), rel=1e-6)


def test_cmstep_no_rebound():
    kicks = [(4e-3, -0.1e-3)] * 4  # the tail stays on the side of the kick
    results = cmstep.step_responses(*cm_waveform(kicks, CM_FINALS))
    assert [share for _, share in results] == pytest.approx([0.0] * 4, abs=1e-9)


def test_cmstep_never_settles(tmp_path):
    time, voc, vsrc = cm_waveform(CM_KICKS, CM_FINALS, ringing=True)
    write_wrdata(tmp_path, "cmstep.dat", {"time": time, "voc": voc, "vsrc": vsrc})
    result = run_post("cmstep", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "never settles" in result.stderr


def test_cmstep_one_direction_only(tmp_path):
    time = grid(CM_STOP, 2 * NS)
    vsrc = stepped(time, 1.0, (1.2, 1.4), CM_EDGES[:2])
    write_wrdata(tmp_path, "cmstep.dat", {"time": time, "voc": [1.2] * len(time), "vsrc": vsrc})
    result = run_post("cmstep", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_cmstep_missing_file(tmp_path):
    result = run_post("cmstep", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_cmstep_non_finite(tmp_path):
    (tmp_path / "cmstep.dat").write_text((CASES / "bench_cmstep_nan.dat").read_text())
    result = run_post("cmstep", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "non-finite" in result.stderr


def test_cmstep_missing_column(tmp_path):
    time, voc, _ = cm_waveform(CM_KICKS, CM_FINALS)
    write_wrdata(tmp_path, "cmstep.dat", {"time": time, "voc": voc})
    result = run_post("cmstep", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "vsrc" in result.stderr


# OVERDRIVE RECOVERY

OD_EDGES = (2 * US, 22 * US)
OD_STOP = 30 * US
OD_BASE = 0.25 * 1.05  # source difference for 0.25 V at the pins
OD_OVER = 0.75 * 1.05


def overdrive_waveform(tau_dm, tau_cm, held=2.7, dip=0.05):
    """Outputs clipped during the overdrive, then exponential returns from its end."""
    time = grid(OD_STOP, 2 * NS)
    vsrc = stepped(time, OD_BASE, (OD_OVER, OD_BASE), OD_EDGES)
    vod, voc = [], []
    for moment in time:
        if moment < OD_EDGES[0]:
            vod.append(1.0)
            voc.append(1.2)
        elif moment < OD_EDGES[1]:
            vod.append(held)
            voc.append(1.2 + dip)
        else:
            vod.append(1.0 + (held - 1.0) * math.exp(-(moment - OD_EDGES[1]) / tau_dm))
            voc.append(1.2 - dip * math.exp(-(moment - OD_EDGES[1]) / tau_cm))
    return time, vod, voc, vsrc


def test_overdrive_known_recovery():
    dm, cm = overdrive.recovery(*overdrive_waveform(30 * NS, 150 * NS))
    # within 1 mV after tau ln(1.7 V / 1 mV), within 5 mV after tau ln(50 mV / 5 mV)
    assert dm == pytest.approx(30 * NS * math.log(1.7 / 1e-3), abs=0.3 * NS)
    assert cm == pytest.approx(150 * NS * math.log(0.05 / 5e-3), abs=0.3 * NS)


@pytest.mark.parametrize("taus", [(30 * NS, 150 * NS), (150 * NS, 30 * NS)])
def test_overdrive_figures_worst_of_either(tmp_path, taus):
    time, vod, voc, vsrc = overdrive_waveform(*taus)
    write_wrdata(tmp_path, "overdrive.dat", {"time": time, "vod": vod, "voc": voc, "vsrc": vsrc})
    result = run_post("overdrive", tmp_path)
    assert result.returncode == 0, result.stderr
    dm = taus[0] * math.log(1.7 / 1e-3) / NS
    cm = taus[1] * math.log(0.05 / 5e-3) / NS
    assert figures(result.stdout) == {
        "dm_recover_ns": pytest.approx(dm, abs=0.3),
        "cm_recover_ns": pytest.approx(cm, abs=0.3),
        "recover_ns": pytest.approx(max(dm, cm), abs=0.3),
    }


def test_overdrive_must_clip(tmp_path):
    time, vod, voc, vsrc = overdrive_waveform(30 * NS, 150 * NS, held=3.0)
    write_wrdata(tmp_path, "overdrive.dat", {"time": time, "vod": vod, "voc": voc, "vsrc": vsrc})
    result = run_post("overdrive", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "do not clip" in result.stderr


def test_overdrive_never_recovers(tmp_path):
    time, vod, voc, vsrc = overdrive_waveform(30 * NS, 150 * NS)
    # still drifting by 40 mV over the final window
    voc = [value + max(0.0, 40e-3 * (moment - 29.8 * US) / (200 * NS)) for moment, value in zip(time, voc)]
    write_wrdata(tmp_path, "overdrive.dat", {"time": time, "vod": vod, "voc": voc, "vsrc": vsrc})
    result = run_post("overdrive", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "never returns" in result.stderr


def test_overdrive_not_a_pulse(tmp_path):
    time, vod, voc, _ = overdrive_waveform(30 * NS, 150 * NS)
    vsrc = stepped(time, OD_BASE, (OD_OVER,), OD_EDGES[:1])
    write_wrdata(tmp_path, "overdrive.dat", {"time": time, "vod": vod, "voc": voc, "vsrc": vsrc})
    result = run_post("overdrive", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_overdrive_missing_file(tmp_path):
    result = run_post("overdrive", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "cannot read" in result.stderr


def test_overdrive_missing_column(tmp_path):
    time, vod, _, vsrc = overdrive_waveform(30 * NS, 150 * NS)
    write_wrdata(tmp_path, "overdrive.dat", {"time": time, "vod": vod, "vsrc": vsrc})
    result = run_post("overdrive", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "voc" in result.stderr


def test_overdrive_garbled_file(tmp_path):
    time, vod, voc, vsrc = overdrive_waveform(30 * NS, 150 * NS)
    write_wrdata(tmp_path, "overdrive.dat", {"time": time, "vod": vod, "voc": voc, "vsrc": vsrc})
    lines = (tmp_path / "overdrive.dat").read_text().splitlines()
    lines[7] = lines[7].replace("e", "x", 1)
    (tmp_path / "overdrive.dat").write_text("\n".join(lines) + "\n")
    result = run_post("overdrive", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "line 8" in result.stderr


# FILE AND FIGURE CHECKS

def test_time_must_increase(tmp_path):
    write_wrdata(tmp_path, "settle.dat", {"time": [0.0, 2e-9, 1e-9, 3e-9], "vod": [0.0] * 4, "vsrc": [0.0] * 4})
    with pytest.raises(waveform.WaveformError, match="time does not increase"):
        waveform.read_wrdata(tmp_path / "settle.dat", ["vod", "vsrc"])


def test_non_finite_figure_is_not_printed(capsys):
    with pytest.raises(waveform.WaveformError):
        waveform.report({"settle_ns": 120.0, "dev_mv": math.inf})
    assert capsys.readouterr().out == ""
