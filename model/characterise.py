"""Block characterisation for the loop model"""

import argparse
import json
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = "python3 -m model.characterise"

# line run
# vctrl runs from LINE_SLOW_END x vdd/1.8 up to LINE_FAST_END x vdd/1.8 below vdd in LINE_RAMP_CYCLES cycles.
LINE_SLOW_END = 0.26
LINE_FAST_END = 0.36
LINE_RAMP_CYCLES = 10
LINE_FIRST_EDGE = 0.5e-9
LINE_LEAD = 1.6
LINE_TAIL = 0.3
# Limit the time step to D/80, 20 ps in band 0 at ss. A 100 ps limit read band 0 2.7% slow.
LINE_STEPS = 80
# A level's delay must lie within these shares of its period for the run to count as in lock.
LINE_LOCK_RATIOS = (0.87, 1.15)
# First guess of band 0 at 1.8 V and 27 C against vctrl / (vdd/1.8), the shape of the drawn line at ss
LINE_GUESS = ((0.26, 0.319, 0.437, 0.555, 0.673, 0.791, 0.909, 1.027, 1.145, 1.263, 1.381, 1.44),
              tuple(1.304e-9 * ratio for ratio in (1.475, 1.439, 1.367, 1.297, 1.230, 1.169, 1.115, 1.069,
                                                   1.036, 1.015, 1.004, 1.0)))
LINE_GUESS_TEMPCO = 0.0012
# Band 1 is band 0 plus this share of band 0's fast end, the bands above are extrapolated from those below.
LINE_BAND1_STEP = 0.21
# The ratio of delay to period may change by at most this much from one ramp cycle to the next.
# A change of 0.0068 read the line's vctrl capacitance 12% high, because the edges in flight
# no longer matched at the two ends of a cycle.
LINE_TRACKING = 0.002
# Runs of a band, each at the periods that the last one measured. At tt with 1.89 V and -40 C the
# guess left band 0 tracking at 0.0118 and 0.0023 a cycle after the first two runs, and the third
# held; at tt, ss and ff one or two runs hold.
LINE_ATTEMPTS = 4
# Receiver figures come from cycles at the loop's references, 350 to 650 MHz.
REFERENCE_PERIODS = (1 / 650e6, 1 / 350e6)

# detector run
DETECTOR_PERIOD = 2e-9
DETECTOR_LEADS = (0.0, 150e-12, 300e-12, 500e-12)

# kit-device inverter that drives the detector's inputs, in the detector and fine window decks
DRIVER_INVERTER = [
    ".subckt drvinv a y vdd vss",
    "xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58",
    "xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58",
    ".ends",
]

# flop run
FLOP_PERIOD = 3e-9


class CharacterisationError(RuntimeError):
    pass


def progress(message):
    print(f"characterise: {message}", flush=True)


def environment():
    """Read the corner's run folder, header and netlist, and stop if any is missing."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise CharacterisationError(
            f"{', '.join(missing)} not set; run through 'signoff sim signoff/coupe.toml model'")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise CharacterisationError(f"{path} does not exist")
    folder.mkdir(parents=True, exist_ok=True)
    return {
        "folder": folder,
        "header": header,
        "netlist": netlist,
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "corner": os.environ.get("SIGNOFF_CORNER", "unknown"),
        "temp": os.environ.get("SIGNOFF_TEMP", ""),
    }


# ngspice runs

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def run_deck(name, title, body, env):
    """Write one deck into its own folder, run ngspice on it and return the folder."""
    folder = env["folder"] / "characterise" / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text(
        f"{title}\n"
        f".include {env['header']}\n"
        f".include {env['netlist']}\n"
        f".include {ROOT / 'spice' / 'coupe_dll.spice'}\n"
        f"{body}\n.end\n")
    started = child_cpu()
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    failed = result.returncode != 0
    for line in text.splitlines():
        low = line.lower()
        if low.startswith("error") or "simulation(s) aborted" in low or "timestep too small" in low:
            failed = True
    if failed:
        tail = "\n".join(text.splitlines()[-15:])
        raise CharacterisationError(f"ngspice failed on {deck}:\n{tail}")
    progress(f"{name}: {child_cpu() - started:.1f} CPU s")
    return folder


def read_table(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    if not path.is_file():
        raise CharacterisationError(f"{path} was not written")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise CharacterisationError(f"{path} holds fewer than two rows")
    names = lines[0].split()
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise CharacterisationError(f"{path} is not a numeric table: {error}") from None
    if data.shape[1] != len(names):
        raise CharacterisationError(f"{path} holds no usable table")
    return {name: data[:, column] for column, name in enumerate(names)}


def crossings(t, v, level, rising=True):
    """Times where v crosses level in one direction, linearly interpolated."""
    above = v >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def pwl(points):
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def band_sources(band, vdd):
    return "\n".join(f"vband{bit} band{bit} 0 {vdd if band >> bit & 1 else 0}" for bit in range(3))


# line, receiver and vctrl capacitance

def reference_edges(starts, periods, vdd):
    """A PWL clock with one rising edge at each start, high for half its period."""
    points, edge = [(0, 0)], 80e-12
    for start, period in zip(starts, periods):
        points += [(start, 0), (start + edge, vdd), (start + period / 2, vdd), (start + period / 2 + edge, 0)]
    return points


def line_deck(band, env, reference, vctrl_points, stop, max_step):
    vdd = env["vdd"]
    return f"""
