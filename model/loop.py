"""murline loop model"""

import heapq
import json
import math
from dataclasses import asdict, dataclass, field, fields
from pathlib import Path

import numpy as np

BANDS = 8
STAGES = 8
TRIMS = 16
CYCLES_PER_LOGIC = 32

# Table step of the line and pump curves (V), fine enough that linear steps between entries
# stay far below the line's curvature.
TABLE_STEP_V = 0.002

# Longest delay the model gives a stage. The transistor line loses its edges well before this,
# at low vctrl, and the limit only keeps the edge arithmetic finite.
STAGE_DELAY_MAX_PS = 1000.0

# Share of the period either side of lock over which the lock point's period slope is measured
LOCK_SLOPE_SPAN = 0.1


class ParamsError(ValueError):
    pass


@dataclass
class Params:
    corner: str
    source: str
    vdd_v: float
    vgrid_v: list
    delay_ps: list
    icp_up_ua: list
    icp_dn_ua: list
    leak_na: list
    c_loop_pf: float
    reset_ps: float
    pump_delay_ps: float
    tau_ctrl_ps: float
    thresholds_v: list
    hysteresis_mv: list
    vpre_v: float
    preset_tau_ps: float
    sample_offset_ps: float
    preset_delay_ps: list = None
    preset_period_ps: list = None
    pump_gain: float = 1.0
    charge_on_fc: float = 0.0
    charge_fallback_fc: float = 0.0
    enable_delay_ps: float = 0.0
    settled_shift_pct: float = 0.0
    thermal_pct: float = 0.0
    thermal_tau_ps: float = 0.0
    lock_period_slope: float = None
    tau_ctrl2_ps: float = 0.0
    # Gain per cycle of the transistor loop against the block decks', by trim (model/loop_gain.json)
    loop_gain: list = None
    notes: dict = field(default_factory=dict)

    @classmethod
    def nominal(cls):
        """Design values of the typical corner, with no simulation behind them."""
        vgrid = [0.7, 0.9, 1.05, 1.3, 1.55, 1.7, 1.85, 2.0]

        # Stage delay goes as C/I, with the tail current near linear in vctrl + 1.58 V. This
        # gives 368 ps for band 0 and 681 ps for band 7 at 1.3 V, with 1.19 tuning over the
        # acquisition window.
        step = (681.0 / 368.0 - 1) / 7
        delay = [[368.0 * (1 + step * band) * (1.3 + 1.582) / (v + 1.582) for v in vgrid]
                 for band in range(BANDS)]
        icp = [300.0 * (v + 1.582) / (1.3 + 1.582) for v in vgrid]
        return cls(
            corner="tt", source="nominal design values", vdd_v=2.5, vgrid_v=vgrid,
            delay_ps=delay, icp_up_ua=[1.002 * i for i in icp], icp_dn_ua=[0.998 * i for i in icp],
            leak_na=[0.0] * len(vgrid), c_loop_pf=0.5, reset_ps=65.5, pump_delay_ps=60.0,
            tau_ctrl_ps=400.0, thresholds_v=[0.918, 1.068, 1.567, 1.717],
            hysteresis_mv=[20.0] * 4, vpre_v=1.8, preset_tau_ps=150.0, sample_offset_ps=150.0)

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ParamsError(f"no params file {path}")
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise ParamsError(f"{path} is not JSON: {error}") from None
        if not isinstance(data, dict):
            raise ParamsError(f"{path} holds no params object")
        names = {item.name for item in fields(cls)}
        unknown = sorted(set(data) - names)
        if unknown:
            raise ParamsError(f"{path}: unknown fields {', '.join(unknown)}")
        try:
            params = cls(**data)
        except TypeError as error:
            raise ParamsError(f"{path}: {error}") from None
        try:
            params.check()
        except ParamsError as error:
            raise ParamsError(f"{path}: {error}") from None
        return params

    def save(self, path):
        self.check()
        path = Path(path)
        temporary = path.with_suffix(path.suffix + ".tmp")
        temporary.write_text(json.dumps(asdict(self), indent=1) + "\n")
        temporary.replace(path)

    def check(self):
        def number(name, value, low=-math.inf, high=math.inf):
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ParamsError(f"{name} must be a number, got {value!r}")
            if not (math.isfinite(value) and low <= value <= high):
                raise ParamsError(f"{name} = {value} is outside {low} to {high}")

        def vector(name, values, length, low=-math.inf, high=math.inf):
            if not isinstance(values, (list, tuple)) or len(values) != length:
                raise ParamsError(f"{name} must be a list of {length} numbers")
            for k, value in enumerate(values):
                number(f"{name}[{k}]", value, low, high)

        number("vdd_v", self.vdd_v, 1.0, 5.0)
        if not isinstance(self.vgrid_v, (list, tuple)) or len(self.vgrid_v) < 3:
            raise ParamsError("vgrid_v must list at least 3 vctrl points")
        points = len(self.vgrid_v)
        vector("vgrid_v", self.vgrid_v, points, 0.0, self.vdd_v)
        if any(b <= a for a, b in zip(self.vgrid_v, self.vgrid_v[1:])):
            raise ParamsError("vgrid_v must rise strictly")
        if not isinstance(self.delay_ps, (list, tuple)) or len(self.delay_ps) != BANDS:
            raise ParamsError(f"delay_ps must hold {BANDS} bands")
        if all(row is None for row in self.delay_ps):
            raise ParamsError("delay_ps holds no measured band")
        for band, row in enumerate(self.delay_ps):
            if row is not None:
                vector(f"delay_ps[{band}]", row, points, 1.0, 1e5)
        vector("icp_up_ua", self.icp_up_ua, points, 0.0, 1e4)
        vector("icp_dn_ua", self.icp_dn_ua, points, 0.0, 1e4)
        vector("leak_na", self.leak_na, points, -1e5, 1e5)
        number("c_loop_pf", self.c_loop_pf, 1e-3, 1e3)
        number("reset_ps", self.reset_ps, 0.0, 1e3)
        number("pump_delay_ps", self.pump_delay_ps, 0.0, 1e3)
        number("tau_ctrl_ps", self.tau_ctrl_ps, 0.0, 1e5)
        number("tau_ctrl2_ps", self.tau_ctrl2_ps, 0.0, 1e5)
        vector("thresholds_v", self.thresholds_v, 4, 0.0, self.vdd_v)
        vector("hysteresis_mv", self.hysteresis_mv, 4, 0.0, 500.0)
        number("vpre_v", self.vpre_v, 0.0, self.vdd_v)
        number("preset_tau_ps", self.preset_tau_ps, 1.0, 1e5)
        number("sample_offset_ps", self.sample_offset_ps, -1e4, 1e4)
        if self.preset_delay_ps is not None or self.preset_period_ps is not None:
            for name in ("preset_delay_ps", "preset_period_ps"):
                values = getattr(self, name)
                if not isinstance(values, (list, tuple)) or len(values) != BANDS:
                    raise ParamsError(f"{name} must be a list of {BANDS} numbers")
                for band, value in enumerate(values):
                    if value is not None or self.delay_ps[band] is not None:
                        number(f"{name}[{band}]", value, 1.0, 1e5)
        number("pump_gain", self.pump_gain, 0.1, 10.0)
        if self.loop_gain is not None:
            vector("loop_gain", self.loop_gain, TRIMS, 0.1, 10.0)
        number("charge_on_fc", self.charge_on_fc, -1e3, 1e3)
        number("charge_fallback_fc", self.charge_fallback_fc, -1e3, 1e3)
        number("enable_delay_ps", self.enable_delay_ps, 0.0, 1e4)
        number("settled_shift_pct", self.settled_shift_pct, -20.0, 20.0)
        number("thermal_pct", self.thermal_pct, -20.0, 20.0)
        number("thermal_tau_ps", self.thermal_tau_ps, 0.0, 1e6)
        if self.lock_period_slope is not None:
            number("lock_period_slope", self.lock_period_slope, -0.5, 1.0)
        if not isinstance(self.notes, dict):
            raise ParamsError("notes must be an object")

    def trim_gain(self, trim):
        """Loop gain at a trim, 1 for the block decks' model alone."""
        return 1.0 if self.loop_gain is None else float(self.loop_gain[trim])

    def line_table(self, period_ps=None):
        return LineTable(self, period_ps)

    def measured_bands(self):
        return [band for band, row in enumerate(self.delay_ps) if row is not None]


