"""Tap spacing, tap duty and edge split of the line in lock."""

import sys
from dataclasses import dataclass

import numpy as np

from coupe.waves import WaveError, crossings, read_wrdata, record_path

TAPS = 8
CYCLES = 6
# The deck stops when the mean tap 8 error of its last six cycles, the judged ones, lies within
# 2 ps of the fitted lock point; more than 3 ps here means the record and the log disagree.
MAX_RESIDUAL = 3e-12
TAP_NAMES = tuple(f"v(tap{k})" for k in range(1, TAPS + 1))
REQUIRED = ("time", "v(vdd)", "v(ck0)", *TAP_NAMES)


@dataclass
class Taps:
    """Edge times of the judged cycles, one row a cycle."""
    period: float
    ck0_rise: np.ndarray     # (cycles,)
    ck0_fall: np.ndarray     # (cycles,)
    rise: np.ndarray         # (cycles, TAPS), tap k in column k - 1
    fall: np.ndarray         # (cycles, TAPS), the fall after each rise

    @property
    def intervals(self):
        """Mean t_k - t_(k-1) for k = 2..9, with t_9 = t_1 + T."""
        wrapped = np.column_stack((self.rise, self.rise[:, 0] + self.period))
        return np.diff(wrapped, axis=1).mean(axis=0)

    @property
    def interval_errors(self):
        return self.intervals - self.period / TAPS

    @property
    def spacing_error(self):
        return float(np.abs(self.interval_errors).max())

    @property
    def worst_interval(self):
        """k of the worst interval t_k - t_(k-1), 2..9."""
        return int(np.argmax(np.abs(self.interval_errors))) + 2

    @property
    def phase_error(self):
        """Mean tap 8 rise minus ck0 rise, less one period; negative when tap 8 is early."""
        return float((self.rise[:, -1] - self.ck0_rise).mean() - self.period)

    @property
    def duty(self):
        return (self.fall - self.rise).mean(axis=0) / self.period

    def stretched(self, residual):
        """The taps once the tap 8 error has moved by `residual`, every stage alike.

        Tap k moves by residual k/8, so each inner interval gains residual/8 and the wrap
        interval (t_1 + T - t_8) loses 7 residual/8. Edge widths, and so each tap's duty, stay.
        """
        shift = residual * np.arange(1, TAPS + 1) / TAPS
        return Taps(self.period, self.ck0_rise, self.ck0_fall, self.rise + shift, self.fall + shift)

    @property
    def split(self):
        """Rising minus falling delay from ck0 to tap 8."""
        return float((self.rise[:, -1] - self.ck0_rise).mean()
                     - (self.fall[:, -1] - self.ck0_fall).mean())


def nearest_one(edges, expected, period, what):
    """The single edge within half a period of each expected time."""
    found = []
    for time in expected:
        near = edges[np.abs(edges - time) < period / 2]
        if near.size != 1:
            raise WaveError(f"{what}: {near.size} edges within T/2 of {1e9 * time:.3f} ns, "
                            "expected exactly one")
        found.append(near[0])
    return np.array(found)


def following(edges, after, period, what):
    """The first edge after each time, which must come within one period."""
    index = np.searchsorted(edges, after, side="right")
    if np.any(index >= edges.size):
        raise WaveError(f"{what}: record ends before the edge after {1e9 * after[-1]:.3f} ns")
    found = edges[index]
    if np.any(found - after >= period):
        raise WaveError(f"{what}: no edge within a period")
    return found


def measure(ck0_rise, ck0_fall, tap_rise, tap_fall, cycles=CYCLES):
    """Collect the edges of the last `cycles` whole cycles.

    ck0_rise and ck0_fall are edge times, tap_rise and tap_fall lists of TAPS arrays. Tap k of a
    cycle is the rising edge nearest to ck0 + k T/8, so a tap off by more than T/2 can't be placed
    and is an error rather than a wrap.
    """
    ck0_rise = np.asarray(ck0_rise, dtype=float)
    if len(tap_rise) != TAPS or len(tap_fall) != TAPS:
        raise WaveError(f"need edges of {TAPS} taps")
    if ck0_rise.size < 3:
        raise WaveError(f"only {ck0_rise.size} ck0 rising edges")
    period = float(np.diff(ck0_rise).mean())
    for k in range(TAPS):
        if np.size(tap_rise[k]) == 0 or np.size(tap_fall[k]) == 0:
            raise WaveError(f"tap{k + 1}: no edges")

    # keep the cycles whose last tap falls inside the record
    last_fall = min(np.max(edges) for edges in tap_fall)
    whole = ck0_rise[ck0_rise + period * (1.5 + 1 / TAPS) <= last_fall]
    if whole.size < cycles + 1:
        raise WaveError(f"{whole.size} whole cycles in the record, need {cycles + 1}")
    starts = whole[-cycles:]
    period = float(np.diff(whole[-cycles - 1:]).mean())

    # place every edge of the window
    rise = np.column_stack([
        nearest_one(np.asarray(tap_rise[k], dtype=float), starts + (k + 1) * period / TAPS,
                    period, f"tap{k + 1} rise")
        for k in range(TAPS)])
    fall = np.column_stack([
        following(np.asarray(tap_fall[k], dtype=float), rise[:, k], period, f"tap{k + 1} fall")
        for k in range(TAPS)])
    ck0_fall = following(np.asarray(ck0_fall, dtype=float), starts, period, "ck0 fall")
    return Taps(period, starts, ck0_fall, rise, fall)


