# Logic bench result reading and pattern classes

import json

import pytest

from logic.pattern import is_correct, is_harmonic, is_long, pack
from logic.results import BenchError, collect

NAMES = ["lock_500_tt", "range_low"]


def xunit(cases):
    rows = []
    for name, status in cases:
        inner = {"passed": "", "failed": '<failure message="x" />', "error": '<error message="x" />'}[status]
        rows.append(f'<testcase classname="logic.cases" name="{name}" time="0.1">{inner}</testcase>')
    return ('<?xml version="1.0" encoding="utf-8"?><testsuites name="cocotb tests">'
            f'<testsuite name="logic.cases">{"".join(rows)}</testsuite></testsuites>')


def write(tmp_path, cases, verdicts):
    xml_path = tmp_path / "results.xml"
    verdict_path = tmp_path / "verdicts.jsonl"
    xml_path.write_text(xunit(cases))
    verdict_path.write_text("".join(
        json.dumps({"case": name, "passed": passed, "detail": detail}) + "\n"
        for name, passed, detail in verdicts))
    return xml_path, verdict_path


# Read passes and failures
def test_pass_and_fail_in_case_order(tmp_path):
    paths = write(tmp_path, [("range_low", "failed"), ("lock_500_tt", "passed")],
                  [("range_low", False, "range_low not set"), ("lock_500_tt", True, "lock at 1.9 us")])
    results = collect(*paths, NAMES)
    assert results == [("lock_500_tt", True, "lock at 1.9 us"), ("range_low", False, "range_low not set")]


def test_failure_in_the_other_order(tmp_path):
    paths = write(tmp_path, [("lock_500_tt", "failed"), ("range_low", "passed")],
                  [("lock_500_tt", False, "no lock"), ("range_low", True, "range_low at 2 us")])
    assert [passed for _, passed, _ in collect(*paths, NAMES)] == [False, True]


# Refuse what could not run
def test_missing_results_file_fails(tmp_path):
    _, verdicts = write(tmp_path, [], [])
    with pytest.raises(BenchError, match="not written"):
        collect(tmp_path / "absent.xml", verdicts, NAMES)


def test_garbled_results_file_fails(tmp_path):
    xml_path, verdicts = write(tmp_path, [("lock_500_tt", "passed")], [("lock_500_tt", True, "")])
    xml_path.write_text(xml_path.read_text()[:90])
    with pytest.raises(BenchError, match="garbled"):
        collect(xml_path, verdicts, ["lock_500_tt"])


def test_empty_results_file_fails(tmp_path):
    xml_path, verdicts = write(tmp_path, [], [])
    with pytest.raises(BenchError, match="no test case"):
        collect(xml_path, verdicts, NAMES)


def test_case_that_did_not_run_fails(tmp_path):
    paths = write(tmp_path, [("lock_500_tt", "passed")], [("lock_500_tt", True, "")])
    with pytest.raises(BenchError, match="range_low did not run"):
        collect(*paths, NAMES)


def test_crashed_case_fails(tmp_path):
    paths = write(tmp_path, [("lock_500_tt", "passed"), ("range_low", "failed")], [("lock_500_tt", True, "")])
    with pytest.raises(BenchError, match="without a verdict"):
        collect(*paths, NAMES)


def test_cocotb_error_fails(tmp_path):
    paths = write(tmp_path, [("lock_500_tt", "error"), ("range_low", "passed")],
                  [("lock_500_tt", True, ""), ("range_low", True, "")])
    with pytest.raises(BenchError, match="cocotb error"):
        collect(*paths, NAMES)


def test_disagreeing_verdict_fails(tmp_path):
    paths = write(tmp_path, [("lock_500_tt", "passed"), ("range_low", "passed")],
                  [("lock_500_tt", False, "no lock"), ("range_low", True, "")])
    with pytest.raises(BenchError, match="cocotb says passed"):
        collect(*paths, NAMES)


def test_garbled_verdict_fails(tmp_path):
    xml_path, verdict_path = write(tmp_path, [("lock_500_tt", "passed")], [])
    verdict_path.write_text('{"case": "lock_500_tt", "passed": tru\n')
    with pytest.raises(BenchError, match="garbled"):
        collect(xml_path, verdict_path, ["lock_500_tt"])


def test_missing_verdict_file_fails(tmp_path):
    xml_path, verdict_path = write(tmp_path, [("lock_500_tt", "passed")], [])
    verdict_path.unlink()
    with pytest.raises(BenchError, match="not written"):
        collect(xml_path, verdict_path, ["lock_500_tt"])


# Classify the flop pattern from a line of known delay
def pattern(delay_share, duty=0.5):
    """q_k reads the reference k*D/8 before the tap-0 rising edge."""
    return tuple(int((-k * delay_share / 8) % 1.0 < duty) for k in range(1, 9))


def test_half_period_lines_read_short():
    assert pattern(0.45) == (0, 0, 0, 0, 0, 0, 0, 0)
    assert pattern(0.55) == (0, 0, 0, 0, 0, 0, 0, 1)
    assert not is_long(pattern(0.45)) and not is_long(pattern(0.55))


def test_line_at_lock_reads_correct():
    q = pattern(1.0 - 0.02)
    assert is_correct(q) and not is_harmonic(q) and not is_long(q)


def test_long_line_reads_long():
    q = pattern(1.3)
    assert is_long(q) and not is_correct(q)


def test_double_period_line_reads_harmonic():
    q = pattern(2.0 - 0.02)
    assert is_harmonic(q)


def test_pack_puts_q1_in_the_low_bit():
    assert pack((1, 0, 0, 0, 0, 0, 0, 0)) == 1
    assert pack((0, 0, 0, 0, 0, 0, 0, 1)) == 0x80
