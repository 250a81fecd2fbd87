#!/usr/bin/env python3
"""Run the logic's cocotb cases under Icarus."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
from logic_results import read_cases  # noqa: E402

TOP = "murline_logic"


def sources():
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not files:
        raise SystemExit("error: no RTL under rtl/")
    return files


def build(build_dir):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=sources(), includes=[ROOT / "rtl"], hdl_toplevel=TOP,
                 build_dir=build_dir, timescale=("1ps", "1ps"), always=True,
                 log_file=Path(build_dir) / "build.log")
    return runner


def simulate(runner, module, build_dir, testcase=None, extra_env=None, name=None):
    """Run one cocotb module on a built design and return its cases."""
    build_dir = Path(build_dir)
    name = name or module
    results = build_dir / f"{name}.xml"
    if results.exists():
        results.unlink()
    environment = dict(extra_env or {})
    runner.test(test_module=module, hdl_toplevel=TOP, test_dir=ROOT / "tb", build_dir=build_dir,
                testcase=testcase, results_xml=str(results), extra_env=environment, seed=1,
                log_file=build_dir / f"{name}.log")
    return read_cases(results)


def run(module, build_dir, testcase=None, extra_env=None):
    """Build, then run one cocotb module."""
    Path(build_dir).mkdir(parents=True, exist_ok=True)
    return simulate(build(build_dir), module, build_dir, testcase, extra_env)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build/logic"), help="build and log folder")
    parser.add_argument("--params", default="", help="model parameters (JSON); the design values if omitted")
    parser.add_argument("testcase", nargs="*", help="cases to run (all if none)")
    args = parser.parse_args()

    # Resolve the folder first, because cocotb writes the results file from the test folder
    out = Path(args.out).resolve()
    print(f"logic: running cocotb cases in {out}", flush=True)
    env = {"MURLINE_PARAMS": str(Path(args.params).resolve())} if args.params else {}
    try:
        cases = run("test_logic", out, args.testcase or None, env)
    except Exception as error:  # the simulation did not run
        print(f"error: cocotb bench did not run: {error}", flush=True)
        return 2
    failures = 0
    for name, passed in cases:
        print(f"logic: {name:32s} {'pass' if passed else 'FAIL'}", flush=True)
        failures += not passed
    print(f"failures = {failures}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
