#!/usr/bin/env python3
"""Loop bring-up with behavioural blocks"""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("refrx", "dline", "pfd", "cpump", "vcwin", "fl_dff", "div8", "pi", "dccbuf", "dutycmp")

# process, resistor and capacitor files, supply, temperature
CORNERS = {
    "tt": ("tt", "nom", "nom", "typical", "typical", 1.8, 27),
    "ss": ("ss", "high", "high", "high", "high", 1.71, 125),
    "ff": ("ff", "low", "low", "low", "low", 1.89, -40),
}
MODEL_FILES = ("models_global", "models_fet", "models_bjt", "models_diodes",
               "models_resistors", "models_capacitors")


def progress(message):
    print(f"run_loop: {message}", file=sys.stderr, flush=True)


def build_header(corner, folder):
    """Write the corner's model header from the PDK's combined library."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SystemExit("run_loop: set COUPE_CORNER_HEADER or PDK_ROOT, or give --header")
    combined = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    if not combined.is_dir():
        raise SystemExit(f"run_loop: no combined model library at {combined}")
    process, res, cap, res_corner, cap_corner, vdd, temp = CORNERS[corner]
    continuous = combined / "continuous"
    rescap = combined / "rescap" / f"res_{res_corner}__cap_{cap_corner}"
    lines = [f"* {corner}: {vdd} V, {temp} C, res {res}, cap {cap}"]
    lines += [f".param {name}=0" for name in ("MC_MM_SWITCH", "MC_PR_SWITCH")]
    lines += [f".param {name}=1" for name in ("corner_factor", "process_mc_factor",
                                              "mismatch_factor")]
    lines += [f".include {continuous / f'parameters_fet_{process}.spice'}",
              f".include {continuous / f'parameters_res_{res}.spice'}",
              f".include {continuous / f'parameters_cap_{cap}.spice'}"]
    lines += [f".include {continuous / f'{name}.spice'}" for name in MODEL_FILES]
    lines += [f".include {combined / 'corners' / f'{process}.spice'}",
              f".include {combined / 'corners' / process / 'specialized_cells.spice'}",
              f".include {rescap}.spice",
              f".include {rescap}__lin.spice",
              ".option seed=1",
              f".temp {temp}",
              f".param vdd={vdd}"]
    missing = [line.split()[1] for line in lines
               if line.startswith(".include") and not Path(line.split()[1]).is_file()]
    if missing:
        raise SystemExit(f"run_loop: model files missing: {', '.join(missing)}")
    header = folder / f"corner_{corner}.spice"
    header.write_text("\n".join(lines) + "\n")
    return header


def corner_header(args, folder):
    """Pick the header: --header, then COUPE_CORNER_HEADER, then the PDK."""
    given = args.header or os.environ.get("COUPE_CORNER_HEADER")
    if not given:
        return build_header(args.corner, folder)
    header = Path(given.replace("{corner}", args.corner)).resolve()
    if not header.is_file():
        raise SystemExit(f"run_loop: no corner header at {header}")
    return header


def subckt_ports(path, name):
    """Port list of .subckt NAME in a SPICE file, with continuation lines."""
    lines = path.read_text().splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            ports = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port for port in ports if "=" not in port]
    return None


def cell_files(behavioural):
    """File of each cell, checked against the behavioural port list."""
    files = {}
    for cell in CELLS:
        model = ROOT / "model" / "behavioural" / f"{cell}.spice"
        path = model if cell in behavioural else ROOT / "spice" / f"{cell}.spice"
        if not path.is_file():
            raise SystemExit(f"run_loop: {path} is missing")
        expected = subckt_ports(model, cell)
        found = subckt_ports(path, cell)
        if found != expected:
            raise SystemExit(
                f"run_loop: {path.relative_to(ROOT)} has ports {found}, expected {expected}. "
                f"If it is still a placeholder, run {cell} behavioural.")
        files[cell] = path
    return files


def bench_body(bench):
    """Bench lines after the title, with includes made absolute."""
    body = []
    for line in bench.read_text().splitlines()[1:]:
        words = line.split()
        keyword = words[0].lower() if words else ""

        # drop the loop netlist, which the deck includes itself
        if keyword in (".include", ".inc") and len(words) > 1:
            target = Path(words[1].strip("'\""))
            if target.name == "coupe_dll.spice":
                continue
            if not target.is_absolute():
                line = f"{words[0]} {(ROOT / target).resolve()}"

        # models come from the corner header only
        if keyword == ".lib":
            progress(f"dropping '{line.strip()}' from the bench")
            continue

        body.append(line)

        # keep ngspice on one thread
        if keyword == ".control":
            body.append("set num_threads=1")
    return body


def set_band(line, band):
    """The bench's band parameter set to the band the controller is compiled for."""
    words = line.split()
    if len(words) == 2 and words[0].lower() == ".param" and words[1].lower().startswith("band="):
        return f".param band={band}"
    return line


