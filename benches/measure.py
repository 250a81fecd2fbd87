"""Waveform measurements for the benches."""

import operator
from pathlib import Path
from typing import NamedTuple

import numpy as np

EDGES = ("rise", "fall", "both")
HYSTERESIS = 0.02
PS = 1e-12


class StaticPhaseError(NamedTuple):
    mean: float
    magnitude: float


class Spacing(NamedTuple):
    errors: np.ndarray
    worst: float
    pair: int


def _samples(name, values, length=None):
    array = np.asarray(values, dtype=float)
    if length is not None and array.ndim == 0:
        array = np.full(length, float(array))
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D array")
    if length is not None and array.size != length:
        raise ValueError(f"{name} has {array.size} samples, time has {length}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinite values")
    return array


def _time(time):
    array = _samples("time", time)
    if array.size < 2:
        raise ValueError("time needs at least 2 samples")
    if np.any(np.diff(array) <= 0):
        raise ValueError("time is not strictly increasing")
    return array


def _edges(name, edges, minimum=1):
    array = np.asarray(edges, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be a 1-D array of edge times")
    if array.size < minimum:
        raise ValueError(f"{name} has {array.size} edges, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinite edge times")
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} edge times are not strictly increasing")
    return array


def _period(period):
    value = float(period)
    if not np.isfinite(value) or value <= 0:
        raise ValueError(f"period must be positive, got {period}")
    return value


def _nearest(reference, times):
    upper = np.minimum(np.searchsorted(reference, times), reference.size - 1)
    lower = np.maximum(upper - 1, 0)
    closer = np.abs(times - reference[lower]) <= np.abs(times - reference[upper])
    return np.where(closer, reference[lower], reference[upper])


def _last_before(indices, ends):
    if indices.size == 0:
        return np.zeros_like(ends)
    return indices[np.maximum(np.searchsorted(indices, ends) - 1, 0)]


