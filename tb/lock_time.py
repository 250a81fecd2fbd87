#!/usr/bin/env python3
"""Lock time from reset, logic under cocotb closed around the model."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
from logic_results import read_lock_codes, read_lock_time, worst_lock_time  # noqa: E402
from run_logic import build, simulate  # noqa: E402

FREQUENCIES_GHZ = (1.6, 1.7, 1.8, 1.9, 2.0, 2.1, 2.2)
CODES_GHZ = 2.0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, help="model parameters (JSON)")
    parser.add_argument("--out", default=str(ROOT / "build/lock_time"), help="build and log folder")
    args = parser.parse_args()

    params = Path(args.params).resolve()
    if not params.is_file():
        print(f"error: no parameter file {params}", flush=True)
        return 2
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)

    # build once, then one run a frequency
    try:
        runner = build(out)
    except Exception as error:
        print(f"error: the RTL did not build: {error}", flush=True)
        return 2
    times = {}
    codes = None
    for f_ghz in FREQUENCIES_GHZ:
        result = out / f"lock_{f_ghz:.1f}.json"
        if result.exists():
            result.unlink()
        env = {"MURLINE_PARAMS": str(params), "MURLINE_F_GHZ": repr(f_ghz), "MURLINE_RESULT": str(result)}
        try:
            simulate(runner, "test_lock_time", out, extra_env=env, name=f"lock_{f_ghz:.1f}")
            times[f_ghz] = read_lock_time(result)
            if f_ghz == CODES_GHZ:
                codes = read_lock_codes(result)
        except Exception as error:
            print(f"error: lock-time run at {f_ghz} GHz failed: {error}", flush=True)
            return 2
        shown = "no lock" if times[f_ghz] is None else f"{times[f_ghz]:.3f} us"
        print(f"lock_time: {f_ghz:.1f} GHz {shown}", flush=True)

    # report the codes reached at 2 GHz
    if codes is None:
        print(f"error: no lock at {CODES_GHZ:.1f} GHz, so search_band and search_trim are missing",
              flush=True)
    else:
        print(f"search_band = {codes[0]}", flush=True)
        print(f"search_trim = {codes[1]}", flush=True)

    try:
        worst = worst_lock_time(times)
    except ValueError as error:
        print(f"error: {error}", flush=True)
        return 1
    print(f"lock_us = {worst:.3f}", flush=True)
    return 0 if codes is not None else 1


if __name__ == "__main__":
    sys.exit(main())
