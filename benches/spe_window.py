#!/usr/bin/env python3
"""Static phase error across the lock and acquisition windows"""

import argparse
import csv
import io
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import model as model_bench  # noqa: E402
from model.loop import Params, ParamsError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/murline.toml"
OUT = Path("build/spe_window")
DOC = Path("doc/spe_window.md")
TABLE = Path("doc/spe_window.csv")
TRIM_TABLE = ROOT / "model/trim_table.json"

# The loop is placed this far inside each end of the window, so that its own lock check, which
# wants vctrl strictly inside the window, still applies. The lock window's ends are thresholds 0
# and 3 of cp_window, the acquisition window's 1 and 2.
INSIDE_V = 0.05
WINDOW_TAPS = {"lock": (0, 3), "acquisition": (1, 2)}
MODES = {"on": (0,), "both": (0, 1)}
REFERENCE_GHZ = 2.0
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class WindowError(Exception):
    pass


def figures_of(text):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                raise WindowError(f"unreadable figure line: {line.strip()}") from None
    return values


def model_run(run):
    """The params, header and cells a model bench run left in its folder."""
    if not (run / "params.json").is_file():
        raise WindowError(f"the model bench left no params.json in {run}")
    for name in ("header.spice", "cells.spice"):
        if not (run / name).is_file():
            raise WindowError(f"the model bench left no {name} in {run}")
    return Params.load(run / "params.json"), run / "header.spice", run / "cells.spice"


def measure_line(corner, out, label="spe_window"):
    """Run the model bench at the corner, for the line table and the corner's header."""
    folder = out / "model"
    command = ["signoff", "sim", CONFIG, "model", "--corner", corner, "-j", "1",
               "--out", str(folder)]
    print(f"{label}: {' '.join(command)}", flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    run = folder / "spec/model" / corner
    (out / "model.log").write_text(result.stdout + result.stderr)
    try:
        return model_run(run)
    except WindowError as error:
        raise WindowError(f"{error}; see {out / 'model.log'}") from None


def load_trims(path=TRIM_TABLE):
    try:
        return model_bench.load_trims(path)
    except model_bench.BenchError as error:
        raise WindowError(str(error)) from None


def choose_points(params, trims, window="lock"):
    """The band and frequency that put vctrl near each end of the window, and 2 GHz."""
    if window not in WINDOW_TAPS:
        raise WindowError(f"no window {window!r}; use {' or '.join(WINDOW_TAPS)}")
    table = params.line_table()
    first, last = WINDOW_TAPS[window]
    low, high = params.thresholds_v[first] + INSIDE_V, params.thresholds_v[last] - INSIDE_V
    points = []
    for name, volts in (("low end", low), ("high end", high)):
        candidates = [(abs(1000.0 / table.delay_ps(band, volts) - REFERENCE_GHZ), band)
                      for band in range(8)]
        _, band = min(candidates)
        f_ghz = 1000.0 / table.delay_ps(band, volts)
        points.append({"point": name, "band": band, "trim": trims[band],
                       "f_ghz": round(f_ghz, 4), "vctrl_aim_v": round(volts, 3)})
    return points


def named_point(text):
    """A point given as BAND,TRIM,GHZ, in place of the window's ends."""
    parts = text.split(",")
    try:
        band, trim, f_ghz = int(parts[0]), int(parts[1]), float(parts[2])
    except (IndexError, ValueError):
        raise WindowError(f"a point is BAND,TRIM,GHZ, got {text!r}") from None
    if len(parts) != 3 or not 0 <= band <= 7 or not 0 <= trim <= 15 or not 1 <= f_ghz <= 3:
        raise WindowError(f"a point is BAND,TRIM,GHZ with band 0 to 7, trim 0 to 15 and 1 to "
                          f"3 GHz, got {text!r}")
    return [{"point": f"band {band} trim {trim}", "band": band, "trim": trim,
             "f_ghz": round(f_ghz, 4), "vctrl_aim_v": None}]


def with_modes(points, modes):
    """Every point once in each pump mode (fallback 0 with the amplifier on, 1 in fallback)."""
    return [dict(point, fallback=fallback) for point in points for fallback in MODES[modes]]


def run_loop(corner, header, cells, out, point, window="lock"):
    folder = out / f"loop_{point['point'].replace(' ', '_')}_fallback{point['fallback']}"
    command = [sys.executable, "benches/loop.py", "--corner", corner, "--header", str(header),
               "--cells", str(cells), "--dir", str(folder), "--band", str(point["band"]),
               "--trim", str(point["trim"]), "--frequency-ghz", str(point["f_ghz"]),
               "--fallback", str(point["fallback"]), "--window", window]
    print(f"spe_window: {point['point']}: band {point['band']}, trim {point['trim']}, "
          f"{point['f_ghz']:.3f} GHz, fallback {point['fallback']}", flush=True)
    folder.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / "bench.log").write_text(result.stdout + result.stderr)
    row = dict(point)
    if result.returncode != 0:
        row["outcome"] = f"bench failed (exit {result.returncode}), see {folder / 'bench.log'}"
        return row
    values = figures_of(result.stdout)
    for name in ("locked", "spe_signed_ps", "vctrl_v", "cpu_s"):
        if name not in values:
            row["outcome"] = f"bench printed no {name}"
            return row
        row[name] = values[name]
    if "spe_line_signed_ps" in values:
        row["spe_line_signed_ps"] = values["spe_line_signed_ps"]
    row["outcome"] = "locked" if values["locked"] == 1 else "not locked"
    return row