def read_wrdata(path, names, scale="time"):
    """Read the named columns and the scale from an ngspice wrdata file (wr_singlescale,
    wr_vecnames).

    The scale is time for a transient, which must increase, and v-sweep for a DC sweep, which
    may run either way but must not turn back.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"wrdata file {path} does not exist")
    if isinstance(names, str):
        names = [names]

    # Split the lines, keeping line numbers for the messages
    lines = [(number, line.split())
             for number, line in enumerate(path.read_text().splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise ValueError(f"{path} is empty")
    header = [name.lower() for name in lines[0][1]]
    if header[0] != scale.lower():
        raise ValueError(f"{path}: first column is {lines[0][1][0]!r}, expected {scale} "
                         "(write it with wr_singlescale and wr_vecnames set)")

    # Locate the requested columns
    columns = {}
    for name in names:
        if name.lower() not in header:
            raise ValueError(f"{path}: no column {name} among {' '.join(lines[0][1])}")
        columns[name] = header.index(name.lower())

    # Convert the rows
    rows = lines[1:]
    if len(rows) < 2:
        raise ValueError(f"{path} has {len(rows)} data rows, at least 2 needed")
    data = np.empty((len(rows), len(header)))
    for row, (number, fields) in enumerate(rows):
        if len(fields) != len(header):
            raise ValueError(f"{path} line {number}: {len(fields)} fields, expected {len(header)}")
        try:
            data[row] = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path} line {number}: non-numeric field in "
                             f"{' '.join(fields)!r}") from None
    bad = np.flatnonzero(~np.all(np.isfinite(data), axis=1))
    if bad.size:
        raise ValueError(f"{path} line {rows[bad[0]][0]}: NaN or infinite value")
    steps = np.diff(data[:, 0])
    if scale.lower() != "time" and steps[0] < 0:
        steps = -steps
    back = np.flatnonzero(steps <= 0)
    if back.size:
        trend = "increasing" if scale.lower() == "time" else "monotonic"
        raise ValueError(f"{path} line {rows[back[0] + 1][0]}: {scale} is not {trend}")

    result = {scale: data[:, 0]}
    for name, column in columns.items():
        result[name] = data[:, column]
    return result


def crossings(time, v_p, v_n, edge="rise", hysteresis=HYSTERESIS):
    """Times where v_p - v_n crosses zero. v_n can be a scalar threshold."""
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {', '.join(EDGES)}, got {edge!r}")
    if not hysteresis > 0:
        raise ValueError(f"hysteresis must be positive, got {hysteresis}")
    time = _time(time)
    difference = _samples("v_p", v_p, time.size) - _samples("v_n", v_n, time.size)

    # Find each swing from one side of the hysteresis band to the other
    state = np.zeros(time.size, dtype=int)
    state[difference >= hysteresis] = 1
    state[difference <= -hysteresis] = -1
    outside = np.flatnonzero(state)
    levels = state[outside]
    change = np.flatnonzero(levels[1:] != levels[:-1]) + 1
    ends = outside[change]
    rising = levels[change] > 0

    # Take the last zero crossing before each swing leaves the band
    positive = difference > 0
    negative = difference < 0
    ups = np.flatnonzero(negative[:-1] & ~negative[1:])
    downs = np.flatnonzero(positive[:-1] & ~positive[1:])
    starts = np.where(rising, _last_before(ups, ends), _last_before(downs, ends))

    # Interpolate linearly between the two samples around the crossing
    before = difference[starts]
    after = difference[starts + 1]
    times = time[starts] - before * (time[starts + 1] - time[starts]) / (after - before)

    if edge == "rise":
        times = times[rising]
    elif edge == "fall":
        times = times[~rising]
    if times.size == 0:
        raise ValueError(f"no {edge} edges: the signal never swings through "
                         f"+/-{hysteresis} V")
    return times


def phase_errors(ref_edges, fb_edges, period):
    """Per feedback edge, t_fb minus the nearest reference edge, wrapped into (-T/2, T/2].

    Positive means the feedback is late.
    """
    ref = _edges("ref_edges", ref_edges)
    fb = _edges("fb_edges", fb_edges)
    period = _period(period)

    errors = fb - _nearest(ref, fb)
    return errors - period * np.ceil((errors - period / 2) / period)


def check_edge_counts(ref_edges, fb_edges, period, stop=None):
    """Fail when the feedback has lost or gained an edge against the reference.

    Over the span of the feedback edges, each feedback interval must be about one period, and
    the reference must give exactly as many edges as the feedback does. A feedback edge within
    half a period of stop, the end of the record, is left out, because its reference edge may
    fall after the end.
    """
    ref = _edges("ref_edges", ref_edges, minimum=2)
    fb = _edges("fb_edges", fb_edges, minimum=2)
    period = _period(period)
    if stop is not None:
        fb = fb[fb <= float(stop) - period / 2]
        if fb.size < 2:
            raise ValueError(f"fewer than 2 feedback edges end half a period before {stop}")

    # Look for a gap or a doubled edge in either stream
    for name, edges in (("feedback", fb), ("reference", ref)):
        intervals = np.diff(edges) / period
        odd = np.flatnonzero((intervals < 0.5) | (intervals > 1.5))
        if odd.size:
            first = odd[0]
            raise ValueError(f"{name} edge interval of {intervals[first]:.2f} periods after "
                             f"{edges[first] * 1e9:.3f} ns: an edge was swallowed or doubled")

    # Count the reference edges over the same span
    inside = np.count_nonzero((ref >= fb[0] - period / 2) & (ref < fb[-1] + period / 2))
    if inside != fb.size:
        raise ValueError(f"{inside} reference edges against {fb.size} feedback edges over "
                         f"{fb[0] * 1e9:.3f} to {fb[-1] * 1e9:.3f} ns")
    return fb.size


def chain_delay(edges_by_stage, start):
    """Time for the first edge after start to pass from the first edge list to the last.

    Each following list gives its first edge after the one before, so the stages between two
    lists must take less than a period.
    """
    if len(edges_by_stage) < 2:
        raise ValueError(f"need edges of at least 2 stages, got {len(edges_by_stage)}")
    stages = [_edges(f"stage {k} edges", edges) for k, edges in enumerate(edges_by_stage)]
    time = float(start)
    first = None
    for number, edges in enumerate(stages):
        later = edges[edges > time]
        if later.size == 0:
            raise ValueError(f"stage {number} has no edge after {time * 1e9:.3f} ns")
        time = float(later[0])
        if first is None:
            first = time
    return time - first


def static_phase_error(errors, settle_from):
    """Signed mean of the errors from index settle_from on, and its magnitude."""
    errors = _samples("errors", errors)
    if settle_from is None:
        raise ValueError("the phase error never settled, so it has no static value")
    try:
        start = operator.index(settle_from)
    except TypeError:
        raise ValueError(f"settle_from must be an integer index, got {settle_from!r}") from None
    if not 0 <= start < errors.size:
        raise ValueError(f"settle_from {start} is outside the {errors.size} errors")

    mean = float(np.mean(errors[start:]))
    return StaticPhaseError(mean, abs(mean))


def settled_index(errors, tolerance_ps, hold):
    """First index from which every error stays within tolerance_ps of the final mean.

    The final mean is taken over the last hold errors, and at least hold errors must
    follow the index, otherwise the result is None.
    """
    errors = _samples("errors", errors)

    # Reject a tolerance given in seconds, which would settle anything at once
    if not tolerance_ps >= 1e-3:
        raise ValueError(f"tolerance_ps is in picoseconds and must be at least 0.001, "
                         f"got {tolerance_ps}")
    hold = operator.index(hold)
    if hold < 1:
        raise ValueError(f"hold must be at least 1, got {hold}")
    if errors.size < hold:
        raise ValueError(f"{errors.size} errors, fewer than hold = {hold}")

    final = np.mean(errors[-hold:])
    outside = np.flatnonzero(np.abs(errors - final) > tolerance_ps * PS)
    start = int(outside[-1]) + 1 if outside.size else 0
    return start if errors.size - start >= hold else None


def spacing_errors(edges_by_phase, period):
    """Mean spacing error of each adjacent pair of ph1..ph8, ideally period/8 apart.

    Pair i runs from ph(i+1) to the following phase, so pair 7 is the wrap from ph8 to
    the next ph1. Returns the eight errors, the worst magnitude and its pair index.
    """
    if len(edges_by_phase) != 8:
        raise ValueError(f"need edges of 8 phases (ph1..ph8), got {len(edges_by_phase)}")
    phases = [_edges(f"ph{k + 1} edges", edges) for k, edges in enumerate(edges_by_phase)]
    period = _period(period)
    step = period / 8

    # Match each edge to the following phase's edge nearest one step later
    errors = np.empty(8)
    for pair in range(8):
        expected = phases[pair] + step
        following = phases[(pair + 1) % 8]
        gaps = _nearest(following, expected) - expected
        matched = np.abs(gaps) < period / 2
        if not matched.any():
            raise ValueError(f"no ph{(pair + 1) % 8 + 1} edge within half a period of "
                             f"a ph{pair + 1} edge plus period/8")
        errors[pair] = gaps[matched].mean()

    pair = int(np.argmax(np.abs(errors)))
    return Spacing(errors, float(abs(errors[pair])), pair)


def ripple_jitter(edges, period):
    """Peak-to-peak time-interval error of edges against a straight-line fit."""
    edges = _edges("edges", edges, minimum=3)
    period = _period(period)

    # Number the cycles so a missing edge keeps its slot
    cycles = np.rint((edges - edges[0]) / period)
    if np.any(np.diff(cycles) < 1):
        raise ValueError("two edges fall in one period (pass one edge polarity and "
                         "the right period)")

    # Remove the least-squares line
    cycles -= cycles.mean()
    offsets = edges - edges.mean()
    slope = np.dot(cycles, offsets) / np.dot(cycles, cycles)
    return float(np.ptp(offsets - slope * cycles))


def swing(time, values, t_start, t_stop):
    """Lowest and highest sample of a waveform over [t_start, t_stop]."""
    time = _time(time)
    values = _samples("values", values, time.size)
    if not time[0] <= t_start < t_stop <= time[-1]:
        raise ValueError(f"window {t_start}..{t_stop} s is not inside the run "
                         f"{time[0]}..{time[-1]} s")
    inside = (time >= t_start) & (time <= t_stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError("fewer than two samples in the window")
    return float(values[inside].min()), float(values[inside].max())


# A phase output counts as a logic level when it crosses these shares of its rail, as a
# serializer flop's clock needs
SWING_LOW = 0.1
SWING_HIGH = 0.9


def short_swings(swings, low, high):
    """Names whose (lowest, highest) pair fails to reach below low and above high."""
    if not low < high:
        raise ValueError(f"the low level {low} must lie under the high level {high}")
    if not swings:
        raise ValueError("no swings given")
    short = []
    for name, (lowest, highest) in swings.items():
        if not (np.isfinite(lowest) and np.isfinite(highest) and lowest <= highest):
            raise ValueError(f"unreadable swing for {name}: {lowest} to {highest}")
        if lowest > low or highest < high:
            short.append(name)
    return short


def average_power(time, currents_and_voltages, t_start, t_stop):
    """Mean of the sum of current times voltage over [t_start, t_stop], trapezoidal.

    Each current flows out of its supply's positive terminal, which is minus ngspice's
    branch current i(vsource). A voltage can be a scalar.
    """
    time = _time(time)
    if not time[0] <= t_start < t_stop <= time[-1]:
        raise ValueError(f"window {t_start}..{t_stop} s is not inside the run "
                         f"{time[0]}..{time[-1]} s")
    if len(currents_and_voltages) == 0:
        raise ValueError("no supplies given")

    # Sum the supplies
    power = np.zeros(time.size)
    for number, pair in enumerate(currents_and_voltages):
        try:
            current, voltage = pair
        except (TypeError, ValueError):
            raise ValueError(f"supply {number} is not a (current, voltage) pair") from None
        current = np.asarray(current, dtype=float)
        if current.ndim != 1:
            raise ValueError(f"supply {number} current must be a 1-D array")
        power += (_samples(f"supply {number} current", current, time.size)
                  * _samples(f"supply {number} voltage", voltage, time.size))

    # Integrate with the window ends interpolated
    inside = (time > t_start) & (time < t_stop)
    grid = np.concatenate(([t_start], time[inside], [t_stop]))
    values = np.interp(grid, time, power)
    mean = float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2 / (t_stop - t_start))

    # Reject a negative mean, which comes from passing ngspice's branch currents unnegated
    if mean < 0:
        raise ValueError(f"mean power {mean} W is negative, so pass each current as it "
                         "flows out of the supply (-i(vsource))")
    return mean


class Settling(NamedTuple):
    time: float
    change: float
    overshoot: float


def chain_delays(edges_by_stage):
    """Delay of every first-stage edge to the last stage, stamped at the middle of its trip.

    Returns the stamps and the delays. Edges still on their way at the end of the record are
    left out.
    """
    if len(edges_by_stage) < 2:
        raise ValueError(f"need edges of at least 2 stages, got {len(edges_by_stage)}")
    stages = [_edges(f"stage {k} edges", edges) for k, edges in enumerate(edges_by_stage)]

    # Follow each edge until one no longer reaches the last stage, and stop there, because
    # every later edge leaves later and cannot arrive either
    stamps = []
    delays = []
    for edge in stages[0]:
        try:
            delay = chain_delay(stages, np.nextafter(edge, -np.inf))
        except ValueError:
            break
        stamps.append(edge + delay / 2)
        delays.append(delay)
    if not delays:
        raise ValueError(f"no edge passes all {len(stages)} stages")
    return np.array(stamps), np.array(delays)


def settle_time(stamps, values, step, stop, band=0.1, count=4, guard=0.0):
    """Settling of a series after a step at time step, up to time stop.

    The levels before and after are the means of the last count values stamped before step
    and before stop. The time runs from step to the first value after which every value stays
    within band of the change from its final level. Overshoot is past the final level, as a
    fraction of the change. Values stamped less than guard before step count as after it, so
    pass half the longest delay of a series stamped at the middle of each trip.
    """
    stamps = _edges("stamps", stamps, minimum=2)
    values = _samples("values", values, stamps.size)
    if not 0 < band < 1:
        raise ValueError(f"band is a fraction of the change, got {band}")
    count = operator.index(count)
    if count < 1:
        raise ValueError(f"count must be at least 1, got {count}")
    if not stop > step:
        raise ValueError(f"stop {stop} s is not after the step at {step} s")

    # Take the levels either side of the step
    before = values[stamps < step - guard]
    window = (stamps >= step - guard) & (stamps < stop - guard)
    times = stamps[window]
    after = values[window]
    if before.size < count:
        raise ValueError(f"{before.size} values before the step at {step * 1e9:.3f} ns, "
                         f"{count} needed")
    if after.size <= count:
        raise ValueError(f"{after.size} values between {step * 1e9:.3f} and "
                         f"{stop * 1e9:.3f} ns, more than {count} needed")
    start = np.mean(before[-count:])
    change = np.mean(after[-count:]) - start
    if change == 0:
        raise ValueError(f"the step at {step * 1e9:.3f} ns changes nothing")

    # Find the last value outside the band
    error = (after - start) / change - 1
    outside = np.flatnonzero(np.abs(error) > band)
    first = int(outside[-1]) + 1 if outside.size else 0
    if first >= after.size:
        raise ValueError(f"still outside {band:.0%} of the change at the last value before "
                         f"{stop * 1e9:.3f} ns")
    return Settling(float(times[first] - step), float(change), float(max(error.max(), 0.0)))


def switch_point(sweep, output, level, hysteresis=HYSTERESIS):
    """Value of a monotonic sweep at which output crosses level, exactly once."""
    sweep = _samples("sweep", sweep)
    output = _samples("output", output, sweep.size)
    if sweep.size < 2:
        raise ValueError("sweep needs at least 2 samples")
    steps = np.diff(sweep)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise ValueError("sweep is not monotonic")

    # Run the crossing search forwards in the sweep variable
    if steps[0] < 0:
        sweep = sweep[::-1]
        output = output[::-1]
    points = crossings(sweep, output, level, edge="both", hysteresis=hysteresis)
    if points.size != 1:
        raise ValueError(f"output crosses {level} V {points.size} times over the sweep, "
                         "expected once")
    return float(points[0])


class DelayCurve:
    """Delay against vctrl from three or more points, as the quadratic through them.

    The delay must fall as vctrl rises over the points. Outside them the curve goes on along
    its end tangent, so a delay out of reach gives a vctrl beyond the points rather than none.
    """

    def __init__(self, vctrl, delays):
        vctrl = _samples("vctrl", vctrl)
        delays = _samples("delays", delays, vctrl.size)
        if vctrl.size < 3:
            raise ValueError(f"a delay curve needs at least 3 points, got {vctrl.size}")
        order = np.argsort(vctrl)
        vctrl = vctrl[order]
        delays = delays[order]
        if np.any(np.diff(vctrl) <= 0):
            raise ValueError("two points of a delay curve share one vctrl")
        if np.any(delays <= 0):
            raise ValueError("a delay of a curve is not positive")
        self.low = float(vctrl[0])
        self.high = float(vctrl[-1])
        self.coefficients = np.polyfit(vctrl, delays, 2)
        self.slopes = np.polyval(np.polyder(self.coefficients), [self.low, self.high])
        if np.any(self.slopes >= 0) or np.any(np.diff(delays) >= 0):
            raise ValueError("the delay does not fall as vctrl rises over the curve")

    def delay(self, vctrl):
        vctrl = float(vctrl)
        if vctrl < self.low:
            return float(np.polyval(self.coefficients, self.low)
                         + self.slopes[0] * (vctrl - self.low))
        if vctrl > self.high:
            return float(np.polyval(self.coefficients, self.high)
                         + self.slopes[1] * (vctrl - self.high))
        return float(np.polyval(self.coefficients, vctrl))

    def vctrl(self, delay):
        delay = float(delay)
        longest = self.delay(self.low)
        shortest = self.delay(self.high)
        if delay > longest:
            return self.low + (delay - longest) / self.slopes[0]
        if delay < shortest:
            return self.high + (delay - shortest) / self.slopes[1]

        # Take the root inside the points, where the curve is monotonic
        roots = np.roots(self.coefficients - np.array([0.0, 0.0, delay]))
        roots = roots[np.abs(roots.imag) < 1e-9].real
        inside = roots[(roots >= self.low - 1e-9) & (roots <= self.high + 1e-9)]
        return float(inside[0])


def band_overlap(faster, slower, low, high):
    """Share of the control range low..high over which two adjacent bands reach a common delay.

    For each band the share is the part of low..high whose delays the other band can also reach
    inside low..high. The smaller of the two shares is returned. When the bands leave a gap, the
    same reckoning along the curves' end tangents gives a negative share.
    """
    if not high > low:
        raise ValueError(f"control range {low}..{high} V is empty")
    for name, level in (("low", low), ("high", high)):
        if not slower.delay(level) > faster.delay(level):
            raise ValueError(f"the slower band is not slower at the {name} end ({level} V)")

    # Longest delay of the faster band, shortest of the slower one
    longest = faster.delay(low)
    shortest = slower.delay(high)
    span = high - low
    faster_share = (faster.vctrl(shortest) - low) / span
    slower_share = (high - slower.vctrl(longest)) / span
    return float(min(faster_share, slower_share))


def lock_margin(source, acquisition, target, lock, span=None):
    """Least distance inside the lock window at another temperature, for every delay acquired.

    source is the band at the temperature of acquisition, with its acquisition window (low,
    high); target is the same band at the other temperature, with its lock window. Each delay
    that source reaches inside its window is found again on target, and the smallest distance
    of that vctrl to an edge of the lock window is returned, negative when outside. With span
    (shortest, longest), only the delays inside it are judged, and None is returned when the
    band reaches none of them.
    """
    (acquire_low, acquire_high), (lock_low, lock_high) = acquisition, lock
    if not acquire_high > acquire_low or not lock_high > lock_low:
        raise ValueError(f"a window is empty: acquisition {acquisition}, lock {lock}")

    # Since the delay is monotonic, the window's ends carry the extremes
    longest = source.delay(acquire_low)
    shortest = source.delay(acquire_high)
    if span is not None:
        if not (np.all(np.isfinite(span)) and 0 < span[0] < span[1]):
            raise ValueError(f"span of delays {span} is not a range")
        longest = min(longest, span[1])
        shortest = max(shortest, span[0])
        if shortest > longest:
            return None
    lowest = target.vctrl(longest)
    highest = target.vctrl(shortest)
    return float(min(lowest - lock_low, lock_high - highest))
