import re
import sys

from jackdiffamp import waveform

FINAL_WINDOW = 200e-9  # output levels taken as the average over this
DM_TOLERANCE = 1e-3  # share of the final differential output
CM_BAND = 5e-3  # V, output common mode about its final value
INPUT_DELAY = 1e-6  # pin current read from this long after pd's rise
MIN_INPUT_STEP = 0.01  # V, least differential step at the pins
SOURCE_OHMS = 50  # each input's source resistance, between vid and the pins
GAIN_TOLERANCE = 0.02  # a final output further than this from the gain's is not a working amplifier
# A wake-up that has not settled by the end of its window is reported as the window's length,
# which must then lie over the row's 5 us
MIN_WINDOW = 6e-6
COLUMNS = ["vod", "outp", "outn", "pd", "idd", "iinp", "iinn", "vid", "vid_pins", "gain"]  # vid at the sources

# Cells whose every MOS gate voltage is checked, their instance in jackdiffamp_loop, and the
# nets of jackdiffamp_loop that are its own ports and so reach the deck under their own names
CHECKED = {"jda_bias": "xbias", "jda_levelshift": "xshift"}
LOOP = "xdut.xloop"
LOOP_PORTS = {"vdd", "vss", "pd", "rin2_on", "rin1_off", "rf8_on", "rf4_off"}
# jda_ota's output-stage holds are checked by their nets, as the extracted core has lost their names
HOLDS = [("n", f"{LOOP}.pd_h_n", "vss", "vss")]


def power_down_intervals(time, pd):
    """Intervals with pd above half its swing: (rise, fall), rise None when pd starts high."""
    threshold = (max(pd) + min(pd)) / 2
    intervals, rise = [], None if pd[0] > threshold else False
    for index in range(len(time) - 1):
        low, high = pd[index], pd[index + 1]
        if low <= threshold < high:
            rise = waveform.crossing(time, pd, threshold, index, index + 1)
        elif low > threshold >= high:
            if rise is False:
                raise waveform.WaveformError("pd falls before it has risen")
            intervals.append((rise, waveform.crossing(time, pd, threshold, index, index + 1)))
            rise = False
    if rise is not False:
        raise waveform.WaveformError("pd is still high at the end of the run")
    return intervals


def input_steps(time, vid):
    return [edge[0] for edge in waveform.find_edges(time, vid, MIN_INPUT_STEP)]


def wake_time(data, vcm, fall, end):
    """From pd's fall to the differential output within DM_TOLERANCE and the common mode vcm within
    CM_BAND of their levels over the final window before end, and whether that happened at all.
    An output that never reaches the gain's level, or never settles, counts the whole window."""
    time = data["time"]
    stop = end - FINAL_WINDOW
    if stop - fall < MIN_WINDOW:
        raise waveform.WaveformError(f"the wake-up at {fall:.4g} s has a window shorter than {MIN_WINDOW:.3g} s")
    final_dm = waveform.window_mean(time, data["vod"], stop, end)
    final_cm = waveform.window_mean(time, vcm, stop, end)
    expected = waveform.window_mean(time, data["gain"], stop, end) * waveform.window_mean(time, data["vid_pins"], stop, end)
    if abs(final_dm - expected) > GAIN_TOLERANCE * abs(expected):
        return stop - fall, False
    try:
        dm = waveform.settled(time, data["vod"], fall, stop, final_dm, DM_TOLERANCE * abs(final_dm))
        cm = waveform.entered(time, vcm, fall, stop, final_cm, CM_BAND)
    except waveform.WaveformError:
        return stop - fall, False
    return max(dm, cm) - fall, True


