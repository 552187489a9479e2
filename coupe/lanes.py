"""Four-lane interpolator INL on the locked line."""

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from coupe import loop_report
from coupe.waves import WaveError, crossings, read_wrdata, record_path
from model.dll import Params, ParamsError, search_band

ROOT = Path(__file__).resolve().parents[1]
# The committed parameter set of each corner, made by the model bench with its generator; the
# provenance tests fail a set made from other netlists.
PARAMS = ROOT / "tests" / "cases" / "params_{corner}.json"

LANES = 4
CODES = 64
LANE_OFFSET = 16
# The last cycle of a window may move a lane edge by at most this much, or the code is taken as
# unsettled and the run fails.
SETTLE_LIMIT = 2e-12
LANE_NAMES = tuple(f"v(clk_lane{lane})" for lane in range(LANES))
REQUIRED = ("time", "v(vdd)", "v(ck0)", "v(tap8)", "v(vctrl)", *loop_report.FLOPS, "v(vc_lo)",
            "v(vc_hi)", "v(en)", *loop_report.BAND_BITS, *LANE_NAMES)
SCHEDULE = ("steps_from_ns", "window_cycles", "boundary_cycles", "windows")
# every lane crosses an octant in the windows whose number is a multiple of this
OCTANT = 8


@dataclass
class Schedule:
    """When the lanes step: window k holds code k + 16 j on lane j for `cycles` periods, or for
    `boundary_cycles` where every lane crosses an octant."""
    start: float
    cycles: int
    boundary_cycles: int
    windows: int

    def lengths(self):
        """Cycles of every window."""
        return np.array([self.boundary_cycles if window % OCTANT == 0 else self.cycles
                         for window in range(self.windows)])

    def ends(self, period):
        """End time of every window."""
        return self.start + period * np.cumsum(self.lengths())


@dataclass
class Lane:
    """One lane's edge phase against ck0 for every code, in code order."""
    delays: np.ndarray       # (CODES,) s, unwrapped so that code c lies near code 0 + c T/64
    settle: np.ndarray       # (CODES,) s, edge movement over the last cycle of each window
    period: float

    @property
    def lsb(self):
        return self.period / CODES

    @property
    def deviation(self):
        """Deviation from c T/64 after removing the mean."""
        error = self.delays - self.delays[0] - self.lsb * np.arange(CODES)
        return error - error.mean()

    @property
    def inl(self):
        return float(np.abs(self.deviation).max())

    @property
    def steps(self):
        """Delay step of every code to the next, code 63 to code 0 a period later included."""
        return np.diff(np.append(self.delays, self.delays[0] + self.period))

    @property
    def dnl(self):
        return float(np.abs(self.steps - self.lsb).max())


def read_schedule(text):
    """The stepping schedule from the deck's log lines 'name = value'."""
    values = {}
    for name in SCHEDULE:
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.M)
        if not found:
            raise WaveError(f"the run log has no '{name} = ' line")
        try:
            values[name] = float(found[-1])
        except ValueError:
            raise WaveError(f"{name} is not a number: {found[-1]}") from None
    windows = values["windows"]
    for name in ("window_cycles", "boundary_cycles"):
        if values[name] != int(values[name]) or values[name] < 2:
            raise WaveError(f"{name} must be a whole number of at least 2, not {values[name]:g}")
    if windows != CODES:
        raise WaveError(f"the deck stepped {windows:g} windows, every one of {CODES} codes "
                        "is needed")
    if not values["steps_from_ns"] > 0:
        raise WaveError("the deck never started stepping (steps_from_ns is not positive)")
    return Schedule(1e-9 * values["steps_from_ns"], int(values["window_cycles"]),
                    int(values["boundary_cycles"]), CODES)


def lane_code(lane, window):
    return (window + LANE_OFFSET * lane) % CODES


def window_edges(lane_rise, ck0_rise, end, period):
    """The last two lane edges before `end`, each with the ck0 edge it follows."""
    before = lane_rise[lane_rise < end]
    if before.size < 2 or end - before[-1] > period * 1.01:
        raise WaveError(f"no lane edge in the cycle before {1e9 * end:.3f} ns")
    last, previous = before[-1], before[-2]
    if abs(last - previous - period) > period / 4:
        raise WaveError(f"lane edges {1e12 * (last - previous):.1f} ps apart before "
                        f"{1e9 * end:.3f} ns, one a period expected")
    references = ck0_rise[ck0_rise <= previous]
    if references.size == 0:
        raise WaveError(f"no ck0 edge before the lane edge at {1e9 * previous:.3f} ns")
    reference = references[-1]
    return previous - reference, last - reference - period


