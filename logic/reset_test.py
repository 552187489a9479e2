# Controller reset test in Icarus

import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TESTBENCH = Path(__file__).resolve().parent / "reset_tb.sv"
TOP = "coupe_ctrl"

# Every output of the controller and its width
OUTPUTS = {
    "band": 3, "pfd_en": 1, "pre_hi": 1, "pre_lo": 1,
    "code0": 6, "code1": 6, "code2": 6, "code3": 6,
    "trim0": 5, "trim1": 5, "trim2": 5, "trim3": 5,
    "lock": 1, "lol": 1, "range_low": 1, "range_high": 1, "lock_fail": 1,
    "reg_rdata": 8,
}

SAMPLE = re.compile(r"^sample (reset|run) (.*)$")
FIELD = re.compile(r"^(\w+)=([01xzXZ]+)$")


class ResetTestError(RuntimeError):
    """The reset test could not run or its output could not be read."""


def _tool(name, given):
    path = shutil.which(given or name)
    if path is None:
        raise ResetTestError(f"{given or name} is not on the PATH")
    return path


def _sources(rtl_dir):
    rtl_dir = Path(rtl_dir)
    if not (rtl_dir / f"{TOP}.sv").is_file():
        raise ResetTestError(f"{rtl_dir / (TOP + '.sv')} is missing")
    return sorted(rtl_dir.glob("*.sv"))


def parse(text):
    """Return the unknown bit count of each output over every sample in the simulator log."""
    unknown = {name: [False] * width for name, width in OUTPUTS.items()}
    samples = 0
    finished = False
    for line in text.splitlines():
        line = line.strip()
        if line == "done":
            finished = True
            continue
        match = SAMPLE.match(line)
        if not match:
            continue
        values = {}
        for field in match.group(2).split():
            pair = FIELD.match(field)
            if not pair:
                raise ResetTestError(f"unreadable field {field!r} in {line!r}")
            values[pair.group(1)] = pair.group(2).lower()
        if set(values) != set(OUTPUTS):
            missing = sorted(set(OUTPUTS) - set(values))
            extra = sorted(set(values) - set(OUTPUTS))
            raise ResetTestError(f"sample lists the wrong outputs (missing {missing}, extra {extra})")
        for name, bits in values.items():
            if len(bits) != OUTPUTS[name]:
                raise ResetTestError(f"{name} printed {len(bits)} bits, expected {OUTPUTS[name]}")
            for index, bit in enumerate(bits):
                if bit in "xz":
                    unknown[name][index] = True
        samples += 1
    if not finished or samples < 2:
        raise ResetTestError(f"the testbench did not finish ({samples} samples read)")
    return {name: sum(flags) for name, flags in unknown.items()}


def run(rtl_dir=None, work_dir=None, iverilog=None, vvp=None, verbose=True):
    """Compile the controller, reset it and return the number of output bits left unknown."""
    rtl_dir = Path(rtl_dir) if rtl_dir else ROOT / "rtl"
    work_dir = Path(work_dir) if work_dir else ROOT / "build" / "reset_test"
    say = print if verbose else (lambda *args, **kwargs: None)

    compiler = _tool("iverilog", iverilog)
    simulator = _tool("vvp", vvp)
    sources = _sources(rtl_dir)
    work_dir.mkdir(parents=True, exist_ok=True)
    image = work_dir / "reset_tb.vvp"
    image.unlink(missing_ok=True)

    # Compile the RTL with the testbench
    say(f"reset test: compiling {len(sources)} files from {rtl_dir}", flush=True)
    command = [compiler, "-g2012", "-o", str(image), "-s", "reset_tb", str(TESTBENCH)]
    command += [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    (work_dir / "compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        raise ResetTestError(f"iverilog failed (exit {result.returncode}):\n{result.stderr.strip()}")

    # Simulate and read every output
    say("reset test: simulating reset, release and 16 cycles", flush=True)
    result = subprocess.run([simulator, "-n", str(image)], capture_output=True, text=True, timeout=300)
    (work_dir / "simulate.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ResetTestError(f"vvp failed (exit {result.returncode}):\n{result.stderr.strip()}")
    counts = parse(result.stdout)

    for name, count in counts.items():
        if count:
            say(f"reset test: {name} has {count} unknown bits", flush=True)
    total = sum(counts.values())
    say(f"reset test: {sum(OUTPUTS.values())} output bits checked, {total} unknown", flush=True)
    return total


if __name__ == "__main__":
    unknown_outputs = run()
    print(f"unknown_outputs = {unknown_outputs}")
    sys.exit(1 if unknown_outputs else 0)
