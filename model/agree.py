"""Model against transistors on a period step"""

import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from coupe.waves import WaveError, crossings, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
FREF_HZ = 500e6
PERIOD_PS = 2000
STEP_PS = 100
EDGE_PS = 80
FIRST_RISE_PS = 500
RESET_NS = 2.0
# Request the start while the divider is still in reset, so that its first clk_logic edge takes
# the request at every corner. en then rises near 3.5 ns, and the step at reference edge 26
# leaves about 25 cycles in lock ahead of it.
START_REQUEST_NS = 1.0
STEP_EDGE = 26
START_SHORT_PS = 20
SETTLE_CYCLES = 20
FIT_FROM = 3
FIT_CYCLES = 10
# Compare four time constants after the step, where the responses differ most, to keep the
# transistor run near its CPU budget.
MIN_CYCLES = 50
TIME_CONSTANTS = 4
# Limit the step to 10 ps. Against a 5 ps limit the tap-8 error then moves by at most 0.8 ps
# a cycle, and at 20 ps by 2.9 ps.
MAX_STEP_PS = 10
RECORD = "agree.dat"
SIGNALS = ("v(ck0)", "v(tap8)", "v(vctrl)", "v(en)")
PS = 1e-12


class AgreeError(Exception):
    """A run or record that can't be compared."""


def progress(message):
    print(f"agree: {message}", file=sys.stderr, flush=True)


@dataclass
class Trace:
    """Tap-8 error once a reference cycle, and the index of the first cycle after the step."""
    errors: np.ndarray
    step: int


@dataclass
class Agreement:
    step_error_pct: float
    worst_cycle: int
    cycles: int
    static_ps: tuple
    gain: tuple
    time_constant_cycles: tuple
    difference_ps: np.ndarray


# Comparison

def settling(errors, first=FIT_FROM):
    """Fit errors[n] = static + amplitude * ratio**n over cycles `first` onward."""
    n = np.arange(first, len(errors))
    y = np.asarray(errors, dtype=float)[first:]

    def solve(ratio):
        columns = np.column_stack((np.ones(n.size), ratio ** n))
        coefficients = np.linalg.lstsq(columns, y, rcond=None)[0]
        return float(np.sum((columns @ coefficients - y) ** 2)), coefficients

    # search the ratio coarse, then fine
    best = min(np.linspace(0.0, 0.999, 1000), key=lambda ratio: solve(ratio)[0])
    fine = np.linspace(max(best - 1e-3, 0.0), min(best + 1e-3, 0.9999), 1001)
    ratio = min(fine, key=lambda value: solve(value)[0])
    static, amplitude = solve(ratio)[1]
    return float(static), float(amplitude), float(ratio)


def response(trace, cycles):
    """Error after the step less the trace's own settling from the start, extrapolated."""
    errors = np.asarray(trace.errors, dtype=float)
    if errors.ndim != 1:
        raise AgreeError("an error trace must be one value a cycle")
    if trace.step < FIT_FROM + FIT_CYCLES:
        raise AgreeError(f"{trace.step} cycles before the step, "
                         f"at least {FIT_FROM + FIT_CYCLES} are needed")
    if errors.size < trace.step + cycles:
        raise AgreeError(f"{errors.size - trace.step} cycles after the step, "
                         f"at least {cycles} are needed")
    if not np.all(np.isfinite(errors[:trace.step + cycles])):
        raise AgreeError("NaN or infinite error in the compared cycles")
    static, amplitude, ratio = settling(errors[:trace.step])
    n = np.arange(trace.step, trace.step + cycles)
    return errors[n] - (static + amplitude * ratio ** n), static


def fit_gain(shifted, step_s=STEP_PS * PS, floor=0.05):
    """First-order gain a cycle of a step response, from r[n+1] = (1 - g) r[n]."""
    # Fit only above `floor` of the step, so that the ripple of a settled loop can't pull it.
    r = -np.asarray(shifted, dtype=float) / step_s
    used = np.flatnonzero(r[:-1] > floor)
    if used.size < 2:
        return float("nan")
    ratio = float(np.dot(r[used + 1], r[used]) / np.dot(r[used], r[used]))
    return 1.0 - ratio


def time_constant(gain):
    if not 0.0 < gain < 1.0:
        return float("nan")
    return -1.0 / math.log(1.0 - gain)


