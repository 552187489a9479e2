# Logic bench runner

import argparse
import fcntl
import json
import os
import shutil
import sys
import time
from contextlib import contextmanager
from pathlib import Path

from logic.catalogue import CASES, NAMES
from logic.results import BenchError, collect

ROOT = Path(__file__).resolve().parents[1]
TOP = "coupe_ctrl"
PARAMS_DIR = ROOT / "tests" / "cases"


def work_dir():
    base = os.environ.get("SIGNOFF_DIR")
    return Path(base) / "logic" if base else ROOT / "build" / "logic"


def cpu_seconds():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def rtl_sources():
    top = ROOT / "rtl" / "coupe_ctrl.sv"
    if not top.is_file():
        raise BenchError("rtl/coupe_ctrl.sv is missing")
    return sorted((ROOT / "rtl").glob("*.sv"))


def check_model():
    if not (ROOT / "model" / "dll.py").is_file():
        raise BenchError("model/dll.py is missing, and the bench runs only against the model")
    try:
        from model.dll import DutyLoop, Loop, Params  # noqa: F401
    except Exception as error:
        raise BenchError(f"model/dll.py does not import: {error}") from None


def check_params(path, root=ROOT, closed=True):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"parameter file {path} is missing")
    from model.dll import Params
    try:
        params = Params.load(str(path))
    except Exception as error:
        raise BenchError(f"parameter file {path} does not load: {error}") from None

    # Refuse a set made from other netlists or scripts than these
    from model import provenance
    try:
        changed = provenance.differences(json.loads(path.read_text()).get("source"), root)
    except provenance.ProvenanceError as error:
        raise BenchError(f"parameter file {path}: {error}; make it again with 'make params'") from None
    if changed:
        raise BenchError(f"parameter file {path} was made from other sources than the project's "
                         f"({', '.join(changed)}); make it again with 'make params'")
    if closed and not (params.has_detector and params.has_fine):
        raise BenchError(f"parameter file {path} has no detector or fine section, which the closed loop "
                         f"needs; make it again with 'make params'")
    return path.resolve()


@contextmanager
def build_lock(work):
    work.mkdir(parents=True, exist_ok=True)
    with open(work / "build.lock", "w") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        yield


def build(work):
    if shutil.which("iverilog") is None:
        raise BenchError("iverilog is not on the PATH")
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    log = work / "build.log"
    try:
        runner.build(
            sources=rtl_sources(),
            hdl_toplevel=TOP,
            build_dir=work / "sim_build",
            always=True,
            timescale=("1ns", "1ps"),
            log_file=log,
        )
    except (RuntimeError, SystemExit) as error:
        raise BenchError(f"the RTL does not compile ({error}), see {log}") from None
    return runner


def simulate(runner, module, test_dir, env, names=None):
    # The runner hands its own sys.path to the simulator as PYTHONPATH
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    test_dir.mkdir(parents=True, exist_ok=True)
    results = test_dir / "results.xml"
    extra = {
        "COCOTB_LOG_LEVEL": "WARNING",
        "GPI_LOG_LEVEL": "WARNING",
        "COCOTB_RANDOM_SEED": "1",
    }
    extra.update(env)
    test_filter = None
    if names:
        test_filter = r"\.(" + "|".join(names) + r")$"
    try:
        runner.test(
            test_module=module,
            hdl_toplevel=TOP,
            test_dir=test_dir,
            results_xml=str(results),
            extra_env=extra,
            test_filter=test_filter,
        )
    except SystemExit as error:
        raise BenchError(f"the simulator stopped with exit code {error.code}") from None
    except RuntimeError as error:
        raise BenchError(f"the simulator could not run: {error}") from None
    return results


