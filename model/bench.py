"""Model, agreement and loop benches"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from logic.probe import LOCK_LIMIT_EDGES
from model import characterise, provenance
from model.dll import Params, ParamsError, bandwidth_hz, drift_margin, lock_vctrl, loop_gain, search_band

ROOT = Path(__file__).resolve().parent.parent
LOCK_FREQUENCIES = (400e6, 500e6, 600e6)
GAIN_FREQUENCIES = tuple(range(400_000_000, 600_000_001, 10_000_000))
GAIN_RANGE = (0.02, 0.2)
LOOP_FREF = 500e6


class BenchError(RuntimeError):
    pass


def progress(message):
    print(f"model.bench: {message}", flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def cpu_seconds():
    usage = os.times()
    return usage.user + usage.system + usage.children_user + usage.children_system


def characterised(env):
    """Block parameters at the corner, measured by this bench from its own simulations."""
    path = env["folder"] / "params.json"
    params = characterise.characterise(env)
    params["source"] = provenance.record()
    path.write_text(characterise.json.dumps(params, indent=1) + "\n")
    progress(f"wrote {path}")
    return path, Params.load(path)


class LockMissed(BenchError):
    pass


def logic_run(*arguments):
    """Run the logic bench around the model and return its printed figures."""
    if not (ROOT / "logic" / "run.py").is_file():
        raise BenchError("logic/run.py is missing, so the RTL cannot be run around the model")
    command = [sys.executable, "-m", "logic.run", *arguments]
    progress(" ".join(command[1:]))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    # Echo the child's lines without their '=', so its figures are not taken as this bench's.
    for line in result.stdout.splitlines():
        print(f"  logic: {line.replace(' = ', ': ')}", flush=True)
    if result.returncode != 0:
        tail = "\n".join(result.stderr.splitlines()[-10:])
        if "no lock within" in result.stdout:
            raise LockMissed(f"'{' '.join(command[2:])}' found no lock")
        raise BenchError(f"'{' '.join(command[2:])}' exited with {result.returncode}\n{tail}")
    return parse_figures(result.stdout)


def parse_figures(text):
    """Figures printed as 'name = number'; a name printed twice keeps its last value."""
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def worst_lock(results):
    """The slowest lock of {fref: lock_us}, with its reference."""
    if not results:
        raise BenchError("no lock time was measured")
    fref = max(results, key=lambda key: results[key])
    return fref, results[fref]


def print_lock_point(params, band, fref):
    vctrl = lock_vctrl(params, band, fref)
    if vctrl is None:
        raise BenchError(f"band {band} does not hold {fref / 1e6:.0f} MHz in the model")
    gain = loop_gain(params, band, fref)
    figure("band", band)
    figure("vctrl", vctrl)
    figure("kd_ps_per_mv", -params.delay_slope(band, vctrl) * 1e9)
    figure("cap_pf", params.cap(band, vctrl) * 1e12)
    figure("loop_gain", gain)
    figure("bandwidth_mhz", bandwidth_hz(params, band, fref) / 1e6)


def print_drift_margins(params, bands):
    """Delay drift that each lock absorbs before a window flag, in the band where the RTL locked."""
    worst = None
    for fref, band in sorted(bands.items()):
        try:
            slower, faster = drift_margin(params, band, fref)
        except ValueError as error:
            raise BenchError(f"the RTL locked where the model holds no lock point: {error}") from None
        mhz = f"{fref / 1e6:.0f}mhz"
        progress(f"{fref / 1e6:.0f} MHz, band {band}: {100 * slower:.2f}% slower, {100 * faster:.2f}% faster "
                 f"before a window flag")
        figure(f"drift_margin_up_pct_{mhz}", 100 * slower)
        figure(f"drift_margin_down_pct_{mhz}", 100 * faster)
        least = min(slower, faster)
        worst = least if worst is None else min(worst, least)
    missing = [fref for fref in LOCK_FREQUENCIES if fref not in bands]
    if missing:
        names = ", ".join(f"{fref / 1e6:.0f}" for fref in missing)
        progress(f"no lock at {names} MHz, so drift_margin_pct leaves those references out")
    # Leave the figure out rather than stop the bench, so lock_us is still judged as measured
    if worst is None:
        progress("no reference locked, so drift_margin_pct is not known and is not printed")
        return
    figure("drift_margin_pct", 100 * worst)


def print_gain_range(params):
    """Loop gain at the search's lock point over 400 to 600 MHz in 10 MHz steps."""
    gains = {}
    for fref in GAIN_FREQUENCIES:
        band = search_band(params, fref)
        if band is None or lock_vctrl(params, band, fref) is None:
            raise BenchError(f"the search holds no band at {fref / 1e6:.0f} MHz in the model")
        gains[fref] = (loop_gain(params, band, fref), band)
    low = min(gains, key=lambda fref: gains[fref][0])
    high = max(gains, key=lambda fref: gains[fref][0])
    for fref in (low, high):
        progress(f"loop gain {gains[fref][0]:.4f} a cycle at {fref / 1e6:.0f} MHz in band {gains[fref][1]}")
    outside = [f"{fref / 1e6:.0f}" for fref, (gain, _) in gains.items() if not GAIN_RANGE[0] <= gain <= GAIN_RANGE[1]]
    if outside:
        progress(f"loop gain outside {GAIN_RANGE[0]} to {GAIN_RANGE[1]} at {', '.join(outside)} MHz")
    figure("loop_gain_min", gains[low][0])
    figure("loop_gain_max", gains[high][0])


