"""Edge-by-edge loop model"""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class ParamsError(ValueError):
    pass


def _table(data, key, rows=None, length=None):
    value = data.get(key)
    try:
        array = np.array(value, dtype=float)
    except (TypeError, ValueError):
        raise ParamsError(f"'{key}' is not a numeric table") from None
    if array.ndim == 0 or array.size == 0 or not np.all(np.isfinite(array)):
        raise ParamsError(f"'{key}' is missing, empty or not finite")
    if rows is not None and (array.ndim != 2 or array.shape[0] != rows):
        raise ParamsError(f"'{key}' must have {rows} rows")
    if length is not None and array.shape[-1] != length:
        raise ParamsError(f"'{key}' must have {length} columns")
    return array


def _number(data, key, low=None, high=None):
    try:
        value = float(data[key])
    except (KeyError, TypeError, ValueError):
        raise ParamsError(f"'{key}' is missing or not a number") from None
    if not math.isfinite(value) or (low is not None and value < low) or (high is not None and value > high):
        raise ParamsError(f"'{key}' = {value} is out of range")
    return value


def _end_slope(h0, h1, m0, m1):
    slope = ((2 * h0 + h1) * m0 - h0 * m1) / (h0 + h1)
    if np.sign(slope) != np.sign(m0):
        return 0.0
    if np.sign(m0) != np.sign(m1) and abs(slope) > abs(3 * m0):
        return 3 * m0
    return slope


def _pchip_slopes(x, y):
    """Knot slopes of a monotone cubic through (x, y), by Fritsch and Carlson."""
    h = np.diff(x)
    secant = np.diff(y) / h
    if len(x) == 2:
        return np.array([secant[0], secant[0]])
    slopes = np.zeros_like(y)
    for k in range(1, len(x) - 1):
        if secant[k - 1] * secant[k] > 0:
            w1, w2 = 2 * h[k] + h[k - 1], h[k] + 2 * h[k - 1]
            slopes[k] = (w1 + w2) / (w1 / secant[k - 1] + w2 / secant[k])
    slopes[0] = _end_slope(h[0], h[1], secant[0], secant[1])
    slopes[-1] = _end_slope(h[-1], h[-2], secant[-1], secant[-2])
    return slopes


def _pchip(x, y, slopes, point):
    """Value and derivative of the monotone cubic at point, held flat outside the table."""
    if point <= x[0]:
        return float(y[0]), 0.0
    if point >= x[-1]:
        return float(y[-1]), 0.0
    k = int(np.searchsorted(x, point) - 1)
    h = x[k + 1] - x[k]
    t = (point - x[k]) / h
    h00, h10, h01, h11 = 2 * t**3 - 3 * t**2 + 1, t**3 - 2 * t**2 + t, -2 * t**3 + 3 * t**2, t**3 - t**2
    value = h00 * y[k] + h10 * h * slopes[k] + h01 * y[k + 1] + h11 * h * slopes[k + 1]
    d00, d10, d01, d11 = 6 * t**2 - 6 * t, 3 * t**2 - 4 * t + 1, -6 * t**2 + 6 * t, 3 * t**2 - 2 * t
    slope = (d00 * y[k] + d01 * y[k + 1]) / h + d10 * slopes[k] + d11 * slopes[k + 1]
    return float(value), float(slope)


def _section(data, key):
    value = data.get(key)
    if not isinstance(value, dict):
        raise ParamsError(f"section '{key}' is missing")
    return value


