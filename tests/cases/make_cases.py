#!/usr/bin/env python3
"""Waveform cases for the measurement tests."""

import sys
from pathlib import Path

import numpy as np

PS = 1e-12
PERIOD = 500 * PS
GRID = 0.01 * PS


def clock(rises, falls, low, high, ramp):
    """Breakpoints of a clock with linear ramps centred on its edge times."""
    events = sorted([(t, low, high) for t in rises] + [(t, high, low) for t in falls])
    times = [0.0]
    values = [events[0][1]]
    for t, start, stop in events:
        times += [t - ramp / 2, t + ramp / 2]
        values += [start, stop]
    return np.array(times), np.array(values)


def grid(stop, step, *breakpoints):
    """Sample times on a coarse grid plus every breakpoint, snapped to 0.01 ps."""
    times = [np.arange(0.0, stop + step / 2, step)]
    times += [t[(t >= 0) & (t <= stop)] for t, _ in breakpoints]
    return np.unique(np.rint(np.concatenate(times) / GRID)) * GRID


def row_text(values):
    return "".join(f"{value: .8e} " for value in values)


def write(folder, name, columns):
    """Write columns in the layout of ngspice wrdata with wr_singlescale and wr_vecnames."""
    names = list(columns)
    table = np.column_stack([columns[n] for n in names])
    lines = [" " + "".join(f"{n:<16}" for n in names).rstrip()]
    lines += [row_text(row) for row in table]
    path = Path(folder) / name
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path} ({len(table)} rows)")


def differential(time, breakpoints, common, swing):
    difference = np.interp(time, *breakpoints)
    return common + difference * swing / 2, common - difference * swing / 2


def sine_clock(folder):
    time = np.arange(301) * 10 * PS
    difference = 0.3 * np.sin(2 * np.pi * (time - 37 * PS) / PERIOD)
    write(folder, "sine_clock.txt", {"time": time, "v(ck_p)": 1.45 + difference / 2,
                                     "v(ck_n)": 1.45 - difference / 2})


def ringing(folder):
    # Dip back through zero by 10 mV on every edge, inside the default hysteresis
    shape = [(90, -0.3), (100, 0.0), (104, 0.01), (110, -0.01), (125, 0.29), (130, 0.3),
             (340, 0.3), (350, 0.0), (354, -0.01), (360, 0.01), (375, -0.29), (380, -0.3)]
    times = [0.0] + [(n * 500 + t) * PS for n in range(4) for t, _ in shape]
    values = [-0.3] + [v for n in range(4) for _, v in shape]
    breakpoints = (np.array(times), np.array(values))
    time = grid(2000 * PS, 10 * PS, breakpoints)
    difference = np.interp(time, *breakpoints)
    write(folder, "ringing.txt", {"time": time, "v(ring_p)": 1.45 + difference / 2,
                                  "v(ring_n)": 1.45 - difference / 2})


def loop(folder, name, final, swallow=None):
    # Settle linearly from final + 30 ps to final over six edges
    ref = (100 + np.arange(24) * 500) * PS
    errors = (final + np.sign(final) * 5 * np.maximum(6 - np.arange(23), 0)) * PS
    fb = ref[:23] + PERIOD + errors

    # Drop one feedback edge, as a line that swallows a pulse would
    if swallow is not None:
        fb = np.delete(fb, swallow)
    ref_clock = clock(ref, ref + PERIOD / 2, -1.0, 1.0, 30 * PS)
    fb_clock = clock(fb, fb + PERIOD / 2, -1.0, 1.0, 30 * PS)
    time = grid(12000 * PS, 100 * PS, ref_clock, fb_clock)
    tap0_p, tap0_n = differential(time, ref_clock, 1.45, 0.3)
    tap8_p, tap8_n = differential(time, fb_clock, 1.45, 0.3)
    write(folder, name, {"time": time, "v(x1.tap0_p)": tap0_p, "v(x1.tap0_n)": tap0_n,
                         "v(x1.tap8_p)": tap8_p, "v(x1.tap8_n)": tap8_n})


def phases(folder, name, offsets_ps):
    clocks = []
    for k, offset in enumerate(offsets_ps, start=1):
        rises = (100 + k * 62.5 + offset + np.arange(4) * 500) * PS
        clocks.append(clock(rises, rises + PERIOD / 2, 0.0, 1.2, 20 * PS))
    time = grid(2500 * PS, 100 * PS, *clocks)
    columns = {"time": time}
    for k, breakpoints in enumerate(clocks, start=1):
        columns[f"v(out{k})"] = np.interp(time, *breakpoints)
    write(folder, name, columns)


