"""Line control step and edge sweep."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import measure  # noqa: E402

PS = 1e-12
NS = 1e-9
STAGES = ["tap0", "ph2", "ph4", "ph6", "tap8"]
LEVELS = {"130": 1.3, "150": 1.5}
STEP = 0.02
LEVEL_TOLERANCE = 1e-3
BREAKPOINT_TOLERANCE = 1e-5
STARTUP = 2 * NS
MIN_CHANGE_PS = 0.5
BAND = 0.1

CLOCKS = {"0": 1 / 2.2e9, "7": 1 / 1.6e9}
SWEEP = ["2.5", "2.25", "2", "1.75", "1.5", "1.25", "1", "0.75", "0.5", "0.25", "0"]
COUNTED_PERIODS = 8
SETTLE_PERIODS = 3
SWEEP_HYSTERESIS = 0.15
ANALYSIS_TIME = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$", re.MULTILINE)


def refined_crossings(time, v_p, v_n, edge):
    """Zero crossings of v_p - v_n, each taken on the cubic through the two samples either side.

    At 50 steps a period the straight line between two samples misplaces a crossing by a share
    of a picosecond that changes as the edge moves against the time steps, enough to move the
    settling after a 20 mV step by one edge.
    """
    time = np.asarray(time, dtype=float)
    difference = np.asarray(v_p, dtype=float) - np.asarray(v_n, dtype=float)
    linear = measure.crossings(time, v_p, v_n, edge)
    refined = linear.copy()
    for number, estimate in enumerate(linear):
        left = int(np.searchsorted(time, estimate, side="right")) - 1
        if left < 1 or left + 2 >= time.size:
            continue

        # Fit on a local scale from 0 to 1 between the bracketing samples
        span = time[left + 1] - time[left]
        scale = (time[left - 1:left + 3] - time[left]) / span
        coefficients = np.polyfit(scale, difference[left - 1:left + 3], 3)
        roots = np.roots(coefficients)
        roots = roots[np.abs(roots.imag) < 1e-9].real
        roots = roots[(roots >= -1e-9) & (roots <= 1 + 1e-9)]
        if roots.size == 0:
            raise ValueError(f"no crossing of the cubic between {time[left] / NS:.4f} and "
                             f"{time[left + 1] / NS:.4f} ns")
        linear_scale = (estimate - time[left]) / span
        refined[number] = time[left] + span * roots[np.argmin(np.abs(roots - linear_scale))]
    return refined


def edge_delays(data):
    """Stamps and delays from tap0 to tap8 of the rising and of the falling edges."""
    series = {}
    for edge in ("rise", "fall"):
        chain = [refined_crossings(data["time"], data[f"v({stage}_p)"], data[f"v({stage}_n)"],
                                   edge) for stage in STAGES]
        series[edge] = measure.chain_delays(chain)
    return series


def read_step_run(path):
    columns = [f"v({stage}_{side})" for stage in STAGES for side in "pn"] + ["v(vctrl)"]
    return measure.read_wrdata(path, columns)


def step_times(path, data, level):
    """Start of the up and of the down ramp of vctrl in a step run.

    After the start-up, vctrl must stay between its level and the level plus the step, rise
    once and fall back once. Each ramp starts at the last sample that still holds the level
    before it, which ngspice places on the source's breakpoint.
    """
    time = data["time"]
    vctrl = data["v(vctrl)"]
    late = time >= STARTUP
    if np.any(vctrl[late] < level - LEVEL_TOLERANCE) or \
            np.any(vctrl[late] > level + STEP + LEVEL_TOLERANCE):
        raise ValueError(f"{path.name}: vctrl leaves {level:g} to {level + STEP:g} V after "
                         f"{STARTUP / NS:g} ns")
    high = vctrl > level + STEP / 2
    changes = np.flatnonzero(np.diff(high.astype(int)) != 0) + 1
    if changes.size != 2 or not high[changes[0]] or time[changes[0]] < STARTUP:
        raise ValueError(f"{path.name}: vctrl does not step once up from {level:g} V and back "
                         f"after {STARTUP / NS:g} ns")
    up_index, down_index = changes
    held = np.flatnonzero(np.abs(vctrl[:up_index] - level) <= BREAKPOINT_TOLERANCE)
    top = np.flatnonzero(np.abs(vctrl[up_index:down_index] - level - STEP) <=
                         BREAKPOINT_TOLERANCE)
    if held.size == 0 or top.size == 0:
        raise ValueError(f"{path.name}: vctrl never holds {level:g} V or {level + STEP:g} V")
    return time[held[-1]], time[up_index + top[-1]]


def check_reference(path, data, level):
    late = data["time"] >= STARTUP
    wander = np.max(np.abs(data["v(vctrl)"][late] - level))
    if wander > LEVEL_TOLERANCE:
        raise ValueError(f"{path.name}: vctrl moves {wander * 1e3:.1f} mV from {level:g} V "
                         "after the start-up, so the run is no reference")


def difference(step_path, reference_path, level):
    """Delay of the step run minus the reference run, edge by edge, for each polarity, and the
    times of the up and down steps."""
    step_data = read_step_run(step_path)
    reference_data = read_step_run(reference_path)
    times = step_times(step_path, step_data, level)
    check_reference(reference_path, reference_data, level)
    if abs(step_data["time"][-1] - reference_data["time"][-1]) > 1 * PS:
        raise ValueError(f"{step_path.name} ends at {step_data['time'][-1] / NS:.3f} ns and "
                         f"{reference_path.name} at {reference_data['time'][-1] / NS:.3f} ns")
    step = edge_delays(step_data)
    reference = edge_delays(reference_data)
    series = {}
    for edge in ("rise", "fall"):
        step_stamps, step_delays = step[edge]
        reference_stamps, reference_delays = reference[edge]

        # Pair the edges by their order, after checking that they leave tap0 together
        if step_delays.size != reference_delays.size:
            raise ValueError(f"{step_delays.size} {edge} edges in {step_path.name} against "
                             f"{reference_delays.size} in {reference_path.name}")
        lag = (step_stamps - step_delays / 2) - (reference_stamps - reference_delays / 2)
        if np.max(np.abs(lag)) > 50 * PS:
            raise ValueError(f"{edge} edges of {step_path.name} leave tap0 up to "
                             f"{np.max(np.abs(lag)) / PS:.1f} ps away from the reference")

        # Drop the first edges, which leave a static line and take up to four periods
        kept = step_stamps >= STARTUP
        if not kept.any():
            raise ValueError(f"no {edge} edge in {step_path.name} after {STARTUP / NS:g} ns")
        series[edge] = (step_stamps[kept], step_delays[kept] - reference_delays[kept],
                        reference_delays[kept])
    return series, times + (step_data["time"][-1],)


def step_figures(folder, level):
    """Change, settling and overshoot at one vctrl level."""
    series, (up, down, stop) = difference(folder / f"step_v{level}.txt",
                                          folder / f"ref_v{level}.txt", LEVELS[level])
    steps = {"up": (up, down), "down": (down, stop)}
    name = f"vctrl {LEVELS[level]:g} V"
    longest = max(delays.max() for _, _, delays in series.values())

    # Take the delay of the reference run just before the up step
    before = [delays[stamps < up - longest / 2][-2:] for stamps, _, delays in series.values()]
    before = np.concatenate(before)
    if before.size == 0:
        raise ValueError(f"{name}: no edge passes the line before the up step")
    figures = {f"delay_v{level}_ps": np.mean(before) / PS}

    # Settle rising and falling edges apart and keep the worst, because their changes differ and
    # one series of both can stay outside 10% for good
    changes = {}
    for direction, (step, end) in steps.items():
        results = []
        for edge, (stamps, values, _) in series.items():
            try:
                settling = measure.settle_time(stamps, values, step, end, band=BAND,
                                               guard=longest / 2)
            except ValueError as error:
                raise ValueError(f"{name}, step {direction}, {edge} edges: {error}") from None
            if abs(settling.change) < MIN_CHANGE_PS * PS:
                raise ValueError(f"{name}, step {direction}, {edge} edges: the delay changes "
                                 f"{settling.change / PS:.3f} ps, under {MIN_CHANGE_PS} ps")
            results.append(settling)
        changes[direction] = np.mean([settling.change for settling in results])
        figures[f"change_{direction}_v{level}_ps"] = changes[direction] / PS
        figures[f"settle_{direction}_v{level}_ns"] = max(s.time for s in results) / NS
        figures[f"overshoot_{direction}_v{level}_pct"] = max(s.overshoot for s in results) * 100

    # Reject a down step that moves the delay the same way as the up step
    if np.sign(changes["up"]) == np.sign(changes["down"]):
        raise ValueError(f"{name}: the up and down steps both change the delay, by "
                         f"{changes['up'] / PS:+.3f} and "
                         f"{changes['down'] / PS:+.3f} ps")
    return figures


def worst(per_level):
    """Worst settling and overshoot over the levels."""
    items = per_level.items()
    return {
        "settle_up_ns": max(figures[f"settle_up_v{level}_ns"] for level, figures in items),
        "settle_down_ns": max(figures[f"settle_down_v{level}_ns"] for level, figures in items),
        "overshoot_pct": max(max(figures[f"overshoot_up_v{level}_pct"],
                                 figures[f"overshoot_down_v{level}_pct"])
                             for level, figures in items),
    }


def plateaus(path, time, vctrl, levels, least):
    """Start and end of the span that holds each level in turn, each at least least long."""
    spans = []
    position = 0
    for level in levels:
        held = np.abs(vctrl[position:] - float(level)) <= LEVEL_TOLERANCE
        if not held.any():
            raise ValueError(f"{path.name}: vctrl does not hold {level} V after "
                             f"{time[position] / NS:.3f} ns")
        first = position + int(np.argmax(held))
        leaves = np.flatnonzero(~held[first - position:])
        last = first + int(leaves[0]) - 1 if leaves.size else time.size - 1
        if time[last] - time[first] < least:
            raise ValueError(f"{path.name}: vctrl holds {level} V for "
                             f"{(time[last] - time[first]) / NS:.3f} ns, under "
                             f"{least / NS:.3f} ns")
        spans.append((time[first], time[last]))
        position = last + 1
    if position < time.size:
        raise ValueError(f"{path.name}: vctrl moves after its last level")
    return spans


def upward_crossings(time, swing):
    """First samples of the swings that reach the upper threshold from below the lower one."""
    state = np.zeros(swing.size, dtype=int)
    state[swing >= SWEEP_HYSTERESIS] = 1
    state[swing <= -SWEEP_HYSTERESIS] = -1
    outside = np.flatnonzero(state)
    levels = state[outside]
    return time[outside[1:][(levels[1:] > 0) & (levels[:-1] < 0)]]


def count_edges(time, swing, crossings, stop, period):
    """Rising edges over the counted periods before stop, and the smaller of the two
    excursions there."""
    start = stop - COUNTED_PERIODS * period

    # Move the window of whole periods back until its ends lie half a period from the
    # crossings. A crossing on one end otherwise comes back on the other, and a line that
    # drifts by a fraction of a picosecond counts it twice.
    window = start
    late = crossings[(crossings >= start - period) & (crossings <= stop)]
    if late.size:
        angle = np.angle(np.mean(np.exp(2j * np.pi * (late - start) / period)))
        phase = (angle / (2 * np.pi)) % 1.0 * period
        window = start + (phase + period / 2) % period - period
    edges = np.count_nonzero((crossings >= window)
                             & (crossings < window + COUNTED_PERIODS * period))

    counted = swing[(time >= start) & (time <= stop)]
    if counted.size < 2:
        raise ValueError(f"no samples over the counted periods before {stop / NS:.3f} ns")
    return edges, min(counted.max(), -counted.min())


def sweep_points(folder, band):
    """Rising tap8 edges and the smaller excursion at each vctrl level of one band's run."""
    path = folder / f"sweep_b{band}.txt"
    data = measure.read_wrdata(path, ["v(tap8_p)", "v(tap8_n)", "v(vctrl)"])
    time = data["time"]
    swing = data["v(tap8_p)"] - data["v(tap8_n)"]
    period = CLOCKS[band]

    crossings = upward_crossings(time, swing)

    # The window may move back by a period, so each level must also hold through the settling
    least = (SETTLE_PERIODS + COUNTED_PERIODS + 1) * period - 0.01 * period
    spans = plateaus(path, time, data["v(vctrl)"], SWEEP, least)
    return {level: count_edges(time, swing, crossings, stop, period)
            for level, (_, stop) in zip(SWEEP, spans)}