class Params:
    """Block figures at one corner, as written by model.characterise."""

    def __init__(self, data):
        if not isinstance(data, dict):
            raise ParamsError("the parameter file does not hold an object")
        self.data = data
        self.corner = str(data.get("corner", ""))
        self.vdd = _number(data, "vdd", 1.0, 2.5)

        # line
        self.vctrl_v = _table(data, "vctrl_v")
        if np.any(np.diff(self.vctrl_v) <= 0):
            raise ParamsError("'vctrl_v' must rise")
        self.delay_s = _table(data, "delay_s", rows=8, length=len(self.vctrl_v))
        if np.any(self.delay_s <= 0) or np.any(self.delay_s > 50e-9):
            raise ParamsError("'delay_s' holds a delay outside 0 to 50 ns")
        self.delay_slopes = [_pchip_slopes(self.vctrl_v, row) for row in self.delay_s]
        self.cap_f = _table(data, "cap_f", rows=8, length=len(self.vctrl_v))
        if np.any(self.cap_f <= 0) or np.any(self.cap_f > 1e-9):
            raise ParamsError("'cap_f' holds a capacitance outside 0 to 1 nF")

        # pump
        pump = _section(data, "pump")
        self.pump_vctrl_v = _table(pump, "vctrl_v")
        count = len(self.pump_vctrl_v)
        self.i_up_a = _table(pump, "i_up_a", length=count)
        self.i_dn_a = _table(pump, "i_dn_a", length=count)
        self.leak_a = _table(pump, "leak_a", length=count)
        if np.any(self.i_up_a <= 0) or np.any(self.i_dn_a <= 0):
            raise ParamsError("pump currents must be positive")

        # presets, window, flop, receiver
        preset = _section(data, "preset")
        self.pre_hi_v = _number(preset, "hi_v", 0, self.vdd)
        self.pre_lo_v = _number(preset, "lo_v", 0, self.vdd)
        self.pre_hi_ohm = _number(preset, "hi_ohm", 1, 1e8)
        self.pre_lo_ohm = _number(preset, "lo_ohm", 1, 1e8)
        self.search_v = _number(preset, "search_v", 0, self.vdd)
        self.search_ohm = _number(preset, "search_ohm", 1, 1e8)
        if not self.pre_lo_v < self.search_v < self.pre_hi_v:
            raise ParamsError("the search level must lie between the slow and fast presets")
        window = _section(data, "window")
        self.lo_on_v, self.lo_off_v, self.hi_off_v, self.hi_on_v = (
            _number(window, key, 0, self.vdd) for key in ("lo_on_v", "lo_off_v", "hi_off_v", "hi_on_v"))
        if not self.lo_on_v <= self.lo_off_v < self.hi_off_v <= self.hi_on_v:
            raise ParamsError("window levels out of order")
        flop = _section(data, "flop")
        setup_rise = _number(flop, "setup_rise_s", -1e-9, 1e-9)
        setup_fall = _number(flop, "setup_fall_s", -1e-9, 1e-9)
        self.flop_offset_s = 0.5 * (setup_rise + setup_fall)
        self.flop_skew_s = setup_fall - setup_rise
        receiver = _section(data, "receiver")
        self.receiver_delay_s = _number(receiver, "delay_s", 0, 5e-9)
        self.ref_duty = _number(receiver, "duty", 0.2, 0.8)

        # detector, optional for a search-only set
        detector = data.get("detector")
        self.has_detector = isinstance(detector, dict)
        if self.has_detector:
            self.reset_up_s = _number(detector, "reset_up_s", 0, 2e-9)
            self.reset_dn_s = _number(detector, "reset_dn_s", 0, 2e-9)
            self.first_skip_below_s = _number(detector, "first_skip_below_s", 0, 1)
            period = _number(detector, "period_s", 1e-10, 1e-8)
            self.first_lead_s = _table(detector, "first_dn_lead_s")
            widths = _table(detector, "first_dn_width_s", length=len(self.first_lead_s))
            if np.any(np.diff(self.first_lead_s) <= 0):
                raise ParamsError("'first_dn_lead_s' must rise")
            # pulse beyond the lead, less the skipped period where there was one
            skipped = self.first_lead_s < self.first_skip_below_s
            self.first_extra_s = widths - self.first_lead_s - np.where(skipped, period, 0.0)
        else:
            self.reset_up_s = self.reset_dn_s = 0.0

        # fine window on tap 8, optional for a search-only set
        fine = data.get("fine")
        self.has_fine = fine is not None
        if self.has_fine:
            if not isinstance(fine, dict):
                raise ParamsError("section 'fine' is not an object")
            self.early_s = _number(fine, "early_s", -1e-9, 1e-9)
            self.late_s = _number(fine, "late_s", -1e-9, 1e-9)
            if not self.early_s < self.late_s:
                raise ParamsError("the fine window's early level must lie below its late level")

        # lane duty
        duty = data.get("duty")
        self.has_duty = isinstance(duty, dict)
        if self.has_duty:
            self.duty_codes = _table(duty, "trim_codes")
            self.duty_pct_table = _table(duty, "duty_pct", length=len(self.duty_codes))
            self.duty_step_pct = _number(duty, "step_pct", 0, 5)
            self.duty_tau_s = _number(duty, "tau_s", 1e-9, 1e-4)

    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            data = json.loads(path.read_text())
        except FileNotFoundError:
            raise ParamsError(f"{path} does not exist") from None
        except json.JSONDecodeError as error:
            raise ParamsError(f"{path} is not JSON: {error}") from None
        return cls(data)

    # line
    # A monotone cubic through the levels keeps K_D continuous at the lock point.
    def delay(self, band, vctrl):
        return _pchip(self.vctrl_v, self.delay_s[band], self.delay_slopes[band], vctrl)[0]

    def delay_slope(self, band, vctrl):
        """dD/dvctrl in s/V (negative)."""
        return _pchip(self.vctrl_v, self.delay_s[band], self.delay_slopes[band], vctrl)[1]

    def cap(self, band, vctrl):
        return float(np.interp(vctrl, self.vctrl_v, self.cap_f[band]))

    def vctrl_range(self, band=None):
        return self.pre_lo_v, self.pre_hi_v

    # pump
    def i_up(self, vctrl):
        return float(np.interp(vctrl, self.pump_vctrl_v, self.i_up_a))

    def i_dn(self, vctrl):
        return float(np.interp(vctrl, self.pump_vctrl_v, self.i_dn_a))

    def leak(self, vctrl):
        return float(np.interp(vctrl, self.pump_vctrl_v, self.leak_a))

    @property
    def preset_tau_s(self):
        """Slowest preset time constant over the bands."""
        return max(max(self.pre_hi_ohm * self.cap(band, self.pre_hi_v),
                       self.pre_lo_ohm * self.cap(band, self.pre_lo_v),
                       self.search_ohm * self.cap(band, self.search_v)) for band in range(8))

    def preset_level(self, pre_hi, pre_lo):
        """Level and source resistance of the preset that the two enables select."""
        if pre_hi and pre_lo:
            return self.search_v, self.search_ohm
        if pre_hi:
            return self.pre_hi_v, self.pre_hi_ohm
        return self.pre_lo_v, self.pre_lo_ohm

    def first_dn_s(self, lead, period):
        """The first down pulse after en, which skips a ref edge when the lead is short."""
        skip = period if lead < self.first_skip_below_s else 0.0
        return lead + skip + float(np.interp(lead, self.first_lead_s, self.first_extra_s))

    # lane duty
    def lane_duty_pct(self, trim):
        middle = float(np.interp(16, self.duty_codes, self.duty_pct_table))
        return middle + self.duty_step_pct * (trim - 16)