# benches

def bench_model(env):
    path, params = characterised(env)

    # lock from reset through the RTL
    times, bands, missed = {}, {}, []
    for fref in LOCK_FREQUENCIES:
        try:
            figures = logic_run("lock", "--params", str(path), "--fref", f"{fref:.6g}")
        except LockMissed as error:
            progress(f"{fref / 1e6:.0f} MHz: {error}")
            missed.append(fref)
            continue
        if "lock_us" not in figures or "band" not in figures:
            raise BenchError(f"logic.run lock at {fref / 1e6:.0f} MHz printed no lock_us or band")
        progress(f"{fref / 1e6:.0f} MHz: lock in {figures['lock_us']:.3f} us, band {figures['band']:.0f}")
        figure(f"lock_us_{fref / 1e6:.0f}mhz", figures["lock_us"])
        times[fref] = figures["lock_us"]
        bands[fref] = int(figures["band"])
    # A reference that never locks is given the length of its run, a bound the lock time exceeds.
    if missed:
        names = ", ".join(f"{fref / 1e6:.0f}" for fref in missed)
        progress(f"no lock at {names} MHz within {LOCK_LIMIT_EDGES} reference cycles, "
                 f"so lock_us is at least the length of that run")
        figure("lock_missed", len(missed))
        for fref in missed:
            times[fref] = 1e6 * LOCK_LIMIT_EDGES / fref
    slowest, worst = worst_lock(times)
    progress(f"slowest lock at {slowest / 1e6:.0f} MHz")
    figure("lock_us", worst)
    if 500e6 in bands:
        print_lock_point(params, bands[500e6], 500e6)
    else:
        progress("no lock at 500 MHz, so the loop gain is not printed")
    print_drift_margins(params, bands)
    print_gain_range(params)

    # random jitter estimate
    try:
        from model import jitter
    except ImportError as error:
        raise BenchError(f"model.jitter does not import: {error}") from None
    # Estimate in the band where the controller locks at 500 MHz
    band = bands.get(500e6)
    if band is None:
        progress("no lock at 500 MHz, so the jitter estimate takes the first band long at the slow preset")
    progress("jitter estimate (from simulated sensitivities and device noise)")
    result = jitter.estimate(params, str(env["folder"] / "jitter"), str(env["header"]),
                             str(env["netlist"]), fref_hz=500e6, band=band)
    if "rj_ps" not in result:
        raise BenchError("model.jitter.estimate returned no rj_ps")
    progress("rj_ps is an estimate from .noise and delay sensitivities, not a noise transient")
    figure("rj_ps", result["rj_ps"])


