#!/usr/bin/env python3
"""Logic bench: cocotb cases around the model, and the Icarus reset test."""

import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
from logic_results import read_unknown_outputs  # noqa: E402
from run_logic import run, sources  # noqa: E402


def reset_test(folder):
    """Compile and run the reset test; returns unknown_outputs."""
    folder.mkdir(parents=True, exist_ok=True)
    commands = folder / "reset_test.cmd"
    commands.write_text("+timescale+1ns/1ps\n")
    image = folder / "reset_test.vvp"
    compile_command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-c", str(commands), "-I", str(ROOT / "rtl"),
                       "-s", "reset_test", "-o", str(image)]
    compile_command += [str(path) for path in sources()] + [str(ROOT / "tb/reset_test.sv")]
    subprocess.run(compile_command, check=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    for line in result.stdout.splitlines():
        if line.startswith("reset_test:"):
            print(line, flush=True)
    (folder / "reset_test.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"vvp exited with {result.returncode}")
    return read_unknown_outputs(result.stdout)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic")).resolve()

    # cocotb cases
    print("logic: cocotb cases around the model's design values", flush=True)
    try:
        cases = run("test_logic", folder / "cocotb")
    except Exception as error:
        print(f"error: the cocotb bench did not run: {error} (log in {folder / 'cocotb'})", flush=True)
        return 2
    failures = 0
    for name, passed in cases:
        print(f"logic: {name:32s} {'pass' if passed else 'FAIL'}", flush=True)
        failures += not passed

    # reset test
    print("logic: Icarus reset test", flush=True)
    try:
        unknown = reset_test(folder / "reset")
    except Exception as error:
        print(f"error: the reset test did not run: {error}", flush=True)
        return 2

    print(f"failures = {failures}", flush=True)
    print(f"unknown_outputs = {unknown}", flush=True)
    print(f"cpu_s = {cpu_seconds():.0f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
