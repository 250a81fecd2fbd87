"""Loop bench records and their figures."""

from pathlib import Path

import numpy as np

from benches import measure

# Phase output lines, and the window comparators that say whether vctrl is inside the
# acquisition window (vc1 high, vc2 low)
PHASES = [f"v(ph_{side}{k})" for k in range(8) for side in "pn"]
WINDOW_OUTPUTS = ("v(vc1)", "v(vc2)")

# The line's own first and last phases, ph0 and ph8, ahead of the tap buffers
LINE_PHASES = ["v(x1.ph0_p)", "v(x1.ph0_n)", "v(x1.ph8_p)", "v(x1.ph8_n)"]

# Nodes that every segment of the loop bench writes, in its wrdata column order
SAVED = (["v(x1.vbg)", "v(x1.tap0_p)", "v(x1.tap0_n)", "v(x1.tap8_p)", "v(x1.tap8_n)",
          "v(x1.vctrl)", "v(x1.xcp.dump)"] + LINE_PHASES + [f"v(ph_p{k})" for k in range(8)]
         + [f"v(ph_n{k})" for k in range(8)] + list(WINDOW_OUTPUTS)
         + ["v(x1.vref1)", "v(x1.vref2)", "i(vdd25)", "i(vdd12)"])

# Run timing: the warm-up ahead of the run, the acquisition segment and each extension
WARM_UP = 250e-9
ACQUIRE_STOP = 40e-9
EXTEND_TIME = 18e-9

# The static figures are read over the last SETTLED_EDGES phase errors
SETTLED_EDGES = 10


def joined(first, second, offset):
    """Two segments' waveforms as one record, the second shifted by offset."""
    later = second["time"] + offset
    keep = later > first["time"][-1]
    return {name: np.concatenate([first[name], (later if name == "time" else second[name])[keep]])
            for name in first}


def joined_segments(segments):
    """Waveforms of the segments (folder, length) as one record."""
    data = measure.read_wrdata(Path(segments[0][0]) / "loop.txt", SAVED)
    offset = segments[0][1]
    for folder, length in segments[1:]:
        data = joined(data, measure.read_wrdata(Path(folder) / "loop.txt", SAVED), offset)
        offset += length
    return data


def phase_figures(data, period, release):
    """Reference and feedback edges, phase errors and the static figures of a joined record.

    Every reference and feedback edge from release (the detector's enable) to the end of the
    record is checked, because one swallowed edge shifts every later cycle of the error record
    that the time-constant fit and the model comparison read.
    """
    ref = measure.crossings(data["time"], data["v(x1.tap0_p)"], data["v(x1.tap0_n)"], edge="rise")
    fb = measure.crossings(data["time"], data["v(x1.tap8_p)"], data["v(x1.tap8_n)"], edge="rise")
    errors = measure.phase_errors(ref, fb, period)
    if len(errors) < 2 * SETTLED_EDGES:
        raise ValueError(f"only {len(errors)} feedback edges, too few to judge lock")

    # Check every edge from the release on. The reference is taken from half a period earlier,
    # because the first feedback edge's nearest reference edge can fall there.
    if not data["time"][0] <= release < data["time"][-1]:
        raise ValueError(f"release at {release * 1e9:.3f} ns is outside the record "
                         f"{data['time'][0] * 1e9:.3f} to {data['time'][-1] * 1e9:.3f} ns")
    measure.check_edge_counts(ref[ref >= release - period / 2], fb[fb >= release], period,
                              stop=data["time"][-1])

    # read the static figures
    window = errors[-SETTLED_EDGES:]
    signed, magnitude = measure.static_phase_error(errors, len(errors) - SETTLED_EDGES)
    spread = float(np.max(window) - np.min(window))
    return ref, fb, errors, signed, magnitude, spread


def line_figures(data, fb, period):
    """Static phase error on the line's own phases, ph8 against ph0, signed and magnitude.

    It is read over the same cycles as the detector's inputs: for each of the last SETTLED_EDGES
    feedback edges fb (tap8), the last rising ph8 edge before it, against the nearest ph0 edge.
    The detector aligns tap8 with tap0, so this differs from the static phase error at its inputs
    by the difference of the two tap buffers' delays.
    """
    time = data["time"]
    ph0 = measure.crossings(time, data["v(x1.ph0_p)"], data["v(x1.ph0_n)"], edge="rise")
    ph8 = measure.crossings(time, data["v(x1.ph8_p)"], data["v(x1.ph8_n)"], edge="rise")
    fb = np.asarray(fb, dtype=float)
    if fb.size < SETTLED_EDGES:
        raise ValueError(f"only {fb.size} feedback edges, {SETTLED_EDGES} are needed")
    chosen = []
    for edge in fb[-SETTLED_EDGES:]:
        earlier = ph8[ph8 < edge]
        if earlier.size == 0 or edge - earlier[-1] >= period / 2:
            raise ValueError(f"no rising ph8 edge within half a period before the tap8 edge at "
                             f"{edge * 1e9:.4f} ns")
        chosen.append(earlier[-1])
    if ph0.size < 2:
        raise ValueError(f"only {ph0.size} rising ph0 edges")
    errors = measure.phase_errors(ph0, np.array(chosen), period)
    signed, magnitude = measure.static_phase_error(errors, 0)
    return signed, magnitude


def error_change(errors, count=SETTLED_EDGES):
    """Change of the error across its last count values, from their least-squares line."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < count or count < 3:
        raise ValueError(f"need at least {max(count, 3)} phase errors, got {errors.size}")
    window = errors[-count:]
    if not np.all(np.isfinite(window)):
        raise ValueError("the phase errors contain NaN or infinite values")
    cycles = np.arange(count, dtype=float)
    slope = np.polyfit(cycles, window, 1)[0]
    return float(slope * (count - 1))


def comparison_schedule(release, ref):
    """The model comparison's schedule for a run released at release with reference edges ref.

    The thermal nodes start at their switching values, so the model's line has switched since long
    before the release, and its reference edges are placed where the run's fall.
    """
    return {"release": release * 1e12, "switching": -WARM_UP * 1e12,
            "ref_phase": float(ref[0]) * 1e12}


def kept_segments(folder, period, acquire_stop=ACQUIRE_STOP):
    """Segments (folder, length) of a kept run folder, in the order the bench ran them."""
    folder = Path(folder)
    whole = lambda length: max(1, round(length / period)) * period  # noqa: E731
    segments = [(folder / "acquire", whole(acquire_stop))]
    number = 1
    while (folder / f"extend{number}").is_dir():
        segments.append((folder / f"extend{number}", whole(EXTEND_TIME)))
        number += 1
    for segment, _ in segments:
        if not (segment / "loop.txt").is_file():
            raise ValueError(f"no waveforms {segment / 'loop.txt'}")
    return segments
