"""Four-lane INL measurement tests on synthetic loop records."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from coupe import lanes as lanes_module
from coupe.lanes import CODES, LANES, Schedule, analyse, figures, read_schedule
from coupe.waves import WaveError
from loopwave import ck0_edge, clock, synth_loop, write_wrdata

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12
PERIOD = 2e-9
LSB = PERIOD / CODES
VDD = 1.8
BEFORE = 5
LOCKED = 30          # ck0 edges from en to the first step
CYCLES = 3
BOUNDARY = 5


def step_time(period=PERIOD):
    return ck0_edge(BEFORE + LOCKED, period) + period / 2


def lane_record(bumps=None, settle=None, drop=None, slope=1.0, period=PERIOD, band=2):
    """A locked loop record with four lanes stepped through every code.

    Lane j takes code (k + 16 j) mod 64 in window k and rises at 150 ps + code LSB + j 500 ps after
    ck0, plus bumps[(j, code)]. settle[(j, code)] moves the last edge of that code's window by that
    much against the ones before it. drop = (j, code) removes the last edge of that window.
    """
    bumps, settle = bumps or {}, settle or {}
    ends = schedule(period).ends(period)
    after = LOCKED + int(schedule(period).lengths().sum()) + 2
    data = synth_loop(period=period, before=BEFORE, after=after, band=band)
    t = data["time"]
    start = step_time(period)
    edges = ck0_edge(np.arange(BEFORE + after + 1), period)

    def window_of(time):
        if time < start:
            return -1
        return min(int(np.searchsorted(ends, time, side="right")), CODES - 1)

    for lane in range(LANES):
        def code_of(window):
            return (window + 16 * lane) % CODES

        def rise(edge, window):
            code = code_of(window)
            phase = 150 * PS + slope * code * LSB + lane * 500 * PS + bumps.get((lane, code), 0.0)
            return edge + phase % period

        # each edge takes the code of the window it falls in
        times, windows = [], []
        for edge in edges[:-1]:
            window = window_of(edge)
            time = rise(edge, window)
            if window < CODES - 1 and window_of(time) > window:
                window += 1
                time = rise(edge, window)
                # A phase that wraps across the step loses that cycle's edge.
                if window_of(time) < window:
                    continue
            times.append(time)
            windows.append(window)
        times, windows = np.array(times), np.array(windows)

        # move or drop the last edge of a window
        keep = np.ones(times.size, dtype=bool)
        for window in range(CODES):
            mine = np.flatnonzero(windows == window)
            last = mine[-1]
            times[last] += settle.get((lane, code_of(window)), 0.0)
            if drop == (lane, code_of(window)):
                keep[last] = False
        data[f"v(clk_lane{lane})"] = clock(t, times[keep], period, VDD)
    return data


def schedule(period=PERIOD):
    return Schedule(step_time(period), CYCLES, BOUNDARY, CODES)


def log_text(cycles=CYCLES, windows=CODES, period=PERIOD):
    return (f"locked = 1\nsteps_from_ns = {1e9 * step_time(period):.6f}\n"
            f"window_cycles = {cycles}\nboundary_cycles = {BOUNDARY}\nwindows = {windows}\n")


def rows(data, **options):
    return dict(figures(*analyse(data, schedule(**options))))


def run(path, *options, corner="tt"):
    # The synthetic records hold band 2 at 500 MHz, the band the controller closes at tt.
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_CORNER"}
    if corner is not None:
        env["SIGNOFF_CORNER"] = corner
    return subprocess.run([sys.executable, "-m", "coupe.lanes", str(path), *options], cwd=ROOT,
                          capture_output=True, text=True, env=env)


@pytest.fixture(scope="module")
def even():
    return lane_record()


# known answers

def test_even_lanes_have_no_inl(even):
    result = rows(even)
    assert result["inl_ps"] == pytest.approx(0, abs=0.05)
    assert result["dnl_ps"] == pytest.approx(0, abs=0.05)
    assert result["settle_ps"] == pytest.approx(0, abs=0.05)


def test_one_bumped_code_gives_its_inl_and_dnl():
    # 10 ps on one code of 64 leaves 10 - 10/64 ps after the mean is removed
    result = rows(lane_record(bumps={(2, 40): 10 * PS}))
    assert result["inl_ps"] == pytest.approx(10 - 10 / 64, abs=0.05)
    assert result["worst_lane"] == 2
    assert result["inl_lane2_ps"] == pytest.approx(10 - 10 / 64, abs=0.05)
    assert result["dnl_lane2_ps"] == pytest.approx(10, abs=0.05)
    assert result["inl_lane0_ps"] == pytest.approx(0, abs=0.05)


@pytest.mark.parametrize("small, large", [(0, 3), (3, 0)])
def test_worst_lane_is_picked_in_both_orders(small, large):
    result = rows(lane_record(bumps={(small, 20): -6 * PS, (large, 50): 9 * PS}))
    assert result["worst_lane"] == large
    assert result["inl_ps"] == pytest.approx(9 - 9 / 64, abs=0.05)
    assert result[f"inl_lane{small}_ps"] == pytest.approx(6 - 6 / 64, abs=0.05)


def test_twice_the_step_is_caught():
    # two LSB a code leaves a ramp of 63 LSB, half of it either side of the mean
    result = rows(lane_record(slope=2.0))
    assert result["inl_ps"] == pytest.approx(31.5 * LSB / PS, abs=0.1)
    assert result["dnl_ps"] > 31


def test_a_backward_lane_is_caught():
    assert rows(lane_record(slope=-1.0))["inl_ps"] > 500


def test_code_63_wraps_to_code_0_a_period_later(even):
    lanes, *_ = analyse(even, schedule())
    for lane in lanes:
        assert lane.delays[63] - lane.delays[0] == pytest.approx(63 * LSB, abs=0.05 * PS)
        assert lane.steps[-1] == pytest.approx(LSB, abs=0.05 * PS)


def test_settling_of_the_last_cycle_is_measured():
    result = rows(lane_record(settle={(1, 7): 1.5 * PS}))
    assert result["settle_ps"] == pytest.approx(1.5, abs=0.05)
    assert result["settle_lane1_ps"] == pytest.approx(1.5, abs=0.05)
    assert result["inl_lane1_ps"] == pytest.approx(1.5 - 1.5 / 64, abs=0.05)


def test_lock_and_power_are_reported(even):
    result = rows(even)
    assert result["phase_error_ps"] == pytest.approx(37, abs=0.05)
    assert result["power_mw"] == pytest.approx(1.8 * 4.2, abs=1e-3)


# records and logs

def write_case(tmp_path, data, log=None):
    path = write_wrdata(tmp_path / "lanes.dat", data)
    (tmp_path / "run.log").write_text(log_text() if log is None else log)
    return path


def test_command_prints_figures(tmp_path, even):
    result = run(write_case(tmp_path, lane_record(bumps={(3, 9): -4 * PS})))
    assert result.returncode == 0, result.stderr
    assert f"inl_ps = {4 - 4 / 64:.3f}" in result.stdout
    assert "worst_lane = 3" in result.stdout
    assert "lane 3: INL" in result.stderr


def test_unsettled_code_fails(tmp_path):
    result = run(write_case(tmp_path, lane_record(settle={(0, 33): 3 * PS})))
    assert result.returncode == 1
    assert "lane 0 code 33 still moves 3.00 ps" in result.stderr
    assert "inl_ps" not in result.stdout


def test_missing_lane_edge_fails():
    with pytest.raises(WaveError, match="lane 2, code 5"):
        analyse(lane_record(drop=(2, 5)), schedule())


def test_lane_that_does_not_toggle_fails(even):
    data = dict(even)
    data["v(clk_lane1)"] = np.zeros_like(data["time"])
    with pytest.raises(WaveError, match="lane 1, code"):
        analyse(data, schedule())


def test_unlocked_loop_fails(even):
    data = dict(even)
    # vctrl still falls 10 mV every 20 cycles
    data["v(vctrl)"] = data["v(vctrl)"] - 0.25e6 * data["time"]
    with pytest.raises(WaveError, match="not locked before the first step"):
        analyse(data, schedule())


def test_window_flag_while_stepping_fails(even):
    data = dict(even)
    flag = (data["time"] > step_time() + 50e-9) & (data["time"] < step_time() + 51e-9)
    data["v(vc_hi)"] = np.where(flag, VDD, 0.0)
    with pytest.raises(WaveError, match="leaves lock while the lanes step"):
        analyse(data, schedule())


def test_record_ending_early_fails(even):
    end = step_time() + 100e-9
    data = {name: values[even["time"] < end] for name, values in even.items()}
    with pytest.raises(WaveError):
        analyse(data, schedule())


def test_schedule_is_read_from_the_log():
    found = read_schedule("noise\n" + log_text(cycles=4))
    assert found.cycles == 4
    assert found.boundary_cycles == BOUNDARY
    assert found.start == pytest.approx(step_time(), abs=1e-15)


def test_octant_windows_hold_longer():
    ends = schedule().ends(PERIOD)
    assert (ends[0] - step_time()) / PERIOD == pytest.approx(BOUNDARY)
    assert (ends[1] - ends[0]) / PERIOD == pytest.approx(CYCLES)
    assert (ends[8] - ends[7]) / PERIOD == pytest.approx(BOUNDARY)
    assert (ends[-1] - step_time()) / PERIOD == pytest.approx(8 * BOUNDARY + 56 * CYCLES)


@pytest.mark.parametrize("text, message", [
    ("window_cycles = 3\nboundary_cycles = 6\nwindows = 64\n", "steps_from_ns"),
    ("steps_from_ns = 70\nwindow_cycles = 3\nwindows = 64\n", "boundary_cycles"),
    ("steps_from_ns = 70\nwindow_cycles = 3\nboundary_cycles = 6\nwindows = 8\n",
     "every one of 64"),
    ("steps_from_ns = 0\nwindow_cycles = 3\nboundary_cycles = 6\nwindows = 64\n", "never started"),
    ("steps_from_ns = 70\nwindow_cycles = 1\nboundary_cycles = 6\nwindows = 64\n", "at least 2"),
    ("steps_from_ns = 70\nwindow_cycles = 3\nboundary_cycles = 1.5\nwindows = 64\n",
     "at least 2"),
    ("steps_from_ns = x7\nwindow_cycles = 3\nboundary_cycles = 6\nwindows = 64\n", "not a number"),
])
def test_bad_schedule_fails(text, message):
    with pytest.raises(WaveError, match=message):
        read_schedule(text)


def test_log_of_a_failed_deck_fails(tmp_path, even):
    result = run(write_case(tmp_path, even, (CASES / "lanes_unlocked.log").read_text()))
    assert result.returncode == 1
    assert "steps_from_ns" in result.stderr


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "lanes.dat"
    path.write_text((CASES / "lanes_garbled.dat").read_text())
    (tmp_path / "run.log").write_text(log_text())
    result = run(path)
    assert result.returncode == 1
    assert "not numeric" in result.stderr


def test_missing_lane_column_fails(tmp_path, even):
    data = dict(even)
    del data["v(clk_lane3)"]
    result = run(write_case(tmp_path, data))
    assert result.returncode == 1
    assert "v(clk_lane3)" in result.stderr


def test_missing_record_fails(tmp_path):
    (tmp_path / "run.log").write_text(log_text())
    result = run(tmp_path / "lanes.dat")
    assert result.returncode == 1
    assert "cannot read" in result.stderr


def test_lane_offset_is_sixteen_codes():
    assert [lanes_module.lane_code(lane, 60) for lane in range(LANES)] == [60, 12, 28, 44]


# band

def test_band_of_the_controller_passes(tmp_path, even):
    result = run(write_case(tmp_path, even))
    assert result.returncode == 0, result.stderr
    assert "loop_band = 2" in result.stdout.splitlines()


@pytest.mark.parametrize("band, corner", [(3, "tt"), (2, "ff"), (4, "ss")])
def test_record_in_another_band_than_the_controllers_fails(tmp_path, band, corner):
    # At 500 MHz the controller closes band 2 at tt, 0 at ss and 4 at ff against the model.
    result = run(write_case(tmp_path, lane_record(band=band)), corner=corner)
    assert result.returncode == 1
    assert f"the lanes ran in band {band}, but the controller closes band" in result.stderr


def test_band_check_without_a_corner_fails(tmp_path, even):
    result = run(write_case(tmp_path, even), corner=None)
    assert result.returncode == 2
    assert "SIGNOFF_CORNER" in result.stderr


def test_band_check_with_a_missing_parameter_set_fails(tmp_path, even):
    result = run(write_case(tmp_path, even), corner="nocorner")
    assert result.returncode == 1
    assert "cannot load the parameter set" in result.stderr