def from_record(data, cycles=CYCLES):
    """Measure a wrdata record with v(vdd), v(ck0) and v(tap1)..v(tap8)."""
    t = data["time"]
    half = float(np.median(data["v(vdd)"])) / 2
    if not half > 0:
        raise WaveError("supply column is not positive")
    edges = {name: (crossings(t, data[name], half, rising=True),
                    crossings(t, data[name], half, rising=False))
             for name in ("v(ck0)", *TAP_NAMES)}
    return measure(edges["v(ck0)"][0], edges["v(ck0)"][1],
                   [edges[name][0] for name in TAP_NAMES],
                   [edges[name][1] for name in TAP_NAMES], cycles)


def figures(taps):
    """The printed figures as (name, value) pairs, in print order."""
    rows = [("spacing_error_ps", 1e12 * taps.spacing_error),
            ("worst_interval", taps.worst_interval),
            ("phase_error_ps", 1e12 * taps.phase_error),
            ("split_ps", 1e12 * taps.split)]
    rows += [(f"interval_error_{k}_ps", 1e12 * value)
             for k, value in enumerate(taps.interval_errors, start=2)]
    rows += [(f"tap_duty_{k}_pct", 100 * value) for k, value in enumerate(taps.duty, start=1)]
    return rows


def lock_point(log_path):
    """The deck's fitted lock point of the tap 8 error, in seconds, from its 'lock_point_ps = x'."""
    try:
        text = log_path.read_text(errors="replace")
    except OSError as error:
        raise WaveError(f"cannot read {log_path}: {error}") from None
    values = [line.split("=", 1)[1] for line in text.splitlines()
              if line.strip().startswith("lock_point_ps =")]
    if not values:
        raise WaveError(f"{log_path} has no 'lock_point_ps = ' line")
    try:
        return float(values[-1]) * 1e-12
    except ValueError:
        raise WaveError(f"{log_path}: lock_point_ps is not a number: {values[-1].strip()}") from None


def format_figure(name, value):
    if isinstance(value, int):
        return f"{name} = {value}"
    return f"{name} = {value:.3f}"


def progress(message):
    print(f"taps: {message}", file=sys.stderr, flush=True)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = record_path(argv, "taps.dat")
    if path is None:
        progress("error: give a taps.dat path or set SIGNOFF_DIR")
        return 2

    try:
        progress(f"reading {path}")
        data = read_wrdata(path, REQUIRED)
        t = data["time"]
        progress(f"{len(t)} points, {1e9 * (t[-1] - t[0]):.1f} ns")
        measured = from_record(data)
        lock = lock_point(path.parent / "run.log")
    except WaveError as error:
        progress(f"error: {error}")
        return 1
    progress(f"{len(measured.ck0_rise)} cycles from {1e9 * measured.ck0_rise[0]:.3f} ns, "
             f"T = {1e12 * measured.period:.3f} ps")
    residual = lock - measured.phase_error
    if abs(residual) > MAX_RESIDUAL:
        progress(f"error: the judged cycles lie {1e12 * residual:.2f} ps from the fitted lock point, "
                 f"more than {1e12 * MAX_RESIDUAL:.1f} ps")
        return 1
    progress(f"taps moved {1e12 * residual:.3f} ps (tap 8) to the fitted lock point "
             f"{1e12 * lock:.3f} ps")
    taps = measured.stretched(residual)
    for name, value in figures(taps):
        print(format_figure(name, value))
    print(format_figure("spacing_error_measured_ps", 1e12 * measured.spacing_error))
    print(format_figure("lock_residual_ps", 1e12 * residual))
    return 0


if __name__ == "__main__":
    sys.exit(main())
