"""Schematic generators against the committed cells."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
GENERATORS = [
    ("vcdl/gen.py", [], ["dl_stage", "dl_tap", "dl_replica", "dl_vi"]),
    ("cp/build.py", [], ["cp_core", "cp_amp", "cp_window", "cp_preset"]),
    ("pfd/cells.py", "pfd/params.txt", ["pfd_ff", "pfd_and", "pfd_retime"]),
    ("conv/cells.py", ["cml2cmos", "lvl_up"], ["cml2cmos", "lvl_up"]),
]


@pytest.mark.parametrize("script, arguments, cells", GENERATORS)
def test_generator_reproduces_cells(tmp_path, script, arguments, cells):
    # remove the generated cells from a copy of cells/, then write them again
    folder = tmp_path / "cells"
    shutil.copytree(ROOT / "cells", folder)
    for cell in cells:
        for suffix in (".sch", ".sym"):
            (folder / (cell + suffix)).unlink()
    if isinstance(arguments, str):
        arguments = (ROOT / "cells/generators" / arguments).read_text().split()
    result = subprocess.run([sys.executable, str(folder / "generators" / script), *arguments],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr

    # compare every schematic and symbol
    changed = []
    for cell in cells:
        for suffix in (".sch", ".sym"):
            written = folder / (cell + suffix)
            if not written.exists() or written.read_bytes() != (ROOT / "cells" / (cell + suffix)).read_bytes():
                changed.append(cell + suffix)
    assert not changed, f"{script} no longer writes the committed {', '.join(changed)}"
