import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from jackdiffamp import wake, waveform

ROOT = Path(__file__).resolve().parent.parent

NS = 1e-9
US = 1e-6
STEP = 10 * NS
WAKE1, POWER_DOWN, WAKE2, STOP = 2 * US, 10 * US, 14 * US, 22 * US
LEAD = 0.5 * US
VOCM = 1.2
VOD = 0.5
IDD_DOWN = 0.2e-6
IDD_RUN = 1.6e-3
PIN_DOWN = 0.05e-6
R_DOWN = 110e3  # differential input resistance in power-down


# SYNTHETIC RUN

def ramp(moment, edge, low, high):
    """low before edge, high from edge + 1 ns, a straight line between."""
    if moment <= edge:
        return low
    if moment >= edge + NS:
        return high
    return low + (high - low) * (moment - edge) / NS


def run(wake_tau=0.5 * US, wake_delay=1.0 * US, cm_error=0.0, cm_tau=0.5 * US, pd_end=None, stop=STOP):
    """Columns of a wake run: a power-down from the start, a wake-up, a run, a power-down and a
    second wake-up, each wake-up an exponential approach after a dead time."""
    time = [index * STEP for index in range(int(round(stop / STEP)) + 1)]
    pd_end = WAKE2 if pd_end is None else pd_end
    data = {name: [] for name in wake.COLUMNS}
    for moment in time:
        pd = 1.2 * (ramp(moment, POWER_DOWN, 0, 1) - ramp(moment, pd_end, 0, 1) + 1 - ramp(moment, WAKE1, 0, 1))
        high = pd > 0.6
        vid = (ramp(moment, WAKE1 - LEAD, 0, 1) - ramp(moment, POWER_DOWN - LEAD, 0, 1)
               + ramp(moment, WAKE2 - LEAD, 0, 1)) * VOD / 4
        awake = [moment - fall for fall in (WAKE1, pd_end) if moment >= fall]
        if high or not awake:
            vod, vcm = 0.0, VOCM
        else:
            since = min(awake)
            target = VOD if vid > 0 else 0.0
            share = 0.0 if since < wake_delay else 1 - math.exp(-(since - wake_delay) / wake_tau)
            vod = target * share
            vcm = VOCM + cm_error * (1.0 if since < wake_delay else math.exp(-(since - wake_delay) / cm_tau))
        data["vod"].append(vod)
        data["outp"].append(vcm + vod / 2)
        data["outn"].append(vcm - vod / 2)
        data["pd"].append(pd)
        data["idd"].append(IDD_DOWN if high else IDD_RUN)
        signal = vid / (R_DOWN + 2 * wake.SOURCE_OHMS)
        data["iinp"].append(PIN_DOWN + signal if high else 30e-6)
        data["iinn"].append(PIN_DOWN - signal if high else -30e-6)
        data["vid"].append(vid)
        data["vid_pins"].append(vid)
        data["gain"].append(4.0)
    data["time"] = time
    return data


def expected_wake(tau, delay):
    return delay + tau * math.log(1 / wake.DM_TOLERANCE)


# ANALYSIS

def test_figures_of_a_clean_run():
    figures, cases = wake.analyse(run())
    assert figures["wake_us"] == pytest.approx(expected_wake(0.5 * US, 1.0 * US) / US, abs=0.02)
    assert figures["pd_ua"] == pytest.approx(IDD_DOWN / US, rel=1e-6)
    assert figures["pd_input_ua"] == pytest.approx(PIN_DOWN / US, rel=1e-6)
    assert set(cases) == {"long power-down", "after a run"}
    assert figures["pd_input_kohm"] == pytest.approx(R_DOWN / 1e3, rel=1e-6)


def test_the_slower_wake_up_sets_the_figure():
    figures, _ = wake.analyse(run(wake_tau=0.6 * US))
    assert figures["wake_us"] == pytest.approx(expected_wake(0.6 * US, 1.0 * US) / US, abs=0.05)


def test_a_common_mode_still_moving_sets_the_figure():
    figures, _ = wake.analyse(run(cm_error=0.5, cm_tau=1.0 * US))
    # 0.5 V of CM error decays to 5 mV about a microsecond after the differential output enters its band
    assert figures["wake_us"] > expected_wake(0.5 * US, 1.0 * US) / US + 0.8
    assert figures["wake_us"] == pytest.approx((1.0 * US + 1.0 * US * math.log(100)) / US, abs=0.3)


def test_a_wake_up_that_never_settles_counts_its_window():
    figures, cases = wake.analyse(run(wake_tau=5 * US))
    # The first wake-up's window ends at the input step ahead of the second power-down, the
    # second's with the run.
    assert cases["long power-down"][0] == pytest.approx((POWER_DOWN - LEAD - wake.FINAL_WINDOW - WAKE1) / US, abs=0.01)
    assert cases["long power-down"][1] is False
    assert figures["wake_us"] == pytest.approx((STOP - wake.FINAL_WINDOW - WAKE2) / US, abs=0.01)
    assert figures["wake_bound"] == 1


