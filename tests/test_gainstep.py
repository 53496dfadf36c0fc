import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from jackdiffamp import gainstep, waveform

ROOT = Path(__file__).resolve().parent.parent

NS = 1e-9
US = 1e-6
HIGH = 1.2
PERIOD = 20 * NS
FIRST_EDGE = 10.5 * NS
RELEASE = 1.0 * US
CHANGES = (3.0 * US, 5.0 * US)
RESETS = ((7.0 * US, 8.0 * US), (9.0 * US, None))
POWER_DOWN = (6.0 * US, 6.05 * US)  # enable's fall and rise; pd follows each at a taking edge
WAKE_TAU = 50 * NS
READY_AFTER_WAKE = 0.8 * US
STOP = 10.0 * US
LATENCY = 4  # clock edges from a code change to the taking edge
CONTROL_DELAY = 3 * NS
READY_AFTER_TAKE = 700 * NS
READY_AFTER_RELEASE = 1.5 * US


# SYNTHETIC RUN

def grid():
    return [index * NS for index in range(int(round(STOP / NS)) + 1)]


def logic(time, rises, falls, start=0.0):
    """A 0/HIGH signal with 1 ns ramps starting at the given edges."""
    moves = sorted([(moment, HIGH) for moment in rises] + [(moment, 0.0) for moment in falls])
    values = []
    for moment in time:
        value = start
        for edge, level in moves:
            if moment >= edge + NS:
                value = level
            elif moment > edge:
                value += (level - value) * (moment - edge) / NS
                break
            else:
                break
        values.append(value)
    return values


def taking_edge(change):
    cycles = math.ceil((change - FIRST_EDGE) / PERIOD) + LATENCY - 1
    return FIRST_EDGE + cycles * PERIOD


def run(levels=(0.4, 0.2, 0.8), taus=(30 * NS, 60 * NS), startup_tau=200 * NS, spike=0.05,
        ready_late=(), control_delay=CONTROL_DELAY, resets=RESETS, ready_after_release=READY_AFTER_RELEASE,
        power_down=POWER_DOWN, wake_tau=WAKE_TAU, cm_dip=0.0):
    """Clock, reset, code pins, controls, ready and outputs of a short gain-step run."""
    time = grid()
    edges = [FIRST_EDGE + cycle * PERIOD for cycle in range(int(STOP / PERIOD))]
    takes = [taking_edge(change) for change in CHANGES]

    data = {"time": time}
    data["clk"] = logic(time, [edge - NS / 2 for edge in edges], [edge + 9.5 * NS for edge in edges])
    releases = [RELEASE] + [end for _, end in resets if end is not None]
    data["rst_n"] = logic(time, releases, [start for start, _ in resets])
    data["gain0"] = logic(time, [], [CHANGES[0]], start=HIGH)
    data["gain1"] = logic(time, [CHANGES[1]], [])
    data["rin2_drive"] = logic(time, [takes[0] + control_delay], [takes[1] + control_delay])
    data["rin1_drive"] = logic(time, [takes[0] + 2 * PERIOD + control_delay], [takes[1] + 2 * PERIOD + control_delay])
    data["rf8_drive"] = logic(time, [takes[1] + control_delay], [])
    data["rf4_drive"] = logic(time, [takes[1] + 2 * PERIOD + control_delay], [])
    ready_rises = [RELEASE + ready_after_release] + [
        take + READY_AFTER_TAKE + (2 * US if number in ready_late else 0)
        for number, take in enumerate(takes)
    ]
    pd_rise, pd_fall = (taking_edge(moment) for moment in power_down)
    data["enable"] = logic(time, [power_down[1]], [power_down[0]], start=HIGH)
    data["pd"] = logic(time, [pd_rise], [pd_fall])
    data["ready"] = logic(time, ready_rises + [pd_fall + READY_AFTER_WAKE], takes + [pd_rise])

    vod, outp, outn = [], [], []
    for moment in time:
        value = levels[0] * (1 - math.exp(-moment / startup_tau))
        for take, level, tau in zip(takes, levels[1:], taus):
            if moment > take:
                value = level + (value - level) * math.exp(-(moment - take) / tau)
        common = 0.0
        if pd_rise < moment <= pd_fall:
            value = 0.0
        elif moment > pd_fall:
            decay = math.exp(-(moment - pd_fall) / wake_tau)
            value *= 1 - decay
            common = cm_dip * math.exp(-(moment - pd_fall) / (2 * wake_tau))
        kick = spike if RESETS[0][0] + 20 * NS < moment < RESETS[0][0] + 40 * NS else 0.0
        vod.append(value)
        outp.append(HIGH + value / 2 + kick - common)
        outn.append(HIGH - value / 2 - common)
    data.update(vod=vod, outp=outp, outn=outn)
    return data, takes


def expected_settle(start, level, tau):
    return tau * math.log(abs(level - start) / (1e-3 * abs(level)))


def write_run(folder, data, skip=()):
    names = [name for name in ["time"] + gainstep.COLUMNS if name not in skip]
    with open(folder / "gainstep.dat", "w") as stream:
        stream.write(" " + "".join(f"{name:<18}" for name in names) + "\n")
        for row in zip(*(data[name] for name in names)):
            stream.write("".join(f" {value:.10e}" for value in row) + " \n")


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "jackdiffamp.gainstep"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


# KNOWN ANSWERS