@dataclass
class Edge:
    q: tuple
    vc_lo: int
    vc_hi: int
    vctrl: float
    error_s: float
    time_s: float
    up_s: float = 0.0
    dn_s: float = 0.0
    early: int = None
    late: int = None


class Loop:
    """One call of edge() is one reference period, ending on a ck0 rising edge.

    The returned q, fine window flops, flags and error belong to that edge. The pump charge of the
    same edge then moves vctrl, which the next edge sees."""

    def __init__(self, params, fref_hz, duty=0.5):
        self.params = params
        self.fref_hz = float(fref_hz)
        # The receiver's own duty error adds to that of the source.
        self.duty = float(duty) + params.ref_duty - 0.5
        self.delay_scale = 1.0
        self.charge_scale = 1.0
        self.force_vctrl = None
        self.preset_tau_s = None
        self.vctrl = params.pre_hi_v
        self.vc_lo = 0
        self.vc_hi = 0
        self.enabled = False
        self.swallow_next = False
        self.late_pairing = False
        self.time_s = 0.0

    @property
    def period_s(self):
        return 1.0 / self.fref_hz

    def delay(self, band, vctrl=None):
        vctrl = self.vctrl if vctrl is None else vctrl
        return self.delay_scale * self.params.delay(band, vctrl)

    def sample(self, rise, instant):
        """Read of a flop that samples, at instant from the ck0 edge, a tap rising rise after ck0.

        The time since the tap's last rise is taken modulo T, so a line near T/2 or 2T reads as
        the flops would."""
        high_time = self.duty * self.period_s + self.params.flop_skew_s
        return int((instant - rise) % self.period_s < high_time)

    def pattern(self, delay):
        """Flop k takes tap k, which is ck0 delayed by k D/8, at the flop's offset before the edge."""
        params = self.params
        setup_rise = params.flop_offset_s - 0.5 * params.flop_skew_s
        return tuple(self.sample(k * delay / 8, -setup_rise) for k in range(1, 9))

    def fine(self, delay):
        """Early and late window flops on tap 8, which flip where the tap-8 error is early_s and
        late_s. Tap 8 is inside the window while early reads 0 and late reads 1. The pair is
        taken to have the pattern flops' setup skew on the falling tap."""
        params = self.params
        if not params.has_fine:
            raise ParamsError("the parameter set has no fine section, so it serves only the search")
        return self.sample(delay, params.early_s), self.sample(delay, params.late_s)

    def window(self, vctrl):
        params = self.params
        self.vc_lo = int(vctrl < (params.lo_off_v if self.vc_lo else params.lo_on_v))
        self.vc_hi = int(vctrl > (params.hi_off_v if self.vc_hi else params.hi_on_v))
        return self.vc_lo, self.vc_hi

    def pulses(self, delay, first):
        """Up and down widths for the tap 8 edge launched one period earlier."""
        params, period = self.params, self.period_s
        error = delay - period
        if first and error < 0:
            # The start latch makes the first compared edge a feedback edge. When that
            # pulse runs past a ref edge, the next feedback edge falls inside it.
            self.swallow_next = -error < params.first_skip_below_s
            return params.reset_up_s, params.first_dn_s(-error, period)
        if self.swallow_next:
            self.swallow_next = False
            return 0.0, 0.0
        limit = period - max(params.reset_up_s, params.reset_dn_s)
        if first and error >= 0:
            # A line that starts long: the start latch keeps the ref side shut until the first
            # feedback edge, which comes after the ref edge it belongs to, so each feedback edge
            # pairs with the next ref edge and leads it by T - error. The down pulses slow the line
            # further, and the pairing holds for as long as the line stays long.
            self.late_pairing = True
        if self.late_pairing:
            if error >= 0:
                return params.reset_up_s, params.reset_dn_s + min(max(period - error, 0.0), limit)
            self.late_pairing = False
        error = max(-limit, min(limit, error))
        if error >= 0:
            return error + params.reset_up_s, params.reset_dn_s
        return params.reset_up_s, params.reset_dn_s - error

    def edge(self, band, en, pre_hi, pre_lo):
        params, period = self.params, self.period_s
        if self.force_vctrl is not None:
            self.vctrl = float(self.force_vctrl)
        vctrl = self.vctrl
        delay = self.delay(band, vctrl)
        q = self.pattern(delay)
        early = late = None
        if self.params.has_fine or en:
            early, late = self.fine(delay)
        vc_lo, vc_hi = self.window(vctrl)

        # detector and pump
        up = dn = 0.0
        if en:
            if not params.has_detector:
                raise ParamsError("the parameter set has no detector section, so it serves only the search")
            up, dn = self.pulses(delay, first=not self.enabled)
        else:
            self.swallow_next = False
            self.late_pairing = False
        self.enabled = bool(en)
        charge = self.charge_scale * (params.i_up(vctrl) * up - params.i_dn(vctrl) * dn)
        charge += params.leak(vctrl) * period
        cap = params.cap(band, vctrl)
        moved = vctrl + charge / cap

        # preset toward its level
        if pre_hi or pre_lo:
            level, resistance = params.preset_level(pre_hi, pre_lo)
            tau = self.preset_tau_s if self.preset_tau_s is not None else resistance * cap
            moved = level + (moved - level) * math.exp(-period / tau)

        self.vctrl = min(max(moved, 0.0), params.vdd)
        out = Edge(q, vc_lo, vc_hi, vctrl, delay - period, self.time_s, up, dn, early, late)
        self.time_s += period
        return out