def write_deck(args, folder, behavioural):
    header = corner_header(args, folder)
    files = cell_files(behavioural)
    bench = (ROOT / args.bench).resolve()
    named = ",".join(cell for cell in CELLS if cell in behavioural) or "none"
    lines = [f"COUPE loop at {args.corner}, behavioural blocks: {named}",
             "",
             "* corner models",
             f".include {header}",
             "",
             "* blocks"]
    lines += [f".include {files[cell]}" for cell in CELLS]
    lines += ["",
              "* loop netlist",
              f".include {ROOT / 'spice' / 'coupe_dll.spice'}",
              "",
              f"* bench body from {args.bench}"]
    lines += [set_band(line, args.band) for line in bench_body(bench)]
    deck = folder / "loop.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def parse_cells(text):
    if text in ("all", "none"):
        return set(CELLS) if text == "all" else set()
    cells = {cell.strip() for cell in text.split(",") if cell.strip()}
    unknown = sorted(cells - set(CELLS))
    if unknown:
        raise SystemExit(f"run_loop: unknown cells {unknown}, choose from {', '.join(CELLS)}")
    return cells


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Run the loop bench with some blocks behavioural and the rest transistors.")
    choice = parser.add_mutually_exclusive_group()
    choice.add_argument("--behavioural", default="none",
                        help="comma-separated cells to run behavioural, or all or none")
    choice.add_argument("--transistor",
                        help="comma-separated cells to run on transistors, the rest behavioural")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--header",
                        help="corner model header ({corner} is replaced); default "
                             "COUPE_CORNER_HEADER, else built from PDK_ROOT")
    parser.add_argument("--bench", default="bench/loop.sp", help="loop bench, from the root")
    parser.add_argument("--band", type=int, choices=range(8), default=1,
                        help="band that the controller fixes before it closes the loop")
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args(argv)

    if args.transistor is not None:
        behavioural = set(CELLS) - parse_cells(args.transistor)
    else:
        behavioural = parse_cells(args.behavioural)
    folder = Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # build the deck and the controller image
    deck = write_deck(args, folder, behavioural)
    # The script runs from model/, so the package needs the root on the path
    sys.path.insert(0, str(ROOT))
    try:
        from model.bench import BenchError, compile_controller
        compile_controller(folder, args.band)
    except BenchError as error:
        progress(f"error: {error}")
        return 1
    progress(f"deck {deck}")
    progress("behavioural: " + (", ".join(c for c in CELLS if c in behavioural) or "none"))
    progress("transistors: " + (", ".join(c for c in CELLS if c not in behavioural) or "none"))

    # run ngspice in the run folder
    record = folder / "loop.dat"
    record.unlink(missing_ok=True)
    log = folder / "run.log"
    progress(f"running ngspice at {args.corner}, log in {log}")
    start = time.monotonic()
    with log.open("w") as output:
        status = subprocess.run([args.ngspice, "-b", deck.name], cwd=folder,
                                stdout=output, stderr=subprocess.STDOUT).returncode
    progress(f"ngspice finished in {time.monotonic() - start:.0f} s with status {status}")
    errors = [line for line in log.read_text(errors="replace").splitlines()
              if line.lower().startswith("error")]
    for line in errors[:10]:
        progress(f"ngspice: {line}")
    if status or not record.is_file():
        progress("error: the simulation failed or wrote no loop.dat")
        return 1

    # judge the record
    progress("running the loop report")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    report = subprocess.run([sys.executable, "-m", "coupe.loop_report", str(record),
                             "--band", str(args.band)],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    sys.stderr.write(report.stderr)
    sys.stdout.write(report.stdout)
    (folder / "report.txt").write_text(report.stdout + report.stderr)
    return report.returncode


if __name__ == "__main__":
    sys.exit(main())
