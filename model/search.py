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
    """Bands in the order that successive approximation from band 4 tries them.

    A miss moves two, then one band towards the verdict, and the last candidate is tried too.
    When no candidate hits, the linear scan tries every band.
    """
    band, step = START_BAND, 2
    visited = []
    while True:
        visited.append(band)
        result = verdict(table, band, period_ps)
        if result == "hit":
            return visited
        following = band + step if result == "fast" else band - step
        if step == 0 or not 0 <= following < BANDS or following in visited:
            break
        band = following
        step //= 2
    return visited + [number for number in range(BANDS) if number not in visited]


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
