import sys

from jackdiffamp import waveform

FINAL_WINDOW = 200e-9  # final level taken as the average over this
HOLD_OFF = 200e-9  # deviation counted from this long after the step
SETTLED = 0.1e-3  # V, largest deviation allowed in the final window
MIN_EXCURSION = 0.1e-3  # V, floor of the first excursion
MIN_STIMULUS_STEP = 0.05  # V, source common mode


def step_responses(time, voc, stimulus):
    """Deviation after the hold-off and rebound share, for each edge."""
    edges = waveform.find_edges(time, stimulus, MIN_STIMULUS_STEP)
    waveform.both_directions(edges)
    spans = waveform.intervals(time, edges, FINAL_WINDOW)

    results = []
    for start, end in spans:
        final = waveform.window_mean(time, voc, end - FINAL_WINDOW, end)
        inside = waveform.between(time, start, end)
        error = {index: voc[index] - final for index in inside}

        tail = [abs(error[index]) for index in inside if time[index] >= end - FINAL_WINDOW]
        if max(tail) > SETTLED:
            raise waveform.WaveformError(f"the output common mode never settles after the step at {start:.4g} s")
        held = [abs(error[index]) for index in inside if time[index] >= start + HOLD_OFF]
        deviation = max(held + [abs(waveform.value_at(time, voc, start + HOLD_OFF) - final)])

        # The largest deviation is the first excursion, and the rebound is the
        # largest one of opposite sign after it. A kick below MIN_EXCURSION is
        # counted as MIN_EXCURSION, so that ripple on an output that barely
        # moves does not read as a large rebound.
        peak = max(inside, key=lambda index: abs(error[index]))
        sign = 1.0 if error[peak] > 0 else -1.0
        rebound = max([0.0] + [-sign * error[index] for index in inside if index > peak])
        share = rebound / max(abs(error[peak]), MIN_EXCURSION)

        results.append((deviation, share))
    return results


def main():
    try:
        data = waveform.read_wrdata(waveform.run_file("cmstep.dat"), ["voc", "vsrc"])
        results = step_responses(data["time"], data["voc"], data["vsrc"])
        waveform.report({
            "dev_mv": 1e3 * max(deviation for deviation, _ in results),
            "rebound_pct": 100 * max(share for _, share in results),
        })
    except waveform.WaveformError as error:
        print(f"cmstep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