def controller_band(path, fref):
    """The band in which the RTL locks against the model at fref."""
    try:
        figures = logic_run("lock", "--params", str(path), "--fref", f"{fref:.6g}")
    except LockMissed as error:
        raise BenchError(f"the controller does not lock against the model: {error}") from None
    if "band" not in figures:
        raise BenchError("logic.run lock printed no band")
    figure("band", figures["band"])
    return int(figures["band"])


def bench_agree(env):
    path, params = characterised(env)
    try:
        from model import agree
    except ImportError as error:
        raise BenchError(f"model.agree does not import: {error}") from None
    band = controller_band(path, agree.FREF_HZ)
    progress("model against the transistor loop on a 100 ps period step")
    try:
        result = agree.run(params, str(env["folder"] / "agree"), str(env["header"]), str(env["netlist"]), band)
    except agree.AgreeError as error:
        raise BenchError(f"agreement run failed: {error}") from None
    if "step_error_pct" not in result:
        raise BenchError("model.agree.run returned no step_error_pct")
    figure("step_error_pct", result["step_error_pct"])


def loop_deck(env, band, fref, source=None, settle_cycles=None, steps=None, release_cycles=None):
    """The loop bench's body with the band, reference, cap and step limit set by this bench."""
    if source is None:
        source = (ROOT / "bench" / "loop.sp").read_text()
    lines = source.splitlines()
    body = "\n".join(lines[1:])
    overrides = {"band": band, "fref": fref}
    if steps is not None:
        overrides["steps"] = steps
    if settle_cycles is not None:
        overrides["settle_cycles"] = settle_cycles
    if release_cycles is not None:
        overrides["release_cycles"] = release_cycles
    for name, value in overrides.items():
        pattern = re.compile(rf"^\.param\s+{name}\s*=.*$", re.M | re.I)
        if not pattern.search(body):
            raise BenchError(f"bench/loop.sp has no '.param {name}' to set")
        body = pattern.sub(f".param {name}={value:.6g}", body)
    body = body.replace(".include spice/coupe_dll.spice", f".include {ROOT / 'spice' / 'coupe_dll.spice'}")
    return (f"{lines[0]}, band {band} where the controller locks against the model\n"
            f".include {env['header']}\n.include {env['netlist']}\n{body}\n")


# cap on the settling run
SETTLE_MARGIN = 3
SETTLE_RESIDUE_V = 1e-3
SETTLE_SPARE_CYCLES = 80
LOGIC_DIVIDE = 8
LOCK_WAITS = ("LOOP_SETTLE", "VOTES", "LOCK_COUNT")


def rtl_lock_cycles(source=None, names=LOCK_WAITS):
    """Reference cycles from the rise of pfd_en to the end of the waits named, from the RTL's defaults.

    The settle wait ends early once tap 8 reads inside the fine window, so LOOP_SETTLE bounds it
    from above. The default names therefore give the latest lock bit of a loop that is inside the
    window when the settle wait times out, not the earliest lock bit."""
    if source is None:
        source = (ROOT / "rtl" / "coupe_ctrl.sv").read_text()
    total = 0
    for name in names:
        match = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", source)
        if not match:
            raise BenchError(f"rtl/coupe_ctrl.sv has no default for {name}")
        total += int(match.group(1))
    return LOGIC_DIVIDE * total


