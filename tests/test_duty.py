"""Lane duty measurement tests on synthetic clocks."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from coupe.duty import TAP_DUTIES, duty, from_record, worst
from coupe.waves import WaveError
from loopwave import write_wrdata

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8


def clock_record(high, period=2e-9, cycles=8, edge=60e-12, step=2e-12, start=0.7e-9):
    """A clock with linear edges that is above vdd/2 for `high` of each period."""
    t = np.arange(0, start + (cycles + 1) * period, step)
    rises = start + period * np.arange(cycles + 1)
    falls = rises + high * period
    corners = np.sort(np.concatenate([rises - edge / 2, rises + edge / 2,
                                      falls - edge / 2, falls + edge / 2]))
    levels = np.tile([0.0, VDD, VDD, 0.0], len(rises))
    return {"time": t, "v(vdd)": np.full_like(t, VDD),
            "v(clk_lane)": np.interp(t, corners, levels)}


def run(*args):
    return subprocess.run([sys.executable, "-m", "coupe.duty", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, env=dict(os.environ))


@pytest.mark.parametrize("high", [0.487, 0.513, 0.25])
def test_known_duty(high):
    assert from_record(clock_record(high)) == pytest.approx(high, abs=1e-6)


def test_search_cycles_before_the_last_two_are_ignored():
    # the bench writes the whole search run, so earlier codes sit in front of the final one
    early = clock_record(0.45, cycles=6)
    late = clock_record(0.493, cycles=3)
    late["time"] = late["time"] + early["time"][-1] + 2e-12
    data = {name: np.concatenate([early[name], late[name]]) for name in early}
    assert np.all(np.diff(data["time"]) > 0)
    assert from_record(data) == pytest.approx(0.493, abs=1e-6)


def test_period_does_not_matter():
    assert from_record(clock_record(0.487, period=1e-9)) == pytest.approx(0.487, abs=1e-6)


def test_inverted_clock_reads_the_complement():
    data = clock_record(0.487)
    data["v(clk_lane)"] = VDD - data["v(clk_lane)"]
    assert from_record(data) == pytest.approx(0.513, abs=1e-4)


@pytest.mark.parametrize("low, high", [(0.485, 0.508), (0.492, 0.517)])
def test_worst_in_both_orders(low, high):
    expected = "45" if abs(low - 0.5) > abs(high - 0.5) else "55"
    assert worst({"45": low, "55": high})[0] == expected
    assert worst({"55": high, "45": low})[0] == expected


def test_command_prints_each_input(tmp_path):
    write_wrdata(tmp_path / "duty_d45.dat", clock_record(0.49))
    write_wrdata(tmp_path / "duty_d55.dat", clock_record(0.515))
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "duty_pct_d45 = 49.000" in result.stdout
    assert "duty_pct_d55 = 51.500" in result.stdout
    assert result.stdout.count("duty_pct = ") == 2
    assert "duty_worst_pct = 51.500" in result.stdout


def test_records_named_as_the_bench_writes_them():
    deck = (ROOT / "bench" / "duty.sp").read_text()
    found = re.search(r"^\.param duty_low=(\S+) duty_high=(\S+)$", deck, re.MULTILINE)
    assert found, "tap duties not found in bench/duty.sp"
    assert tuple(str(round(100 * float(value))) for value in found.groups()) == TAP_DUTIES


def test_missing_record_fails(tmp_path):
    write_wrdata(tmp_path / "duty_d45.dat", clock_record(0.49))
    result = run(tmp_path)
    assert result.returncode == 1
    assert "duty_d55.dat" in result.stderr


def test_missing_column_fails(tmp_path):
    data = clock_record(0.49)
    del data["v(clk_lane)"]
    write_wrdata(tmp_path / "duty_d45.dat", data)
    write_wrdata(tmp_path / "duty_d55.dat", clock_record(0.49))
    result = run(tmp_path)
    assert result.returncode == 1
    assert "v(clk_lane)" in result.stderr


def test_garbled_record_fails(tmp_path):
    write_wrdata(tmp_path / "duty_d45.dat", clock_record(0.49))
    path = write_wrdata(tmp_path / "duty_d55.dat", clock_record(0.49))
    lines = path.read_text().splitlines()
    lines[30] = lines[30].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run(tmp_path)
    assert result.returncode == 1
    assert "not numeric" in result.stderr


def test_stopped_clock_fails():
    data = clock_record(0.49)
    data["v(clk_lane)"] = np.zeros_like(data["time"])
    with pytest.raises(WaveError, match="rising edges"):
        from_record(data)


def test_no_input_fails():
    with pytest.raises(WaveError):
        worst({})