def run_cases(names, params_dir=PARAMS_DIR, work=None):
    """Run the named cases in one simulation and return (name, passed, detail) in order."""
    work = work or work_dir()
    unknown = sorted(set(names) - set(NAMES))
    if unknown:
        raise BenchError(f"no such case: {', '.join(unknown)}")
    check_model()
    corners = sorted({settings["corner"] for name, _, settings in CASES if name in names})
    for corner in corners:
        check_params(Path(params_dir) / f"params_{corner}.json")

    test_dir = work / "cases"
    verdicts = test_dir / "verdicts.jsonl"
    with build_lock(work):
        runner = build(work)
        test_dir.mkdir(parents=True, exist_ok=True)
        verdicts.unlink(missing_ok=True)
        env = {"COUPE_PARAMS_DIR": str(Path(params_dir).resolve()), "COUPE_VERDICTS": str(verdicts)}
        results = simulate(runner, "logic.cases", test_dir, env, names=None if names == NAMES else names)
    return collect(results, verdicts, names)


def bench(args):
    started = time.time()
    check_model()
    rtl_sources()

    # Reset test in Icarus
    print("reset test: running", flush=True)
    try:
        from logic import reset_test
    except ImportError as error:
        raise BenchError(f"logic/reset_test.py does not import: {error}") from None
    try:
        unknown = int(reset_test.run())
    except (Exception, SystemExit) as error:
        raise BenchError(f"the reset test could not run: {error}") from None
    print(f"reset test: {unknown} outputs unknown after reset", flush=True)

    # Closed-loop cases
    names = args.case or NAMES
    print(f"cases: running {len(names)} against the model", flush=True)
    results = run_cases(names, params_dir=args.params_dir)

    failures = 0
    print("cases:", flush=True)
    for name, passed, detail in results:
        failures += 0 if passed else 1
        print(f"  {name:16s} {'pass' if passed else 'FAIL'}  {detail}", flush=True)
    print(f"logic bench: {time.time() - started:.0f} s wall, {cpu_seconds():.0f} s CPU", flush=True)
    print(f"unknown_outputs = {unknown}")
    print(f"failures = {failures}")
    return 0


def probe(kind, args):
    check_model()
    params = check_params(args.params, closed=kind == "lock")
    work = work_dir()
    test_dir = work / f"{kind}-{os.getpid()}"
    result_path = test_dir / "result.json"
    env = {
        "COUPE_PROBE": kind,
        "COUPE_PARAMS": str(params),
        "COUPE_FREF": repr(float(args.fref)),
        "COUPE_RESULT": str(result_path),
    }
    with build_lock(work):
        runner = build(work)
        test_dir.mkdir(parents=True, exist_ok=True)
        result_path.unlink(missing_ok=True)
        simulate(runner, "logic.probe", test_dir, env)
    if not result_path.is_file():
        raise BenchError(f"the {kind} run wrote no result")
    try:
        result = json.loads(result_path.read_text())
    except ValueError:
        raise BenchError(f"the {kind} result {result_path} is garbled") from None

    print(f"{kind}: {result['summary']}", flush=True)
    if not result["ok"]:
        return 1
    if kind == "lock":
        print(f"lock_us = {result['lock_us']:.4f}")
    print(f"band = {result['band']}")
    shutil.rmtree(test_dir, ignore_errors=True)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m logic.run")
    commands = parser.add_subparsers(dest="command")
    whole = commands.add_parser("bench", help="reset test and every case (the default)")
    whole.add_argument("--case", action="append", help="run only this case (repeatable)")
    whole.add_argument("--params-dir", default=str(PARAMS_DIR))
    for kind in ("lock", "search"):
        sub = commands.add_parser(kind)
        sub.add_argument("--params", required=True)
        sub.add_argument("--fref", required=True, type=float)
    # Take the whole bench when no command is named, also in front of its options
    argv = list(sys.argv[1:] if argv is None else argv)
    if not argv or argv[0] not in ("bench", "lock", "search", "-h", "--help"):
        argv = ["bench"] + argv
    args = parser.parse_args(argv)

    try:
        if args.command == "bench":
            return bench(args)
        return probe(args.command, args)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        return 2


if __name__ == "__main__":
    sys.exit(main())