def test_settling_ready_margin_and_excursion():
    data, takes = run()
    figures, results = gainstep.analyse(data)

    first = expected_settle(0.4, 0.2, 30 * NS)
    second = expected_settle(0.2, 0.8, 60 * NS)
    assert results["change 1"][0] == pytest.approx(first, abs=1 * NS)
    assert results["change 2"][0] == pytest.approx(second, abs=1 * NS)
    assert figures["settle_ns"] == pytest.approx(1e9 * second, abs=1)
    # ready rises a fixed time after each taking edge, so the slower change has the least margin.
    assert figures["ready_margin_ns"] == pytest.approx(1e9 * (READY_AFTER_TAKE + 0.5 * NS - second), abs=1.5)
    assert figures["reset_excursion_mv"] == pytest.approx(50, abs=0.5)


def test_wake_up_margin():
    data, takes = run()
    _, results = gainstep.analyse(data)
    fall = taking_edge(POWER_DOWN[1])
    entered = WAKE_TAU * math.log(1000)
    assert results["wake-up"][0] is None
    assert results["wake-up"][1] == pytest.approx(READY_AFTER_WAKE + 0.5 * NS - entered, abs=2 * NS)


def test_wake_up_common_mode_counts():
    # The common mode returns with twice the differential time constant. From 10 mV low it is
    # within 5 mV before the differential output is in its band; from 0.3 V low it is later.
    data, _ = run(cm_dip=0.01)
    _, results = gainstep.analyse(data)
    assert results["wake-up"][1] == pytest.approx(READY_AFTER_WAKE + 0.5 * NS - WAKE_TAU * math.log(1000), abs=2 * NS)
    data, _ = run(cm_dip=0.3)
    _, results = gainstep.analyse(data)
    # The final level is the mean over the window before the reset, where a little of the dip is left.
    tau = 2 * WAKE_TAU
    start = RESETS[0][0] - gainstep.FINAL_WINDOW - taking_edge(POWER_DOWN[1])
    left = 0.3 * tau / gainstep.FINAL_WINDOW * (math.exp(-start / tau) - math.exp(-(start + gainstep.FINAL_WINDOW) / tau))
    entered = tau * math.log(0.3 / (gainstep.CM_BAND + left))
    assert results["wake-up"][1] == pytest.approx(READY_AFTER_WAKE + 0.5 * NS - entered, abs=2 * NS)


def test_missing_wake_up_fails():
    data, _ = run()
    data["pd"] = [0.0] * len(data["time"])
    with pytest.raises(waveform.WaveformError, match="0 wake-ups before the first reset"):
        gainstep.analyse(data)


def test_startup_margin_counts():
    # A start-up that settles after ready has risen gives a negative margin.
    data, _ = run(ready_after_release=0.2 * US)
    figures, results = gainstep.analyse(data)
    late = 200 * NS * math.log(1000) - (RELEASE + 0.2 * US + 0.5 * NS)
    assert results["start-up"][1] == pytest.approx(-late, abs=2 * NS)
    assert figures["ready_margin_ns"] == pytest.approx(-1e9 * late, abs=2)


@pytest.mark.parametrize("taus", [(30 * NS, 60 * NS), (60 * NS, 30 * NS)])
def test_worst_change_in_either_order(taus):
    data, _ = run(levels=(0.4, 0.8, 0.4), taus=taus)
    figures, _ = gainstep.analyse(data)
    slow = expected_settle(0.4, 0.8, 60 * NS) if taus[0] > taus[1] else expected_settle(0.8, 0.4, 60 * NS)
    assert figures["settle_ns"] == pytest.approx(1e9 * slow, abs=1)


@pytest.mark.parametrize("spike", [0.05, -0.08])
def test_excursion_either_direction(spike):
    data, _ = run(spike=spike)
    figures, _ = gainstep.analyse(data)
    # The output steps down at the reset, so a kick downwards is counted from the lower level.
    assert figures["reset_excursion_mv"] == pytest.approx(1e3 * abs(spike), abs=0.5)


def test_figures_printed(tmp_path):
    data, _ = run()
    write_run(tmp_path, data)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    names = [line.partition(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["settle_ns", "ready_margin_ns", "reset_excursion_mv"]
    assert (tmp_path / "gainstep_events.txt").read_text().count("change") == 2


# FAILURES

def test_ready_that_never_rises_fails():
    data, _ = run(ready_late=(1,))
    with pytest.raises(waveform.WaveformError, match="ready does not rise"):
        gainstep.analyse(data)


def test_output_that_does_not_follow_fails():
    data, _ = run(levels=(0.4, 0.4, 0.8))
    with pytest.raises(waveform.WaveformError, match="does not follow"):
        gainstep.analyse(data)


def test_controls_away_from_a_clock_edge_fail():
    data, _ = run(control_delay=13 * NS)
    with pytest.raises(waveform.WaveformError, match="away from a clock edge"):
        gainstep.analyse(data)


def test_one_reset_fails():
    data, _ = run(resets=RESETS[:1])
    with pytest.raises(waveform.WaveformError, match="resets"):
        gainstep.analyse(data)


def test_missing_column_fails(tmp_path):
    data, _ = run()
    write_run(tmp_path, data, skip=("ready",))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "ready" in result.stderr


def test_missing_file_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_garbled_file_fails(tmp_path):
    data, _ = run()
    write_run(tmp_path, data)
    text = (tmp_path / "gainstep.dat").read_text().splitlines()
    text[500] = text[500].replace("e-", "x-", 1)
    (tmp_path / "gainstep.dat").write_text("\n".join(text) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