vsupply vdd 0 {vdd}

* reference from 50 ohm through the pad
vsource source 0 pwl({pwl(reference)})
rsource source refin 50
xpad refin 0 ref_pad
xrx refin ck0 vdd 0 refrx

* line in the band under test, with its placed loads
xline ck0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vctrl band0 band1 band2 vdd 0 dline
{band_sources(band, vdd)}
xloads ck0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vdd 0 line_loads
{chr(10).join(f"xff{k} tap{k} ck0 q{k} vdd 0 fl_dff" for k in range(1, 9))}

* detector held off
* The divider is left out, because it loads only ck0, from which the delay is taken.
xpfd ck0 tap8 0 up upb dn dnb early late vdd 0 pfd

vvctrl vctrl 0 pwl({pwl(vctrl_points)})

.options method=trap klu
.control
tran 10p {stop:.6g} 0 {max_step:.3g}
set wr_singlescale
set wr_vecnames
wrdata line.dat v(refin) v(ck0) v(tap8) v(vctrl) i(vvctrl)
.endc
"""


def line_levels(vdd):
    """Launch levels of the ramp and the table levels: the slow end and the middle of each ramp cycle."""
    s = vdd / 1.8
    launches = np.linspace(LINE_SLOW_END * s, vdd - LINE_FAST_END * s, LINE_RAMP_CYCLES + 1)
    middles = (launches[1:] + launches[:-1]) / 2
    return launches, np.concatenate(([launches[0]], middles))


def band0_guess(env):
    """A first guess of band 0 against vctrl, scaled by supply and temperature."""
    s = env["vdd"] / 1.8
    try:
        temp = float(env["temp"])
    except (TypeError, ValueError):
        temp = 27.0
    scale = s ** -2 * (1 + LINE_GUESS_TEMPCO * (temp - 27))
    levels, delays = LINE_GUESS
    return lambda v: scale * float(np.interp(v / s, levels, delays))


def band_prediction(band, table, levels, env):
    """Delay that each level of a band is expected to lock to, from the bands already measured."""
    if band == 0:
        return band0_guess(env)
    below = np.array(table[band - 1])
    if band == 1:
        row = below + LINE_BAND1_STEP * below[-1]
    elif band == 2:
        # The step from band 1 to band 2 is 10 to 15% larger than the one below it, as band 1 is to band 0.
        row = below ** 2 / np.array(table[0])
    else:
        row = 2 * below - np.array(table[band - 2])
    return lambda v: float(np.interp(v, levels, row))


def line_plan(launches, predict):
    """Reference edges at the period each level locks to, and vctrl ramped from the slow end to the fast end.

    A long first period lets the first edge, which band 0 slows by about half while its
    floating bank plates settle, pass before the falling edge catches it; its delay is not used.
    One edge at the slow end follows, then one ramp cycle a level step. A last ck0 edge closes
    the last ramp cycle, and the run stops before it reaches tap 8."""
    lead = LINE_LEAD * predict(launches[0])
    starts, periods = [LINE_FIRST_EDGE], [lead]
    starts.append(starts[-1] + lead)
    periods.append(predict(launches[0]))
    vctrl = [(0, launches[0])]
    t = starts[-1] + periods[-1]
    for low, high in zip(launches[:-1], launches[1:]):
        vctrl.append((t, low))
        starts.append(t)
        periods.append(predict((low + high) / 2))
        t += periods[-1]
    vctrl.append((t, launches[-1]))
    starts.append(t)
    periods.append(predict(launches[-1]))
    stop = t + LINE_TAIL * periods[-1]
    vctrl.append((stop, launches[-1]))
    return starts, periods, vctrl, stop


def measure_line(band, env, launches, levels, predict):
    """Delay and capacitance at each table level, from one run of the band in lock."""
    vdd, half = env["vdd"], env["vdd"] / 2
    for attempt in range(LINE_ATTEMPTS):
        starts, periods, vctrl_points, stop = line_plan(launches, predict)
        max_step = min(periods[1:]) / LINE_STEPS
        body = line_deck(band, env, reference_edges(starts, periods, vdd), vctrl_points, stop, max_step)
        folder = run_deck(f"line_b{band}", f"Line as placed, band {band}, in lock with vctrl ramped", body, env)
        data = read_table(folder / "line.dat")
        t, vctrl = data["time"], data["v(vctrl)"]
        ck_rise = crossings(t, data["v(ck0)"], half)
        tap_rise = crossings(t, data["v(tap8)"], half)
        if len(ck_rise) != len(starts):
            raise CharacterisationError(f"band {band}: ck0 has {len(ck_rise)} rising edges, not {len(starts)}")
        count = len(tap_rise)
        if count < 3 or count >= len(starts) or np.any(tap_rise <= ck_rise[:count]):
            raise CharacterisationError(f"band {band}: {count} tap 8 edges for {len(starts)} ck0 edges")

        # the first edge only settles the line
        # A ramp edge still in flight at the stop counts as a level out of lock.
        delays = (tap_rise - ck_rise[:count])[1:]
        at = np.interp(ck_rise[1:count] + delays / 2, t, vctrl)
        ratios = delays / np.array(periods[1:count])
        in_lock = LINE_LOCK_RATIOS[0] <= ratios.min() and ratios.max() <= LINE_LOCK_RATIOS[1]
        tracking = float(np.abs(np.diff(ratios[1:])).max())
        if count == len(starts) - 1 and in_lock and tracking <= LINE_TRACKING:
            caps = ramp_cap(t, data, ck_rise[2:], levels, band)
            return np.interp(levels, at, delays), caps, receiver_cycles(t, data, ck_rise, half)
        progress(f"band {band}: delay {ratios.min():.3f} to {ratios.max():.3f} of its period, "
                 f"changing by up to {tracking:.4f} a cycle, running again at the measured periods")
        predict = lambda v, at=at, delays=delays: float(np.interp(v, at, delays))
    raise CharacterisationError(f"band {band}: the delay still strays from its period "
                                f"({ratios.min():.3f} to {ratios.max():.3f}, up to {tracking:.4f} a cycle)")


def receiver_cycles(t, data, ck_rise, half):
    """Receiver delay, duty and period of each cycle after the first."""
    ref_rise = crossings(t, data["v(refin)"], half)
    ck_fall = crossings(t, data["v(ck0)"], half, rising=False)
    cycles = []
    for edge, following in zip(ck_rise[1:-1], ck_rise[2:]):
        earlier = ref_rise[ref_rise < edge]
        later = ck_fall[ck_fall > edge]
        if not len(earlier) or not len(later):
            raise CharacterisationError("ck0 has an edge without its reference edge or falling edge")
        period = following - edge
        cycles.append((period, edge - earlier[-1], (later[0] - edge) / period))
    return cycles


def receiver_figures(cycles):
    """Mean receiver delay and duty over the cycles at the references that the loop locks to."""
    chosen = [(delay, duty) for period, delay, duty in cycles
              if REFERENCE_PERIODS[0] <= period <= REFERENCE_PERIODS[1]]
    if not chosen:
        raise CharacterisationError("no line cycle ran at a reference period of the loop")
    delay, duty = np.mean(chosen, axis=0)
    return {"delay_s": float(delay), "duty": float(duty)}


def ramp_cap(t, data, launches, levels, band):
    """Charge taken from the vctrl source over each ramp cycle, per volt, on the table levels.

    Each cycle runs from one ck0 edge to the next, in lock, so it starts and ends with the
    same edges in flight, and the charge that the switching nodes move cancels."""
    vctrl, current = data["v(vctrl)"], data["i(vvctrl)"]
    middles, caps = [], []
    for t0, t1 in zip(launches[:-1], launches[1:]):
        inside = (t >= t0) & (t <= t1)
        charge = -np.trapezoid(current[inside], t[inside])
        v0, v1 = np.interp([t0, t1], t, vctrl)
        if v1 - v0 < 0.25 * (levels[2] - levels[1]):
            raise CharacterisationError(f"band {band}: vctrl moved only {(v1 - v0) * 1e3:.1f} mV in a ramp cycle")
        middles.append((v0 + v1) / 2)
        caps.append(charge / (v1 - v0))
    if len(caps) != LINE_RAMP_CYCLES:
        raise CharacterisationError(f"band {band}: {len(caps)} ramp cycles, not {LINE_RAMP_CYCLES}")
    return np.interp(levels, middles, caps)


# pump, presets and leakage

def pump_deck(env, grid):
    vdd = env["vdd"]
    lo, hi, step = grid[0], grid[-1], grid[1] - grid[0]
    runs = [
        ("leak", 0, vdd, 0, vdd, 0, 0),
        ("up", vdd, 0, 0, vdd, 0, 0),
        ("dn", 0, vdd, vdd, 0, 0, 0),
        ("prehi", 0, vdd, 0, vdd, vdd, 0),
        ("prelo", 0, vdd, 0, vdd, 0, vdd),
        ("presearch", 0, vdd, 0, vdd, vdd, vdd),
    ]
    control = []
    for name, up, upb, dn, dnb, pre_hi, pre_lo in runs:
        control += [f"alter vup dc = {up}", f"alter vupb dc = {upb}", f"alter vdn dc = {dn}",
                    f"alter vdnb dc = {dnb}", f"alter vprehi dc = {pre_hi}", f"alter vprelo dc = {pre_lo}",
                    f"dc vvctrl {lo:.6g} {hi + step / 2:.6g} {step:.6g}",
                    f"wrdata {name}.dat i(vvctrl)", "destroy $curplot"]
    control += ["alter vup dc = 0", "alter vupb dc = {0}".format(vdd), "alter vdn dc = 0",
                "alter vdnb dc = {0}".format(vdd), "alter vprehi dc = 0", "alter vprelo dc = 0"]
    for index, level in enumerate(grid):
        control += [f"alter vvctrl dc = {level:.6g}", "ac lin 1 1meg 1meg",
                    "let cap = imag(i(vvctrl))/(2*pi*1e6)",
                    f"echo pump_cap {index} $&cap", "destroy $curplot"]
    body = "\n".join(control)
    return f"""