class LineTable:
    """Line delay and pump currents of one corner on a fine vctrl table.

    Delay is interpolated as 1/delay, which is close to linear in vctrl because the tail current
    is, and extended past the measured points along the end slopes. The curves are measured with
    the period equal to the delay, as in lock. With a period given, each band's delay moves with
    the period as its preset point showed, because a stage that has not settled within half a
    period is slower at a longer one.
    """

    def __init__(self, params, period_ps=None):
        from scipy.interpolate import PchipInterpolator

        self.params = params
        self.period_ps = period_ps
        grid = np.asarray(params.vgrid_v, dtype=float)
        self.v0 = 0.0
        self.step = TABLE_STEP_V
        self.volts = np.arange(0.0, params.vdd_v + self.step, self.step)
        self.count = self.volts.size

        # Build the delay table of each band
        self.stage_ps = []
        for band in range(BANDS):
            if params.delay_ps[band] is None:
                self.stage_ps.append(None)
                continue
            rate = 1.0 / np.asarray(params.delay_ps[band], dtype=float)
            curve = PchipInterpolator(grid, rate)
            slope = curve.derivative()
            inner = curve(np.clip(self.volts, grid[0], grid[-1]))
            below = rate[0] + slope(grid[0]) * (self.volts - grid[0])
            above = rate[-1] + slope(grid[-1]) * (self.volts - grid[-1])
            values = np.where(self.volts < grid[0], below,
                              np.where(self.volts > grid[-1], above, inner))
            floor = 1.0 / (STAGES * STAGE_DELAY_MAX_PS)
            delays = 1.0 / np.maximum(values, floor)
            if period_ps is not None:
                delays = delays + self.period_shift(band, delays, period_ps)
            self.stage_ps.append((delays / STAGES).tolist())

        # Build the pump tables, collapsing near the rails where the sources leave saturation
        up = np.interp(self.volts, grid, params.icp_up_ua)
        down = np.interp(self.volts, grid, params.icp_dn_ua)
        up *= np.clip((params.vdd_v - self.volts) / 0.4, 0.0, 1.0)
        down *= np.clip(self.volts / 0.25, 0.0, 1.0)
        self.up_ua = up.tolist()
        self.dn_ua = down.tolist()
        self.leak_na = np.interp(self.volts, grid, params.leak_na).tolist()

    def preset_slope(self, band):
        """Slope of the band's delay against the period at its preset point, and the distance
        of that point's period from the delay (ps)."""
        params = self.params
        if params.preset_delay_ps is None:
            return 0.0, None
        grid = params.vgrid_v
        slopes = []
        for number in range(BANDS):
            if params.delay_ps[number] is None:
                slopes.append(None)
                continue
            rate = 1.0 / np.asarray(params.delay_ps[number], dtype=float)
            volts = params.vpre_v
            if volts > grid[-1]:
                end = (rate[-1] - rate[-2]) / (grid[-1] - grid[-2])
                value = rate[-1] + end * (volts - grid[-1])
            else:
                value = float(np.interp(volts, grid, rate))
            lock = 1.0 / value
            period = params.preset_period_ps[number]
            if abs(period - lock) > 0.05 * lock:
                slopes.append(((params.preset_delay_ps[number] - lock) / (period - lock),
                               abs(period - lock)))
            else:
                slopes.append(None)
        known = [value for value in slopes if value is not None]
        if slopes[band] is not None:
            chosen, distance = slopes[band]
        elif known:
            chosen = float(np.median([value[0] for value in known]))
            distance = float(np.median([value[1] for value in known]))
        else:
            chosen, distance = 0.0, None
        return min(max(chosen, 0.0), 0.6), distance

    def period_slope(self, band):
        return self.preset_slope(band)[0]

    def lock_slope(self, band):
        """Slope of the band's delay against the period where the period equals the delay."""
        lock = self.params.lock_period_slope
        return self.preset_slope(band)[0] if lock is None else lock

    def period_shift(self, band, delays, period_ps):
        """Change of the band's delays at period_ps against a period equal to the delay.

        Without a slope measured at lock, the preset point's slope holds everywhere. With one, it
        holds within LOCK_SLOPE_SPAN of the period, and the slope passes linearly over to the
        preset point's between there and the preset's distance.
        """
        offset = period_ps - np.asarray(delays, dtype=float)
        preset, distance = self.preset_slope(band)
        lock = self.params.lock_period_slope
        if lock is None:
            return preset * offset
        span = LOCK_SLOPE_SPAN * period_ps
        if distance is None or distance <= span:
            return lock * offset
        return np.interp(np.abs(offset), [span, distance], [lock, preset]) * offset

    def _index(self, volts):
        position = (volts - self.v0) / self.step
        if position <= 0:
            return 0, 0.0
        if position >= self.count - 1:
            return self.count - 2, 1.0
        index = int(position)
        return index, position - index

    def _lookup(self, table, volts):
        index, fraction = self._index(volts)
        return table[index] + (table[index + 1] - table[index]) * fraction

    def _band(self, band):
        table = self.stage_ps[band]
        if table is None:
            raise ValueError(f"band {band} was not measured in this parameter set")
        return table

    def stage_delay_ps(self, band, volts):
        return self._lookup(self._band(band), volts)

    def delay_ps(self, band, volts):
        return STAGES * self._lookup(self._band(band), volts)

    def pump_ua(self, volts):
        return self._lookup(self.up_ua, volts), self._lookup(self.dn_ua, volts)

    def leak(self, volts):
        return self._lookup(self.leak_na, volts)

    def lock_voltage(self, band, period_ps):
        """vctrl where the band's eight-stage delay equals the period, or None."""
        delays = STAGES * np.asarray(self._band(band))
        above = np.flatnonzero((delays[:-1] - period_ps) * (delays[1:] - period_ps) <= 0)
        if above.size == 0:
            return None
        k = int(above[0])
        if delays[k + 1] == delays[k]:
            return float(self.volts[k])
        return float(self.volts[k] + self.step * (period_ps - delays[k])
                     / (delays[k + 1] - delays[k]))

    def gain_ps_per_v(self, band, volts):
        """Slope of the eight-stage delay against vctrl, from the smooth interpolation."""
        half = 0.01
        return (self.delay_ps(band, volts + half) - self.delay_ps(band, volts - half)) / (2 * half)

    def lock_gain_ps_per_v(self, band, volts):
        """Slope of the delay against vctrl at a fixed period, at the band's lock point.

        The tabled curves move the period with the delay, so without a period of its own the
        table's slope is reduced by the delay's share that follows the period.
        """
        gain = self.gain_ps_per_v(band, volts)
        if self.period_ps is None:
            gain *= 1 - self.lock_slope(band)
        return gain


