"""Loop gain sweep of the transistor loop over the pump trim"""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import codes  # noqa: E402
from benches.spe_window import WindowError, measure_line  # noqa: E402
from model import loop_gain  # noqa: E402
from model.loop import TRIMS  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# Trims run either side of the codes table's, so that the trim table can move by one step
SPAN = (-1, 0, 1)


class SweepError(ValueError):
    pass


def plan(corners, trims_given, table=codes.CODES):
    """(corner, band, trim) of every run: the codes table's band, and the given trims or the
    codes table's trim with SPAN either side."""
    runs = []
    given = {}
    for entry in trims_given:
        corner, _, values = entry.partition(":")
        try:
            given[corner] = sorted({int(value) for value in values.split(",")})
        except ValueError:
            raise SweepError(f"garbled trims {entry!r}; give CORNER:T,T,...") from None
        if corner not in corners or not given[corner]:
            raise SweepError(f"trims {entry!r} name no swept corner")
    for corner in corners:
        try:
            band, trim = codes.corner_codes(corner, table)
        except codes.CodesError as error:
            raise SweepError(str(error)) from None
        trims = given.get(corner, [trim + step for step in SPAN])
        if not all(0 <= value < TRIMS for value in trims):
            raise SweepError(f"trims {trims} at {corner} are outside 0 to {TRIMS - 1}")
        runs += [(corner, band, value) for value in trims]
    return runs


def run_loop(corner, band, trim, header, cells, out):
    folder = out / corner / f"trim{trim}"
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, "benches/loop.py", "--corner", corner, "--header", str(header),
               "--cells", str(cells), "--dir", str(folder), "--band", str(band),
               "--trim", str(trim)]
    print(f"loop_gain_sweep: {corner}, band {band}, trim {trim}", flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = folder / "bench.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SweepError(f"the loop bench failed at {corner}, trim {trim}; see {log}")
    return log


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+",
                        help="corners to sweep, by default every corner of the limits file")
    parser.add_argument("--trims", nargs="*", default=[], help="CORNER:T,T,... in place of the "
                        "codes table's trim and its neighbours")
    parser.add_argument("--jobs", type=int, default=1, help="loop benches run side by side")
    parser.add_argument("--out", default=str(ROOT / "build/loop_gain"))
    args = parser.parse_args(argv)
    out = Path(args.out).resolve()
    try:
        args.corners = args.corners or loop_gain.corners()
        runs = plan(args.corners, args.trims)
    except (SweepError, loop_gain.GainError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # measure each corner's model once, for its header and cells
    inputs = {}
    try:
        for corner in args.corners:
            _, header, cells = measure_line(corner, out / corner, "loop_gain_sweep")
            inputs[corner] = (header, cells)
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            logs = list(pool.map(lambda run: run_loop(*run, *inputs[run[0]], out), runs))
    except (WindowError, SweepError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # write the table from every log
    return loop_gain.main([str(log) for log in logs])


if __name__ == "__main__":
    sys.exit(main())