def ripple(folder):
    # Keep the modulation even about the middle edge, so the fit takes none of it
    cycles = np.arange(17)
    modulation = np.round(0.6 * np.cos(2 * np.pi * (cycles - 8) / 8), 2)
    rises = (80 + cycles * 500.2 + modulation) * PS
    breakpoints = clock(rises, rises + PERIOD / 2, -1.0, 1.0, 25 * PS)
    time = grid(8700 * PS, 100 * PS, breakpoints)
    ph3_p, ph3_n = differential(time, breakpoints, 2.35, 0.3)
    write(folder, "ripple.txt", {"time": time, "v(x1.ph3_p)": ph3_p, "v(x1.ph3_n)": ph3_n})


def power(folder):
    time = np.arange(301) * 10 * PS
    current = -np.interp(time, [1000 * PS, 1100 * PS], [10e-3, 20e-3])
    write(folder, "power.txt", {"time": time, "v(vdd25)": np.full(time.size, 2.5),
                                "i(vdd25)": current, "v(vdd12)": np.full(time.size, 1.2),
                                "i(vdd12)": np.full(time.size, -3e-3)})


def window_sweeps(folder):
    """DC sweeps of a comparator output, as ngspice writes them with v-sweep as the scale."""
    up = np.round(np.arange(0.8, 1.8001, 0.001), 6)
    down = up[::-1]

    # Step 1.2 V over 10 mV centred on each threshold, so the crossing of 0.6 V is exact
    rising = np.interp(up, [1.0575, 1.0675], [0.0, 1.2])
    falling = np.interp(down, [1.0332, 1.0432], [0.0, 1.2])
    write(folder, "window_up.txt", {"v-sweep": up, "v(vc1)": rising, "v(vc1b)": 1.2 - rising})
    write(folder, "window_down.txt", {"v-sweep": down, "v(vc1)": falling})

    # Chatter through the level three times
    chatter = np.interp(up, [1.05, 1.06, 1.07, 1.08, 1.09, 1.10], [0, 1.2, 1.2, 0, 0, 1.2])
    write(folder, "window_chatter.txt", {"v-sweep": up, "v(vc1)": chatter})

    # Turn the sweep back half way
    turned = np.concatenate([up[:500], up[499:0:-1]])
    write(folder, "window_turned.txt", {"v-sweep": turned,
                                        "v(vc1)": np.interp(turned, [1.0575, 1.0675],
                                                            [0.0, 1.2])})


def broken(folder):
    header = " time            v(a)            v(b)"
    rows = [row_text([n * 1e-11, 0.1 * n, -0.1 * n]) for n in range(5)]
    cases = {
        "empty.txt": [],
        "headless.txt": rows,
        "one_row.txt": [header, rows[0]],
        "garbled_row.txt": [header, *rows[:2], rows[2].replace("2.00000000e-01", "2.0OOe-01", 1),
                            *rows[3:]],
        "short_row.txt": [header, *rows[:3], rows[3].rsplit(None, 1)[0], rows[4]],
        "nan_row.txt": [header, *rows[:3], rows[3].replace("3.00000000e-01", "nan", 1), rows[4]],
        "time_back.txt": [header, *rows[:3], rows[1], rows[4]],
    }
    for name, lines in cases.items():
        path = Path(folder) / name
        path.write_text("".join(line + "\n" for line in lines))
        print(f"wrote {path} (broken on purpose)")


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path(__file__).resolve().parent
    if not folder.is_dir():
        print(f"error: {folder} is not a folder", file=sys.stderr)
        return 1
    sine_clock(folder)
    ringing(folder)
    loop(folder, "loop_late.txt", 3.0)
    loop(folder, "loop_early.txt", -3.0)
    loop(folder, "loop_swallowed.txt", 3.0, swallow=17)
    phases(folder, "phases_a.txt", [0, 0.5, 0, -1, 0, 0.5, 1.5, 4.0])
    phases(folder, "phases_b.txt", [0, 3.5, 1, 0, 0, 0, 0, 0])
    ripple(folder)
    power(folder)
    window_sweeps(folder)
    broken(folder)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
