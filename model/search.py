"""Band search and edge pairing"""

from typing import NamedTuple

from model.loop import BANDS

START_BAND = 4


class Margin(NamedTuple):
    pct: float
    band: int
    f_ghz: float
    delay_ps: float


def verdict(table, band, period_ps):
    """What the search reads for a band: 'hit', 'fast' (vctrl falls below the acquisition
    window, so a slower band is needed) or 'slow'."""
    low, high = table.params.thresholds_v[1], table.params.thresholds_v[2]
    if table.delay_ps(band, low) < period_ps:
        return "fast"
    if table.delay_ps(band, high) > period_ps:
        return "slow"
    return "hit"


def visited_bands(table, period_ps):
    """Bands in the order that the search tries them.

    The search halves the interval of candidate bands, starting with band 4 in 0 to 7: a band
    that reads too fast raises the lower end past it, one that reads too slow lowers the upper end
    to it. When the interval is empty, a linear scan from band 0 follows, up to the first hit.
    """
    low, high, band = 0, BANDS, START_BAND
    visited = []
    while True:
        visited.append(band)
        result = verdict(table, band, period_ps)
        if result == "hit":
            return visited
        if result == "fast":
            low = band + 1
        else:
            high = band
        if low >= high:
            break
        band = (low + high) // 2
    for band in range(BANDS):
        visited.append(band)
        if verdict(table, band, period_ps) == "hit":
            break
    return visited


def preset_margin(delay_ps, period_ps):
    """Margin of a preset delay inside T/2 to 3T/2, as a percentage of the period."""
    ratio = delay_ps / period_ps
    return 100.0 * min(ratio - 0.5, 1.5 - ratio)


def pairing_margin(params, frequencies_ghz):
    """Smallest margin over every band that the search visits at every frequency."""
    worst = None
    for f in frequencies_ghz:
        period = 1000.0 / f
        table = params.line_table(period)
        for band in visited_bands(table, period):
            delay = table.delay_ps(band, params.vpre_v)
            margin = Margin(preset_margin(delay, period), band, float(f), delay)
            if worst is None or margin.pct < worst.pct:
                worst = margin
    if worst is None:
        raise ValueError("no frequency given")
    return worst
