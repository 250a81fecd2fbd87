"""Lock transient plot."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from benches import loop_record, measure  # noqa: E402

PERIOD = 0.5e-9
NAMES = ["v(x1.tap0_p)", "v(x1.tap0_n)", "v(x1.tap8_p)", "v(x1.tap8_n)", "v(x1.vctrl)"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveforms", nargs="+",
                        help="loop.txt of each segment written by the loop bench, in run order")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="Lock transient, typical corner, schematic")
    args = parser.parse_args(argv)

    # read the segments and join them in time
    try:
        data = measure.read_wrdata(args.waveforms[0], NAMES)
        starts = []
        for path in args.waveforms[1:]:
            starts.append(data["time"][-1])
            data = loop_record.joined(data, measure.read_wrdata(path, NAMES), data["time"][-1])
        ref = measure.crossings(data["time"], data["v(x1.tap0_p)"], data["v(x1.tap0_n)"])
        fb = measure.crossings(data["time"], data["v(x1.tap8_p)"], data["v(x1.tap8_n)"])
        errors = measure.phase_errors(ref, fb, PERIOD)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # draw phase error and vctrl, with the read window shaded
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=100)
    top.plot(fb * 1e9, errors * 1e12, ".-", markersize=3)
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("t(tap8) - t(tap0) - T (ps)")
    top.set_title(args.title, fontsize=10)
    bottom.plot(data["time"] * 1e9, data["v(x1.vctrl)"])
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (ns)")
    read = fb[-loop_record.SETTLED_EDGES] * 1e9
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
        axis.axvspan(read, data["time"][-1] * 1e9, color="orange", alpha=0.2, linewidth=0)
        for start in starts:
            axis.axvline(start * 1e9, color="grey", linewidth=0.5, linestyle="--")
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"plot: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
