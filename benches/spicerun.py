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


def compose(deck, header, netlists, params=None):
    deck = Path(deck)
    for path in [deck, header, *netlists]:
        if not Path(path).is_file():
            raise RunError(f"missing input {path}")
    lines = deck.read_text().splitlines()
    if not lines or not lines[0].strip():
        raise RunError(f"{deck} has no title line")
    body = absolute_includes("\n".join(lines[1:]), deck.parent)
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