def compare(transistor, model, cycles, step_s=STEP_PS * PS):
    """Largest difference of the two step responses over `cycles` cycles, % of the step."""
    measured, measured_static = response(transistor, cycles)
    predicted, predicted_static = response(model, cycles)
    difference = predicted - measured
    worst = int(np.argmax(np.abs(difference)))
    gains = (fit_gain(measured, step_s), fit_gain(predicted, step_s))
    return Agreement(
        step_error_pct=100.0 * abs(float(difference[worst])) / step_s,
        worst_cycle=worst,
        cycles=cycles,
        static_ps=(measured_static / PS, predicted_static / PS),
        gain=gains,
        time_constant_cycles=tuple(time_constant(g) for g in gains),
        difference_ps=difference / PS,
    )


# Transistor record

def transistor_trace(data, vdd, period_s=PERIOD_PS * PS, step_s=STEP_PS * PS):
    """Tap-8 error at every ck0 edge from en onward, with the step found from ck0 itself."""
    for name in ("time", *SIGNALS):
        if name not in data:
            raise AgreeError(f"record has no {name}")
    t = data["time"]
    half = vdd / 2
    enable = crossings(t, data["v(en)"], half)
    if enable.size == 0:
        raise AgreeError("en never rises in the record")
    ck0 = crossings(t, data["v(ck0)"], half)
    tap8 = crossings(t, data["v(tap8)"], half)
    first = int(np.searchsorted(ck0, enable[0]))
    edges = ck0[first:]
    if edges.size < 3:
        raise AgreeError("fewer than three ck0 edges after en")

    # find the step in the ck0 intervals
    intervals = np.diff(edges)
    long = np.flatnonzero(intervals > period_s + step_s / 2)
    if long.size == 0:
        raise AgreeError("no period step in ck0 after en")
    step = int(long[0]) + 1
    before, after = intervals[:step - 1], intervals[step - 1:]
    tolerance = 0.05 * step_s
    if np.any(np.abs(before - period_s) > tolerance) or np.any(
            np.abs(after - period_s - step_s) > tolerance):
        raise AgreeError("ck0 intervals are not one clean period step")

    # pair each ck0 edge with the tap8 edge inside its half periods
    errors = np.empty(edges.size)
    for k, edge in enumerate(edges):
        left = intervals[k - 1] if k else intervals[0]
        right = intervals[k] if k < intervals.size else intervals[-1]
        mine = tap8[(tap8 > edge - left / 2) & (tap8 <= edge + right / 2)]
        if mine.size != 1:
            raise AgreeError(f"{mine.size} tap8 edges around ck0 edge {first + k}")
        errors[k] = mine[0] - edge
    return Trace(errors, step), float(enable[0]), edges


def read_record(path, vdd):
    try:
        data = read_wrdata(path, ("time", *SIGNALS))
    except WaveError as error:
        raise AgreeError(str(error)) from None
    return data, transistor_trace(data, vdd)


# Model run

def model_trace(loop, band, vctrl, settle, cycles):
    """Run the model from `vctrl` for `settle` cycles in lock, then step the period."""
    loop.force_vctrl = vctrl
    loop.edge(band, 0, 0, 0)
    loop.force_vctrl = None
    errors = []
    for n in range(settle + cycles):
        if n == settle:
            loop.fref_hz = 1.0 / ((PERIOD_PS + STEP_PS) * PS)
        errors.append(loop.edge(band, 1, 0, 0).error_s)
    return Trace(np.array(errors, dtype=float), settle)


# Band and lock point

def lock_point(params, band, period_s):
    """vctrl at which the model's line delay is one period, or None outside the band."""
    low, high = params.vctrl_range(band)
    delay = lambda v: params.delay(band, v) - period_s
    if delay(low) < 0 or delay(high) > 0:
        return None
    for _ in range(60):
        middle = 0.5 * (low + high)
        if delay(middle) > 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# Deck

def reference_edges(count, step_edge):
    """Rising edges in ps, the period longer by the step from edge `step_edge` on."""
    periods = [PERIOD_PS if k < step_edge else PERIOD_PS + STEP_PS for k in range(count)]
    return [FIRST_RISE_PS + sum(periods[:k]) for k in range(count)], periods


