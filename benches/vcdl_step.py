"""Line control step and edge sweep."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import measure  # noqa: E402

PS = 1e-12
NS = 1e-9
STAGES = ["tap0", "ph2", "ph4", "ph6", "tap8"]
LEVELS = {"130": 1.3, "150": 1.5}
STEPS = {"up": (8 * NS, 14 * NS), "down": (14 * NS, 20 * NS)}
STARTUP = 2 * NS
MIN_CHANGE_PS = 0.5
BAND = 0.1

CLOCKS = {"0": 1 / 2.2e9, "7": 1 / 1.6e9}
SWEEP_START = 14 * NS
SWEEP = ["0", "0.25", "0.5", "0.75", "1", "1.25", "1.5", "1.75", "2", "2.25", "2.5"]
RECORD_PERIODS = 10
COUNTED_PERIODS = 8
SWEEP_HYSTERESIS = 0.15


def edge_delays(path):
    """Stamps and delays from tap0 to tap8 of the rising and of the falling edges."""
    columns = [f"v({stage}_{side})" for stage in STAGES for side in "pn"]
    data = measure.read_wrdata(path, columns)
    series = {}
    for edge in ("rise", "fall"):
        chain = [measure.crossings(data["time"], data[f"v({stage}_p)"], data[f"v({stage}_n)"],
                                   edge) for stage in STAGES]
        series[edge] = measure.chain_delays(chain)
    return series


def difference(step_path, reference_path):
    """Delay of the step run minus the reference run, edge by edge, for each polarity."""
    step = edge_delays(step_path)
    reference = edge_delays(reference_path)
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

        # Drop the first edges, which leave a static line and take up to two periods
        kept = step_stamps >= STARTUP
        if not kept.any():
            raise ValueError(f"no {edge} edge in {step_path.name} after {STARTUP / NS:g} ns")
        series[edge] = (step_stamps[kept], step_delays[kept] - reference_delays[kept],
                        reference_delays[kept])
    return series


def step_figures(folder, level):
    """Change, settling and overshoot at one vctrl level."""
    series = difference(folder / f"step_v{level}.txt", folder / f"ref_v{level}.txt")
    name = f"vctrl {LEVELS[level]:g} V"
    longest = max(delays.max() for _, _, delays in series.values())

    # Take the delay of the reference run just before the up step
    before = [delays[stamps < STEPS["up"][0] - longest / 2][-2:]
              for stamps, _, delays in series.values()]
    before = np.concatenate(before)
    if before.size == 0:
        raise ValueError(f"{name}: no edge passes the line before the up step")
    figures = {f"delay_v{level}_ps": np.mean(before) / PS}

    # Settle rising and falling edges apart and keep the worst, because their changes differ and
    # one series of both can stay outside 10% for good
    changes = {}
    for direction, (step, stop) in STEPS.items():
        results = []
        for edge, (stamps, values, _) in series.items():
            try:
                settling = measure.settle_time(stamps, values, step, stop, band=BAND,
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


def sweep_point(folder, band, vctrl):
    """Rising tap8 edges over the counted periods, and the smaller of its two excursions."""
    path = folder / f"sweep_b{band}_v{vctrl}.txt"
    data = measure.read_wrdata(path, ["v(tap8_p)", "v(tap8_n)"])
    time = data["time"]
    swing = data["v(tap8_p)"] - data["v(tap8_n)"]
    period = CLOCKS[band]
    stop = SWEEP_START + RECORD_PERIODS * period
    if abs(time[-1] - stop) > 0.01 * period:
        raise ValueError(f"{path} ends at {time[-1] / NS:.3f} ns, expected {stop / NS:.3f} ns")

    # Count the swings that reach the upper threshold from below the lower one
    start = stop - COUNTED_PERIODS * period
    state = np.zeros(swing.size, dtype=int)
    state[swing >= SWEEP_HYSTERESIS] = 1
    state[swing <= -SWEEP_HYSTERESIS] = -1
    outside = np.flatnonzero(state)
    levels = state[outside]
    crossings = time[outside[1:][(levels[1:] > 0) & (levels[:-1] < 0)]]

    # Move the window of whole periods back until its ends lie half a period from the
    # crossings. A crossing on one end otherwise comes back on the other, and a line that
    # drifts by a fraction of a picosecond counts it twice.
    window = start
    late = crossings[crossings >= start - period]
    if late.size:
        angle = np.angle(np.mean(np.exp(2j * np.pi * (late - start) / period)))
        phase = (angle / (2 * np.pi)) % 1.0 * period
        window = start + (phase + period / 2) % period - period
    edges = np.count_nonzero((crossings >= window)
                             & (crossings < window + COUNTED_PERIODS * period))

    counted = swing[time >= start]
    return edges, min(counted.max(), -counted.min())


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
        for vctrl in SWEEP:
            try:
                edges, swing = sweep_point(folder, band, vctrl)
            except ValueError as error:
                errors.append(str(error))
                failed = True
                continue
            print(f"sweep: band {band}, vctrl {vctrl} V, {edges} of {COUNTED_PERIODS} edges, "
                  f"swing {swing * 1e3:.0f} mV", flush=True)

            # Count a doubled edge as well as a lost one
            lost += abs(COUNTED_PERIODS - edges)
            smallest = min(smallest, swing)
    if not failed:
        print(f"lost_edges = {lost}")
        print(f"tap8_min_swing_mv = {smallest * 1e3:.4g}")

    if errors:
        for message in errors:
            print(f"error: {message}", file=sys.stderr)
        sys.exit(f"vcdl_step: {len(errors)} measurements failed")


if __name__ == "__main__":
    main()
