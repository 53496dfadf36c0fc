import sys

from jackdiffamp import waveform

FINAL_WINDOW = 200e-9  # output level taken as the average over this
TOLERANCE = 1e-3  # share of the output step
MIN_STIMULUS_STEP = 0.1  # V, source difference
MIN_OUTPUT_STEP = 0.5  # share of the stimulus step


def settling_times(time, vod, stimulus):
    """Settling time of each edge, from the start of the stimulus ramp."""
    edges = waveform.find_edges(time, stimulus, MIN_STIMULUS_STEP)
    waveform.both_directions(edges)
    spans = waveform.intervals(time, edges, FINAL_WINDOW)

    level = waveform.window_mean(time, vod, spans[0][0] - FINAL_WINDOW, spans[0][0])
    results = []
    for (start, end), (_, before, after) in zip(spans, edges):
        final = waveform.window_mean(time, vod, end - FINAL_WINDOW, end)
        step = final - level
        if step * (after - before) < MIN_OUTPUT_STEP * (after - before) ** 2:
            raise waveform.WaveformError(f"the output does not follow the step at {start:.4g} s (it moves {step:.4g} V)")
        band = TOLERANCE * abs(step)

        inside = waveform.between(time, start, end)
        outside = [index for index in inside if abs(vod[index] - final) > band]
        last = outside[-1] if outside else None
        if last is None or last == inside[-1] or time[last + 1] > end - FINAL_WINDOW:
            raise waveform.WaveformError(f"the output never settles after the step at {start:.4g} s")
        boundary = final + band if vod[last] > final else final - band
        entry = waveform.crossing(time, vod, boundary, last, last + 1)

        results.append(entry - start)
        level = final
    return results


def main():
    try:
        data = waveform.read_wrdata(waveform.run_file("settle.dat"), ["vod", "vsrc"])
        times = settling_times(data["time"], data["vod"], data["vsrc"])
        waveform.report({"settle_ns": 1e9 * max(times)})
    except waveform.WaveformError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
