"""Range of the drawn line."""

import argparse
import os
import re
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import line  # noqa: E402
from benches import spicerun  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SCHEMATICS = ROOT / "build/netlist"
FASTEST = 0
SUBCIRCUIT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


def cells_netlist(extracted, folder):
    """The extracted cells, and the schematic of every other cell that the loaded line needs.

    The converters, the comparators of the windows and any cell of the line not drawn yet keep
    their schematic with its wire loads, so each band is loaded as in the macro.
    """
    text = Path(extracted).read_text()
    drawn = {name.lower() for name in SUBCIRCUIT.findall(text)}
    if not drawn:
        raise spicerun.RunError(f"{extracted} defines no subcircuit")
    parts = [text]
    schematics = sorted(SCHEMATICS.glob("*.spice"))
    if not schematics:
        raise spicerun.RunError(f"no schematic netlists in {SCHEMATICS}; run make netlists")
    for path in schematics:
        names = {name.lower() for name in SUBCIRCUIT.findall(path.read_text())}
        if not names & drawn:
            parts.append(path.read_text())
    path = Path(folder) / "cells_drawn.spice"
    path.write_text("\n".join(parts))
    print("drawn_range: extracted " + ", ".join(sorted(drawn)), flush=True)
    return path, drawn


flat = line.flat


def loaded_deck(folder, drawn):
    """The line bench's loaded line. Once vcdl itself is extracted, its schematic level is left
    out and the deck's node set names its inner nodes as the flat extraction does."""
    deck = line.line_deck(folder)
    if "vcdl" not in drawn:
        return deck
    include = f".include {(ROOT / 'spice/vcdl.spice').resolve()}"
    if deck.count(include) != 1:
        raise spicerun.RunError("the line deck does not include spice/vcdl.spice once")
    deck = deck.replace(include, "* vcdl from the extraction")
    nodeset = line.nodeset_line(deck)
    renamed = re.sub(r"v\(([^)]+)\)", lambda match: f"v({flat(match.group(1))})", nodeset)
    return deck.replace(nodeset, renamed)


def use_flat_names():
    """Name the line bench's own node sets and its vctrl node as the flat extraction does."""
    line.use_flat_names()


def ends(sweep):
    """Shortest delay (the fastest band at the window's top) and longest (the slowest band at
    its bottom).

    The bottom runs band after band, each period guessed from the bands below it. A slow band
    near 1.3 periods keeps drifting and does not settle, so such a band is run at the window's
    top, where it is faster, and that delay stands in as a lower bound of the longest.
    """
    low, high = sweep.acquisition
    bottoms, tops = {}, {}
    runner = sweep.open(0)
    try:
        for band in line.BANDS:
            try:
                sweep.point(runner, band, 0)
                bottoms[band] = sweep.delays[band, 0]
                print(f"drawn_range: band {band}: {bottoms[band] * 1e12:.1f} ps at {low:.3f} V",
                      flush=True)
            except ValueError as error:
                print(f"drawn_range: band {band} at {low:.3f} V does not settle ({error}); it "
                      "runs at the window's top", flush=True)
                tops[band] = None
    finally:
        sweep.close(runner, 0)
    sweep.probe(FASTEST)
    print(f"drawn_range: band {FASTEST}: {sweep.tops[FASTEST] * 1e12:.1f} ps at {high:.3f} V",
          flush=True)

    # Every band is slower than the one below it, so stop at the first that settles nowhere
    for band in sorted(tops):
        try:
            sweep.probe(band)
        except ValueError as error:
            print(f"drawn_range: band {band} does not settle at {high:.3f} V either ({error}); "
                  "the bands below it bound the longest delay", flush=True)
            break
        tops[band] = sweep.tops[band]
        print(f"drawn_range: band {band}: {tops[band] * 1e12:.1f} ps at {high:.3f} V", flush=True)
    known = list(bottoms.values()) + [delay for delay in tops.values() if delay is not None]
    if not known:
        raise ValueError("no band settles at the window's bottom or top")
    return sweep.tops[FASTEST], max(known)


def range_margin(shortest, longest):
    """Smaller of the two margins beyond one period of 455 to 625 ps, in seconds."""
    if not 0 < shortest <= longest:
        raise ValueError(f"delays {shortest * 1e12:.1f} and {longest * 1e12:.1f} ps are not a "
                         "range")
    return min(line.SHORTEST - shortest, longest - line.LONGEST)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--cells", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not all([args.corner, args.header, args.cells, args.dir]):
        parser.error("corner, header, cells netlist and run folder are needed (SIGNOFF_* or "
                     "options)")
    folder = Path(args.dir)
    folder.mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # Run every band at the window's bottom and the fastest at its top
    try:
        cells, drawn = cells_netlist(args.cells, folder)
        if "vcdl" in drawn:
            use_flat_names()
        vdd = line.header_vdd(args.header)
        vddl = float(os.environ.get("SIGNOFF_VDDL", 1.2))
        sweep = line.Sweep(loaded_deck(folder, drawn), args.header, cells, folder / "own",
                           f"drawn {args.corner}", vdd, vddl)
        try:
            shortest, longest = ends(sweep)
        finally:
            sweep.finish()
        margin = range_margin(shortest, longest)
    except (spicerun.RunError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)

    # Report
    low, high = sweep.acquisition
    print(f"drawn_range: band {FASTEST} at {high:.3f} V: {shortest * 1e12:.1f} ps; longest "
          f"delay at {low:.3f} V: {longest * 1e12:.1f} ps", flush=True)
    print(f"shortest_ps = {shortest * 1e12:.1f}")
    print(f"longest_ps = {longest * 1e12:.1f}")
    print(f"range_margin_ps = {margin * 1e12:.1f}")
    print(f"cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
