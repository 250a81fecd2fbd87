#!/usr/bin/env python3
"""Loop bench segments with a known phase error, written as the bench's wrdata files."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))
from benches.loop_record import SAVED  # noqa: E402

PS = 1e-12
PERIOD = 500 * PS
RAMP = 20 * PS
CYCLES = 24

# The tap buffers' delays from the line's phases, ph0 to tap0 and ph8 to tap8, so the line's own
# static phase error is the taps' plus their difference, 3 ps
TAP0_DELAY = 38 * PS
TAP8_DELAY = 35 * PS


def square(times, edges, falls, low, high):
    """Clock rising at edges and falling at falls, with linear ramps of RAMP."""
    value = np.full(times.size, low)
    for start, stop in zip(edges, falls):
        up = np.clip((times - (start - RAMP / 2)) / RAMP, 0, 1)
        down = np.clip((times - (stop - RAMP / 2)) / RAMP, 0, 1)
        value = value + (high - low) * (up - down)
    return value


def segment(errors_ps, phase, swallow=None, double=None, reference=False):
    """Columns of one segment whose feedback edge k is late by errors_ps[k].

    swallow drops edge number swallow, and double adds a short pulse a quarter period after it,
    on the feedback or, with reference set, on the reference.
    """
    ref = phase + PERIOD * np.arange(CYCLES)
    fb = ref + np.asarray(errors_ps) * PS
    clocks = {}
    clocks["ph0"] = (ref - TAP0_DELAY, ref - TAP0_DELAY + PERIOD / 2)
    clocks["ph8"] = (fb - TAP8_DELAY, fb - TAP8_DELAY + PERIOD / 2)
    for name, edges in (("ref", ref), ("fb", fb)):
        falls = edges + PERIOD / 2
        if (name == "ref") == reference:
            if swallow is not None:
                edges, falls = np.delete(edges, swallow), np.delete(falls, swallow)
            if double is not None:
                extra = edges[double] + 0.75 * PERIOD
                edges = np.sort(np.append(edges, extra))
                falls = np.sort(np.append(falls, extra + 0.15 * PERIOD))
        clocks[name] = (edges, falls)
    points = [np.arange(0, CYCLES * PERIOD + PS / 2, 50 * PS)]
    for edges, falls in clocks.values():
        for edge in np.concatenate([edges, falls]):
            points.append([edge - RAMP / 2, edge + RAMP / 2])
    times = np.unique(np.rint(np.concatenate([np.ravel(p) for p in points]) / (0.01 * PS)))
    times = times[(times >= 0) & (times <= CYCLES * PERIOD / (0.01 * PS))] * 0.01 * PS
    line0 = square(times, *clocks["ph0"], -0.12, 0.12)
    line8 = square(times, *clocks["ph8"], -0.12, 0.12)
    tap0 = square(times, *clocks["ref"], -0.15, 0.15)
    tap8 = square(times, *clocks["fb"], -0.15, 0.15)
    phases = square(times, *clocks["fb"], 0.0, 1.2)
    columns = {"v(x1.vbg)": 1.2, "v(x1.tap0_p)": 1.6 + tap0, "v(x1.tap0_n)": 1.6 - tap0,
               "v(x1.tap8_p)": 1.6 + tap8, "v(x1.tap8_n)": 1.6 - tap8, "v(x1.vctrl)": 1.09,
               "v(x1.ph0_p)": 2.3 + line0, "v(x1.ph0_n)": 2.3 - line0,
               "v(x1.ph8_p)": 2.3 + line8, "v(x1.ph8_n)": 2.3 - line8,
               "v(x1.xcp.dump)": 1.08, "v(vc1)": 1.2, "v(vc2)": 0.0, "v(x1.vref1)": 1.05,
               "v(x1.vref2)": 1.55, "i(vdd25)": -0.025, "i(vdd12)": -0.008}
    for k in range(8):
        columns[f"v(ph_p{k})"] = phases
        columns[f"v(ph_n{k})"] = 1.2 - phases
    return times, [np.broadcast_to(columns[name], times.shape) for name in SAVED]


def write(path, times, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = np.column_stack([times] + list(columns))
    with open(path, "w") as out:
        out.write(" ".join(["time"] + SAVED) + "\n")
        for row in rows:
            out.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def main(argv=None):
    folder = Path((argv or sys.argv[1:] or [Path(__file__).parent])[0])
    # The first segment's error rises by 0.05 ps a cycle, the second's stays at -2 ps
    rising = -3.2 + 0.05 * np.arange(CYCLES)
    write(folder / "segment1/loop.txt", *segment(rising, 100 * PS))
    write(folder / "segment2/loop.txt", *segment(np.full(CYCLES, -2.0), 100 * PS))

    # Edge faults three cycles after a release at 1.5 ns, in a record that starts settled
    settled = np.full(CYCLES, -2.0)
    write(folder / "swallowed_feedback/loop.txt", *segment(settled, 100 * PS, swallow=6))
    write(folder / "doubled_feedback/loop.txt", *segment(settled, 100 * PS, double=6))
    write(folder / "swallowed_reference/loop.txt",
          *segment(settled, 100 * PS, swallow=6, reference=True))
    return 0


if __name__ == "__main__":
    sys.exit(main())
