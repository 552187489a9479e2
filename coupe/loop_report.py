"""Lock, phase error and power of the transistor loop."""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from coupe.waves import (WaveError, crossings, mean_power, read_wrdata, record_path, sample_at,
                         segment, supplies, window_edges)

CYCLES = 20
MIN_CYCLES = 40
DRIFT_LIMIT_MV = 2.0
SPREAD_LIMIT_PS = 10.0
GAIN_FIT_PS = (3.0, 60.0)   # error span, from the final error, over which the decay is fitted
GAIN_FIT_CYCLES = 8
TAIL_WINDOWS = 3
TAIL_MOTION_MV = 0.5        # least motion between window means that the tail fit reads
COUNTED = ("rx", "line", "pump", "pi0", "buf0")
FLOPS = tuple(f"v(q{k})" for k in range(1, 9))
BAND_BITS = tuple(f"v(band{k})" for k in range(3))
REQUIRED = ("time", "v(vdd)", "v(ck0)", "v(tap8)", "v(vctrl)", *FLOPS, "v(vc_lo)", "v(vc_hi)",
            "v(en)", "v(lock)", *BAND_BITS, *(f"i(vdd_{block})" for block in COUNTED))
STATE_BITS = tuple(f"v(state{k})" for k in range(4))
STATES = ("IDLE", "RANGE_SETTLE", "RANGE_READ", "SEARCH_SETTLE", "SEARCH_READ", "CLOSE_SETTLE",
          "CLOSE_READ", "SETTLE", "HARMONIC_READ", "LOCK_WAIT", "LOCKED", "LOST", "STOPPED", "OPEN",
          "SLOW_SETTLE", "SLOW_READ")
TRIAL_REQUIRED = ("time", "v(vdd)", "v(vctrl)", "v(vc_lo)", "v(vc_hi)", "v(en)", "v(lock)",
                  "v(range_high)", *BAND_BITS, *STATE_BITS)


@dataclass
class Loop:
    """Edges of a loop record, shared by every window."""
    data: dict
    enable: float            # time en rises
    ck0: np.ndarray          # ck0 rising edges
    tap8: np.ndarray         # tap8 rising edges
    tap8_cycle: np.ndarray   # index of the ck0 edge nearest to each tap8 edge
    first: int               # first ck0 edge after en rises
    flags_seen: np.ndarray   # running count of samples with vc_lo or vc_hi high

    @property
    def last(self):
        """Start edge of the last whole window."""
        return len(self.ck0) - 1 - CYCLES


@dataclass
class Window:
    """One window of CYCLES reference cycles and its lock criteria."""
    edges: np.ndarray        # CYCLES + 1 ck0 rising edges
    period: float
    errors: np.ndarray       # tap8 - ck0 for each tap8 edge of the window, s
    one_edge_each: bool      # exactly one tap8 edge a cycle
    vctrl: np.ndarray        # vctrl once a cycle at ck0 + T/2
    pattern_ok: bool
    flags_low: bool
    bands: np.ndarray        # band the line's band nodes hold, once a cycle at ck0 + T/2

    @property
    def band(self):
        """The one band held over the window, or None where it changed."""
        return int(self.bands[0]) if np.all(self.bands == self.bands[0]) else None

    @property
    def drift_mv(self):
        return 1e3 * float(self.vctrl.max() - self.vctrl.min())

    @property
    def spread_ps(self):
        return 1e12 * float(np.ptp(self.errors)) if self.errors.size else float("nan")

    @property
    def error_ps(self):
        return 1e12 * float(self.errors.mean()) if self.errors.size else float("nan")

    @property
    def locked(self):
        return bool(self.drift_mv < DRIFT_LIMIT_MV and self.spread_ps < SPREAD_LIMIT_PS
                    and self.one_edge_each and self.flags_low and self.pattern_ok)


@dataclass
class LockBit:
    """The controller's own lock bit over the record."""
    rises: np.ndarray
    falls: np.ndarray
    held: bool               # risen before the judged window and never fallen

    @property
    def rise(self):
        return float(self.rises[0]) if self.rises.size else None

    def reason(self, window_start):
        if not self.rises.size:
            return "the controller's lock bit never rises"
        if self.falls.size:
            return f"the controller's lock bit falls at {1e9 * self.falls[0]:.3f} ns"
        if self.rise > window_start:
            return "the controller's lock bit rises inside the judged window"
        return None


@dataclass
class Result:
    loop: Loop
    window: Window
    lock_bit: LockBit
    lock_start: int | None   # ck0 edge from which every later window is locked
    ripple_mv: float
    step_mv: float           # vctrl while ck0 is high less vctrl while it is low
    power_mw: dict
    gain: float | None       # loop gain per reference cycle, from the settling tail
    tail: float | None       # decay per cycle of vctrl over the last windows


