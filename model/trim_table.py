"""Pump trim table from the typical-corner model"""

import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import bandwidth  # noqa: E402
from model.loop import BANDS, TRIMS, Params, ParamsError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TARGET_MHZ = 40.0


def band_frequencies(table, band, frequencies):
    """Operating points the band serves in the range, or its whole acquisition window."""
    points = bandwidth.served_points(table, band, frequencies)
    if points:
        return points, True
    low, high = table.params.thresholds_v[1], table.params.thresholds_v[2]
    volts = [low + (high - low) * k / 10 for k in range(11)]
    return [(1000.0 / table.delay_ps(band, v), v) for v in volts], False


def best_trim(table, band, points):
    """Trim whose worst distance from the target over the points is smallest."""
    best = None
    for trim in range(TRIMS):
        spread = []
        for f, volts in points:
            point = bandwidth.operating_point(table, band, trim, f, volts)
            spread.append(point.bw_mhz)
        worst = max(abs(value - TARGET_MHZ) for value in spread)
        if best is None or worst < best[1]:
            best = (trim, worst, min(spread), max(spread))
    return best


def write_header(path, trims, source):
    lines = [
        "// Pump trim table reset values, written by model/trim_table.py from the typical-corner",
        f"// model ({source}); do not edit",
        "localparam logic [31:0] TRIM_TABLE_RESET = {",
    ]
    for band in reversed(range(BANDS)):
        separator = "," if band else " "
        lines.append(f"    4'd{trims[band]}{separator}  // band {band}")
    lines.append("};")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, help="typical-corner params JSON")
    parser.add_argument("--header", default=str(ROOT / "rtl/trim_table.svh"))
    parser.add_argument("--table", default=str(ROOT / "model/trim_table.json"))
    args = parser.parse_args(argv)
    try:
        params = Params.load(args.params)
    except ParamsError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if params.corner != "tt":
        print(f"error: the trim table comes from the typical corner, not {params.corner}",
              file=sys.stderr)
        return 1

    table = params.line_table()
    frequencies = bandwidth.frequency_grid()
    trims, rows = [], []
    for band in range(BANDS):
        points, served = band_frequencies(table, band, frequencies)
        trim, worst, low, high = best_trim(table, band, points)
        trims.append(trim)
        span = f"{min(f for f, _ in points):.3f} to {max(f for f, _ in points):.3f} GHz"
        rows.append({"band": band, "trim": trim, "served": served, "bw_min_mhz": round(low, 2),
                     "bw_max_mhz": round(high, 2), "frequencies": span})
        note = "" if served else " (serves no frequency of the range; its whole window is used)"
        print(f"trim_table: band {band} trim {trim}, {low:.1f} to {high:.1f} MHz over {span}"
              f"{note}", flush=True)

    Path(args.header).parent.mkdir(parents=True, exist_ok=True)
    write_header(args.header, trims, params.source)
    Path(args.table).write_text(json.dumps(
        {"source": params.source, "target_mhz": TARGET_MHZ, "trims": trims, "bands": rows},
        indent=1) + "\n")
    print(f"trim_table: wrote {args.header} and {args.table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
