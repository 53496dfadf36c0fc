import sys

from jackdiffamp import waveform

FINAL_WINDOW = 200e-9  # final levels taken as the average over this
DM_BAND = 1e-3  # V, differential output
CM_BAND = 5e-3  # V, output common mode
MIN_STIMULUS_STEP = 0.3  # V, source difference
MIN_CLIP = 0.1  # V, shortfall of the output against four times the overdrive


def recovery_time(time, values, band, start, end):
    """Time from start until values stay within band of their final level."""
    final = waveform.window_mean(time, values, end - FINAL_WINDOW, end)
    inside = waveform.between(time, start, end)
    outside = [index for index in inside if abs(values[index] - final) > band]
    if not outside:
        return 0.0
    last = outside[-1]
    if last == inside[-1] or time[last + 1] > end - FINAL_WINDOW:
        raise waveform.WaveformError(f"the output never returns within {band * 1e3:.3g} mV after {start:.4g} s")
    boundary = final + band if values[last] > final else final - band
    return waveform.crossing(time, values, boundary, last, last + 1) - start


def recovery(time, vod, voc, stimulus):
    """DM and CM recovery times after the overdrive, which must have clipped the outputs."""
    edges = waveform.find_edges(time, stimulus, MIN_STIMULUS_STEP)
    if len(edges) != 2 or not edges[0][2] > edges[0][1] > 0 or not edges[1][2] < edges[1][1]:
        raise waveform.WaveformError("the stimulus is not one overdrive pulse above a positive level")
    spans = waveform.intervals(time, edges, FINAL_WINDOW)

    # The pins see the source difference divided by 1.05, and the gain is 4.
    (over_start, over_end), (release, end) = spans
    held = waveform.window_mean(time, vod, over_end - FINAL_WINDOW, over_end)
    demanded = 4 * edges[0][2] / 1.05
    if demanded - held < MIN_CLIP:
        raise waveform.WaveformError(f"the outputs do not clip ({held:.4g} V held against {demanded:.4g} V demanded)")

    dm = recovery_time(time, vod, DM_BAND, release, end)
    cm = recovery_time(time, voc, CM_BAND, release, end)
    return dm, cm


def main():
    try:
        data = waveform.read_wrdata(waveform.run_file("overdrive.dat"), ["vod", "voc", "vsrc"])
        dm, cm = recovery(data["time"], data["vod"], data["voc"], data["vsrc"])
        waveform.report({
            "dm_recover_ns": 1e9 * dm,
            "cm_recover_ns": 1e9 * cm,
            "recover_ns": 1e9 * max(dm, cm),
        })
    except waveform.WaveformError as error:
        print(f"overdrive: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
