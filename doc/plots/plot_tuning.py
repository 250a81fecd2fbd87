"""Tuning curves of every band at each corner."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

BANDS = 8
LIMITS_GHZ = (1.6, 2.2)


def read_params(path):
    """Corner, vctrl grid, delays per band and acquisition window from a model bench's params.json."""
    try:
        data = json.loads(Path(path).read_text())
        corner = data["corner"]
        grid = [float(v) for v in data["vgrid_v"]]
        delays = [[float(d) for d in band] for band in data["delay_ps"]]
        window = (float(data["thresholds_v"][1]), float(data["thresholds_v"][2]))
    except (OSError, ValueError, KeyError, IndexError, TypeError) as error:
        raise ValueError(f"{path}: not a model bench's parameters ({error})") from None
    if len(delays) != BANDS or any(len(band) != len(grid) for band in delays):
        raise ValueError(f"{path}: expected {BANDS} bands of {len(grid)} delays")
    if any(d <= 0 for band in delays for d in band):
        raise ValueError(f"{path}: a delay is not positive")
    return corner, grid, delays, window


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", nargs="+", help="params.json of the model bench, one a corner")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="Tuning curves, schematic")
    args = parser.parse_args(argv)

    # read every corner before drawing
    try:
        corners = [read_params(path) for path in args.params]
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # one panel a corner, lock frequency against vctrl
    columns = 2
    rows = (len(corners) + columns - 1) // columns
    figure, axes = plt.subplots(rows, columns, sharex=True, sharey=True,
                                figsize=(6.4, 2.4 * rows + 0.4), dpi=100, squeeze=False)
    for axis, (corner, grid, delays, window) in zip(axes.flat, corners):
        for band, values in enumerate(delays):
            axis.plot(grid, [1e3 / d for d in values], ".-", markersize=3, linewidth=1,
                      label=f"band {band}")
        axis.axvspan(*window, color="green", alpha=0.1, linewidth=0)
        for limit in LIMITS_GHZ:
            axis.axhline(limit, color="grey", linewidth=0.6, linestyle="--")
        axis.set_title(corner, fontsize=9)
        axis.grid(True, linewidth=0.3)
    for axis in axes.flat[len(corners):]:
        axis.set_visible(False)
    for axis in axes[-1]:
        axis.set_xlabel("vctrl (V)")
    for axis in axes[:, 0]:
        axis.set_ylabel("1 / delay (GHz)")
    axes.flat[0].legend(fontsize=6, ncol=2)
    figure.suptitle(args.title, fontsize=10)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"plot: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