def measure_lane(lane_rise, ck0_rise, schedule, period, lane):
    """Phase and settling of one lane at every code, from the last cycle of its window."""
    delays = np.zeros(CODES)
    settle = np.zeros(CODES)
    for window, end in enumerate(schedule.ends(period)):
        try:
            previous, last = window_edges(lane_rise, ck0_rise, end, period)
        except WaveError as error:
            raise WaveError(f"lane {lane}, code {lane_code(lane, window)}: {error}") from None
        code = lane_code(lane, window)
        delays[code] = last % period
        settle[code] = abs(last - previous)

    # unwrap in code order, each code near the last one plus an LSB
    lsb = period / CODES
    for code in range(1, CODES):
        expect = delays[code - 1] + lsb
        delays[code] += period * np.floor((expect - delays[code]) / period + 0.5)
    return Lane(delays, settle, period)


def check_lock(loop, schedule):
    """The loop must be locked over the cycles before the first step, and stay so while stepping."""
    first = int(np.searchsorted(loop.ck0, schedule.start))
    start = first - loop_report.CYCLES
    if start < loop.first:
        raise WaveError(f"only {first - loop.first} cycles between en and the first step, "
                        f"{loop_report.CYCLES} judged ones needed")
    before = loop_report.judge(loop, start)
    if not before.locked:
        raise WaveError(f"the loop is not locked before the first step: vctrl drift "
                        f"{before.drift_mv:.2f} mV, tap8 spread {before.spread_ps:.2f} ps, "
                        f"pattern {'ok' if before.pattern_ok else 'wrong'}, window flags "
                        f"{'low' if before.flags_low else 'raised'}")

    # judge every window of the stepping for pattern, flags and one tap 8 edge a cycle
    stepping = []
    last = min(loop.last, first + int(schedule.lengths().sum()) - loop_report.CYCLES)
    for begin in range(first, last + 1, loop_report.CYCLES):
        window = loop_report.judge(loop, begin)
        if not (window.pattern_ok and window.flags_low and window.one_edge_each):
            raise WaveError(f"the loop leaves lock while the lanes step, in the "
                            f"{loop_report.CYCLES} cycles from {1e9 * window.edges[0]:.3f} ns")
        stepping.append(window)
    if not stepping:
        raise WaveError("the record ends before the stepping")
    return before, stepping


def analyse(data, schedule):
    loop = loop_report.prepare(data)
    before, stepping = check_lock(loop, schedule)
    period = before.period
    end = schedule.ends(period)[-1]
    if data["time"][-1] < end - period / 2:
        raise WaveError(f"the record ends at {1e9 * data['time'][-1]:.3f} ns, before the last "
                        f"window at {1e9 * end:.3f} ns")
    t = data["time"]
    half = data["v(vdd)"] / 2
    lanes = [measure_lane(crossings(t, data[name], half), loop.ck0, schedule, period, lane)
             for lane, name in enumerate(LANE_NAMES)]
    power = loop_report.power_mw(data, before.edges[0], before.edges[-1])
    return lanes, before, stepping, power


def figures(lanes, before, stepping, power):
    """The printed figures as (name, value) pairs, in print order."""
    inl = [lane.inl for lane in lanes]
    rows = [("inl_ps", 1e12 * max(inl)),
            ("worst_lane", int(np.argmax(inl))),
            ("dnl_ps", 1e12 * max(lane.dnl for lane in lanes)),
            ("settle_ps", 1e12 * max(float(lane.settle.max()) for lane in lanes))]
    for index, lane in enumerate(lanes):
        rows += [(f"inl_lane{index}_ps", 1e12 * lane.inl),
                 (f"dnl_lane{index}_ps", 1e12 * lane.dnl),
                 (f"settle_lane{index}_ps", 1e12 * float(lane.settle.max()))]
    errors = np.concatenate([window.errors for window in stepping])
    rows += [("phase_error_ps", abs(before.error_ps)),
             ("stepping_phase_error_min_ps", 1e12 * float(errors.min())),
             ("stepping_phase_error_max_ps", 1e12 * float(errors.max())),
             ("stepping_vctrl_drift_mv", max(window.drift_mv for window in stepping))]
    rows += [(f"power_{block}_mw", value) for block, value in power.items()]
    rows.append(("power_mw", sum(power.values())))
    return rows


