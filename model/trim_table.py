"""Pump trim table from the corners' model parameters"""

import argparse
import json
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import bandwidth, loop_gain  # noqa: E402
from model.loop import BANDS, TRIMS, Params, ParamsError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/murline.limits.toml"


class TableError(Exception):
    pass


def bandwidth_limits(path=LIMITS):
    """Lowest and highest loop bandwidth the specification allows, in MHz."""
    try:
        rows = tomllib.loads(Path(path).read_text())["spec"]
        low = next(row["min"] for row in rows if row["name"] == "bandwidth_low")
        high = next(row["max"] for row in rows if row["name"] == "bandwidth_high")
    except (OSError, tomllib.TOMLDecodeError, KeyError, StopIteration) as error:
        raise TableError(f"{path} gives no bandwidth_low min and bandwidth_high max ({error})")
    return float(low), float(high)


def window_points(table, band):
    """Eleven points across the band's acquisition window."""
    low, high = table.params.thresholds_v[1], table.params.thresholds_v[2]
    volts = [low + (high - low) * k / 10 for k in range(11)]
    return [(1000.0 / table.delay_ps(band, v), v) for v in volts]


def band_points(tables, band, frequencies):
    """Each corner's operating points that the band serves in the range.

    A band that serves no frequency at any corner is trimmed over its whole acquisition window
    at every corner, so that it still gets a sensible code.
    """
    points = [bandwidth.served_points(table, band, frequencies) for table in tables]
    if any(points):
        return points
    return [window_points(table, band) for table in tables]


def trim_spread(tables, points, band, trim):
    """Lowest and highest bandwidth of one band and trim over every corner's points."""
    values = [bandwidth.operating_point(table, band, trim, f, volts).bw_mhz
              for table, corner_points in zip(tables, points) for f, volts in corner_points]
    return min(values), max(values)


# Bandwidth kept from each limit, as a ratio less one
MARGIN = 0.10


def best_trim(tables, band, frequencies, limits, margin_needed=MARGIN):
    """Highest trim whose bandwidth over the corners stays the margin inside both limits, or
    else the trim that keeps the largest ratio to them.

    The pump's fixed charge offsets give a static phase error that falls as the pump current
    rises (at ff_cold band 4 it read 5.30 ps at trim 4 and 3.40 ps at trim 6), so the table takes
    the most current that the bandwidth allows.
    """
    low_limit, high_limit = limits
    points = band_points(tables, band, frequencies)
    spreads = []
    for trim in range(TRIMS):
        low, high = trim_spread(tables, points, band, trim)
        spreads.append((trim, min(low / low_limit, high_limit / high) - 1, low, high))
    inside = [spread for spread in spreads if spread[1] >= margin_needed]
    if inside:
        return max(inside, key=lambda spread: spread[0])
    return max(spreads, key=lambda spread: spread[1])


def write_header(path, trims, sources):
    lines = [
        "// Pump trim table reset values, written by model/trim_table.py from the model",
        f"// parameters of {', '.join(sources)} and the loop gain table; do not edit",
        "localparam logic [31:0] TRIM_TABLE_RESET = {",
    ]
    for band in reversed(range(BANDS)):
        separator = "," if band else " "
        lines.append(f"    4'd{trims[band]}{separator}  // band {band}")
    lines.append("};")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", nargs="+", required=True,
                        help="params JSON of each corner, the typical one among them")
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--header", default=str(ROOT / "rtl/trim_table.svh"))
    parser.add_argument("--table", default=str(ROOT / "model/trim_table.json"))
    parser.add_argument("--loop-gain", default=str(loop_gain.TABLE),
                        help="loop gain table of the transistor loop at each corner")
    args = parser.parse_args(argv)
    try:
        corners = [Params.load(path) for path in args.params]
        if "tt" not in [params.corner for params in corners]:
            raise TableError("the typical corner's parameters are missing")
        limits = bandwidth_limits(args.limits)

        # Trim for the gain that the transistor loop delivers at each corner
        for params in corners:
            params.loop_gain = loop_gain.load(params.corner, args.loop_gain)
            print(f"trim_table: {params.corner} loop gain by trim "
                  + " ".join(f"{gain:.3f}" for gain in params.loop_gain), flush=True)
    except (ParamsError, TableError, loop_gain.GainError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Trim each band for the corners together
    tables = [params.line_table() for params in corners]
    frequencies = bandwidth.frequency_grid()
    trims, rows = [], []
    for band in range(BANDS):
        trim, margin, low, high = best_trim(tables, band, frequencies, limits)
        trims.append(trim)
        rows.append({"band": band, "trim": trim, "bw_min_mhz": round(low, 2),
                     "bw_max_mhz": round(high, 2), "margin_pct": round(100 * margin, 1)})
        print(f"trim_table: band {band} trim {trim}, {low:.1f} to {high:.1f} MHz over "
              f"{len(tables)} corners, {100 * margin:.1f}% inside {limits[0]:g} to "
              f"{limits[1]:g} MHz", flush=True)

    sources = [f"{params.corner} ({params.source})" for params in corners]
    Path(args.header).parent.mkdir(parents=True, exist_ok=True)
    write_header(args.header, trims, [params.corner for params in corners])
    Path(args.table).write_text(json.dumps(
        {"generator": "model/trim_table.py", "sources": sources,
         "loop_gain": {params.corner: [round(gain, 4) for gain in params.loop_gain]
                       for params in corners},
         "limits_mhz": list(limits),
         "trims": trims, "bands": rows}, indent=1) + "\n")
    print(f"trim_table: wrote {args.header} and {args.table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
