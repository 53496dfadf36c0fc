import bisect
import math
import os


class WaveformError(Exception):
    pass


def run_file(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveformError("SIGNOFF_DIR is not set")
    return os.path.join(folder, name)


def read_wrdata(path, names, scale="time"):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error.strerror}") from None
    if not lines:
        raise WaveformError(f"{path} is empty")

    header = [name.lower() for name in lines[0]]
    if header[0] != scale:
        raise WaveformError(f"{path} has no {scale} column in its header")
    missing = [name for name in names if name not in header]
    if missing:
        raise WaveformError(f"{path} lacks the column(s) {', '.join(missing)}")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise WaveformError(f"{path} line {number}: {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path} line {number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path} line {number}: non-finite value")
        rows.append(values)
    if len(rows) < 3:
        raise WaveformError(f"{path} holds fewer than 3 samples")

    columns = {name: [row[header.index(name)] for row in rows] for name in [scale] + list(names)}
    sweep = columns[scale]
    for index in range(1, len(sweep)):
        if sweep[index] <= sweep[index - 1]:
            raise WaveformError(f"{path}: {scale} does not increase at sample {index + 1}")
    return columns


def crossing(time, values, level, start, stop):
    """First time in samples start..stop at which values reaches level, interpolated."""
    for index in range(start, stop):
        low, high = values[index], values[index + 1]
        if low == level:
            return time[index]
        if (low - level) * (high - level) < 0:
            share = (level - low) / (high - low)
            return time[index] + share * (time[index + 1] - time[index])
        if high == level:
            return time[index + 1]
    raise WaveformError(f"no crossing of {level:.6g} between {time[start]:.4g} s and {time[stop]:.4g} s")


def find_edges(time, stimulus, min_step):
    """Edges of a stepped stimulus: start time, level before and level after.

    Consecutive moving samples form one edge. Its start is extrapolated from
    the 10% and 90% crossings, which is exact for a straight ramp whatever
    the sampling.
    """
    span = max(stimulus) - min(stimulus)
    still = 1e-9 * max(span, 1e-3)
    edges = []
    index = 0
    last = len(time) - 1
    while index < last:
        if abs(stimulus[index + 1] - stimulus[index]) <= still:
            index += 1
            continue
        first = index
        while index < last and abs(stimulus[index + 1] - stimulus[index]) > still:
            index += 1
        before, after = stimulus[first], stimulus[index]
        if abs(after - before) < min_step:
            raise WaveformError(
                f"stimulus moves by {after - before:.4g} near {time[first]:.4g} s, "
                f"less than a step of {min_step:.4g}"
            )
        t10 = crossing(time, stimulus, before + 0.1 * (after - before), first, index)
        t90 = crossing(time, stimulus, before + 0.9 * (after - before), first, index)
        edges.append((t10 - 0.125 * (t90 - t10), before, after))
    if not edges:
        raise WaveformError("no step found in the stimulus")
    return edges


def value_at(time, values, moment):
    index = bisect.bisect_right(time, moment)
    if index == 0 or index == len(time):
        raise WaveformError(f"{moment:.4g} s lies outside the waveform")
    share = (moment - time[index - 1]) / (time[index] - time[index - 1])
    return values[index - 1] + share * (values[index] - values[index - 1])


def between(time, start, stop):
    return [index for index, moment in enumerate(time) if start <= moment < stop]


def window_mean(time, values, start, stop):
    """Time average from start to just before stop, by the trapezoid rule on the samples."""
    inside = between(time, start, stop)
    if len(inside) < 2:
        raise WaveformError(f"fewer than 2 samples between {start:.4g} s and {stop:.4g} s")
    area = 0.0
    for left, right in zip(inside, inside[1:]):
        area += (values[left] + values[right]) / 2 * (time[right] - time[left])
    return area / (time[inside[-1]] - time[inside[0]])


def settled(time, values, start, stop, final, band):
    """Time at which values enters, for good, the band about final, between start and stop."""
    inside = between(time, start, stop)
    outside = [index for index in inside if abs(values[index] - final) > band]
    if not outside or outside[-1] == inside[-1]:
        raise WaveformError(f"not settled within {start:.4g} to {stop:.4g} s")
    last = outside[-1]
    boundary = final + band if values[last] > final else final - band
    return crossing(time, values, boundary, last, last + 1)


def entered(time, values, start, stop, final, band):
    """As settled, but start itself when values never leaves the band between start and stop."""
    if all(abs(values[index] - final) <= band for index in between(time, start, stop)):
        return start
    return settled(time, values, start, stop, final, band)


def intervals(time, edges, window):
    """Start and end of the interval that follows each edge, checked for room.

    An interval ends just before the next edge starts, or with the data. The
    level before the first edge is read from the window just ahead of it.
    """
    starts = [edge[0] for edge in edges]
    ends = starts[1:] + [math.nextafter(time[-1], math.inf)]
    if starts[0] - window < time[0]:
        raise WaveformError("the first step comes too early to read the level before it")
    for start, end in zip(starts, ends):
        if end - start <= 2 * window:
            raise WaveformError(f"the interval after the step at {start:.4g} s is too short")
    return list(zip(starts, ends))


def both_directions(edges):
    rising = [edge for edge in edges if edge[2] > edge[1]]
    if not rising or len(rising) == len(edges):
        raise WaveformError("the stimulus does not step both up and down")


def report(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise WaveformError(f"{name} is not finite")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