def prepare(data):
    """Find the edges and check that the record is long enough to judge."""
    t = data["time"]
    half = data["v(vdd)"] / 2
    enable = crossings(t, data["v(en)"], half)
    if enable.size == 0:
        raise WaveError("en never rises in the record")
    ck0 = crossings(t, data["v(ck0)"], half)
    tap8 = crossings(t, data["v(tap8)"], half)
    first = int(np.searchsorted(ck0, enable[0]))
    cycles = len(ck0) - 1 - first
    if cycles < MIN_CYCLES:
        raise WaveError(f"{max(cycles, 0)} whole ck0 cycles after en rises, "
                        f"at least {MIN_CYCLES} are needed")

    # pair each tap8 edge with the nearest ck0 edge
    later = np.clip(np.searchsorted(ck0, tap8), 1, len(ck0) - 1)
    nearest = np.where(tap8 - ck0[later - 1] <= ck0[later] - tap8, later - 1, later)

    flagged = (data["v(vc_lo)"] >= half) | (data["v(vc_hi)"] >= half)
    flags_seen = np.concatenate(([0], np.cumsum(flagged)))
    return Loop(data, float(enable[0]), ck0, tap8, nearest, first, flags_seen)


def bands_at(data, times):
    """The band that the band nodes hold at each of the given times."""
    t = data["time"]
    half = sample_at(t, data["v(vdd)"], times) / 2
    return sum((sample_at(t, data[name], times) > half).astype(int) << k
               for k, name in enumerate(BAND_BITS))


def judge(loop, start):
    """Measure the window of CYCLES cycles that begins at ck0 edge `start`."""
    data, t = loop.data, loop.data["time"]
    edges = window_edges(loop.ck0, CYCLES, start)
    period = float(np.median(np.diff(edges)))

    # sample vctrl and the flops half a period after each ck0 edge
    times = edges[:-1] + period / 2
    vctrl = sample_at(t, data["v(vctrl)"], times)
    half = sample_at(t, data["v(vdd)"], times) / 2
    q = {k: sample_at(t, data[f"v(q{k})"], times) > half for k in range(1, 9)}
    pattern_ok = bool(np.all(~q[1] & ~q[2] & q[6] & q[7]))
    bands = bands_at(data, times)

    # tap8 error against the nearest ck0 edge
    mine = (loop.tap8_cycle >= start) & (loop.tap8_cycle < start + CYCLES)
    errors = loop.tap8[mine] - loop.ck0[loop.tap8_cycle[mine]]
    counts = np.bincount(loop.tap8_cycle[mine] - start, minlength=CYCLES)
    one_edge_each = bool(np.all(counts == 1))

    # window flags at every raw sample
    begin = np.searchsorted(t, edges[0], side="left")
    end = np.searchsorted(t, edges[-1], side="right")
    flags_low = bool(loop.flags_seen[end] == loop.flags_seen[begin])

    return Window(edges, period, errors, one_edge_each, vctrl, pattern_ok, flags_low, bands)


def find_lock_start(loop):
    """Earliest ck0 edge after en from which every later window is locked, or None."""
    start = loop.last
    while start >= loop.first and judge(loop, start).locked:
        start -= 1
    return None if start == loop.last else start + 1


def ripple_mv(loop, window):
    """Largest in-cycle peak-to-peak of raw vctrl over the window's cycles."""
    t, vctrl = loop.data["time"], loop.data["v(vctrl)"]
    spans = [np.ptp(segment(t, vctrl, t0, t1)[1])
             for t0, t1 in zip(window.edges[:-1], window.edges[1:])]
    return 1e3 * float(max(spans))


def step_mv(loop, window):
    """Mean vctrl while ck0 is high less its mean while ck0 is low, over the window, mV.

    The line's tuning capacitors kick vctrl at both edges of the reference, so an unpaired
    capacitor shows as a square wave in phase with ck0.
    """
    t, data = loop.data["time"], loop.data
    begin = np.searchsorted(t, window.edges[0], side="left")
    end = np.searchsorted(t, window.edges[-1], side="right")
    times, vctrl = t[begin:end], data["v(vctrl)"][begin:end]
    high = data["v(ck0)"][begin:end] >= data["v(vdd)"][begin:end] / 2
    if not (np.any(high) and np.any(~high)):
        raise WaveError("ck0 does not change inside the judged window")

    # weigh each sample by its time step
    weight = np.gradient(times)
    return 1e3 * float(np.average(vctrl[high], weights=weight[high])
                       - np.average(vctrl[~high], weights=weight[~high]))