def commit_name():
    """Short hash of the checked-out commit, marked when the tree has changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                              capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"commit {head}" + (" with local changes" if dirty else "")


def write_results(rows, corner, source, doc, table, window="lock", target=None, commit=None):
    fields = ["point", "band", "trim", "fallback", "f_ghz", "vctrl_aim_v", "vctrl_v", "locked",
              "spe_signed_ps", "spe_line_signed_ps", "cpu_s", "outcome"]
    text = io.StringIO()
    writer = csv.DictWriter(text, fieldnames=fields, lineterminator="\n")
    writer.writeheader()
    for row in rows:
        writer.writerow({name: row.get(name, "") for name in fields})
    table.write_text(text.getvalue())
    target = target or ("spe_window" if window == "lock" else "spe_modes")
    named = all(row.get("vctrl_aim_v") is None for row in rows)
    lines = [
        f"# Static phase error {'at named points' if named else f'across the {window} window'}",
        "",
        f"Written by `benches/spe_window.py` (`make {target}`) at {corner}, on the schematic of",
        f"{commit or commit_name()}, from the transistor loop bench. The line table that places each point",
        f"came from {source}.",
    ]
    if named:
        lines.append("Each point runs the loop bench at the band, trim and frequency given.")
    else:
        lines += ["Each point runs the loop bench with the band and frequency that put vctrl near "
                  "one end of",
                  f"the {window} window, with the band's trim from the trim table."]
    lines += [
        "Fallback 0 runs the pump with its amplifier on, and fallback 1 in its fallback mode.",
        "The static phase error is read at the detector's inputs (tap8 against tap0) and on the",
        "line's own phases (ph8 against ph0), over the same ten cycles; none where the bench",
        "printed no figure.",
        "",
        "| Point | Band | Trim | Fallback | Frequency (GHz) | vctrl (V) | Static phase error at "
        "the detector's inputs (ps) | On the line's phases (ps) | Outcome |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        vctrl = f"{row['vctrl_v']:.3f}" if "vctrl_v" in row else "none"
        spe = f"{row['spe_signed_ps']:+.2f}" if "spe_signed_ps" in row else "none"
        line = f"{row['spe_line_signed_ps']:+.2f}" if "spe_line_signed_ps" in row else "none"
        lines.append(f"| {row['point']} | {row['band']} | {row['trim']} | {row['fallback']} | "
                     f"{row['f_ghz']:.3f} | {vctrl} | {spe} | {line} | {row['outcome']} |")
    measured = [abs(row["spe_signed_ps"]) for row in rows
                if row.get("outcome") == "locked"]
    lines += ["", "A failed or unlocked point is kept in the table with its outcome."]
    if measured:
        lines.append(f"The worst magnitude at the detector's inputs over the points that locked is "
                     f"{max(measured):.2f} ps.")
    on_line = [abs(row["spe_line_signed_ps"]) for row in rows
               if row.get("outcome") == "locked" and "spe_line_signed_ps" in row]
    if on_line:
        lines.append(f"The worst magnitude on the line's phases over the points that locked is "
                     f"{max(on_line):.2f} ps.")
    doc.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--doc", default=str(DOC))
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--model", help="folder of a model bench run at the corner, to reuse")
    parser.add_argument("--window", choices=sorted(WINDOW_TAPS), default="lock")
    parser.add_argument("--modes", choices=sorted(MODES), default="on",
                        help="on runs the amplifier alone, both adds the fallback mode")
    parser.add_argument("--point", help="BAND,TRIM,GHZ: run this point in place of the window's ends")
    parser.add_argument("--target", help="make target named in the doc")
    args = parser.parse_args(argv)

    # name the commit before this run writes its own tracked results
    commit = commit_name()
    out = (ROOT / args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        # refuse a garbled point before the model bench's run
        named = named_point(args.point) if args.point else None
        trims = load_trims()
        if args.model:
            params, header, cells = model_run(Path(args.model).resolve())
        else:
            params, header, cells = measure_line(args.corner, out)
        chosen = named or choose_points(params, trims, args.window)
        points = with_modes(chosen, args.modes)
    except (WindowError, ParamsError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    with ThreadPoolExecutor(len(points)) as pool:
        rows = list(pool.map(lambda point: run_loop(args.corner, header, cells, out, point,
                                                    args.window), points))
    for row in rows:
        print(f"spe_window: {row['point']}, fallback {row['fallback']}: {row['outcome']}"
              + (f", {row['spe_signed_ps']:+.2f} ps at {row['vctrl_v']:.3f} V"
                 if "spe_signed_ps" in row else ""), flush=True)
    write_results(rows, args.corner, f"the model bench at {args.corner} on the same netlist",
                  ROOT / args.doc, ROOT / args.table, args.window, args.target, commit)
    print(f"spe_window: wrote {args.doc} and {args.table}")
    return 0 if all(row.get("outcome") == "locked" for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