class DutyLoop:
    """Lane duty against its trim code, seen through the comparator's low-pass filter."""

    def __init__(self, params, offset_pct=0.0):
        self.params = params
        self.offset_pct = float(offset_pct)
        self.filtered_pct = 0.0

    def duty_pct(self, trim):
        if not self.params.has_duty:
            raise ParamsError("the parameter set has no duty section")
        return self.params.lane_duty_pct(trim) + self.offset_pct

    def advance(self, trim, seconds):
        error = self.duty_pct(trim) - 50.0
        self.filtered_pct = error + (self.filtered_pct - error) * math.exp(-seconds / self.params.duty_tau_s)
        return int(self.filtered_pct > 0)


# loop figures

def lock_vctrl(params, band, fref_hz):
    """vctrl at which the line delay is one period, or None when the band cannot reach it."""
    period = 1.0 / fref_hz
    low, high = params.vctrl_v[0], params.vctrl_v[-1]
    if not params.delay(band, high) <= period <= params.delay(band, low):
        return None
    for _ in range(50):
        middle = 0.5 * (low + high)
        if params.delay(band, middle) > period:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def loop_gain(params, band, fref_hz):
    """First-order gain a reference cycle at the lock point: g = -K_D I / C."""
    vctrl = lock_vctrl(params, band, fref_hz)
    if vctrl is None:
        raise ValueError(f"band {band} does not hold {fref_hz / 1e6:.0f} MHz")
    current = 0.5 * (params.i_up(vctrl) + params.i_dn(vctrl))
    return -params.delay_slope(band, vctrl) * current / params.cap(band, vctrl)