def loop_gain(loop, window):
    """Gain per cycle from the decay of the tap8 error toward its final value, or None.

    The fit takes the cycles after en whose distance from the final error lies inside
    GAIN_FIT_PS, from the first such cycle to the first that falls below the span, and needs
    the same sign throughout, as a first-order loop gives.
    """
    if not window.errors.size:
        return None
    after = loop.tap8_cycle >= loop.first
    cycles = loop.tap8_cycle[after]
    distance = loop.tap8[after] - loop.ck0[cycles] - window.errors.mean()
    low, high = (1e-12 * limit for limit in GAIN_FIT_PS)

    # span from the first cycle inside the band to the first below it
    inside = np.flatnonzero(np.abs(distance) <= high)
    if not inside.size:
        return None
    begin = inside[0]
    below = np.flatnonzero(np.abs(distance[begin:]) < low)
    end = begin + (below[0] if below.size else distance.size - begin)
    span = distance[begin:end]
    if span.size < GAIN_FIT_CYCLES or not (np.all(span > 0) or np.all(span < 0)):
        return None

    slope = np.polyfit(cycles[begin:end], np.log(np.abs(span)), 1)[0]
    return float(1 - np.exp(slope))


def tail_gain(loop):
    """Decay a cycle of vctrl's approach over the last TAIL_WINDOWS windows, or None.

    The means of three successive windows of a geometric approach differ by a ratio of
    (1 - g) ** CYCLES. A first-order loop gives the fitted gain here too, so a much lower value
    shows a slower pole near lock. The fit needs the motion in one direction, shrinking, and each
    step of the means above TAIL_MOTION_MV.
    """
    first = loop.last - (TAIL_WINDOWS - 1) * CYCLES
    if first < loop.first:
        return None
    t, vctrl = loop.data["time"], loop.data["v(vctrl)"]
    means = []
    for start in range(first, loop.last + 1, CYCLES):
        edges = window_edges(loop.ck0, CYCLES, start)
        means.append(float(sample_at(t, vctrl, edges[:-1] + np.diff(edges) / 2).mean()))
    steps = np.diff(means)
    if np.any(np.abs(steps) < 1e-3 * TAIL_MOTION_MV) or not (np.all(steps > 0) or np.all(steps < 0)):
        return None
    ratio = float(np.exp(np.mean(np.log(steps[1:] / steps[:-1]))))
    if not 0 < ratio < 1:
        return None
    return 1 - ratio ** (1 / CYCLES)


def power_mw(data, t0, t1):
    """Mean power of every i(vdd_<block>) supply over [t0, t1], mW, in header order."""
    return {block: 1e3 * mean_power(data["time"], data["v(vdd)"], data[column], t0, t1)
            for block, column in supplies(data).items()}


def lock_bit(data, window):
    """Rises and falls of the controller's lock bit, and whether it holds over the window."""
    t, bit = data["time"], data["v(lock)"]
    half = data["v(vdd)"] / 2
    if bit[0] >= half[0]:
        raise WaveError("the lock bit is high at the start of the record")
    rises = crossings(t, bit, half)
    falls = crossings(t, bit, half, rising=False)
    held = bool(rises.size and not falls.size and rises[0] <= window.edges[0])
    return LockBit(rises, falls, held)


def final_state(data):
    """The sequencer state at the end of the record, if it was recorded."""
    if not all(name in data for name in STATE_BITS):
        return None
    half = data["v(vdd)"][-1] / 2
    code = sum(int(data[name][-1] >= half) << k for k, name in enumerate(STATE_BITS))
    return STATES[code] if code < len(STATES) else str(code)


def trial(data):
    """Figures of a range trial, which must close band 0 once and end in range_high, unlocked."""
    t = data["time"]
    half = data["v(vdd)"] / 2
    enable = crossings(t, data["v(en)"], half)
    if not enable.size:
        raise WaveError("en never rises, so no trial was closed")
    if enable.size > 1:
        raise WaveError(f"en rises {enable.size} times, once for the trial expected")
    raised = crossings(t, data["v(range_high)"], half)
    if not raised.size:
        raise WaveError("range_high never rises")
    if crossings(t, data["v(lock)"], half).size or data["v(lock)"][0] >= half[0]:
        raise WaveError("the lock bit is high during the trial")
    at = raised[0]
    flags = {name: int(sample_at(t, data[f"v({name})"], [at])[0] >= half[0])
             for name in ("vc_lo", "vc_hi")}
    return [("trial_band", int(bands_at(data, [enable[0]])[0])),
            ("range_high", 1),
            ("range_high_ns", 1e9 * (at - enable[0])),
            ("vctrl_at_range_high_v", float(sample_at(t, data["v(vctrl)"], [at])[0])),
            ("vc_lo_at_range_high", flags["vc_lo"]),
            ("vc_hi_at_range_high", flags["vc_hi"])]