def reference_pwl(count, step_edge, vdd):
    rises, periods = reference_edges(count, step_edge)
    points = ["0 0"]
    for rise, period in zip(rises, periods):
        fall = rise + period // 2
        points += [f"{rise}p 0 {rise + EDGE_PS}p {vdd}", f"{fall}p {vdd} {fall + EDGE_PS}p 0"]
    return "vref src 0 pwl(\n" + "\n".join(f"+ {point}" for point in points) + ")"


def write_deck(path, header, netlist, band, vctrl, vdd, cycles, max_step_ps=MAX_STEP_PS):
    count = STEP_EDGE + cycles + 4
    rises, _ = reference_edges(count, STEP_EDGE)
    stop_ps = rises[-1] - EDGE_PS
    bits = [(band >> k) & 1 for k in range(3)]
    supplies = ("rx", "line", "pump", "pfd", "win", "flop", "div", "pi0", "buf0", "cmp",
                "pi1", "pi2", "pi3")
    lines = [
        "COUPE agreement run, 100 ps period step at 500 MHz",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'coupe_dll.spice'}",
        "",
        "* block supplies",
        *(f"vdd_{name} vdd_{name} 0 {vdd}" for name in supplies),
        f"vdd_ctl vdd 0 {vdd}",
        "",
        "* reference from a 50 ohm source, period stepped at a rising edge",
        reference_pwl(count, STEP_EDGE, vdd),
        "rsrc src refin 50",
        "cpad refin 0 0.4p",
        "",
        "* band, codes and presets",
        *(f"vband{k} band{k} 0 {bit * vdd}" for k, bit in enumerate(bits)),
        "vcode code0 0 0",
        "vtrim trimlo 0 0",
        f"vtrimhi trim4 0 {vdd}",
        "vprelo pre_lo 0 0",
        "vprehi pre_hi 0 0",
        "",
        "* divider reset and start request",
        f"vrst rst 0 pwl(0 {vdd} {RESET_NS}n {vdd} {RESET_NS + 0.1}n 0)",
        f"vstart start 0 pwl(0 0 {START_REQUEST_NS}n 0 {START_REQUEST_NS + 0.1}n {vdd})",
        "xen start clk_logic en vdd 0 fl_dff",
        "",
        "* Start with vctrl preset near lock and the enable register cleared. Its slave latch is",
        "* cleared too, because it alone holds the state once the initial condition is released.",
        f".ic v(en)=0 v(xen.slave)=0 v(vctrl)={vctrl:.6f}",
        "",
        "xdll refin band0 band1 band2 en pre_hi pre_lo rst",
        "+ code0 code0 code0 code0 code0 code0 trimlo trimlo trimlo trimlo trim4",
        "+ ck0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vctrl up dn",
        "+ q1 q2 q3 q4 q5 q6 q7 q8 q8e q8l vc_lo vc_hi clk_logic clk_lane dcc_hi",
        "+ vdd_rx vdd_line vdd_pump vdd_pfd vdd_win vdd_flop vdd_div",
        "+ vdd_pi0 vdd_buf0 vdd_cmp vdd_pi1 vdd_pi2 vdd_pi3 0 coupe_dll",
        "",
        "* Lower gmin from its default of 1e-12 S. With the default and vctrl preset by .ic, the",
        "* transient stopped at its first time point (timestep too small) at tt.",
        ".options method=trap gmin=1e-15 klu",
        ".save " + " ".join(SIGNALS),
        f".tran 10p {stop_ps}p 0 {max_step_ps}p",
        "",
        ".control",
        "set num_threads=1",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {RECORD} " + " ".join(SIGNALS),
        ".endc",
        ".end",
    ]
    Path(path).write_text("\n".join(lines) + "\n")


def supply_voltage(header):
    text = Path(header).read_text(errors="replace")
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", text, re.MULTILINE | re.IGNORECASE)
    if match:
        return float(match.group(1))
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    raise AgreeError(f"{header} sets no vdd and SIGNOFF_VDD is not set")