vsupply vdd 0 {vdd}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vprehi pre_hi 0 0
vprelo pre_lo 0 0
vvctrl vctrl 0 dc {vdd / 2} ac 1
xpump up upb dn dnb pre_hi pre_lo vctrl vdd 0 cpump
xwin vctrl vc_lo vc_hi vdd 0 vcwin

.control
set wr_singlescale
set wr_vecnames
{body}
.endc
"""


def measure_pump(env, grid):
    folder = run_deck("pump", "Pump currents, leakage and presets against vctrl", pump_deck(env, grid), env)
    tables = {}
    for name in ("leak", "up", "dn", "prehi", "prelo", "presearch"):
        data = read_table(folder / f"{name}.dat")
        sweep = [key for key in data if key != "i(vvctrl)"][0]
        tables[name] = (data[sweep], data["i(vvctrl)"])
    caps = {}
    for line in (folder / "run.log").read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "pump_cap":
            caps[int(words[1])] = abs(float(words[2]))
    if len(caps) != len(grid):
        raise CharacterisationError(f"pump capacitance found at {len(caps)} of {len(grid)} levels")
    tables["cap"] = (np.array(grid), np.array([caps[k] for k in range(len(grid))]))
    presets = {}
    for name in ("prehi", "prelo", "presearch"):
        v, i = tables[name]
        if not (i.max() > 0 > i.min()):
            raise CharacterisationError(f"{name}: the preset current never changes sign")
        level = float(np.interp(0, i[::-1], v[::-1]) if i[0] > i[-1] else np.interp(0, i, v))
        near = np.argsort(np.abs(v - level))[:3]
        slope = np.polyfit(v[near], i[near], 1)[0]
        presets[name] = (level, float(-1 / slope))
    return tables, presets


# window comparator

def window_deck(env):
    vdd, s = env["vdd"], env["vdd"] / 1.8
    points = [(0, 0.50 * s), (1e-6, 0.42 * s), (7e-6, 0.32 * s), (13e-6, 0.42 * s),
              (14e-6, 1.26 * s), (20e-6, 1.40 * s), (26e-6, 1.26 * s), (27e-6, 0.9 * s)]
    return f"""
