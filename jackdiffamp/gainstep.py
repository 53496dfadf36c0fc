import sys

from jackdiffamp import waveform

FINAL_WINDOW = 200e-9  # output level taken as the average over this
TOLERANCE = 1e-3  # share of the new output level
MIN_OUTPUT_STEP = 0.02  # V, least move of the differential output at a change
TAKE_DELAY = 10e-9  # longest time from the taking clock edge to the first control's edge
SAME_EDGE = 5e-9  # code bits' edges closer than this are one change
CONTROLS = ["rin2_drive", "rin1_drive", "rf8_drive", "rf4_drive"]
CM_BAND = 5e-3  # V, output common mode about its final value after a wake-up
COLUMNS = ["vod", "outp", "outn", "clk", "rst_n", "gain0", "gain1", "ready", "enable", "pd"] + CONTROLS


def crossings(time, values, level, rising):
    """Interpolated times at which values passes level in one direction."""
    moments = []
    for index in range(len(time) - 1):
        low, high = values[index], values[index + 1]
        if (low < level <= high) if rising else (low > level >= high):
            moments.append(time[index] + (level - low) / (high - low) * (time[index + 1] - time[index]))
    return moments


def edges(time, values, level):
    return sorted(crossings(time, values, level, True) + crossings(time, values, level, False))


def first_after(moments, start, stop=float("inf")):
    for moment in moments:
        if start < moment < stop:
            return moment
    return None


def final_level(time, vod, end):
    return waveform.window_mean(time, vod, end - FINAL_WINDOW, end)


def settled_at(time, vod, start, end, final):
    """Time at which vod enters, for good, the band about final, between start and the final window."""
    return waveform.settled(time, vod, start, end - FINAL_WINDOW, final, TOLERANCE * abs(final))


def excursion(time, values, start, end):
    """Largest distance of values outside the span of its levels before start and before end."""
    before = waveform.window_mean(time, values, start - FINAL_WINDOW, start)
    after = waveform.window_mean(time, values, end - FINAL_WINDOW, end)
    low, high = min(before, after), max(before, after)
    return max(max(low - values[index], values[index] - high, 0.0) for index in waveform.between(time, start, end))


def gain_changes(data):
    """The logic's events: clock edges, releases, resets after the first release, and each code
    change between that release and the first reset, as (pins, end of its interval, taking edge)."""
    time = data["time"]
    logic_high = max(data["clk"])
    if logic_high < 0.5:
        raise waveform.WaveformError("the clock never rises")
    threshold = logic_high / 2

    clock = crossings(time, data["clk"], threshold, True)
    releases = crossings(time, data["rst_n"], threshold, True)
    if not releases:
        raise waveform.WaveformError("rst_n is never released")
    resets = [moment for moment in crossings(time, data["rst_n"], threshold, False) if moment > releases[0]]
    if not resets:
        raise waveform.WaveformError("no reset after the release")

    # The two code bits may switch together: one change.
    codes = sorted(edges(time, data["gain0"], threshold) + edges(time, data["gain1"], threshold))
    codes = [moment for number, moment in enumerate(codes) if number == 0 or moment - codes[number - 1] > SAME_EDGE]
    pins = [moment for moment in codes if releases[0] < moment < resets[0]]
    if not pins:
        raise waveform.WaveformError("no code change between the release and the first reset")

    # A change's output is judged up to the next code change, power-down or reset.
    downs = crossings(time, data["enable"], threshold, False)
    controls = sorted(moment for name in CONTROLS for moment in edges(time, data[name], threshold))
    changes = []
    for change in pins:
        end = min(moment for moment in pins + downs + [resets[0]] if moment > change)
        moved = first_after(controls, change, end)
        if moved is None:
            raise waveform.WaveformError(f"no control moves after the code change at {change:.4g} s")
        taken = max((edge for edge in clock if edge < moved), default=None)
        if taken is None or moved - taken > TAKE_DELAY:
            raise waveform.WaveformError(f"the controls move at {moved:.4g} s, away from a clock edge")
        changes.append((change, end, taken))
    # pd pulses, each as its rise and its fall
    rises = crossings(time, data["pd"], threshold, True)
    falls = crossings(time, data["pd"], threshold, False)
    if len(rises) != len(falls) or any(fall < rise for rise, fall in zip(rises, falls)):
        raise waveform.WaveformError("pd does not rise and fall in turn")
    return {"threshold": threshold, "clock": clock, "releases": releases, "resets": resets, "changes": changes,
            "power_downs": list(zip(rises, falls))}


