"""Loop codes by corner."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CODES = ROOT / "benches/loop_codes.txt"


class CodesError(ValueError):
    pass


def read_codes(path=CODES):
    """Band and trim of every corner in a codes table, as {corner: (band, trim)}."""
    path = Path(path)
    if not path.is_file():
        raise CodesError(f"no codes table {path}")
    codes = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 3:
            raise CodesError(f"{path}:{number}: expected corner, band and trim, got {line!r}")
        corner, band, trim = words
        try:
            band, trim = int(band), int(trim)
        except ValueError:
            raise CodesError(f"{path}:{number}: unreadable code in {line!r}") from None
        if not 0 <= band <= 7 or not 0 <= trim <= 15:
            raise CodesError(f"{path}:{number}: band must be 0 to 7 and trim 0 to 15, got {line!r}")
        if corner in codes:
            raise CodesError(f"{path}:{number}: corner {corner} is given twice")
        codes[corner] = (band, trim)
    if not codes:
        raise CodesError(f"{path} holds no codes")
    return codes


def corner_codes(corner, path=CODES):
    """Band and trim of one corner."""
    codes = read_codes(path)
    if corner not in codes:
        raise CodesError(f"{path} has no codes for corner {corner}")
    return codes[corner]