def bandwidth_hz(params, band, fref_hz):
    return loop_gain(params, band, fref_hz) * fref_hz / (2 * math.pi)


def reads_long(q):
    return any(q[k] and not q[k + 1] for k in range(7))


def search_band(params, fref_hz, duty=0.5):
    """The band that the controller's search closes, read from the model's own flop pattern.

    Returns None where it stops on range_low or range_high."""
    loop = Loop(params, fref_hz, duty=duty)

    def long_at(band, vctrl):
        return reads_long(loop.pattern(params.delay(band, vctrl)))

    # range check, then each band at the search level, then band 7 at the slow preset
    if long_at(0, params.pre_hi_v):
        return 0 if lock_vctrl(params, 0, fref_hz) is not None else None
    chosen = next((band for band in range(8) if long_at(band, params.search_v)), None)
    if chosen is None:
        return 7 if long_at(7, params.pre_lo_v) else None

    # the close falls back to the band below when the fast preset still reads long
    if long_at(chosen, params.pre_hi_v) and chosen > 0:
        chosen -= 1
    return chosen


def drift_margin(params, band, fref_hz):
    """Delay change, as a share, that the loop locked in band absorbs before a window flag.

    Returns (slower, faster): a slower line pulls vctrl up to vc_hi, a faster one down to vc_lo."""
    period = 1.0 / fref_hz
    if lock_vctrl(params, band, fref_hz) is None:
        raise ValueError(f"band {band} does not hold {fref_hz / 1e6:.0f} MHz")
    slower = period / params.delay(band, params.hi_on_v) - 1.0
    faster = 1.0 - period / params.delay(band, params.lo_on_v)
    return slower, faster