def analyse(data):
    time = data["time"]
    events = gain_changes(data)
    release, resets = events["releases"][0], events["resets"]
    if len(resets) < 2:
        raise waveform.WaveformError(f"{len(resets)} resets after the release, expected 2")
    ready_rises = crossings(time, data["ready"], events["threshold"], True)
    changes = events["changes"]

    # START-UP
    # The output's level before the first change, against ready's first rise
    first = changes[0][0]
    previous = final_level(time, data["vod"], first)
    entered = settled_at(time, data["vod"], time[0], first, previous)
    ready = first_after(ready_rises, release, first)
    if ready is None:
        raise waveform.WaveformError("ready does not rise after the release")
    results = {"start-up": (None, ready - entered)}

    # GAIN CHANGES
    for number, (change, end, taken) in enumerate(changes, start=1):
        final = final_level(time, data["vod"], end)
        if abs(final - previous) < MIN_OUTPUT_STEP:
            raise waveform.WaveformError(f"the output does not follow the change at {change:.4g} s")
        entered = settled_at(time, data["vod"], taken, end, final)
        ready = first_after(ready_rises, taken, end)
        if ready is None:
            raise waveform.WaveformError(f"ready does not rise after the change at {change:.4g} s")
        results[f"change {number}"] = (entered - taken, ready - entered)
        previous = final

    # WAKE-UP
    # From pd's fall to the differential output in its band and the common mode within CM_BAND
    wakes = [fall for _, fall in events["power_downs"] if release < fall < resets[0]]
    if len(wakes) != 1:
        raise waveform.WaveformError(f"{len(wakes)} wake-ups before the first reset, expected 1")
    fall, end = wakes[0], resets[0]
    final = final_level(time, data["vod"], end)
    entered = settled_at(time, data["vod"], fall, end, final)
    vcm = [(p + n) / 2 for p, n in zip(data["outp"], data["outn"])]
    final_cm = final_level(time, vcm, end)
    entered = max(entered, waveform.entered(time, vcm, fall, end - FINAL_WINDOW, final_cm, CM_BAND))
    ready = first_after(ready_rises, fall, end)
    if ready is None:
        raise waveform.WaveformError(f"ready does not rise after the wake-up at {fall:.4g} s")
    results["wake-up"] = (None, ready - entered)

    # RESETS
    ends = [first_after(events["releases"], reset) or time[-1] for reset in resets]
    peak = max(excursion(time, data[name], reset, end)
               for reset, end in zip(resets, ends) for name in ("outp", "outn"))

    return {
        "settle_ns": 1e9 * max(settle for settle, _ in results.values() if settle is not None),
        "ready_margin_ns": 1e9 * min(margin for _, margin in results.values()),
        "reset_excursion_mv": 1e3 * peak,
    }, results


def main():
    try:
        data = waveform.read_wrdata(waveform.run_file("gainstep.dat"), COLUMNS)
        figures, results = analyse(data)
        with open(waveform.run_file("gainstep_events.txt"), "w") as stream:
            for name, (settle, margin) in results.items():
                settle_text = "-" if settle is None else f"{1e9 * settle:.1f}"
                stream.write(f"{name}: settle_ns {settle_text} ready_margin_ns {1e9 * margin:.1f}\n")
        waveform.report(figures)
    except waveform.WaveformError as error:
        print(f"gainstep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