vsupply vdd 0 {vdd}
vvctrl vctrl 0 pwl({pwl(points)})
xwin vctrl vc_lo vc_hi vdd 0 vcwin
* synchroniser inputs
xlo_n vc_lo_in vc_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xhi_n vc_hi_in vc_hi 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

.options method=trap
.control
tran 2n 27.5u 0 5n
set wr_singlescale
set wr_vecnames
wrdata window.dat v(vctrl) v(vc_lo) v(vc_hi) v(xwin.lo0) v(xwin.lrefsel) v(xwin.hi0) v(xwin.hrefsel)
.endc
"""


def measure_window(env):
    folder = run_deck("window", "Window thresholds with hysteresis", window_deck(env), env)
    data = read_table(folder / "window.dat")
    t, v = data["time"], data["v(vctrl)"]
    half = env["vdd"] / 2

    # stop on a false operating point: at mid-window both flags are low and each outer tap is selected
    first = {name: float(values[0]) for name, values in data.items() if name != "time"}
    lo0, hi0 = first["v(xwin.lo0)"], first["v(xwin.hi0)"]
    sound = (first["v(vc_lo)"] < half and first["v(vc_hi)"] < half and 0 < lo0 < hi0 < env["vdd"]
             and abs(first["v(xwin.lrefsel)"] - lo0) < 1e-3 and abs(first["v(xwin.hrefsel)"] - hi0) < 1e-3)
    if not sound:
        shown = ", ".join(f"{name} {value:.4g} V" for name, value in first.items())
        raise CharacterisationError(f"vcwin starts from a false operating point at mid-window: {shown}")

    levels = {}
    for name, flag in (("lo", "v(vc_lo)"), ("hi", "v(vc_hi)")):
        on = crossings(t, data[flag], half, rising=True)
        off = crossings(t, data[flag], half, rising=False)
        on, off = on[on > 0.5e-6], off[off > 0.5e-6]
        if len(on) != 1 or len(off) != 1:
            raise CharacterisationError(f"vc_{name} switched {len(on)} and {len(off)} times, not once each way")
        levels[f"{name}_on_v"] = float(np.interp(on[0], t, v))
        levels[f"{name}_off_v"] = float(np.interp(off[0], t, v))
    if not levels["lo_on_v"] <= levels["lo_off_v"] < levels["hi_off_v"] <= levels["hi_on_v"]:
        raise CharacterisationError(f"window levels out of order: {levels}")
    return levels


# pattern flop

def flop_deck(env, offsets):
    """Each cycle moves one d edge by its offset from the clock edge."""
    vdd, period = env["vdd"], FLOP_PERIOD
    clock_start = 2e-9
    edge = 60e-12
    points = [(0, 0)]
    count = len(offsets)
    for n, offset in enumerate(offsets):
        t_clock = clock_start + n * period
        rising = n < count // 2
        before, after = (0, vdd) if rising else (vdd, 0)
        back = 1.2e-9
        points += [(t_clock - 1.2e-9, before), (t_clock + offset, before),
                   (t_clock + offset + edge, after), (t_clock + back, after), (t_clock + back + edge, before)]
    stop = clock_start + count * period + 1e-9
    # tap-like data from tap 2 of a line, ck0-like clock through the receiver
    return f"""
