#!/usr/bin/env python3
"""Waveform cases for the line step tests."""

import argparse
from pathlib import Path

import numpy as np

PS = 1e-12
NS = 1e-9
GRID = 0.01 * PS
RAMP = 20 * PS
STAGES = ["tap0", "ph2", "ph4", "ph6", "tap8"]
COUNTED = 8


def write(folder, name, columns):
    """Write columns in the layout of ngspice wrdata with wr_singlescale and wr_vecnames."""
    names = list(columns)
    table = np.column_stack([columns[n] for n in names])
    lines = [" " + "".join(f"{n:<16}" for n in names).rstrip()]
    lines += ["".join(f"{value: .8e} " for value in row) for row in table]
    path = Path(folder) / name
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path} ({len(table)} rows)")


def differential(name, time, edges, stop, high=0.2, low=-0.2, common=1.6):
    """Columns of a differential pair whose difference ramps between low and high at each edge.

    Edges alternate between rising and falling, starting with a rise, and an edge whose ramp
    runs past stop is cut off there.
    """
    times = [0.0]
    levels = [low]
    for number, edge in enumerate(edges):
        start, end = (low, high) if number % 2 == 0 else (high, low)
        times += [edge - RAMP / 2, edge + RAMP / 2]
        levels += [start, end]
    times.append(max(stop, times[-1]) + RAMP)
    levels.append(levels[-1])
    difference = np.interp(time, times, levels)
    return {f"v({name}_p)": common + difference / 2, f"v({name}_n)": common - difference / 2}


def chain_columns(starts, delays, stop, extra=()):
    """Columns of the five probed stages for edges leaving tap0 at starts with the given delays.

    extra adds breakpoints to the time grid.
    """
    arrivals = [starts + delays * hop / (len(STAGES) - 1) for hop in range(len(STAGES))]
    breakpoints = np.concatenate([[0.0, stop], list(extra)]
                                 + [np.concatenate([t - RAMP / 2, t + RAMP / 2])
                                    for t in arrivals])
    time = np.unique(np.rint(breakpoints[(breakpoints >= 0) & (breakpoints <= stop)] / GRID))
    time = time * GRID
    columns = {"time": time}
    for stage, edges in zip(STAGES, arrivals):
        columns.update(differential(stage, time, edges, stop))
    return columns


def chain(folder):
    # Give edge k a delay of 400 + 2k ps, so edges 10 and 11 are still inside the line at 3 ns
    starts = 100 * PS + 250 * PS * np.arange(12)
    delays = 400 * PS + 2 * PS * np.arange(12)
    write(folder, "chain.txt", chain_columns(starts, delays, 3 * NS))


def clock(folder, name, period, periods, missing=(), high=0.25, low=-0.2, start=14 * NS,
          shorter=0.0, offset=0.0):
    """tap8 of the edge sweep with the listed rising edges left out.

    The clock starts at start, and tap8 follows it one period later. tap8 runs shorter than the
    clock period and is moved by offset.
    """
    spacing = period - shorter
    rises = [(start + (k + 1) * spacing + offset, True) for k in range(periods)
             if k not in missing]
    falls = [(start + (k + 1.5) * spacing + offset, False) for k in range(periods)]

    # Keep a fall only where the signal is high, so a missing rise leaves the line low
    sequence = []
    high_now = False
    for edge, rising in sorted(rises + falls):
        if rising != high_now:
            sequence.append(edge)
            high_now = rising
    stop = start + periods * period
    breakpoints = np.concatenate([[0.0, stop], np.array(sequence) - RAMP / 2,
                                  np.array(sequence) + RAMP / 2])
    time = np.unique(np.rint(breakpoints[(breakpoints >= 0) & (breakpoints <= stop)] / GRID))
    time = time * GRID
    columns = {"time": time}
    columns.update(differential("tap8", time, sequence, stop, high, low))
    write(folder, name, columns)


def sweep(folder):
    clock(folder, "sweep_lost.txt", 1 / 2.2e9, 10, missing=(5,))

    # Put the last upward threshold crossing 0.05 ps before the end of the record, so that a
    # tap8 drifting by 0.02 ps a period has its crossing at both ends of eight whole periods
    upward = RAMP * 0.35 / 0.45 - RAMP / 2
    clock(folder, "sweep_boundary.txt", 1 / 2.2e9, 10, shorter=0.02 * PS,
          offset=10 * 0.02 * PS - upward - 0.05 * PS)


def response(time, change, tau, up, down):
    """Delay difference of a first-order control path, stepped up at up and down at down."""
    rising = change * (1 - np.exp(-np.clip(time - up, 0, None) / tau))
    held = change * (1 - np.exp(-(down - up) / tau))
    falling = held * np.exp(-np.clip(time - down, 0, None) / tau)
    return np.where(time < down, rising, falling)