def controller_band(params_path, fref_hz):
    """The band that the controller's search closes against the model at fref_hz."""
    try:
        params = Params.load(params_path)
    except (OSError, ParamsError) as error:
        raise WaveError(f"cannot load the parameter set {params_path}: {error}") from None
    band = search_band(params, fref_hz)
    if band is None:
        raise WaveError(f"the controller closes no band at {fref_hz / 1e6:.1f} MHz against {params_path}")
    return band


def check_band(before, params_path):
    """The band the line ran in before the first step must be the controller's."""
    if before.band is None:
        raise WaveError("the band changes in the cycles before the first step")
    expected = controller_band(params_path, 1 / before.period)
    if before.band != expected:
        raise WaveError(f"the lanes ran in band {before.band}, but the controller closes band "
                        f"{expected} against the model ({params_path.name})")
    return before.band


def format_figure(name, value):
    if isinstance(value, int):
        return f"{name} = {value}"
    digits = 4 if name.endswith("_mw") else 3
    return f"{name} = {value:.{digits}f}"


def progress(message):
    print(f"lanes: {message}", file=sys.stderr, flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="four-lane INL on the locked line")
    parser.add_argument("record", nargs="?", help="lanes.dat (default: lanes.dat in $SIGNOFF_DIR)")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"),
                        help="corner whose parameter set gives the controller's band "
                             "(default: $SIGNOFF_CORNER)")
    parser.add_argument("--params", help="parameter set in place of the corner's committed one")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    path = record_path([args.record] if args.record else [], "lanes.dat")
    if path is None:
        progress("error: give a lanes.dat path or set SIGNOFF_DIR")
        return 2
    if args.params:
        params_path = Path(args.params)
    elif args.corner:
        params_path = Path(str(PARAMS).format(corner=args.corner))
    else:
        progress("error: give --corner or --params, or set SIGNOFF_CORNER, so that the band can "
                 "be checked against the controller's")
        return 2

    try:
        log = path.parent / "run.log"
        try:
            text = log.read_text(errors="replace")
        except OSError as error:
            raise WaveError(f"cannot read {log}: {error.strerror}") from None
        schedule = read_schedule(text)
        progress(f"reading {path}")
        data = read_wrdata(path, REQUIRED)
        progress(f"{len(data['time'])} points, {1e9 * data['time'][-1]:.1f} ns, steps from "
                 f"{1e9 * schedule.start:.3f} ns, {schedule.cycles} cycles a code, "
                 f"{schedule.boundary_cycles} where the lanes cross an octant")
        lanes, before, stepping, power = analyse(data, schedule)
        band = check_band(before, params_path)
        progress(f"band {band}, the controller's against the model ({params_path.name})")
    except WaveError as error:
        progress(f"error: {error}")
        return 1

    # log each lane's codes
    for index, lane in enumerate(lanes):
        progress(f"lane {index}: INL {1e12 * lane.inl:.2f} ps, DNL {1e12 * lane.dnl:.2f} ps, "
                 f"step {1e12 * lane.steps.min():.2f} to {1e12 * lane.steps.max():.2f} ps, "
                 f"settle {1e12 * lane.settle.max():.2f} ps")
        progress(f"lane {index} deviation ps: "
                 + " ".join(f"{1e12 * value:.1f}" for value in lane.deviation))
    unsettled = [(index, int(np.argmax(lane.settle)), lane.settle.max())
                 for index, lane in enumerate(lanes) if lane.settle.max() > SETTLE_LIMIT]
    for index, code, value in unsettled:
        progress(f"error: lane {index} code {code} still moves {1e12 * value:.2f} ps over the "
                 f"last cycle of its window, more than {1e12 * SETTLE_LIMIT:.1f} ps")
    if unsettled:
        return 1
    print(format_figure("loop_band", band))
    for name, value in figures(lanes, before, stepping, power):
        print(format_figure(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
