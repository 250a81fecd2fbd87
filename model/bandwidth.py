"""Loop bandwidth from the linearised discrete loop"""

import math
from typing import NamedTuple

import control
import numpy as np
from scipy.optimize import brentq

from model.compare import fit_time_constant
from model.loop import BANDS, STAGES, LineTable

SQRT_HALF = 1 / math.sqrt(2)

# Highest gain per cycle for which the first-order loop's response is monotonic
GAIN_LIMIT = 0.25

# A step response is read over STEP_CYCLES cycles, scaled to STEP_SCALE_PS so that the time
# constant's fit sees an error of the loop bench's size, and a gain per cycle is matched to a time
# constant between the two MATCH_GAINS.
STEP_CYCLES = 600
STEP_SCALE_PS = 30.0
MATCH_GAINS = (0.01, 0.24)
MATCH_STEPS = 46


class OperatingPoint(NamedTuple):
    band: int
    f_ghz: float
    vctrl_v: float
    gain_ps_per_v: float
    icp_ua: float
    a: float
    bw_mhz: float


def first_order_mhz(a, f_ghz):
    """Bandwidth of e[n+1] = (1 - a) e[n], from cos(w T) = 1 - a^2 / (2 (1 - a))."""
    if not 0 < a < 1:
        raise ValueError(f"gain per cycle {a} is outside 0 to 1")
    return math.acos(1 - a * a / (2 * (1 - a))) / (2 * math.pi) * f_ghz * 1e3


def step_weights(period_ps, tau_ps, delay_ps, tau2_ps=0.0):
    """Share of a vctrl step at time 0 that reaches the delay of the edges entering j periods later.

    Each edge samples the filtered control as it enters each of the eight stages, so the edge that
    enters as the pump acts sees the step only in its later stages. The control path is one pole,
    or two in cascade with tau2_ps. Returns h(0) and the pairs (c, r) of
    h(j) = 1 - sum of c r^j for j >= 1.
    """
    entries = np.arange(STAGES) * period_ps / STAGES - delay_ps
    after = np.maximum(entries, 0)
    poles = [tau for tau in (tau_ps, tau2_ps) if tau > 0]
    if len(poles) == 2 and abs(poles[0] - poles[1]) < 1e-6 * poles[0]:
        poles[1] *= 1 + 2e-6
    if not poles:
        return float(np.mean(entries >= 0)), []
    if len(poles) == 1:
        shares = [1.0]
    else:
        first, second = poles
        shares = [first / (first - second), -second / (first - second)]
    rest = sum(share * np.exp(-after / tau) for share, tau in zip(shares, poles))
    response = np.where(entries > 0, 1 - rest, 0.0)
    terms = [(share * float(np.mean(np.exp(-entries / tau))), math.exp(-period_ps / tau))
             for share, tau in zip(shares, poles)]
    return float(np.mean(response)), terms


def loop_transfer(a, period_ps, tau_ps=0.0, delay_ps=0.0, tau2_ps=0.0):
    """Open-loop transfer a H(z) / z of the phase error, with the latency and the control poles.

    The error compared at cycle n + 1 is the delay of the edge that entered at cycle n, which
    carries every earlier correction through the weights of step_weights.
    """
    if delay_ps >= period_ps:
        raise ValueError("the pump delay must be shorter than a period")
    h0, terms = step_weights(period_ps, tau_ps, delay_ps, tau2_ps)
    dt = period_ps * 1e-12
    z = control.tf([1, 0], [1], dt)
    weights = h0 + 1 / (z - 1)
    for share, ratio in terms:
        weights = weights - share * ratio / (z - ratio)
    return control.minreal(a * weights / z, verbose=False)


def closed_loop(a, period_ps, tau_ps=0.0, delay_ps=0.0, tau2_ps=0.0):
    return control.feedback(loop_transfer(a, period_ps, tau_ps, delay_ps, tau2_ps), 1)


def bandwidth_mhz(a, f_ghz, tau_ps=0.0, delay_ps=0.0, tau2_ps=0.0):
    """Frequency where the closed loop's response first falls to -3 dB."""
    period_ps = 1000.0 / f_ghz
    system = closed_loop(a, period_ps, tau_ps, delay_ps, tau2_ps)
    poles = control.poles(system)
    if np.any(np.abs(poles) >= 1):
        raise ValueError(f"the loop is unstable with a = {a:.3f} at {f_ghz} GHz")

    def magnitude(w):
        return float(abs(system(np.exp(1j * w)))) - SQRT_HALF

    grid = np.linspace(1e-6, math.pi, 2000)
    values = np.abs(system(np.exp(1j * grid))) - SQRT_HALF
    below = np.flatnonzero(values < 0)
    if below.size == 0:
        raise ValueError("the closed loop never falls to -3 dB")
    k = int(below[0])
    if k == 0:
        raise ValueError("the closed loop is below -3 dB at the lowest frequency")
    w = brentq(magnitude, grid[k - 1], grid[k], xtol=1e-12)
    return w / (2 * math.pi) * f_ghz * 1e3


