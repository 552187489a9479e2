# Logic bench quick runs

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from logic import run as logic_run
from logic.results import BenchError

ROOT = Path(__file__).resolve().parents[1]
PARAMS = ROOT / "tests" / "cases" / "params_tt.json"


def bench(*args, work=None):
    environment = None
    if work is not None:
        environment = dict(os.environ, SIGNOFF_DIR=str(work))
    return subprocess.run([sys.executable, "-m", "logic.run", *args], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=600)


# Run one case through the whole bench
def test_one_case_locks(tmp_path):
    result = bench("bench", "--case", "lock_500_tt", work=tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert re.search(r"^  lock_500_tt\s+pass", result.stdout, re.M)
    assert re.search(r"^unknown_outputs = 0$", result.stdout, re.M)
    assert re.search(r"^failures = 0$", result.stdout, re.M)


# Lock and search runs for the model bench
def test_lock_prints_time_and_band(tmp_path):
    result = bench("lock", "--params", str(PARAMS), "--fref", "500e6", work=tmp_path)
    assert result.returncode == 0, result.stderr
    lock_us = float(re.search(r"^lock_us = (\S+)$", result.stdout, re.M).group(1))
    band = int(re.search(r"^band = (\d)$", result.stdout, re.M).group(1))
    assert 0.1 < lock_us < 4.0
    assert 0 <= band <= 7


def test_search_band_matches_lock_band(tmp_path):
    # The search gets a parameter set without detector and duty figures
    search_only = json.loads(PARAMS.read_text())
    del search_only["detector"], search_only["duty"]
    search_params = tmp_path / "search_only.json"
    search_params.write_text(json.dumps(search_only))
    locked = bench("lock", "--params", str(PARAMS), "--fref", "400e6", work=tmp_path)
    searched = bench("search", "--params", str(search_params), "--fref", "400e6", work=tmp_path)
    assert searched.returncode == 0, searched.stderr
    assert "lock_us" not in searched.stdout
    band = re.search(r"^band = (\d)$", searched.stdout, re.M).group(1)
    assert f"band = {band}" in locked.stdout


def test_reference_outside_every_band_gives_no_lock(tmp_path):
    result = bench("lock", "--params", str(PARAMS), "--fref", "40e6", work=tmp_path)
    assert result.returncode == 1
    assert "lock_us" not in result.stdout


# Refuse to run without inputs
def test_missing_params_fail(tmp_path):
    result = bench("lock", "--params", str(tmp_path / "absent.json"), "--fref", "500e6", work=tmp_path)
    assert result.returncode == 2
    assert "missing" in result.stderr


def test_garbled_params_fail(tmp_path):
    garbled = tmp_path / "params_tt.json"
    garbled.write_text('{"vdd": 1.8, "delay_s": [')
    result = bench("lock", "--params", str(garbled), "--fref", "500e6", work=tmp_path)
    assert result.returncode == 2
    assert "does not load" in result.stderr


def test_lock_without_the_fine_window_fails(tmp_path):
    data = json.loads(PARAMS.read_text())
    data.pop("fine", None)
    unwindowed = tmp_path / "params_tt.json"
    unwindowed.write_text(json.dumps(data))
    result = bench("lock", "--params", str(unwindowed), "--fref", "500e6", work=tmp_path)
    assert result.returncode == 2
    assert "fine section" in result.stderr


def test_missing_params_dir_fails(tmp_path):
    result = bench("bench", "--params-dir", str(tmp_path), "--case", "lock_500_tt", work=tmp_path)
    assert result.returncode == 2
    assert "failures =" not in result.stdout


def test_rtl_that_does_not_compile_fails(tmp_path, monkeypatch):
    broken = tmp_path / "coupe_ctrl.sv"
    text = (ROOT / "rtl" / "coupe_ctrl.sv").read_text()
    broken.write_text(text.replace("endmodule", "endmodul", 1))
    monkeypatch.setattr(logic_run, "rtl_sources", lambda: [broken])
    with pytest.raises(BenchError, match="does not compile"):
        logic_run.build(tmp_path)


# Drift cases and the held lock of the probe
def test_drift_cases_cover_both_ways_and_the_corner_sides():
    from logic.catalogue import CASES
    drifts = {(s["corner"], s["mhz"], s["change"]) for _, kind, s in CASES if kind == "drift"}
    for mhz in (400, 500, 600):
        assert {("tt", mhz, 0.025), ("tt", mhz, -0.025), ("ff", mhz, 0.025), ("ss", mhz, -0.025)} <= drifts


def test_moving_case_sweeps_past_a_lock_on_the_pattern_alone():
    # The sweep must outlast a lock on the pattern alone and still leave the lock wait room to lock
    from logic.catalogue import CASES
    from model.bench import rtl_lock_cycles
    sweeps = [settings for _, kind, settings in CASES if kind == "moving"]
    assert sweeps
    timeout = rtl_lock_cycles(names=("LOOP_SETTLE", "VOTES", "LOCK_TIMEOUT"))
    for settings in sweeps:
        span = settings["sweep_edges"] * settings["sweeps"]
        print(f"sweep {span} cycles, pattern lock {rtl_lock_cycles()}, lock wait timeout {timeout}")
        assert rtl_lock_cycles() < span
        assert span + rtl_lock_cycles(names=("LOCK_COUNT",)) < timeout


def test_slow_gain_case_is_catalogued():
    from logic.catalogue import CASES
    gains = [settings["gain"] for _, kind, settings in CASES if kind == "slow_gain"]
    assert gains and all(gain < 0.02 for gain in gains)


class FakeBench:
    """Replays lock and band, one entry a reference cycle."""

    def __init__(self, trace):
        self.trace = trace
        self.edges = 0
        self.events = []
        self.status = {"lock": 0, "range_low": 0, "range_high": 0, "lock_fail": 0}
        self.controls = (0, 0, 0, 0)

    async def step(self):
        lock, band = self.trace[min(self.edges, len(self.trace) - 1)]
        if lock != self.status["lock"]:
            self.events.append((1000.0 * self.edges, "lock", lock))
        self.status["lock"] = lock
        self.controls = (band, 0, 0, 0)
        self.edges += 1

    def now_ps(self):
        return 1000.0 * self.edges


def held(trace, limit=2000):
    import asyncio
    from logic.probe import held_lock
    return asyncio.run(held_lock(FakeBench(trace), limit=limit, hold=256))


def test_probe_counts_a_lock_only_once_held():
    # lock rises at cycle 100, drops at 300, rises again at 400 and holds
    trace = [(0, 1)] * 100 + [(1, 1)] * 200 + [(0, 1)] * 100 + [(1, 2)] * 400
    assert held(trace) == 400 * 1000.0


def test_probe_restarts_the_hold_on_a_band_change():
    # lock rises at cycle 100 in band 1 and stays while the band moves to 2 at cycle 300
    trace = [(0, 1)] * 100 + [(1, 1)] * 200 + [(1, 2)] * 400
    assert held(trace) == 301 * 1000.0
    assert held(trace, limit=500) is None


def test_probe_without_a_held_lock_gives_none():
    assert held([(0, 1)] * 50 + [(1, 1)] * 255 + [(0, 1)] * 10, limit=315) is None