def test_an_output_short_of_the_gain_counts_its_window():
    data = run()
    data["gain"] = [8.0] * len(data["time"])
    figures, _ = wake.analyse(data)
    assert figures["wake_bound"] == 1
    assert figures["wake_us"] > 7


def test_a_short_window_fails():
    data = run()
    with pytest.raises(waveform.WaveformError, match="window shorter"):
        wake.wake_time(data, [(p + n) / 2 for p, n in zip(data["outp"], data["outn"])], WAKE1, WAKE1 + 5 * US)


def test_a_run_without_the_second_power_down_fails():
    data = run()
    data["pd"] = [value if moment < POWER_DOWN - US else 0.0 for moment, value in zip(data["time"], data["pd"])]
    with pytest.raises(waveform.WaveformError, match="expected a power-down"):
        wake.analyse(data)


def test_pd_high_at_the_end_fails():
    data = run(pd_end=STOP + US)
    with pytest.raises(waveform.WaveformError, match="still high"):
        wake.analyse(data)


# GATE VOLTAGES

NETLIST = """* test netlist
.subckt jda_bias vbn pd_h_n run_p vdd vss
xhold vbn pd_h_n vss vss sg13_hv_nmos w=1u l=0.6u
xpull vbp run_p
+ vdd vdd sg13_hv_pmos w=1u l=0.5u
xcap vbn vss cap_cmim w=1u l=1u
.ends
.subckt jda_levelshift pd run_p vdd vss
xsink inner pd vss vss sg13_hv_nmos w=1u l=0.45u
.ends
"""


def gates(**overrides):
    columns = {
        "vdd": [3.6, 3.6], "vss": [0.0, 0.0], "pd": [0.0, 1.3],
        "xdut.xloop.vbn": [0.9, 0.0], "xdut.xloop.pd_h_n": [0.0, 2.5], "xdut.xloop.run_p": [3.6, 1.0],
        "xdut.xloop.xbias.vbp": [2.5, 3.6], "xdut.xloop.xshift.inner": [3.6, 0.0],
    }
    columns.update(overrides)
    return columns


def test_subcircuits_reads_ports_and_mos_only():
    cells = wake.subcircuits(NETLIST)
    assert cells["jda_bias"]["ports"] == ["vbn", "pd_h_n", "run_p", "vdd", "vss"]
    assert [device[:2] for device in cells["jda_bias"]["mos"]] == [("xhold", "n"), ("xpull", "p")]


def test_largest_gate_voltage_and_its_device():
    vgs, device = wake.gate_voltage(wake.subcircuits(NETLIST), gates())
    # the PMOS pull-up in power-down: the higher of vbp and vdd, less run_p
    assert vgs == pytest.approx(2.6)
    assert device == "xbias.xpull"


def test_the_nmos_source_is_the_lower_terminal():
    columns = gates(**{"xdut.xloop.pd_h_n": [0.0, 3.5]})
    vgs, device = wake.gate_voltage(wake.subcircuits(NETLIST), columns)
    assert (vgs, device) == (pytest.approx(3.5), "xbias.xhold")


def test_a_net_the_run_did_not_save_fails():
    columns = gates()
    del columns["xdut.xloop.xshift.inner"]
    with pytest.raises(waveform.WaveformError, match="saved no xdut.xloop.xshift.inner"):
        wake.gate_voltage(wake.subcircuits(NETLIST), columns)


def test_a_missing_cell_fails():
    with pytest.raises(waveform.WaveformError, match="no subcircuit jda_levelshift"):
        wake.gate_voltage(wake.subcircuits(NETLIST.split(".subckt jda_levelshift")[0]), gates())


# THE POST AS SIGNOFF CALLS IT

def write_columns(path, data, names):
    with open(path, "w") as stream:
        stream.write(" ".join(["time"] + names) + "\n")
        for index, moment in enumerate(data["time"]):
            stream.write(" ".join(f"{value:.9e}" for value in [moment] + [data[name][index] for name in names]) + "\n")


def test_main_prints_every_figure(tmp_path):
    write_columns(tmp_path / "wake.dat", run(), wake.COLUMNS)
    (tmp_path / "cells.spice").write_text(NETLIST)
    columns = gates()
    columns["time"] = [0.0, 1e-6, 2e-6]
    for name in list(columns):
        if name != "time":
            columns[name] = columns[name] + [columns[name][-1]]
    write_columns(tmp_path / "wake_gates.dat", columns, [name for name in columns if name != "time"])
    result = subprocess.run([sys.executable, "-m", "jackdiffamp.wake"], cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(printed) == {"wake_us", "wake_bound", "pd_ua", "pd_input_ua", "pd_input_kohm", "vgs_max_v"}
    assert printed["wake_bound"] == "0"
    assert float(printed["vgs_max_v"]) == pytest.approx(2.6)
    assert "after a run" in (tmp_path / "wake_cases.txt").read_text()


def test_main_fails_without_its_data(tmp_path):
    result = subprocess.run([sys.executable, "-m", "jackdiffamp.wake"], cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 1
    assert "cannot read" in result.stderr
