"""Settling of the model against the transistor loop"""

import argparse
import math
import re
import sys
from dataclasses import replace
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.optimize import least_squares

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import loop_record  # noqa: E402
from model.loop import Params, ParamsError, Plant  # noqa: E402

SETTLE_SHARE = 0.1
FINAL_CYCLES = 10
TAU_FLOOR = 0.05
TAU_RANGE_CYCLES = (0.2, 500.0)

# The time constant is fitted from the first error within START_SHARE of the initial distance
# from the final error, because the detector's enable and the control path hold the first
# cycles of either record, and a fit across that start reads the start's shape, not the loop's.
START_SHARE = 0.6

# Each record's final error comes from a fit of final + amplitude * exp(-cycle / tau) over its
# approach, from the first error within START_SHARE to the end of the record. A mean of the last
# cycles puts the final error inside a record that is still approaching, and reads it faster than
# it is. The fit starts from that mean and from the time constant of _log_line, and the window's
# start is found again from each fitted final error, up to FIT_PASSES times. The time constant that
# is compared comes from _log_line with the fitted final error, because the transistor records
# slow down in their tail, and the fit's own time constant weighs that tail less.
FIT_PASSES = 4
FIT_CYCLES_MIN = 6
FIT_EVALUATIONS = 2000

# A record whose fit leaves more than FIT_RESIDUAL_SHARE of its initial distance (rms) is
# refused, because noise or a broken record would otherwise give a time constant
FIT_RESIDUAL_SHARE = 0.05


class Approach(NamedTuple):
    final: float
    amplitude: float
    tau: float
    first: int


def _errors(errors_ps, final_cycles):
    errors = np.asarray(errors_ps, dtype=float)
    if errors.ndim != 1 or errors.size < final_cycles + 2:
        raise ValueError(f"need at least {final_cycles + 2} phase errors, got {errors.size}")
    if not np.all(np.isfinite(errors)):
        raise ValueError("the phase errors contain NaN or infinite values")
    return errors


def _distance(errors, final):
    """Distance of each error from final, as a share of the first error's."""
    start = errors[0] - final
    if abs(start) < 1.0:
        raise ValueError(f"the initial error is within 1 ps of the final error ({final:.2f} ps), "
                         "so there is no step to settle")
    return np.abs((errors - final) / start)


def _log_line(errors, final, first):
    """Stop of the window from first up to and including the first error within TAU_FLOOR of the
    initial distance from final (the end of a record that stops short of it), and the time
    constant of a straight line through the logarithm of the distance over it, None when the
    line does not fall."""
    distance = _distance(errors, final)
    inside = np.flatnonzero(distance[first:] <= TAU_FLOOR)
    stop = first + int(inside[0]) + 1 if inside.size else errors.size
    cycles = np.arange(first, stop, dtype=float)
    keep = distance[first:stop] > 0
    if np.count_nonzero(keep) < 2:
        return stop, None
    slope = np.polyfit(cycles[keep], np.log(distance[first:stop][keep]), 1)[0]
    return stop, (-1.0 / slope if slope < 0 else None)


def approach(errors_ps, final_cycles=FINAL_CYCLES):
    """Final error, amplitude at the window start and time constant in cycles of a record's
    approach, with the window's first cycle."""
    errors = _errors(errors_ps, final_cycles)
    final = float(np.mean(errors[-final_cycles:]))
    tau = None
    first = None
    for _ in range(FIT_PASSES):
        # start the window within START_SHARE of the latest final error
        inside = np.flatnonzero(_distance(errors, final) <= START_SHARE)
        if inside.size == 0:
            raise ValueError(f"the error never comes within {START_SHARE:.0%} of its initial "
                             f"distance from the final error ({final:.2f} ps)")
        if int(inside[0]) == first:
            break
        first = int(inside[0])
        cycles = np.arange(errors.size - first, dtype=float)
        window = errors[first:]
        if window.size < FIT_CYCLES_MIN:
            raise ValueError(f"the approach from {START_SHARE:.0%} of its start has "
                             f"{window.size} cycles, too few to fit")

        # fit the three parameters
        if tau is None:
            tau = _log_line(errors, final, first)[1] or window.size / 3.0
        low, high = TAU_RANGE_CYCLES[0] / 2, TAU_RANGE_CYCLES[1] * 2
        guess = [final, window[0] - final, min(max(tau, low * 1.01), high * 0.99)]
        residuals = lambda p: p[0] + p[1] * np.exp(-cycles / p[2]) - window  # noqa: E731
        try:
            fit = least_squares(residuals, guess, bounds=([-np.inf, -np.inf, low],
                                                          [np.inf, np.inf, high]),
                                x_scale="jac", max_nfev=FIT_EVALUATIONS)
        except ValueError as error:
            raise ValueError(f"the approach cannot be fitted: {error}") from None
        if not fit.success or not np.all(np.isfinite(fit.x)):
            raise ValueError(f"the approach fit did not converge: {fit.message}")
        final, amplitude, tau = (float(value) for value in fit.x)
        spread = math.sqrt(np.mean(fit.fun ** 2))

    # refuse a time constant out of range, a final error beyond the record or a poor fit
    if not TAU_RANGE_CYCLES[0] <= tau <= TAU_RANGE_CYCLES[1]:
        raise ValueError(f"the fitted time constant ({tau:.2f} cycles) lies outside "
                         f"{TAU_RANGE_CYCLES[0]} to {TAU_RANGE_CYCLES[1]} cycles")
    if not np.any(_distance(errors, final) <= SETTLE_SHARE):
        raise ValueError(f"the error never comes within {SETTLE_SHARE:.0%} of its initial "
                         f"distance from the fitted final error ({final:.2f} ps), so that final "
                         "error lies beyond the record")
    if spread > FIT_RESIDUAL_SHARE * abs(errors[0] - final):
        raise ValueError(f"the approach does not follow one time constant: the fit leaves "
                         f"{spread:.2f} ps rms against an initial distance of "
                         f"{abs(errors[0] - final):.2f} ps")
    return Approach(final, amplitude, tau, first)


