"""Schematic generators against the committed cells."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
GENERATORS = [
    ("vcdl/gen.py", []),
    ("cp/build.py", []),
    ("pfd/cells.py", "pfd/params.txt"),
    ("conv/cells.py", []),
]


@pytest.mark.parametrize("script, arguments", GENERATORS)
def test_generator_reproduces_cells(tmp_path, script, arguments):
    # run the generator on a copy of cells/
    cells = tmp_path / "cells"
    shutil.copytree(ROOT / "cells", cells)
    if isinstance(arguments, str):
        arguments = (ROOT / "cells/generators" / arguments).read_text().split()
    result = subprocess.run([sys.executable, str(cells / "generators" / script), *arguments],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr

    # compare every schematic and symbol
    changed = [path.name for path in sorted((ROOT / "cells").glob("*.s[cy][hm]"))
               if path.read_bytes() != (cells / path.name).read_bytes()]
    assert not changed, f"{script} no longer writes the committed {', '.join(changed)}"
