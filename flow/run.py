# Controller through the stock flow

import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

from flow.reports import FlowError, layout_violations, parse_slack, router_violations, worst_slack

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
STEPS = ("synth", "floorplan", "place", "cts", "route", "finish", "drc")
STAGE = "sky130hd/coupe_ctrl/base"


def work_dir():
    base = os.environ.get("SIGNOFF_DIR")
    return Path(base) / "flow" if base else ROOT / "build" / "flow"


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the flow")
    return Path(home)


def cpu_seconds():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def make_env():
    # Keep an outer make's flags and jobserver away from the flow's own make
    env = dict(os.environ)
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        env.pop(name, None)
    return env


def run_logged(command, log, cwd, env=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"{' '.join(map(str, command[:3]))} failed, log in {log}")


def copy_sources(work):
    if not (ROOT / "rtl" / "coupe_ctrl.sv").is_file():
        raise FlowError("rtl/coupe_ctrl.sv is missing")
    source = work / "source"
    (source / "rtl").mkdir(parents=True)
    (source / "flow").mkdir()
    designs = sorted((ROOT / "rtl").glob("*.sv"))
    for path in designs:
        shutil.copy2(path, source / "rtl")
    shutil.copy2(FLOW / "coupe_ctrl.sdc", source / "flow")
    print(f"flow: {len(designs)} design files from rtl/", flush=True)
    return source


def run_flow(work, home, source):
    make = ["make", "-f", str(home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
            f"WORK_HOME={work}", f"COUPE_SOURCE={source}"]
    for step in STEPS:
        start = time.time()
        print(f"flow: {step}", flush=True)
        run_logged(make + [step], work / f"make_{step}.log", work, env=make_env())
        print(f"flow: {step} done in {time.time() - start:.0f} s", flush=True)
    return make


def library_env(work, make, source):
    env = make_env()
    for name in ("SLOW_LIB_FILES", "FAST_LIB_FILES"):
        result = subprocess.run(make + [f"print-{name}"], cwd=work, env=env, capture_output=True,
                                text=True)
        values = [line.partition(": ")[2].strip() for line in result.stdout.splitlines()
                  if line.startswith(f"{name}: ")]
        if result.returncode != 0 or len(values) != 1 or not values[0]:
            raise FlowError(f"the flow does not give {name}")
        env[name] = values[0]
    env["COUPE_RESULTS"] = str(work / "results" / STAGE)
    env["COUPE_SDC"] = str(source / "flow" / "coupe_ctrl.sdc")
    return env


def main():
    wall_start = time.time()
    work = work_dir()
    try:
        home = flow_home()
        if shutil.which("openroad") is None:
            raise FlowError("openroad is not on the PATH")
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)

        # Synthesise, place, route, stream and check
        # The sources are copied first, so that an edit during the run cannot restart the flow.
        source = copy_sources(work)
        make = run_flow(work, home, source)

        # Time the routed design at both corners
        print("flow: timing at slow and fast", flush=True)
        timing_log = work / "timing.log"
        run_logged(["openroad", "-no_init", "-threads", "1", "-exit", str(FLOW / "timing.tcl")],
                   timing_log, work, env=library_env(work, make, source))
        slacks = parse_slack(timing_log.read_text(errors="replace"))
        for (corner, check), value in sorted(slacks.items()):
            print(f"flow: {corner} {check} slack {value:.3f} ns")

        # Count violations
        routing = router_violations(work / "logs" / STAGE / "5_2_route.json")
        layout = layout_violations(work / "reports" / STAGE / "6_drc.lyrdb")
        print(f"flow: {routing} detailed routing and antenna violations, {layout} DRC violations "
              "in the GDS")
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"flow: {cpu_seconds() / 60:.2f} CPU minutes, {(time.time() - wall_start) / 60:.2f} "
          "minutes of wall time")
    print(f"setup_slack_ns = {worst_slack(slacks, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst_slack(slacks, 'hold'):.4f}")
    print(f"drc_violations = {routing + layout}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