def cpu_seconds(folder):
    """CPU time of the deck's analyses, which ngspice reports after every run."""
    path = folder / "run.log"
    if not path.is_file():
        raise ValueError(f"{path} does not exist")
    reported = ANALYSIS_TIME.findall(path.read_text(errors="replace"))
    if not reported:
        raise ValueError(f"{path} reports no analysis time")

    # Take the largest, since ngspice adds up the analyses of one circuit
    seconds = []
    for value in reported:
        try:
            seconds.append(float(value))
        except ValueError:
            raise ValueError(f"{path}: unreadable analysis time {value!r}") from None
    return max(seconds)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        sys.exit(f"vcdl_step: SIGNOFF_DIR is {folder!r}, not a run folder")
    folder = Path(folder)
    errors = []

    # Measure the steps at each level
    per_level = {}
    for level in LEVELS:
        print(f"step: vctrl {LEVELS[level]:g} V", flush=True)
        try:
            per_level[level] = step_figures(folder, level)
        except ValueError as error:
            errors.append(str(error))
            continue
        for name, value in per_level[level].items():
            print(f"{name} = {value:.4g}")
    if len(per_level) == len(LEVELS):
        for name, value in worst(per_level).items():
            print(f"{name} = {value:.4g}")

    # Count the edges of the sweep
    lost = 0
    smallest = np.inf
    failed = False
    for band in CLOCKS:
        try:
            points = sweep_points(folder, band)
        except ValueError as error:
            errors.append(str(error))
            failed = True
            continue
        for vctrl, (edges, swing) in points.items():
            print(f"sweep: band {band}, vctrl {vctrl} V, {edges} of {COUNTED_PERIODS} edges, "
                  f"swing {swing * 1e3:.0f} mV", flush=True)

            # Count a doubled edge as well as a lost one
            lost += abs(COUNTED_PERIODS - edges)
            smallest = min(smallest, swing)
    if not failed:
        print(f"lost_edges = {lost}")
        print(f"tap8_min_swing_mv = {smallest * 1e3:.4g}")

    try:
        print(f"cpu_s = {cpu_seconds(folder):.0f}")
    except ValueError as error:
        errors.append(str(error))

    if errors:
        for message in errors:
            print(f"error: {message}", file=sys.stderr)
        sys.exit(f"vcdl_step: {len(errors)} measurements failed")


if __name__ == "__main__":
    main()