def control(times, values, time):
    """vctrl column of a piecewise-linear source."""
    return {"v(vctrl)": np.interp(time, times, values)}


def step_runs(folder, tag, level, change, tau, up=5 * NS, down=11 * NS, stop=17 * NS,
              reference_step=0.0):
    """Step and reference runs at one level, vctrl moved from 1.3 V to the level in 0.5 ns.

    The reference delay drifts by 0.5 ps/ns, as the transistor line does after its start, and
    the step run must cancel it. reference_step puts a step into the reference run.
    """
    starts = 200 * PS + 250 * PS * np.arange(int((stop - 200 * PS) / (250 * PS)) - 1)
    drift = 480 * PS + 0.5 * PS * starts / NS
    middle = starts + drift / 2
    step = drift + response(middle, change, tau, up, down)
    ramps = [0.0, 0.5 * NS, up, up + RAMP, down, down + RAMP, stop]
    for name, delays, size in (("ref", drift, reference_step), ("step", step, 0.02)):
        columns = chain_columns(starts, delays, stop, ramps)
        columns.update(control(ramps, [1.3, level, level, level + size, level + size, level,
                                       level], columns["time"]))
        write(folder, f"{name}_v{tag}.txt", columns)


def sweep_run(folder, band, period, lost, hold=12, first=4, high=0.25, low=-0.2):
    """One band's edge sweep, vctrl stepped down through the levels.

    Each level holds for hold periods (first more for the first level) after a 0.2 ns ramp.
    lost maps a level to the counted periods whose rising edge is left out, or to None for a
    level where tap8 only swings from -50 to +100 mV.
    """
    levels = ["2.5", "2.25", "2", "1.75", "1.5", "1.25", "1", "0.75", "0.5", "0.25", "0"]
    ramp = 0.2 * NS
    times = [0.0]
    values = [1.3]
    spans = []
    start = 0.5 * NS
    for number, level in enumerate(levels):
        end = start + (hold + (first if number == 0 else 0)) * period
        times += [start, end]
        values += [float(level)] * 2
        spans.append((start, end, level))
        start = end + ramp
    stop = spans[-1][1]

    # Rising edges a quarter period after the clock, falls half a period later
    rises = np.arange(0.3 * NS, stop, period)
    sequence = []
    for rise in rises:
        owner = next((span for span in spans if rise <= span[1]), spans[-1])
        swing = (0.1, -0.05) if lost.get(owner[2], ()) is None else (high, low)
        counted = np.floor((owner[1] - rise) / period)
        left_out = lost.get(owner[2], ())
        if left_out is not None and COUNTED - 1 - counted in left_out:
            continue
        for edge, value in ((rise, swing[0]), (rise + period / 2, swing[1])):
            if edge < stop - RAMP:
                sequence.append((edge, value))
    knots_t = [0.0]
    knots_v = [low]
    for edge, value in sequence:
        knots_t += [edge - RAMP / 2, edge + RAMP / 2]
        knots_v += [knots_v[-1], value]
    knots_t.append(stop)
    knots_v.append(knots_v[-1])

    grid = np.concatenate([knots_t, times])
    time = np.unique(np.rint(grid[(grid >= 0) & (grid <= stop)] / GRID)) * GRID
    difference = np.interp(time, knots_t, knots_v)
    columns = {"time": time, "v(tap8_p)": 1.6 + difference / 2, "v(tap8_n)": 1.6 - difference / 2}
    columns.update(control(times, values, time))
    write(folder, f"sweep_b{band}.txt", columns)


def run(folder):
    """A whole run of the step and sweep deck, with a first-order control path.

    At 1.3 V the step changes the delay by -3 ps with a 0.4 ns time constant, and at 1.5 V by
    -2 ps with 0.8 ns. The sweep loses every edge at band 0, 0 V and one at band 7, 0.25 V.
    """
    step_runs(folder, "130", 1.3, -3 * PS, 0.4 * NS)
    step_runs(folder, "150", 1.5, -2 * PS, 0.8 * NS)
    sweep_run(folder, "0", 1 / 2.2e9, {"0": None})
    sweep_run(folder, "7", 1 / 1.6e9, {"0.25": (6,)})
    (Path(folder) / "run.log").write_text(
        "step: band 3, vctrl 1.3 V + 0 V\nTotal analysis time (seconds) = 12.5\n"
        "sweep: band 7\nTotal analysis time (seconds) = 61.75\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", default=Path(__file__).resolve().parent / "settle")
    parser.add_argument("--run", action="store_true",
                        help="write a whole synthetic run of the step deck instead")
    options = parser.parse_args()
    folder = Path(options.folder)
    folder.mkdir(parents=True, exist_ok=True)
    if options.run:
        run(folder)
    else:
        chain(folder)
        sweep(folder)


if __name__ == "__main__":
    main()