vsupply vdd 0 {vdd}
vclock source 0 pulse(0 {vdd} {clock_start - 0.25e-9:.6g} 80p 80p {period / 2 - 80e-12:.6g} {period:.6g})
rsource source refin 50
cpad refin 0 0.4p
xrx refin ck0 vdd 0 refrx
cw_ck0 ck0 0 15f
vdata data_in 0 pwl({pwl(points)})
xline data_in data_1 tap data_3 data_4 data_5 data_6 data_7 data_8 vctrl 0 0 0 vdd 0 dline
vvctrl vctrl 0 {0.9 * vdd / 1.8}
cw_tap tap 0 30f
xdut tap ck0 q vdd 0 fl_dff
xsync q q_in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

.options method=trap
.control
tran 5p {stop:.6g} 0 10p
set wr_singlescale
set wr_vecnames
wrdata flop.dat v(ck0) v(tap) v(q)
.endc
"""


def flop_results(folder, env, count):
    data = read_table(folder / "flop.dat")
    t = data["time"]
    half = env["vdd"] / 2
    clocks = crossings(t, data["v(ck0)"], half)
    clocks = clocks[clocks > 1.5e-9][:count]
    rises = crossings(t, data["v(tap)"], half, rising=True)
    falls = crossings(t, data["v(tap)"], half, rising=False)
    results = {"rise": [], "fall": []}
    for n, clock in enumerate(clocks):
        rising = n < count // 2
        edges = rises if rising else falls
        nearest = edges[np.argmin(np.abs(edges - clock))]
        if abs(nearest - clock) > 0.4 * FLOP_PERIOD:
            continue
        captured = np.interp(clock + 0.9e-9, t, data["v(q)"]) > half
        new_value = captured if rising else not captured
        results["rise" if rising else "fall"].append((nearest - clock, new_value))
    return results


def flip_point(samples, name):
    """Offset of the d edge after the clock edge at which the new value stops being taken."""
    samples = sorted(samples)
    taken = [offset for offset, new in samples if new]
    missed = [offset for offset, new in samples if not new]
    if not taken or not missed:
        raise CharacterisationError(f"flop {name}: the capture never changes over the offsets tried")
    early, late = max(taken), min(missed)
    if late < early:
        raise CharacterisationError(f"flop {name}: captures are not monotonic in the offset")
    return (early + late) / 2


def measure_flop(env):
    # coarse pass
    coarse = list(np.arange(-900e-12, 1e-12, 60e-12))
    folder = run_deck("flop_coarse", "Flop capture against data offset, coarse",
                      flop_deck(env, coarse + coarse), env)
    results = flop_results(folder, env, 2 * len(coarse))
    coarse_flip = {key: flip_point(value, key) for key, value in results.items()}

    # fine pass, with the source moved by the measured shift
    def source_offsets(key):
        measured = np.array([offset for offset, _ in results[key]])
        shift = float(np.median(measured - np.array(coarse)))
        return [coarse_flip[key] - shift + delta for delta in np.arange(-36e-12, 37e-12, 6e-12)]

    fine = source_offsets("rise") + source_offsets("fall")
    folder = run_deck("flop_fine", "Flop capture against data offset, fine", flop_deck(env, fine), env)
    results = flop_results(folder, env, len(fine))
    # A positive setup means d must cross before the clock edge to be taken.
    return {"setup_rise_s": -flip_point(results["rise"], "rise"),
            "setup_fall_s": -flip_point(results["fall"], "fall")}


# phase detector

def detector_deck(env):
    vdd, period = env["vdd"], DETECTOR_PERIOD
    first = 1e-9
    en_at = first + 2 * period + 0.3e-9
    stop = first + 7.5 * period
    lines = [f"vsupply vdd 0 {vdd}", f"vdrive vddd 0 {vdd}", *DRIVER_INVERTER,
             "* pump switch drivers as the detector's load, sized as in cpump",
             ".subckt pump_inputs up upb dn dnb vdd vss",
             "xupn gup up vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88",
             "xupp gup up vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18",
             "xupbn gupd upb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88",
             "xupbp gupd upb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18",
             "xdnbn gdn dnb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88",
             "xdnbp gdn dnb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18",
             "xdnn gdnd dn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88",
             "xdnp gdnd dn vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18",
             ".ends",
             f"vena ena 0 pwl(0 {vdd} {en_at:.6g} {vdd} {en_at + 60e-12:.6g} 0)",
             "xden ena en vddd 0 drvinv"]
    for index, lead in enumerate(DETECTOR_LEADS):
        lines += [
            f"vref{index} refa{index} 0 pulse({vdd} 0 {first:.6g} 60p 60p {period / 2 - 60e-12:.6g} {period:.6g})",
            f"vfb{index} fba{index} 0 pulse({vdd} 0 {first - lead:.6g} 60p 60p {period / 2 - 60e-12:.6g} {period:.6g})",
            f"xdref{index} refa{index} ref{index} vddd 0 drvinv",
            f"xdfb{index} fba{index} fb{index} vddd 0 drvinv",
            f"xpfd{index} ref{index} fb{index} en up{index} upb{index} dn{index} dnb{index} early{index} late{index} vdd 0 pfd",
            f"xload{index} up{index} upb{index} dn{index} dnb{index} vdd 0 pump_inputs"]
    signals = " ".join(f"v(ref{k}) v(fb{k}) v(up{k}) v(dn{k})" for k in range(len(DETECTOR_LEADS)))
    lines += [".options method=trap", ".control", f"tran 5p {stop:.6g} 0 20p",
              "set wr_singlescale", "set wr_vecnames", f"wrdata detector.dat v(en) {signals}", ".endc"]
    return "\n".join(lines), en_at


def pulse_widths(t, v, half, after):
    rises = crossings(t, v, half, rising=True)
    falls = crossings(t, v, half, rising=False)
    widths = []
    for start in rises[rises > after]:
        later = falls[falls > start]
        if len(later):
            widths.append((start, later[0] - start))
    return widths


def skip_threshold(first_table, reset, period):
    """Lead below which the first down pulse runs past the next ref edge, a period longer."""
    skipped = [lead for lead, width in first_table if width - lead - reset > period / 2]
    passed = [lead for lead, width in first_table if width - lead - reset <= period / 2]
    if skipped and passed and max(skipped) > min(passed):
        raise CharacterisationError(f"first pulse after en skips a ref edge at scattered leads: {first_table}")
    if not skipped:
        return 0.0
    if not passed:
        return 1.0
    return float(0.5 * (max(skipped) + min(passed)))


def measure_detector(env):
    body, en_at = detector_deck(env)
    folder = run_deck("detector", "Detector pulses, reset and first pulse after en", body, env)
    data = read_table(folder / "detector.dat")
    t = data["time"]
    half = env["vdd"] / 2
    steady_from = en_at + 3 * DETECTOR_PERIOD
    first_table, reset_up, reset_dn = [], [], []
    for index, nominal in enumerate(DETECTOR_LEADS):
        ref = crossings(t, data[f"v(ref{index})"], half)
        fb = crossings(t, data[f"v(fb{index})"], half)
        lead = float(np.median([edge - fb[np.argmin(np.abs(fb - edge))] for edge in ref[-4:]]))
        up = pulse_widths(t, data[f"v(up{index})"], half, en_at)
        dn = pulse_widths(t, data[f"v(dn{index})"], half, en_at)
        if not dn or not up:
            raise CharacterisationError(f"detector with {nominal * 1e12:.0f} ps lead gave no pulses after en")
        steady_up = np.median([w for s, w in up if s > steady_from])
        steady_dn = np.median([w for s, w in dn if s > steady_from])
        if nominal >= 0:
            if dn[0][0] > up[0][0]:
                raise CharacterisationError(f"detector with {nominal * 1e12:.0f} ps lead: first pulse after en is up")
            first_table.append((max(lead, 0.0), dn[0][1]))
            reset_up.append(steady_up)
            reset_dn.append(steady_dn - max(lead, 0.0))
        else:
            reset_up.append(steady_up + lead)
            reset_dn.append(steady_dn)
    first_table.sort()
    reset_dn = float(np.median(reset_dn))

    return {"reset_up_s": float(np.median(reset_up)), "reset_dn_s": reset_dn,
            "first_skip_below_s": skip_threshold(first_table, reset_dn, DETECTOR_PERIOD),
            "first_dn_lead_s": [float(lead) for lead, _ in first_table],
            "first_dn_width_s": [float(width) for _, width in first_table],
            "period_s": DETECTOR_PERIOD}


# fine lock window

def fine_deck(env, offsets):
    """Each cycle moves the fb edge by its offset from the ref edge, with en held high."""
    vdd, period = env["vdd"], DETECTOR_PERIOD
    first = 1e-9
    edge = 60e-12
    points = [(0, vdd)]
    for n, offset in enumerate(offsets):
        start = first + n * period + offset
        points += [(start, vdd), (start + edge, 0), (start + period / 2, 0), (start + period / 2 + edge, vdd)]
    stop = first + len(offsets) * period
    driver = "\n".join(DRIVER_INVERTER)
    return f"""