def settle_cycles(errors_ps, share=SETTLE_SHARE, final_cycles=FINAL_CYCLES):
    """Cycles until the error first comes within share of its initial distance from the final
    error, interpolated between cycles.

    The final error comes from the fit of approach, so a static phase error does not count as
    unsettled and a record cut off before it settles is not read as settled.
    """
    errors = _errors(errors_ps, final_cycles)
    distance = _distance(errors, approach(errors, final_cycles).final)
    inside = np.flatnonzero(distance <= share)
    if inside.size == 0:
        raise ValueError(f"the error never comes within {share:.0%} of its initial distance from "
                         "the final error")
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

    # Judge the block decks' model alone, because the loop gain is read off the same record
    params = replace(params, loop_gain=None)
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
    """Cycles (first, stop) that the time constant is fitted over: from the first error within
    START_SHARE of the initial distance from the fitted final error up to and including the first
    within TAU_FLOOR of it, or to the end of a record that stops short of it."""
    errors = _errors(errors_ps, final_cycles)
    fit = approach(errors, final_cycles)
    return fit.first, _log_line(errors, fit.final, fit.first)[0]


def fit_time_constant(errors_ps, final_cycles=FINAL_CYCLES):
    """Time constant in cycles of the approach to the fitted final error (approach), from a
    straight line through the logarithm of the distance to it over the cycles of fit_window.

    The window starts within START_SHARE of the initial distance, so that the start, where the
    detector's enable and the control path hold the error, does not weigh on it.
    """
    errors = _errors(errors_ps, final_cycles)
    fit = approach(errors, final_cycles)
    stop, tau = _log_line(errors, fit.final, fit.first)
    if stop - fit.first < 3:
        raise ValueError(f"the approach passes from {START_SHARE:.0%} to {TAU_FLOOR:.0%} of its "
                         f"start in {stop - fit.first - 1} cycles, too few to fit")
    tau = math.inf if tau is None else tau
    if not TAU_RANGE_CYCLES[0] <= tau <= TAU_RANGE_CYCLES[1]:
        raise ValueError(f"the time constant ({tau:.2f} cycles) lies outside "
                         f"{TAU_RANGE_CYCLES[0]} to {TAU_RANGE_CYCLES[1]} cycles")
    return float(tau)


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
    # Fit each record over its own approach, past the start that its own delays hold, and the
    # model over the transistor record's length, so that both take their final error alike
    tau_transistor = fit_time_constant(transistor)
    tau_model = fit_time_constant(model[:transistor.size])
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


# Logs written before the fallback bit was printed ran the normal mode
RUN_LINE = re.compile(r"^loop: (\w+), band (\d+), trim (\d+), (?:fallback ([01]), )?vctrl from",
                      re.MULTILINE)


def _run_line(log_text):
    found = RUN_LINE.findall(log_text)
    if len(found) != 1:
        raise ValueError(f"the log names {len(found)} loop runs, not one")
    return found[0]


def run_codes(log_text):
    """Corner, band and trim of a loop bench run from its printed log."""
    corner, band, trim, _ = _run_line(log_text)
    return corner, int(band), int(trim)


def run_fallback(log_text):
    """Fallback bit of a loop bench run from its printed log."""
    return int(_run_line(log_text)[3] or 0)


def kept_run(folder, release_ns=1.5, f_ghz=2.0):
    """The settling comparison of a loop bench run folder, rebuilt from its waveforms, its model
    parameters and its log, with no simulation."""
    folder = Path(folder)
    log = folder / "command.log"
    if not log.is_file():
        raise ValueError(f"no loop bench log {log}")
    text = log.read_text()
    corner, band, trim = run_codes(text)
    fallback = run_fallback(text)
    params = Params.load(folder / "model/params.json")
    period = 1e-9 / f_ghz
    data = loop_record.joined_segments(loop_record.kept_segments(folder, period))
    ref, feedback, errors, _, _, _ = loop_record.phase_figures(data, period, release_ns * 1e-9)

    # compare from the first feedback edge after the release
    released = np.flatnonzero(feedback > release_ns * 1e-9)
    if released.size == 0:
        raise ValueError("no feedback edge after the detector was enabled")
    result = settle_errors(errors[released[0]:] * 1e12, params, band, trim, f_ghz, fallback,
                           schedule=loop_record.comparison_schedule(release_ns * 1e-9, ref))
    return corner, result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Rebuild the loop bench's settling "
                                     "comparison from kept run folders.")
    parser.add_argument("runs", nargs="+", help="loop bench run folders")
    args = parser.parse_args(argv)
    for folder in args.runs:
        print(f"compare: {folder}", flush=True)
        try:
            corner, result = kept_run(folder)
        except (ParamsError, ValueError) as error:
            print(f"error: {folder}: {error}", file=sys.stderr)
            return 1
        print(f"compare: {corner}: " + ", ".join(f"{name} = {value:.2f}"
                                                 for name, value in result.items()), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