def analyse(data):
    loop = prepare(data)
    window = judge(loop, loop.last)
    return Result(loop, window, lock_bit(data, window), find_lock_start(loop),
                  ripple_mv(loop, window), step_mv(loop, window),
                  power_mw(data, window.edges[0], window.edges[-1]),
                  loop_gain(loop, window), tail_gain(loop))


def figures(result):
    """The printed figures as (name, value) pairs, in print order."""
    window, loop = result.window, result.loop
    rows = []
    if window.errors.size:
        rows += [("phase_error_ps", abs(window.error_ps)),
                 ("phase_error_signed_ps", window.error_ps),
                 ("tap8_spread_ps", window.spread_ps)]
    if window.band is not None:
        rows.append(("loop_band", window.band))
    rows += [("vctrl_drift_mv", window.drift_mv),
             ("vctrl_ripple_mv", result.ripple_mv),
             ("vctrl_step_mv", result.step_mv),
             ("pattern_ok", int(window.pattern_ok)),
             ("rtl_lock", int(result.lock_bit.held)),
             ("locked", int(window.locked and result.lock_bit.held))]
    if result.lock_start is not None:
        rows.append(("lock_time_ns", 1e9 * (loop.ck0[result.lock_start] - loop.enable)))
    if result.lock_bit.rise is not None:
        rows.append(("rtl_lock_time_ns", 1e9 * (result.lock_bit.rise - loop.enable)))
    if result.gain is not None:
        rows.append(("loop_gain", result.gain))
    if result.tail is not None:
        rows.append(("tail_gain", result.tail))
    rows += [(f"power_{block}_mw", value) for block, value in result.power_mw.items()]
    rows.append(("power_mw", sum(result.power_mw[block] for block in COUNTED)))
    return rows


def format_figure(name, value):
    if isinstance(value, int):
        return f"{name} = {value}"
    digits = 4 if name.endswith("_mw") or name in ("loop_gain", "tail_gain") else 3
    return f"{name} = {value:.{digits}f}"


def progress(message):
    print(f"loop_report: {message}", file=sys.stderr, flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="lock, phase error and power of a loop record")
    parser.add_argument("record", nargs="?", help="loop.dat (default: loop.dat in $SIGNOFF_DIR)")
    parser.add_argument("--band", type=int, choices=range(8),
                        help="band the run asked for; a record in another band fails")
    parser.add_argument("--trial", action="store_true",
                        help="a range trial: the record must close band 0 once and end in range_high")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    path = record_path([args.record] if args.record else [], "loop.dat")
    if path is None:
        progress("error: give a loop.dat path or set SIGNOFF_DIR")
        return 2
    if args.trial:
        return main_trial(path)

    try:
        progress(f"reading {path}")
        data = read_wrdata(path, REQUIRED)
        t = data["time"]
        progress(f"{len(t)} points, {len(data)} columns, {1e9 * (t[-1] - t[0]):.1f} ns")
        result = analyse(data)
    except WaveError as error:
        progress(f"error: {error}")
        return 1

    # summarize the record
    loop, window = result.loop, result.window
    progress(f"en rises at {1e9 * loop.enable:.3f} ns, {loop.last + CYCLES - loop.first} "
             f"cycles after it, T = {1e12 * window.period:.3f} ps over the last {CYCLES}, "
             f"{window.errors.size} tap8 edges in the window, "
             f"supplies {' '.join(result.power_mw)}")
    reason = result.lock_bit.reason(window.edges[0])
    if reason:
        state = final_state(result.loop.data)
        progress(f"not locked: {reason}" + (f", and the sequencer ends in {state}" if state else ""))
    if result.gain is None:
        progress("loop gain not fitted: the error never settles through "
                 f"{GAIN_FIT_PS[1]:g} to {GAIN_FIT_PS[0]:g} ps from its final value in one direction")

    for name, value in figures(result):
        print(format_figure(name, value))
    if not window.errors.size:
        progress("error: tap8 has no rising edge in the window, phase error not measured")
        return 1
    if window.band is None:
        progress("error: the band changes inside the judged window")
        return 1
    if args.band is not None and window.band != args.band:
        progress(f"error: the loop ran in band {window.band}, not in band {args.band} as asked")
        return 1
    return 0


def main_trial(path):
    try:
        progress(f"reading {path}")
        data = read_wrdata(path, TRIAL_REQUIRED)
        rows = trial(data)
    except WaveError as error:
        progress(f"error: {error}")
        return 1
    state = final_state(data)
    progress(f"the sequencer ends in {state}")
    for name, value in rows:
        print(format_figure(name, value))
    if state != "STOPPED":
        progress(f"error: a trial that raises range_high must stop, not end in {state}")
        return 1
    band = dict(rows)["trial_band"]
    if band != 0:
        progress(f"error: the trial closed band {band}, not band 0")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