vsupply vdd 0 {vdd}
vdrive vddd 0 {vdd}
{driver}
vrefa refa 0 pulse({vdd} 0 {first:.6g} {edge:.6g} {edge:.6g} {period / 2 - edge:.6g} {period:.6g})
vfba fba 0 pwl({pwl(points)})
xdref refa ref vddd 0 drvinv
xdfb fba fb vddd 0 drvinv
xden 0 en vddd 0 drvinv
xpfd ref fb en up upb dn dnb early late vdd 0 pfd
cw_early early 0 10f
cw_late late 0 10f

.options method=trap
.control
tran 2p {stop:.6g} 0 10p
set wr_singlescale
set wr_vecnames
wrdata fine.dat v(ref) v(fb) v(early) v(late)
.endc
"""


def fine_results(folder, env, count):
    """Tap-8 error at the detector's pins and the two window reads, one of each a cycle."""
    data = read_table(folder / "fine.dat")
    t = data["time"]
    half = env["vdd"] / 2
    refs = crossings(t, data["v(ref)"], half)
    fbs = crossings(t, data["v(fb)"], half)
    if len(refs) < count or len(fbs) < count:
        raise CharacterisationError(f"fine window: {len(refs)} ref and {len(fbs)} fb edges for {count} cycles")
    early, late = [], []
    for ref in refs[:count]:
        fb = fbs[np.argmin(np.abs(fbs - ref))]
        read_at = ref + 0.9e-9
        early.append((fb - ref, bool(np.interp(read_at, t, data["v(early)"]) > half)))
        late.append((fb - ref, bool(np.interp(read_at, t, data["v(late)"]) > half)))
    return early, late


