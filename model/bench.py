"""Model, agreement and loop benches"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from logic.probe import LOCK_LIMIT_EDGES
from model import characterise, provenance
from model.dll import Params, ParamsError, bandwidth_hz, lock_vctrl, loop_gain

ROOT = Path(__file__).resolve().parent.parent
LOCK_FREQUENCIES = (400e6, 500e6, 600e6)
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

    # random jitter estimate
    try:
        from model import jitter
    except ImportError as error:
        raise BenchError(f"model.jitter does not import: {error}") from None
    progress("jitter estimate (from simulated sensitivities and device noise)")
    result = jitter.estimate(params, str(env["folder"] / "jitter"), str(env["header"]),
                             str(env["netlist"]), fref_hz=500e6)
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


def loop_deck(env, band, fref, source=None):
    """The loop bench's body with the band and reference set by the controller's run."""
    if source is None:
        source = (ROOT / "bench" / "loop.sp").read_text()
    lines = source.splitlines()
    body = "\n".join(lines[1:])
    overrides = {"band": band, "fref": fref}
    for name, value in overrides.items():
        pattern = re.compile(rf"^\.param\s+{name}\s*=.*$", re.M | re.I)
        if not pattern.search(body):
            raise BenchError(f"bench/loop.sp has no '.param {name}' to set")
        body = pattern.sub(f".param {name}={value:.6g}", body)
    body = body.replace(".include spice/coupe_dll.spice", f".include {ROOT / 'spice' / 'coupe_dll.spice'}")
    return (f"{lines[0]}, band {band} where the controller locks against the model\n"
            f".include {env['header']}\n.include {env['netlist']}\n{body}\n")


CONTROLLER_IMAGE = "loop_ctrl.vvp"


def compile_controller(folder, band):
    """Compile the RTL and its loop wrapper for d_cosim, with the band fixed at BAND."""
    if not shutil.which("iverilog"):
        raise BenchError("iverilog is not on the PATH, so the controller cannot run in the loop")
    sources = [ROOT / "bench" / "loop_ctrl.sv", *sorted((ROOT / "rtl").glob("*.sv"))]
    command = ["iverilog", "-g2012", "-s", "loop_ctrl", f"-Ploop_ctrl.BAND={band}",
               "-o", CONTROLLER_IMAGE, *map(str, sources)]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or not (folder / CONTROLLER_IMAGE).is_file():
        raise BenchError(f"iverilog failed on the controller:\n{result.stderr.strip()}")
    progress(f"controller compiled into {folder / CONTROLLER_IMAGE}, band {band} fixed")


def bench_loop(env, fref=LOOP_FREF):
    # Take the band in which the controller locks against the model, not its first choice: a band
    # chosen through the flop offset is left on its lock timeout or slow-end flag (ff at 500 MHz).
    path, params = characterised(env)
    try:
        figures = logic_run("lock", "--params", str(path), "--fref", f"{fref:.6g}")
    except LockMissed as error:
        raise BenchError(f"the controller does not lock against the model: {error}") from None
    if "band" not in figures:
        raise BenchError("logic.run lock printed no band")
    band = int(figures["band"])
    figure("band", band)
    vctrl = lock_vctrl(params, band, fref)
    if vctrl is not None:
        figure("vctrl", vctrl)

    # transistor loop under the RTL in that band
    folder = env["folder"]
    compile_controller(folder, band)
    deck = folder / "loop_band.sp"
    deck.write_text(loop_deck(env, band, fref))
    (folder / ".spiceinit").write_text(characterise.SPICEINIT)
    progress(f"transistor loop at band {band}, {fref / 1e6:.0f} MHz")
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
    progress(f"loop run: {time.time() - started:.0f} s, "
             f"{(cpu_seconds() - spice_cpu) / 60:.1f} CPU minutes")
    if not (folder / "loop.dat").is_file():
        raise BenchError(f"the loop run wrote no {folder / 'loop.dat'}")
    report = subprocess.run([sys.executable, "-m", "coupe.loop_report", str(folder / "loop.dat")],
                            cwd=ROOT, capture_output=True, text=True)
    sys.stdout.write(report.stdout)
    sys.stderr.write(report.stderr)
    if report.returncode != 0:
        raise BenchError(f"coupe.loop_report exited with {report.returncode}")


BENCHES = {"model": bench_model, "agree": bench_agree, "loop": bench_loop}


def main(argv=None):
    parser = argparse.ArgumentParser(description="benches of the loop model")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--fref", type=float, default=LOOP_FREF,
                        help="reference of the loop bench, Hz (default 500e6)")
    args = parser.parse_args(argv)
    started = time.time()
    try:
        env = characterise.environment()
        if args.bench == "loop":
            bench_loop(env, args.fref)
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
