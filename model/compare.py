"""Settling of the model against the transistor loop"""

import math

import numpy as np
from scipy import optimize

from model.loop import Plant

SETTLE_SHARE = 0.1
FINAL_CYCLES = 10
TAU_FLOOR = 0.05
TAU_RANGE_CYCLES = (0.2, 500.0)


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
    volts = start_voltage(plant.table, band, plant.period, start_error_ps,
                          plant.line_scale(release + period))
    plant.set_control(volts)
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


def fit_window(errors_ps, final_cycles=FINAL_CYCLES):
    """Cycles until the error first comes within TAU_FLOOR of its initial distance from the
    final error, at least four."""
    errors = np.asarray(errors_ps, dtype=float)
    if errors.ndim != 1 or errors.size < final_cycles + 2:
        raise ValueError(f"need at least {final_cycles + 2} phase errors, got {errors.size}")
    if not np.all(np.isfinite(errors)):
        raise ValueError("the phase errors contain NaN or infinite values")
    final = float(np.mean(errors[-final_cycles:]))
    start = errors[0] - final
    if abs(start) < 1.0:
        raise ValueError(f"the initial error is within 1 ps of the final error ({final:.2f} ps), "
                         "so there is no step to fit")
    inside = np.flatnonzero(np.abs((errors - final) / start) <= TAU_FLOOR)
    return max(int(inside[0]) if inside.size else errors.size, 4)


def fit_time_constant(errors_ps, final_cycles=FINAL_CYCLES, range_cycles=TAU_RANGE_CYCLES,
                      window=None):
    """Time constant in cycles of errors = final + amplitude exp(-n / tau).

    The fit searches tau on a log grid with a linear fit of final and amplitude at each step, over
    the first window cycles (fit_window by default), so the noise of the settled tail does not
    weigh on it. A tau at either end of the range means the record does not resolve it.
    """
    errors = np.asarray(errors_ps, dtype=float)
    stop = fit_window(errors, final_cycles)
    if window is not None:
        if not 4 <= window <= errors.size:
            raise ValueError(f"a fit window of {window} cycles does not fit {errors.size} errors")
        stop = int(window)
    used = errors[:stop]
    cycles = np.arange(used.size, dtype=float)
    def residual(tau):
        basis = np.column_stack([np.ones(used.size), np.exp(-cycles / tau)])
        coefficients = np.linalg.lstsq(basis, used, rcond=None)[0]
        return float(np.sum((basis @ coefficients - used) ** 2))

    # search a log grid, then refine between the best point's neighbours
    taus = np.geomspace(range_cycles[0], range_cycles[1], 400)
    residuals = [residual(tau) for tau in taus]
    k = int(np.argmin(residuals))
    if k in (0, taus.size - 1):
        raise ValueError(f"the fitted time constant lies at the end of the search "
                         f"({taus[k]:.2f} cycles), so the record does not resolve it")
    found = optimize.minimize_scalar(lambda x: residual(math.exp(x)), method="bounded",
                                     bounds=(math.log(taus[k - 1]), math.log(taus[k + 1])))
    return float(math.exp(found.x))


def compare_sequences(transistor_ps, model_ps, period_ps):
    """Three errors of the model's settling against the transistor loop's, in percent.

    count_pct compares the cycles to within 10% (settle_cycles), tau_pct the fitted time
    constants, and sequence_pct is the largest difference between the two error sequences over
    the transistor record, as a share of the first error. settle_error_pct is the largest of the
    three.
    """
    transistor = np.asarray(transistor_ps, dtype=float)
    model = np.asarray(model_ps, dtype=float)
    if not period_ps > 0:
        raise ValueError(f"the period must be positive, got {period_ps}")
    if model.ndim != 1 or model.size < transistor.size:
        raise ValueError(f"the model gave {model.size} errors for {transistor.size} measured")
    if not np.all(np.isfinite(model)):
        raise ValueError("the model's phase errors contain NaN or infinite values")
    cycles_transistor = settle_cycles(transistor)
    cycles_model = settle_cycles(model)
    if cycles_transistor <= 0:
        raise ValueError("the transistor loop starts settled, so no settling can be compared")
    # fit both over the transistor's window, so a dead time or a tail weighs alike on each
    window = fit_window(transistor)
    tau_transistor = fit_time_constant(transistor, window=window)
    tau_model = fit_time_constant(model, window=window)
    if abs(transistor[0]) < 1.0:
        raise ValueError("the first error is under 1 ps, so the sequences cannot be compared")
    difference = np.max(np.abs(model[:transistor.size] - transistor))
    result = {
        "count_pct": float(abs(cycles_model - cycles_transistor) / cycles_transistor * 100.0),
        "tau_pct": abs(tau_model - tau_transistor) / tau_transistor * 100.0,
        "sequence_pct": float(difference / abs(transistor[0]) * 100.0),
        "tau_transistor_ns": tau_transistor * period_ps * 1e-3,
        "tau_model_ns": tau_model * period_ps * 1e-3,
        "cycles_transistor": float(cycles_transistor),
        "cycles_model": float(cycles_model),
    }
    result["settle_error_pct"] = max(result["count_pct"], result["tau_pct"],
                                     result["sequence_pct"])
    return result


def settle_errors(transistor_errors_ps, params, band, trim, f_ghz, fallback=0, schedule=None):
    """The model run from the transistor loop's first error, compared by compare_sequences.

    transistor_errors_ps holds the transistor loop's phase error per reference cycle from the
    first feedback edge after the detector is enabled, positive when the feedback is late.
    """
    measured = np.asarray(transistor_errors_ps, dtype=float)
    transistor = settle_cycles(measured)
    cycles = max(measured.size, int(math.ceil(3 * transistor)) + 2 * FINAL_CYCLES)
    model = model_errors(params, band, trim, f_ghz, float(measured[0]), cycles, fallback,
                         schedule)
    return compare_sequences(measured, model, 1000.0 / f_ghz)


def settle_error_pct(transistor_errors_ps, params, band, trim, f_ghz, fallback=0, schedule=None):
    """The largest of the three errors of settle_errors."""
    return settle_errors(transistor_errors_ps, params, band, trim, f_ghz, fallback,
                         schedule)["settle_error_pct"]