def window_edge(samples, name):
    """Error below which a window flop reads high, between its last high and first low sample."""
    samples = sorted(samples)
    high = [error for error, read in samples if read]
    low = [error for error, read in samples if not read]
    if not high or not low:
        raise CharacterisationError(f"fine window {name}: the read never changes over the errors tried")
    if max(high) > min(low):
        raise CharacterisationError(f"fine window {name}: reads are not monotonic in the error")
    return float(max(high) + min(low)) / 2


def measure_fine(env):
    # coarse pass over both edges
    coarse = list(np.arange(-250e-12, 251e-12, 25e-12))
    folder = run_deck("fine_coarse", "Fine window against tap-8 error, coarse", fine_deck(env, coarse), env)
    early, late = fine_results(folder, env, len(coarse))
    edges = {"early": window_edge(early, "early"), "late": window_edge(late, "late")}

    # fine pass around each edge
    steps = np.arange(-24e-12, 25e-12, 3e-12)
    fine = [edges["early"] + step for step in steps] + [edges["late"] + step for step in steps]
    folder = run_deck("fine_fine", "Fine window against tap-8 error, fine", fine_deck(env, fine), env)
    early, late = fine_results(folder, env, len(fine))
    fine_window = {"early_s": window_edge(early, "early"), "late_s": window_edge(late, "late")}
    progress(f"fine window: {fine_window['early_s'] * 1e12:.1f} to {fine_window['late_s'] * 1e12:.1f} ps")
    return fine_window


# lane duty trim and filter

def duty_deck(env):
    vdd, period = env["vdd"], 2e-9
    lines = [f"vsupply vdd 0 {vdd}",
             ".subckt tapdrv in out vdd vss",
             "xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58",
             "xn out in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58",
             ".ends"]
    for k in range(1, 9):
        lines += [f"vsrc{k} src{k} 0 pulse({vdd} 0 {(k - 1) * period / 8:.6g} 60p 60p {period / 2 - 60e-12:.6g} {period:.6g})",
                  f"xdrv{k} src{k} tap{k} vdd 0 tapdrv", f"cw_tap{k} tap{k} 0 30f"]
    # trims 16, 0 and 31 in windows of 6 ns after an 8 ns start
    windows = [16, 0, 31]
    for bit in range(5):
        points, level = [], None
        for index, code in enumerate(windows):
            value = vdd if code >> bit & 1 else 0
            at = 0 if index == 0 else 8e-9 + 6e-9 * index
            if level is not None:
                points.append((at - 50e-12, level))
            points.append((at + 50e-12 if index else 0, value))
            level = value
        lines.append(f"vtrim{bit} trim{bit} 0 pwl({pwl(points)})")
    lines += ["xpi tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 0 0 0 0 0 0 mix mixb vdd 0 pi",
              "xbuf mix mixb trim0 trim1 trim2 trim3 trim4 clk_lane vdd 0 dccbuf",
              "cw_clk clk_lane 0 20f",
              "xcmp clk_lane dcc_hi vdd 0 dutycmp",
              ".options method=trap", ".control", "tran 5p 26n 0 20p",
              "set wr_singlescale", "set wr_vecnames", "wrdata duty.dat v(clk_lane)", ".endc"]
    return "\n".join(lines), windows


def filter_deck(env):
    vdd = env["vdd"]
    return f"""
vsupply vdd 0 {vdd}
vstep step 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
xn clk step 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xp clk step vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcmp clk dcc_hi vdd 0 dutycmp
.options method=trap
.control
tran 1n 5u 0 5n
set wr_singlescale
set wr_vecnames
wrdata filter.dat v(xcmp.avg_t) v(xcmp.avg_b)
.endc
"""