def step_errors(a, f_ghz, tau_ps=0.0, delay_ps=0.0, tau2_ps=0.0, cycles=STEP_CYCLES):
    """Phase error per cycle of the linearised loop after a unit phase step."""
    period_ps = 1000.0 / f_ghz
    system = closed_loop(a, period_ps, tau_ps, delay_ps, tau2_ps)
    _, response = control.step_response(system, T=np.arange(cycles) * period_ps * 1e-12)
    return 1.0 - np.asarray(response, dtype=float).ravel()


def step_tau_ns(a, f_ghz, tau_ps=0.0, delay_ps=0.0, tau2_ps=0.0):
    """Time constant of the linearised loop's approach, read as the loop bench reads its record."""
    errors = STEP_SCALE_PS * step_errors(a, f_ghz, tau_ps, delay_ps, tau2_ps)
    return fit_time_constant(errors) / f_ghz


def matching_gain(tau_ns, f_ghz, tau_ps=0.0, delay_ps=0.0, tau2_ps=0.0):
    """Gain per cycle at which the linearised loop approaches lock with the time constant tau_ns."""
    if not (isinstance(tau_ns, (int, float)) and math.isfinite(tau_ns) and tau_ns > 0):
        raise ValueError(f"the time constant must be a positive number of ns, got {tau_ns!r}")

    def excess(a):
        return step_tau_ns(a, f_ghz, tau_ps, delay_ps, tau2_ps) - tau_ns

    low, high = MATCH_GAINS
    if excess(low) < 0:
        raise ValueError(f"a time constant of {tau_ns:.2f} ns is slower than the loop gives with "
                         f"a gain per cycle of {low}")

    # Take the lowest gain that matches. Past about 0.17 the step response rings, its fitted time
    # constant jumps about, and a root search over the whole range can land on a spurious match.
    gains = np.linspace(low, high, MATCH_STEPS + 1)
    previous = low
    for gain in gains[1:]:
        if excess(gain) <= 0:
            found = brentq(excess, previous, gain, xtol=1e-6)
            if abs(excess(found)) > 0.01 * tau_ns:
                raise ValueError(f"the time constant jumps near a gain per cycle of {found:.4f}, so "
                                 f"no gain matches {tau_ns:.2f} ns")
            return found
        previous = gain
    raise ValueError(f"a time constant of {tau_ns:.2f} ns is faster than the loop reaches "
                     f"with a gain per cycle of {high}")


def gain_per_cycle(table, band, trim, f_ghz, vctrl_v=None):
    """a = I_cp |K| / C_loop at the band's lock point, times the corner's loop gain, or None when
    the band cannot lock."""
    period_ps = 1000.0 / f_ghz
    if vctrl_v is None:
        vctrl_v = table.lock_voltage(band, period_ps)
        if vctrl_v is None:
            return None
    gain = table.lock_gain_ps_per_v(band, vctrl_v)
    up, down = table.pump_ua(vctrl_v)
    scale = (trim + 1) / 8 * table.params.pump_gain * table.params.trim_gain(trim)
    current = (up + down) / 2 * scale
    a = current * 1e-6 * abs(gain) * 1e-12 / (table.params.c_loop_pf * 1e-12)
    return vctrl_v, gain, current, a


def operating_point(table, band, trim, f_ghz, vctrl_v=None):
    found = gain_per_cycle(table, band, trim, f_ghz, vctrl_v)
    if found is None:
        return None
    vctrl, gain, current, a = found
    params = table.params
    bw = bandwidth_mhz(a, f_ghz, params.tau_ctrl_ps, params.pump_delay_ps, params.tau_ctrl2_ps)
    return OperatingPoint(band, f_ghz, vctrl, gain, current, a, bw)


def served_points(table, band, frequencies_ghz):
    """Frequencies of the list that the band locks inside the acquisition window, with its edges.

    The window runs from the acquisition-low to the acquisition-high threshold.
    """
    low, high = table.params.thresholds_v[1], table.params.thresholds_v[2]
    f_low, f_high = min(frequencies_ghz), max(frequencies_ghz)
    points = []
    for f in frequencies_ghz:
        vctrl = table.lock_voltage(band, 1000.0 / f)
        if vctrl is not None and low <= vctrl <= high:
            points.append((f, vctrl))

    # Add the window edges themselves where they fall inside the range
    for vctrl in (low, high):
        f = 1000.0 / table.delay_ps(band, vctrl)
        if f_low <= f <= f_high:
            points.append((f, vctrl))
    return sorted(points)


def band_points(table, trims, frequencies_ghz):
    """Operating points of every band at every frequency it serves."""
    if len(trims) != BANDS:
        raise ValueError(f"need {BANDS} trims, got {len(trims)}")
    result = []
    for band in range(BANDS):
        for f, vctrl in served_points(table, band, frequencies_ghz):
            result.append(operating_point(table, band, trims[band], f, vctrl))
    return result


def frequency_grid(low_ghz=1.6, high_ghz=2.2, step_mhz=10):
    count = int(round((high_ghz - low_ghz) * 1000 / step_mhz)) + 1
    return list(np.linspace(low_ghz, high_ghz, count))


def extremes(points):
    """The points with the lowest and the highest bandwidth."""
    if not points:
        raise ValueError("no band serves any frequency of the range")
    lowest = min(points, key=lambda point: point.bw_mhz)
    highest = max(points, key=lambda point: point.bw_mhz)
    return lowest, highest


def table_for(params):
    return LineTable(params)
