# Case results of a cocotb run

import json
import xml.etree.ElementTree as ElementTree
from pathlib import Path


class BenchError(Exception):
    """The bench could not run or could not read what it ran."""


def read_xunit(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"results file {path} was not written")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise BenchError(f"results file {path} is garbled: {error}") from None

    cases = {}
    for testcase in root.iter("testcase"):
        name = testcase.get("name")
        if not name:
            raise BenchError(f"results file {path} has a test case without a name")
        if name in cases:
            raise BenchError(f"results file {path} lists {name} twice")
        tags = {child.tag for child in testcase}
        if "error" in tags or "skipped" in tags:
            status = "error"
        elif "failure" in tags:
            status = "failed"
        else:
            status = "passed"
        cases[name] = status
    if not cases:
        raise BenchError(f"results file {path} holds no test case")
    return cases


def read_verdicts(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"verdict file {path} was not written")
    verdicts = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            entry = json.loads(line)
            name, passed, detail = entry["case"], entry["passed"], entry["detail"]
        except (ValueError, KeyError, TypeError):
            raise BenchError(f"verdict file {path} line {number} is garbled") from None
        if not isinstance(passed, bool) or not isinstance(name, str):
            raise BenchError(f"verdict file {path} line {number} is garbled")
        if name in verdicts:
            raise BenchError(f"verdict file {path} holds {name} twice")
        verdicts[name] = (passed, str(detail))
    return verdicts


def collect(xunit_path, verdict_path, expected):
    """Join the simulator's results and the cases' own verdicts, in case order."""
    statuses = read_xunit(xunit_path)
    verdicts = read_verdicts(verdict_path)

    results = []
    for name in expected:
        if name not in statuses:
            raise BenchError(f"case {name} did not run")
        status = statuses[name]
        if status == "error":
            raise BenchError(f"case {name} ended in a cocotb error")
        if name not in verdicts:
            raise BenchError(f"case {name} stopped without a verdict (a harness or model error)")
        passed, detail = verdicts[name]
        if passed != (status == "passed"):
            raise BenchError(f"case {name}: cocotb says {status} but the case says {'pass' if passed else 'fail'}")
        results.append((name, passed, detail))

    extra = sorted(set(statuses) - set(expected))
    if extra:
        raise BenchError(f"unexpected cases in the results: {', '.join(extra)}")
    return results