def lag(signal, start, tau):
    """First-order lag with time constant tau, from start, of a signal p0 + p1 t + sum of
    c exp(-k t), given as (p0, p1, [(c, k), ...]); returns the output in the same form."""
    p0, p1, terms = signal
    if tau <= 0:
        return signal
    if any(abs(k * tau - 1) < 1e-6 for _, k in terms):
        tau *= 1 + 2e-6
    out = [(c / (1 - k * tau), k) for c, k in terms]
    base = p0 - p1 * tau
    out.append((start - base - sum(c for c, _ in out), 1 / tau))
    return base, p1, out


def value_at(signal, time):
    p0, p1, terms = signal
    return p0 + p1 * time + sum(c * math.exp(-k * time) for c, k in terms)


class Plant:
    """The loop per reference cycle, driven by the logic's outputs.

    Time runs in picoseconds from a reference rising edge at 0, and the logic clock's edges fall
    sample_offset_ps after every 32nd reference rising edge. The line starts switching at
    switching_ps, and its delay relaxes from then on with the npn pairs' self-heating.
    """

    def __init__(self, params, f_ref_ghz, vctrl_v=None, seed=0, switching_ps=0.0):
        params.check()
        if not 0.1 <= f_ref_ghz <= 10:
            raise ValueError(f"reference frequency {f_ref_ghz} GHz is out of range")
        self.params = params
        self.period = 1000.0 / f_ref_ghz
        self.table = LineTable(params, self.period)
        self.random = np.random.default_rng(seed)
        if vctrl_v is None:
            vctrl_v = float(self.random.uniform(0.3, params.vdd_v - 0.3))
        self.vctrl = float(vctrl_v)
        self.veff = self.vctrl
        self.time = params.sample_offset_ps
        self.switching = float(switching_ps)
        self.clock_running = True
        self.half_cycle = math.ceil(self.time / (self.period / 2))
        self.events = []
        self.sequence = 0

        # Outputs of the logic
        self.band = 0
        self.trim = 7
        self.preset = 0
        self._pfd_en = 0
        self.fallback = 0

        # Detector state
        self.pfd_en_seen = 0
        self.enabled = False
        self.up = False
        self.dn = False
        self.reset_until = None
        self.pump_up = False
        self.pump_dn = False

        # Line edges and phase history
        self.last_rise = [-math.inf] * (STAGES + 1)
        self.feedback = []
        self.comparators = [self.vctrl > v for v in params.thresholds_v]

    @property
    def veff(self):
        """vctrl as the stages see it, behind the control path's poles."""
        return self._veff

    @veff.setter
    def veff(self, volts):
        # A control path set from outside starts settled, the inner pole included
        self._veff = self._inner = float(volts)

    def set_control(self, vctrl_v, line_v=None):
        """Set vctrl, and the voltage that the line's control path still holds (vctrl, settled,
        when None). A run that sets vctrl away from where its line settled starts this way."""
        self.veff = vctrl_v if line_v is None else line_v
        self.vctrl = float(vctrl_v)

    @property
    def pfd_en(self):
        return self._pfd_en

    @pfd_en.setter
    def pfd_en(self, value):
        # The retime cell sees the enable through its rppd divider and input pair
        value = int(bool(value))
        if value == self._pfd_en:
            return
        self._pfd_en = value
        if self.params.enable_delay_ps > 0:
            self._schedule(self.time + self.params.enable_delay_ps, "enable", value)
        else:
            self.pfd_en_seen = value

    def line_scale(self, time):
        """Delay of the line at time against the table's, with its thermal drift."""
        params = self.params
        scale = 1 + params.settled_shift_pct / 100
        if params.thermal_tau_ps > 0 and time >= self.switching:
            scale *= 1 + params.thermal_pct / 100 * math.exp(
                -(time - self.switching) / params.thermal_tau_ps)
        return scale

    # Continuous part

    def _slopes(self):
        params = self.params
        volts = self.vctrl
        current = 0.0
        if self.pump_up or self.pump_dn:
            up, down = self.table.pump_ua(volts)
            scale = (self.trim + 1) / 8
            current += scale * self.params.pump_gain * self.params.trim_gain(self.trim) * (
                (up if self.pump_up else 0.0) - (down if self.pump_dn else 0.0))
        current += self.table.leak(volts) * 1e-3
        drive = current * 1e-6 / (params.c_loop_pf * 1e-12) * 1e-12
        if self.preset:
            rate = 1.0 / params.preset_tau_ps
            return drive + rate * params.vpre_v, rate
        return drive, 0.0

    def _advance_to(self, time):
        span = time - self.time
        if span < 0:
            raise RuntimeError("model time ran backwards")
        if span == 0:
            return
        drive, rate = self._slopes()
        if rate == 0.0:
            signal = (self.vctrl, drive, [])
        else:
            final = drive / rate
            signal = (final, 0.0, [(self.vctrl - final, rate)])

        # The faster pole of the control path feeds the slower one
        inner = lag(signal, self._inner, self.params.tau_ctrl2_ps)
        outer = lag(inner, self._veff, self.params.tau_ctrl_ps)
        v1, m1, y1 = (value_at(part, span) for part in (signal, inner, outer))

        # Hold vctrl inside the rails, as the pump's own devices do
        limit = self.params.vdd_v
        self.vctrl = min(max(v1, 0.0), limit)
        self._inner = min(max(m1, 0.0), limit)
        self._veff = min(max(y1, 0.0), limit)
        self.time = time
        self._compare()

    def _compare(self):
        params = self.params
        for k, threshold in enumerate(params.thresholds_v):
            if self.comparators[k]:
                if self.vctrl < threshold - params.hysteresis_mv[k] * 1e-3:
                    self.comparators[k] = False
            elif self.vctrl > threshold:
                self.comparators[k] = True

    # Events

    def _schedule(self, time, kind, data=None):
        self.sequence += 1
        heapq.heappush(self.events, (time, self.sequence, kind, data))

    def _next_clock_edge(self):
        if not self.clock_running:
            return math.inf
        return self.half_cycle * self.period / 2

    def _ref_rise(self, time):
        self._stage(time, 0)
        if self.enabled and self.reset_until is None and not self.up:
            self.up = True
            self._pump()
            self._both()

    def _ref_fall(self):
        self.enabled = bool(self.pfd_en_seen)
        if not self.enabled and (self.up or self.dn):
            self.up = self.dn = False
            self.reset_until = None
            self._pump()

    def _pump(self):
        self._schedule(self.time + self.params.pump_delay_ps, "pump", (self.up, self.dn))

    def _stage(self, time, stage):
        self.last_rise[stage] = time
        if stage == STAGES:
            self._feedback(time)
            return
        delay = self.table.stage_delay_ps(self.band, self.veff) * self.line_scale(time)
        self._schedule(time + delay, "stage", stage + 1)

    def _feedback(self, time):
        self.feedback.append(time)
        if self.enabled and self.reset_until is None and not self.dn:
            self.dn = True
            self._pump()
            self._both()

    def _both(self):
        if self.up and self.dn:
            self.reset_until = self.time + self.params.reset_ps
            self._schedule(self.reset_until, "reset")

    def _reset(self):
        self.up = self.dn = False
        self.reset_until = None
        self._pump()
        if self.enabled:
            charge = (self.params.charge_fallback_fc if self.fallback
                      else self.params.charge_on_fc)
            self.vctrl += charge * 1e-15 / (self.params.c_loop_pf * 1e-12)

    def run_until(self, stop):
        """Advance the loop to time stop (ps) with the present logic outputs."""
        while True:
            clock = self._next_clock_edge()
            queued = self.events[0][0] if self.events else math.inf
            time = min(clock, queued)
            if time > stop:
                break
            self._advance_to(time)
            if clock <= queued:
                rising = self.half_cycle % 2 == 0
                self.half_cycle += 1
                if rising:
                    self._ref_rise(clock)
                else:
                    self._ref_fall()
                continue
            _, _, kind, data = heapq.heappop(self.events)
            if kind == "stage":
                self._stage(time, data)
            elif kind == "pump":
                self.pump_up, self.pump_dn = data
            elif kind == "enable":
                self.pfd_en_seen = data
            elif kind == "reset":
                if self.reset_until is not None and time >= self.reset_until:
                    self._reset()
        self._advance_to(stop)

    # Logic interface

    def set_outputs(self, band, trim, preset, pfd_en, fallback):
        if not 0 <= int(band) < BANDS:
            raise ValueError(f"band {band} is out of range")
        if not 0 <= int(trim) < TRIMS:
            raise ValueError(f"trim {trim} is out of range")
        self.band = int(band)
        self.trim = int(trim)
        self.preset = int(bool(preset))
        self.pfd_en = int(bool(pfd_en))
        self.fallback = int(bool(fallback))

    def logic_cycle(self, band, trim, preset, pfd_en, fallback):
        self.set_outputs(band, trim, preset, pfd_en, fallback)
        self.run_until(self.time + CYCLES_PER_LOGIC * self.period)
        return self.vc, self.ph_s

    @property
    def vc(self):
        return sum(1 << k for k, state in enumerate(self.comparators) if state)

    @property
    def ph_s(self):
        half = self.period / 2
        bits = 0
        for k in range(1, STAGES + 1):
            if 0 <= self.time - self.last_rise[k] < half:
                bits |= 1 << (k - 1)
        return bits

    def stop_clock(self):
        self.clock_running = False

    def start_clock(self):
        if not self.clock_running:
            self.clock_running = True
            self.half_cycle = math.ceil(self.time / (self.period / 2))

    @property
    def vctrl_v(self):
        return self.vctrl

    @property
    def delay_ps(self):
        return self.table.delay_ps(self.band, self.veff) * self.line_scale(self.time)

    @property
    def error_ps(self):
        return self.delay_ps - self.period

    def phase_errors_ps(self):
        """Per feedback edge, its time minus the nearest reference edge, wrapped to a period."""
        errors = []
        for time in self.feedback:
            error = time - self.period * round(time / self.period)
            errors.append(error)
        return np.array(errors)