def analyse(data):
    time = data["time"]
    downs = power_down_intervals(time, data["pd"])
    if len(downs) != 2 or downs[0][0] is not None or downs[1][0] is None:
        raise waveform.WaveformError("expected a power-down from the start and one entered later")
    steps = input_steps(time, data["vid"])
    vcm = [(p + n) / 2 for p, n in zip(data["outp"], data["outn"])]

    figures = {"wake_us": 0.0, "wake_bound": 0, "pd_ua": 0.0, "pd_input_ua": 0.0}
    cases = {}
    for name, (rise, fall) in zip(("long power-down", "after a run"), downs):
        # Pins at vicm from INPUT_DELAY after the rise to the differential step ahead of the wake-up
        lead = [step for step in steps if (rise or time[0]) < step < fall]
        if not lead:
            raise waveform.WaveformError(f"no differential input ahead of the wake-up at {fall:.4g} s")
        start = time[0] if rise is None else rise + INPUT_DELAY
        quiet = waveform.between(time, start, lead[0])
        if len(quiet) < 2:
            raise waveform.WaveformError(f"no power-down samples with the pins at vicm before {fall:.4g} s")
        supply = waveform.window_mean(time, data["idd"], max(start, lead[0] - 1e-6), lead[0])
        pins = max(abs(data[pin][index]) for pin in ("iinp", "iinn") for index in quiet)

        # Power-down input resistance, from the differential input ahead of the second wake-up
        if rise is not None:
            window = (fall - FINAL_WINDOW, fall)
            current = (waveform.window_mean(time, data["iinp"], *window)
                       - waveform.window_mean(time, data["iinn"], *window)) / 2
            if abs(current) < 1e-12:
                raise waveform.WaveformError("no differential current into the pins in power-down")
            source = waveform.window_mean(time, data["vid"], *window)
            figures["pd_input_kohm"] = 1e-3 * (source - 2 * SOURCE_OHMS * current) / current

        after = [step for step in steps if step > fall]
        end = after[0] if after else time[-1]
        wake, settled = wake_time(data, vcm, fall, end)
        cases[name] = (1e6 * wake, settled, 1e6 * supply, 1e6 * pins)
        if not settled:
            figures["wake_bound"] = 1
        figures["wake_us"] = max(figures["wake_us"], 1e6 * wake)
        figures["pd_ua"] = max(figures["pd_ua"], 1e6 * supply)
        figures["pd_input_ua"] = max(figures["pd_input_ua"], 1e6 * pins)
    return figures, cases


def subcircuits(netlist):
    """Ports and MOS devices (name, type, drain, gate, source) of each subcircuit in a netlist."""
    cells, current = {}, None
    lines = re.sub(r"\n\+", " ", netlist).splitlines()
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = cells.setdefault(fields[1], {"ports": fields[2:], "mos": []})
        elif keyword.startswith(".ends"):
            current = None
        elif current is not None and keyword.startswith("x"):
            model = next((field for field in fields[1:] if field in ("sg13_hv_nmos", "sg13_hv_pmos")), None)
            if model:
                current["mos"].append((fields[0], model[-4], fields[1], fields[2], fields[3]))
    return cells


def gate_voltage(cells, columns):
    """Largest gate-to-source voltage over the run, of every MOS in the checked cells and the
    output-stage holds, the source being the drain or source terminal nearer the channel's
    off rail (the lower for NMOS, the higher for PMOS)."""
    devices = []
    for cell, instance in CHECKED.items():
        if cell not in cells:
            raise waveform.WaveformError(f"the netlist has no subcircuit {cell}")

        def node(net, ports=cells[cell]["ports"], instance=instance):
            if net in ports:
                return net if net in LOOP_PORTS else f"{LOOP}.{net}"
            return f"{LOOP}.{instance}.{net}"

        for name, kind, drain, gate, source in cells[cell]["mos"]:
            devices.append((f"{instance}.{name}", kind, node(drain), node(gate), node(source)))
    devices += [(f"output-stage hold {gate}", kind, drain, gate, source) for kind, gate, drain, source in HOLDS]

    worst, where = 0.0, None
    for name, kind, drain, gate, source in devices:
        missing = [net for net in (drain, gate, source) if net not in columns]
        if missing:
            raise waveform.WaveformError(f"{name}: the run saved no {', '.join(missing)}")
        for d, g, s in zip(columns[drain], columns[gate], columns[source]):
            vgs = g - min(d, s) if kind == "n" else max(d, s) - g
            if vgs > worst:
                worst, where = vgs, name
    return worst, where


def read_gates(path):
    try:
        with open(path) as stream:
            names = stream.readline().lower().split()
    except OSError as error:
        raise waveform.WaveformError(f"cannot read {path}: {error.strerror}") from None
    if not names or names[0] != "time":
        raise waveform.WaveformError(f"{path} has no header")
    return waveform.read_wrdata(path, names[1:])


def main():
    try:
        data = waveform.read_wrdata(waveform.run_file("wake.dat"), COLUMNS)
        figures, cases = analyse(data)
        try:
            with open(waveform.run_file("cells.spice")) as stream:
                cells = subcircuits(stream.read())
        except OSError as error:
            raise waveform.WaveformError(f"cannot read the run's netlist: {error.strerror}") from None
        vgs, device = gate_voltage(cells, read_gates(waveform.run_file("wake_gates.dat")))
        figures["vgs_max_v"] = vgs
        with open(waveform.run_file("wake_cases.txt"), "w") as stream:
            for name, (wake, settled, supply, pins) in cases.items():
                bound = "" if settled else " (not settled by the end of its window)"
                stream.write(f"{name}: wake_us {wake:.3f}{bound} pd_ua {supply:.4f} pd_input_ua {pins:.4f}\n")
            stream.write(f"largest gate-to-source voltage: {vgs:.3f} V at {device}\n")
        waveform.report(figures)
    except waveform.WaveformError as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