def simulate(deck, workdir):
    """Run ngspice on the deck in workdir and return its CPU seconds."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    (workdir / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n"
                                        "set ngbehavior=hsa\n")
    result = subprocess.run(["ngspice", "-b", "-o", "agree.log", deck.name], cwd=workdir,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode != 0:
        raise AgreeError(f"ngspice failed ({result.returncode}), see {workdir / 'agree.log'}")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def write_traces(path, transistor, model, agreement):
    """Both error traces from the first cycle after en, and their compared difference."""
    rows = ["cycle,transistor_error_ps,model_error_ps,difference_ps"]
    difference = dict(enumerate(agreement.difference_ps, start=transistor.step))
    for n in range(transistor.step + agreement.cycles):
        gap = f"{difference[n]:.4f}" if n in difference else ""
        rows.append(f"{n - transistor.step},{transistor.errors[n] / PS:.4f},"
                    f"{model.errors[n] / PS:.4f},{gap}")
    Path(path).write_text("\n".join(rows) + "\n")


# Run

def run(params, workdir, header, netlist, band, *, loop_class=None, cycles=None,
        max_step_ps=MAX_STEP_PS):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    if loop_class is None:
        from model.dll import Loop as loop_class
    period_s = PERIOD_PS * PS

    # Run in the band where the controller locks, at its lock point
    lock = lock_point(params, band, period_s)
    if lock is None:
        raise AgreeError(f"band {band} does not hold 500 MHz in the model")
    progress(f"band {band}, where the controller locks against the model, lock point {lock:.4f} V")

    # Start where the model's line is a little short. The detector's start latch takes the
    # first edge after en as a feedback edge, so a line that starts long is pumped down for
    # nearly a whole period.
    vctrl = lock_point(params, band, period_s - START_SHORT_PS * PS)
    if vctrl is None:
        raise AgreeError(f"band {band} does not hold 500 MHz in the model")
    if cycles is None:
        from model.dll import loop_gain
        cycles = max(MIN_CYCLES, math.ceil(TIME_CONSTANTS / loop_gain(params, band, FREF_HZ)))

    # run the transistor loop
    vdd = supply_voltage(header)
    deck = workdir / "agree.sp"
    write_deck(deck, header, netlist, band, vctrl, vdd, cycles, max_step_ps)
    progress(f"ngspice on {deck}: band {band}, vctrl {vctrl:.4f} V, {cycles} cycles after the step")
    cpu_s = simulate(deck, workdir)
    progress(f"transistor run done in {cpu_s / 60:.1f} CPU minutes")
    data, (transistor, enable_s, edges) = read_record(workdir / RECORD, vdd)
    start_vctrl = float(data["v(vctrl)"][0])
    if abs(start_vctrl - vctrl) > 5e-3:
        raise AgreeError(f"vctrl starts at {start_vctrl:.4f} V, not at the preset {vctrl:.4f} V")
    if transistor.step < SETTLE_CYCLES:
        raise AgreeError(f"only {transistor.step} cycles in lock before the step")

    # run the model over the same cycles
    progress(f"model from {vctrl:.4f} V, step after {transistor.step} cycles")
    model = model_trace(loop_class(params, FREF_HZ), band, vctrl, transistor.step, cycles)
    agreement = compare(transistor, model, cycles)
    write_traces(workdir / "agree.csv", transistor, model, agreement)
    progress(f"worst difference {agreement.step_error_pct:.2f}% of the step, "
             f"{agreement.worst_cycle} cycles after it")
    progress("time constants {:.1f} cycles (transistors) and {:.1f} cycles (model)".format(
        *agreement.time_constant_cycles))
    return {
        "step_error_pct": agreement.step_error_pct,
        "band": band,
        "vctrl_start_v": vctrl,
        "settle_cycles": transistor.step,
        "cycles": cycles,
        "worst_cycle": agreement.worst_cycle,
        "transistor_start_ps": transistor.errors[0] / PS,
        "model_start_ps": model.errors[0] / PS,
        "transistor_static_ps": agreement.static_ps[0],
        "model_static_ps": agreement.static_ps[1],
        "transistor_gain": agreement.gain[0],
        "model_gain": agreement.gain[1],
        "transistor_tau_ns": agreement.time_constant_cycles[0] * (PERIOD_PS + STEP_PS) * 1e-3,
        "model_tau_ns": agreement.time_constant_cycles[1] * (PERIOD_PS + STEP_PS) * 1e-3,
        "transistor_error_ps": list(transistor.errors / PS),
        "model_error_ps": list(model.errors / PS),
        "step_index": transistor.step,
        "enable_ns": enable_s * 1e9,
        "cpu_minutes": cpu_s / 60,
    }
