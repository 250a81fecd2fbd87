"""Run an ngspice deck against a corner header and cell netlists."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
FAILED = re.compile(r"^\s*(Error|.*simulation interrupted|.*simulation\(s\) aborted|"
                    r".*no simulations run|.*measure .* failed)", re.IGNORECASE | re.MULTILINE)
INCLUDE = re.compile(r"^(\s*\.(?:include|inc|lib)\s+)(\S+)(.*)$", re.IGNORECASE)
SUBCIRCUIT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)

# The line's schematic level, which a deck leaves out when its cells bring the drawn line
LINE_LEVEL = ROOT / "spice/vcdl.spice"


class RunError(RuntimeError):
    pass


def spiceinit():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RunError("PDK_ROOT is not set")
    folder = Path(pdk) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = []
    for name in OSDI:
        path = folder / name
        if not path.is_file():
            raise RunError(f"missing OSDI model {path}")
        lines.append(f"osdi '{path}'")
    lines.append("set num_threads=1")
    return "\n".join(lines) + "\n"


def absolute_includes(text, base):
    out = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if match and not match.group(2).startswith("/"):
            target = (base / match.group(2).strip("'\"")).resolve()
            line = f"{match.group(1)}{target}{match.group(3)}"
        out.append(line)
    return "\n".join(out) + "\n"


def subcircuits(path, depth=2):
    """Names of the subcircuits that a netlist defines, through its includes up to depth levels
    (signoff's cells netlist includes a cell given by its own netlist file)."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"missing netlist {path}")
    text = path.read_text()
    names = {name.lower() for name in SUBCIRCUIT.findall(text)}
    if depth > 0:
        for line in text.splitlines():
            match = INCLUDE.match(line)
            if match and match.group(1).strip().lower().startswith(".inc"):
                target = Path(match.group(2).strip("'\""))
                target = target if target.is_absolute() else path.parent / target
                if not target.is_file():
                    raise RunError(f"{path} includes {target}, which is missing")
                names |= subcircuits(target, depth - 1)
    return names


def defines_line(netlists):
    """True when a cell netlist other than the line's schematic level defines vcdl, as the drawn
    line's extraction does."""
    return any(Path(path).resolve() != LINE_LEVEL and "vcdl" in subcircuits(path)
               for path in netlists)


def logical_lines(text):
    """Lines of a netlist with its continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def flat_line_nodes(body):
    """The deck with its nodes inside each top-level vcdl instance named as in the flat
    extraction: v(xdut.xvi.g) becomes v(xdut.xvi_g), and v(xdut.vnt) stays."""
    instances = []
    for line in logical_lines(body):
        words = line.split()
        if len(words) > 1 and words[0].lower().startswith("x") and words[-1].lower() == "vcdl":
            instances.append(re.escape(words[0].lower()))
    if not instances:
        return body
    inner = re.compile(rf"^({'|'.join(instances)})\.(\S+\.\S+)$", re.IGNORECASE)

    def flat(match):
        name = inner.sub(lambda part: f"{part.group(1)}.{part.group(2).replace('.', '_')}",
                         match.group(1))
        return f"v({name})"

    return re.sub(r"v\(([^),]+)\)", flat, body)


def use_drawn_line(body, netlists):
    """Where a netlist brings the drawn line, the deck's include of the line's schematic level is
    dropped and its nodes inside the line take the flat extraction's names."""
    include = f".include {LINE_LEVEL}"
    lines = [("* vcdl from the extraction of the drawn line" if line.strip() == include else line)
             for line in body.splitlines()]
    return flat_line_nodes("\n".join(lines) + "\n"), [
        path for path in netlists if Path(path).resolve() != LINE_LEVEL]


def compose(deck, header, netlists, params=None):
    deck = Path(deck)
    for path in [deck, header, *netlists]:
        if not Path(path).is_file():
            raise RunError(f"missing input {path}")
    lines = deck.read_text().splitlines()
    if not lines or not lines[0].strip():
        raise RunError(f"{deck} has no title line")
    body = absolute_includes("\n".join(lines[1:]), deck.parent)
    if defines_line(netlists):
        body, netlists = use_drawn_line(body, netlists)
    parts = [lines[0], f".include {Path(header).resolve()}"]
    parts += [f".include {Path(n).resolve()}" for n in netlists]
    for name, value in (params or {}).items():
        parts.append(f".param {name}={value}")
    return "\n".join(parts) + "\n" + body


def log_failed(output, returncode):
    """True when ngspice exited non-zero or its log shows an error, an abort or a failed measure."""
    return bool(returncode != 0 or FAILED.search(output))


def run(deck, header, netlists, folder, params=None, log_name="run.log"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    text = compose(deck, header, netlists, params)
    run_deck = folder / (Path(deck).stem + ".sp")
    run_deck.write_text(text)
    with open(folder / log_name, "w") as log:
        result = subprocess.run(["ngspice", "-b", run_deck.name], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    output = (folder / log_name).read_text()
    failed = log_failed(output, result.returncode)
    if failed:
        raise RunError(f"ngspice failed on {run_deck}; see {folder / log_name}")
    return output


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", action="append")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    netlists = args.netlist or ([os.environ["SIGNOFF_NETLIST"]] if "SIGNOFF_NETLIST" in os.environ else [])
    if not args.header or not netlists or not args.dir:
        parser.error("a header, at least one netlist and a run folder are needed")
    try:
        output = run(args.deck, args.header, netlists, args.dir)
    except RunError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