def measure_duty(env):
    body, windows = duty_deck(env)
    folder = run_deck("duty", "Lane duty at three trim codes", body, env)
    data = read_table(folder / "duty.dat")
    t, clock = data["time"], data["v(clk_lane)"]
    half = env["vdd"] / 2
    rises = crossings(t, clock, half, rising=True)
    falls = crossings(t, clock, half, rising=False)
    duties = []
    for index in range(len(windows)):
        end = 14e-9 + 6e-9 * index
        rise = rises[(rises > end - 4.5e-9) & (rises < end - 2e-9)]
        if not len(rise):
            raise CharacterisationError(f"lane clock has no edge in trim window {windows[index]}")
        fall = falls[falls > rise[0]][0]
        following = rises[rises > fall][0]
        duties.append(100 * (fall - rise[0]) / (following - rise[0]))
    by_code = dict(zip(windows, duties))
    step = (by_code[31] - by_code[0]) / 31
    if step <= 0:
        raise CharacterisationError(f"duty does not rise with the trim code: {by_code}")

    folder = run_deck("filter", "Duty filter step response", filter_deck(env), env)
    data = read_table(folder / "filter.dat")
    t, difference = data["time"], data["v(xcmp.avg_t)"] - data["v(xcmp.avg_b)"]
    begin, end = difference[0], difference[-1]
    target = begin + (end - begin) * (1 - np.exp(-1))
    after = t > 20e-9
    tau = float(crossings(t[after], difference[after], target, rising=end > begin)[0] - 20.1e-9)
    return {"trim_codes": windows, "duty_pct": [float(d) for d in duties],
            "step_pct": float(step), "tau_s": tau}


# parameter file

def characterise(env, only_search=False):
    vdd = env["vdd"]
    s = vdd / 1.8
    started = time.process_time() + child_cpu()
    progress(f"corner {env['corner']}, {vdd} V, {env['temp']} C, in {env['folder']}")

    # table levels from the slow end of vctrl to the fast end, with the pump on the same span
    launches, levels = line_levels(vdd)
    lo, hi = levels[0], levels[-1]
    tables, presets = measure_pump(env, np.linspace(lo - 0.06 * s, hi + 0.06 * s, 15))
    pump_cap = np.interp(levels, *tables["cap"])

    # delay and capacitance of every band in lock, each band predicted from those below it
    delay, cap, cycles = [], [], []
    for band in range(8):
        predict = band_prediction(band, delay, levels, env)
        delays, caps, band_cycles = measure_line(band, env, launches, levels, predict)
        delay.append([float(x) for x in delays])
        cap.append([float(x) for x in caps + pump_cap])
        cycles += band_cycles
        progress(f"band {band}: D {delays.min() * 1e12:.0f} to {delays.max() * 1e12:.0f} ps, "
                 f"C {min(cap[-1]) * 1e12:.2f} to {max(cap[-1]) * 1e12:.2f} pF")
    receiver = receiver_figures(cycles)

    window = measure_window(env)
    flop = measure_flop(env)
    params = {
        "generator": GENERATOR,
        "corner": env["corner"],
        "vdd": vdd,
        "temp": env["temp"],
        "vctrl_v": [float(v) for v in levels],
        "delay_s": delay,
        "cap_f": cap,
        "pump": {
            "cap_f": [float(c) for c in tables["cap"][1]],
            "vctrl_v": [float(v) for v in tables["up"][0]],
            "i_up_a": [float(i) for i in tables["up"][1]],
            "i_dn_a": [float(-i) for i in tables["dn"][1]],
            "leak_a": [float(i) for i in tables["leak"][1]],
        },
        "preset": {"hi_v": presets["prehi"][0], "hi_ohm": presets["prehi"][1],
                   "lo_v": presets["prelo"][0], "lo_ohm": presets["prelo"][1],
                   "search_v": presets["presearch"][0], "search_ohm": presets["presearch"][1]},
        "window": window,
        "flop": flop,
        "receiver": receiver,
    }
    # The search ends on the edge that raises en, so it needs the detector but not the lane.
    params["detector"] = measure_detector(env)
    params["fine"] = measure_fine(env)
    if not only_search:
        params["duty"] = measure_duty(env)
    params["cpu_s"] = round(time.process_time() + child_cpu() - started, 1)
    return params


def child_cpu():
    usage = os.times()
    return usage.children_user + usage.children_system


def save_case(source):
    """Copy a corner's params.json into tests/cases, naming the run that made it."""
    params = json.loads(Path(source).read_text())
    corner = params.get("corner")
    if corner not in ("tt", "ss", "ff"):
        raise CharacterisationError(f"{source} is not from a locked corner: {corner}")
    params["generator"] = (f"signoff sim signoff/coupe.toml model --corner {corner} "
                           f"(python3 -m model.characterise), copied by python3 -m model.characterise --save-case")
    path = ROOT / "tests" / "cases" / f"params_{corner}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(params, indent=1) + "\n")
    progress(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="characterise the blocks for the loop model")
    parser.add_argument("--search-only", action="store_true",
                        help="skip the lane duty runs, which the band search does not use")
    parser.add_argument("--save-case", metavar="PARAMS",
                        help="copy a params.json of a corner run into tests/cases and stop")
    args = parser.parse_args(argv)
    if args.save_case:
        try:
            save_case(args.save_case)
        except (CharacterisationError, OSError, ValueError) as error:
            print(f"characterise: error: {error}", file=sys.stderr, flush=True)
            return 1
        return 0
    try:
        env = environment()
        params = characterise(env, only_search=args.search_only)
    except CharacterisationError as error:
        print(f"characterise: error: {error}", file=sys.stderr, flush=True)
        return 1
    path = env["folder"] / "params.json"
    path.write_text(json.dumps(params, indent=1) + "\n")
    progress(f"wrote {path} ({params['cpu_s']} CPU s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
