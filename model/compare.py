"""Settling of the model against the transistor loop"""

import math

import numpy as np

from model.loop import Plant

SETTLE_SHARE = 0.1
FINAL_CYCLES = 10


def settle_cycles(errors_ps, share=SETTLE_SHARE, final_cycles=FINAL_CYCLES):
    """Cycles until the error first comes within share of its initial distance from the final
    error, interpolated between cycles.

    The final error is the mean of the last final_cycles errors, so a static phase error does not
    count as unsettled.
    """
    errors = np.asarray(errors_ps, dtype=float)
    if errors.ndim != 1 or errors.size < final_cycles + 2:
        raise ValueError(f"need at least {final_cycles + 2} phase errors, got {errors.size}")
    if not np.all(np.isfinite(errors)):
        raise ValueError("the phase errors contain NaN or infinite values")
    final = float(np.mean(errors[-final_cycles:]))
    start = errors[0] - final
    if abs(start) < 1.0:
        raise ValueError(f"the initial error is within 1 ps of the final error ({final:.2f} ps), "
                         "so there is no step to settle")
    distance = np.abs((errors - final) / start)
    inside = np.flatnonzero(distance <= share)
    if inside.size == 0 or inside[0] >= errors.size - final_cycles:
        raise ValueError("the error does not settle before the final cycles")
    k = int(inside[0])
    if k == 0:
        return 0.0
    before, after = distance[k - 1], distance[k]
    return k - 1 + (before - share) / (before - after)


def start_voltage(table, band, period_ps, error_ps, scale=1.0):
    """vctrl at which the band's delay, times scale, is the period plus error_ps."""
    target = (period_ps + error_ps) / scale
    low, high = 0.0, table.params.vdd_v
    if not (table.delay_ps(band, high) <= target <= table.delay_ps(band, low)):
        raise ValueError(f"band {band} cannot reach a delay of {target:.1f} ps")
    for _ in range(60):
        middle = (low + high) / 2
        if table.delay_ps(band, middle) > target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def model_errors(params, band, trim, f_ghz, start_error_ps, cycles, fallback=0, schedule=None):
    """Phase error of the model per reference cycle from the first feedback edge after release.

    schedule gives the transistor run's timing in ps: release (pfd_en raised), switching (when
    the line started switching) and ref_phase (a reference rising edge, modulo the period). The
    model's time is shifted so that its reference edges fall where the run's do. Without a
    schedule the detector is released two periods after a static start.
    """
    period = 1000.0 / f_ghz
    if schedule is None:
        schedule = {"release": params.sample_offset_ps + 2 * period, "switching": 0.0,
                    "ref_phase": 0.0}
    shift = schedule["ref_phase"] % period
    release = schedule["release"] - shift
    plant = Plant(params, f_ghz, vctrl_v=0.0, switching_ps=schedule["switching"] - shift)

    # Start vctrl where the first compared edge has the run's first error
    first_edge = release + period
    volts = start_voltage(plant.table, band, plant.period, start_error_ps,
                          plant.line_scale(first_edge))
    plant.vctrl = plant.veff = volts
    plant.comparators = [volts > threshold for threshold in params.thresholds_v]
    plant.set_outputs(band, trim, 0, 0, fallback)
    plant.run_until(release)

    # Release the detector and keep the errors from the next feedback edge on
    first = len(plant.feedback)
    plant.pfd_en = 1
    plant.run_until(release + (cycles + 2) * plant.period)
    errors = plant.phase_errors_ps()[first:first + cycles]
    if errors.size < cycles:
        raise ValueError("the model gave fewer feedback edges than asked for")
    return errors


def settle_error_pct(transistor_errors_ps, params, band, trim, f_ghz, fallback=0, schedule=None):
    """Percent difference of the model's settling from the transistor loop's, magnitude.

    transistor_errors_ps holds the transistor loop's phase error per reference cycle from the
    first feedback edge after the detector is enabled, positive when the feedback is late. The
    model starts from the same first error, and both settle counts come from settle_cycles.
    """
    measured = np.asarray(transistor_errors_ps, dtype=float)
    transistor = settle_cycles(measured)
    cycles = max(measured.size, int(math.ceil(3 * transistor)) + 2 * FINAL_CYCLES)
    model = settle_cycles(model_errors(params, band, trim, f_ghz, float(measured[0]), cycles,
                                       fallback, schedule))
    if transistor <= 0:
        raise ValueError("the transistor loop starts settled, so no settling can be compared")
    return abs(model - transistor) / transistor * 100.0