def settle_cap(params, band, fref, lock_cycles):
    """Cycles after en that the loop bench may run, from the model's gain at the lock point.

    The model's gain brings the offset from the fast preset within SETTLE_RESIDUE_V after
    ln(offset / residue) / g cycles. The cap allows SETTLE_MARGIN times that, because the gain on
    the way from the fast preset is lower than at the lock point, and never less than lock_cycles,
    the latest lock bit of a loop that is inside the fine window when the settle wait times out
    (rtl_lock_cycles). SETTLE_SPARE_CYCLES leave room for the lock bit's synchronisers and for a
    whole judged window after it, checked once every window.

    A loop too slow for that enters the window only after the settle wait and the votes, and the
    RTL raises its lock bit LOCK_COUNT samples after the entry. The window's half width is tens of
    mV on vctrl against the 1 mV residue, so the entry comes within the first third of the settling
    estimate. The remaining two thirds are then more than twice the settle wait and the votes (560
    reference cycles at the defaults), far more than the 128 of LOCK_COUNT, so the cap covers that
    lock too.
    """
    vctrl = lock_vctrl(params, band, fref)
    if vctrl is None:
        raise BenchError(f"the model has no lock point in band {band} at {fref / 1e6:.0f} MHz, "
                         f"so the loop's cap cannot be sized")
    gain = loop_gain(params, band, fref)
    if not 0 < gain < 1:
        raise BenchError(f"the model's loop gain {gain:.4g} at the lock point cannot size the cap")
    offset = max(abs(params.pre_hi_v - vctrl), SETTLE_RESIDUE_V)
    settle = math.ceil(SETTLE_MARGIN * math.log(offset / SETTLE_RESIDUE_V) / gain)
    return vctrl, gain, max(settle, lock_cycles) + SETTLE_SPARE_CYCLES


CONTROLLER_IMAGE = "loop_ctrl.vvp"
# Reference cycles allowed for the whole search from reset to the rise of en: the range check, up
# to eight bands read at the search level and the close, at 8 reference cycles a clk_logic cycle.
# The run stops at the rise of en, so only a search that never closes runs this long.
SEARCH_RELEASE_CYCLES = 2400


def compile_controller(folder, band, search=False):
    """Compile the RTL and its loop wrapper for d_cosim, with the band fixed at BAND, or with no
    band written, so that the controller searches from reset."""
    if not shutil.which("iverilog"):
        raise BenchError("iverilog is not on the PATH, so the controller cannot run in the loop")
    sources = [ROOT / "bench" / "loop_ctrl.sv", *sorted((ROOT / "rtl").glob("*.sv"))]
    command = ["iverilog", "-g2012", "-s", "loop_ctrl", f"-Ploop_ctrl.BAND={band}",
               f"-Ploop_ctrl.SEARCH={int(search)}", "-o", CONTROLLER_IMAGE, *map(str, sources)]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or not (folder / CONTROLLER_IMAGE).is_file():
        raise BenchError(f"iverilog failed on the controller:\n{result.stderr.strip()}")
    how = f"searching from reset, band {band} expected" if search else f"band {band} fixed"
    progress(f"controller compiled into {folder / CONTROLLER_IMAGE}, {how}")


def bench_loop(env, fref=LOOP_FREF, steps=None, search=False):
    # Take the band in which the controller locks against the model, not its first choice: a band
    # chosen through the flop offset is left on its lock timeout or slow-end flag (ff at 500 MHz).
    path, params = characterised(env)
    band = controller_band(path, fref)

    # cap from the model's gain
    vctrl, gain, settle_cycles = settle_cap(params, band, fref, rtl_lock_cycles())
    figure("vctrl", vctrl)
    figure("model_gain", gain)
    figure("cap_cycles", settle_cycles)
    progress(f"model lock point {vctrl:.3f} V, gain {gain:.4f} a cycle, "
             f"cap {settle_cycles} cycles after en")

    # transistor loop under the RTL in that band
    where = f"searching from reset, band {band} expected" if search else f"at band {band}"
    run_loop(env, band, fref, search, settle_cycles, steps, where)
    report_loop(env["folder"], "--band", str(band))


def run_loop(env, band, fref, search, settle_cycles, steps, where):
    """Compile the controller, run the transistor loop deck and check its verdict line."""
    folder = env["folder"]
    compile_controller(folder, band, search)
    deck = folder / "loop_band.sp"
    deck.write_text(loop_deck(env, band, fref, settle_cycles=settle_cycles, steps=steps,
                              release_cycles=SEARCH_RELEASE_CYCLES if search else None))
    (folder / ".spiceinit").write_text(characterise.SPICEINIT)
    progress(f"transistor loop {where}, {fref / 1e6:.0f} MHz")
    started = time.time()
    spice_cpu = cpu_seconds()
    with open(folder / "loop.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log_text = (folder / "loop.log").read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^error", log_text, re.M | re.I):
        raise BenchError(f"ngspice failed on {deck}; see {folder / 'loop.log'}")
    for line in log_text.splitlines():
        if line.startswith("loop: "):
            progress(line[len("loop: "):])
    settled = re.search(r"^loop: settled (\d+) cycles after en", log_text, re.M)
    if not settled and not re.search(r"^loop: (not settled|en did not rise|range_high within)",
                                     log_text, re.M):
        raise BenchError(f"the loop run printed no verdict on settling; see {folder / 'loop.log'}")
    figure("settled", int(bool(settled)))
    if settled:
        figure("settled_cycles", int(settled.group(1)))
    spice_minutes = (cpu_seconds() - spice_cpu) / 60
    progress(f"loop run: {time.time() - started:.0f} s, {spice_minutes:.1f} CPU minutes")
    figure("loop_cpu_minutes", spice_minutes)
    if not (folder / "loop.dat").is_file():
        raise BenchError(f"the loop run wrote no {folder / 'loop.dat'}")


def report_loop(folder, *arguments):
    report = subprocess.run([sys.executable, "-m", "coupe.loop_report", str(folder / "loop.dat"),
                             *arguments], cwd=ROOT, capture_output=True, text=True)
    sys.stdout.write(report.stdout)
    sys.stderr.write(report.stderr)
    if report.returncode != 0:
        raise BenchError(f"coupe.loop_report exited with {report.returncode}")


# Reference cycles from the rise of pfd_en to the end of a range trial at the lock timeout
TRIAL_WAITS = ("LOOP_SETTLE", "VOTES", "LOCK_TIMEOUT")


def bench_trial(env, fref, steps=None):
    """A range trial from reset on transistors. Band 0 reads long at the fast preset by less than a
    tap, the range check closes it as a trial, and the trial must end in range_high."""
    path, params = characterised(env)
    reach = params.delay(0, params.hi_on_v) * fref
    preset = params.delay(0, params.pre_hi_v) * fref
    figure("model_reach_ratio", reach)
    figure("model_preset_ratio", preset)
    progress(f"band 0 in the model: {reach:.4f} T at the fast-end flag, {preset:.4f} T at the fast preset")
    if reach <= 1:
        raise BenchError(f"band 0 reaches {fref / 1e6:.0f} MHz in the model, so there is no range trial")
    if preset >= 1 + 1 / 8:
        raise BenchError("band 0 at the fast preset is long by a tap or more in the model, so the "
                         "range check stops without a trial")
    settle_cycles = rtl_lock_cycles(names=TRIAL_WAITS) + SETTLE_SPARE_CYCLES
    figure("cap_cycles", settle_cycles)
    run_loop(env, 0, fref, True, settle_cycles, steps, "searching from reset, a range trial expected")
    report_loop(env["folder"], "--trial")


BENCHES = {"model": bench_model, "agree": bench_agree, "loop": bench_loop}


def main(argv=None):
    parser = argparse.ArgumentParser(description="benches of the loop model")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--fref", type=float, default=LOOP_FREF,
                        help="reference of the loop bench, Hz (default 500e6)")
    parser.add_argument("--steps", type=int, default=None,
                        help="time steps a reference period in the loop bench (default: the deck's 100)")
    parser.add_argument("--trial", action="store_true",
                        help="loop bench: a range trial from reset, which must end in range_high")
    parser.add_argument("--search", action="store_true",
                        help="loop bench: no BAND write, the controller searches from reset, and the "
                             "record must end in the band that it chooses against the model")
    args = parser.parse_args(argv)
    started = time.time()
    try:
        env = characterise.environment()
        if args.bench == "loop" and args.trial:
            bench_trial(env, args.fref, args.steps)
        elif args.bench == "loop":
            bench_loop(env, args.fref, args.steps, args.search)
        else:
            BENCHES[args.bench](env)
    except (BenchError, characterise.CharacterisationError, ParamsError) as error:
        print(f"model.bench: error: {error}", file=sys.stderr, flush=True)
        progress(f"{args.bench} failed after {cpu_seconds() / 60:.1f} CPU minutes")
        return 1
    progress(f"{args.bench} done in {time.time() - started:.0f} s, {cpu_seconds() / 60:.1f} CPU minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
