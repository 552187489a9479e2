"""Tap spacing measurement tests on synthetic edges and records."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from coupe.taps import TAPS, figures, from_record, measure
from coupe.waves import WaveError
from loopwave import write_wrdata

ROOT = Path(__file__).resolve().parents[1]
PS = 1e-12
VDD = 1.8


def edges(period=2e-9, cycles=10, offsets=(0,) * TAPS, duties=(0.5,) * TAPS, start=1e-9,
          tap8_fall_shift=0.0):
    """ck0 and tap edges with tap k at k T/8 plus its offset in every cycle."""
    ck0_rise = start + period * np.arange(cycles + 2)
    ck0_fall = ck0_rise + period / 2
    rise, fall = [], []
    for k in range(TAPS):
        times = ck0_rise + (k + 1) * period / TAPS + offsets[k]
        rise.append(times)
        shift = tap8_fall_shift if k == TAPS - 1 else 0.0
        fall.append(times + duties[k] * period + shift)
    return ck0_rise, ck0_fall, rise, fall


def record(period=2e-9, cycles=10, offsets=(0,) * TAPS, step=2e-12, edge=50e-12):
    """A wrdata-like record of ck0 and the taps with linear edges."""
    ck0_rise, ck0_fall, rise, fall = edges(period, cycles, offsets)
    t = np.arange(0, ck0_rise[-1] + 2 * period, step)

    def square(rises, falls):
        corners = np.sort(np.concatenate([rises - edge / 2, rises + edge / 2,
                                          falls - edge / 2, falls + edge / 2]))
        levels = np.tile([0.0, VDD, VDD, 0.0], len(rises))
        return np.interp(t, corners, levels)

    data = {"time": t, "v(vdd)": np.full_like(t, VDD), "v(ck0)": square(ck0_rise, ck0_fall)}
    for k in range(TAPS):
        data[f"v(tap{k + 1})"] = square(rise[k], fall[k])
    return data


def run(*args):
    return subprocess.run([sys.executable, "-m", "coupe.taps", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, env=dict(os.environ))


# known answers

def test_even_taps_have_no_error():
    taps = measure(*edges())
    assert taps.spacing_error == pytest.approx(0, abs=1e-15)
    assert taps.phase_error == pytest.approx(0, abs=1e-15)


def test_wrap_interval_is_the_worst():
    # tap 1 late by 4 ps and tap 8 early by 9 ps: t9 - t8 = T/8 + 13 ps
    offsets = np.array([4, 4, 2, 0, 0, 0, 0, -9]) * PS
    taps = measure(*edges(offsets=offsets))
    assert taps.spacing_error == pytest.approx(13 * PS, abs=1e-15)
    assert taps.worst_interval == 9
    assert taps.phase_error == pytest.approx(-9 * PS, abs=1e-15)
    expected = np.array([0, -2, -2, 0, 0, 0, -9, 13]) * PS
    assert np.allclose(taps.interval_errors, expected, atol=1e-15)


@pytest.mark.parametrize("period", [2e-9, 1e-9])
def test_static_error_shows_seven_eighths_at_the_wrap(period):
    # a line 16 ps short spreads 2 ps over each stage and leaves 14 ps at the wrap
    offsets = -2 * PS * np.arange(1, TAPS + 1)
    taps = measure(*edges(period=period, offsets=offsets))
    assert taps.period == pytest.approx(period)
    assert taps.spacing_error == pytest.approx(14 * PS, abs=1e-15)
    assert taps.interval_errors[0] == pytest.approx(-2 * PS, abs=1e-15)
    assert taps.phase_error == pytest.approx(-16 * PS, abs=1e-15)


def test_swapped_taps_are_caught():
    ck0_rise, ck0_fall, rise, fall = edges()
    rise[2], rise[3] = rise[3], rise[2]
    fall[2], fall[3] = fall[3], fall[2]
    taps = measure(ck0_rise, ck0_fall, rise, fall)
    assert taps.spacing_error == pytest.approx(500 * PS, abs=1e-15)
    assert taps.worst_interval == 4


@pytest.mark.parametrize("slow, fast, worst", [(7, 3, 3), (3, 7, 6)])
def test_worst_is_picked_in_both_orders(slow, fast, worst):
    # stage 3 slow moves taps 3 to 8 late, stage 6 fast moves taps 6 to 8 early
    offsets = np.zeros(TAPS)
    offsets[2:] += slow * PS
    offsets[5:] -= fast * PS
    taps = measure(*edges(offsets=offsets))
    assert taps.spacing_error == pytest.approx(max(slow, fast) * PS, abs=1e-15)
    assert taps.worst_interval == worst
    assert taps.interval_errors[7] == pytest.approx((fast - slow) * PS, abs=1e-15)


def test_duty_and_split():
    duties = (0.48, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.53)
    taps = measure(*edges(duties=duties, tap8_fall_shift=-20 * PS))
    assert 100 * taps.duty[0] == pytest.approx(48)
    assert 100 * taps.duty[7] == pytest.approx(53 - 1)
    assert taps.split == pytest.approx(20 * PS + (0.5 - 0.53) * 2e-9, abs=1e-15)


# records

def test_record_gives_the_known_answer():
    offsets = np.array([4, 4, 2, 0, 0, 0, 0, -9]) * PS
    rows = dict(figures(from_record(record(offsets=offsets))))
    assert rows["spacing_error_ps"] == pytest.approx(13, abs=0.01)
    assert rows["worst_interval"] == 9
    assert rows["phase_error_ps"] == pytest.approx(-9, abs=0.01)
    assert rows["tap_duty_1_pct"] == pytest.approx(50, abs=0.01)


def run_early_taps(tmp_path, log):
    """Taps each 2 ps earlier than the last (tap 8 16 ps early), with the deck's log beside them."""
    path = write_wrdata(tmp_path / "taps.dat", record(offsets=-2 * PS * np.arange(1, 9)))
    (tmp_path / "run.log").write_text(log)
    return run(path)


def test_command_prints_figures(tmp_path):
    result = run_early_taps(tmp_path, "held 0\nlock_point_ps = -16\nsettled = 1\n")
    assert result.returncode == 0, result.stderr
    assert "spacing_error_ps = 14.000" in result.stdout
    assert "lock_residual_ps = 0.000" in result.stdout.replace("-0.000", "0.000")


def test_taps_move_to_the_fitted_lock_point(tmp_path):
    # tap 8 reads 16 ps early; the deck's fit puts the lock point 2 ps further, at -18 ps
    result = run_early_taps(tmp_path, "lock_point_ps = -18\n")
    assert result.returncode == 0, result.stderr
    assert "lock_residual_ps = -2.000" in result.stdout
    assert "spacing_error_measured_ps = 14.000" in result.stdout
    # wrap interval 14 + 7/8 2 ps, inner intervals -2 - 2/8 ps
    assert "spacing_error_ps = 15.750" in result.stdout
    assert "interval_error_2_ps = -2.250" in result.stdout
    assert "phase_error_ps = -18.000" in result.stdout


def test_stretch_keeps_duty_and_moves_tap_k_by_k_eighths():
    taps = measure(*edges())
    moved = taps.stretched(8 * PS)
    assert np.allclose(moved.rise - taps.rise, PS * np.arange(1, 9))
    assert np.allclose(moved.duty, taps.duty)
    assert moved.phase_error == pytest.approx(taps.phase_error + 8 * PS, abs=1e-15)


def test_lock_point_far_from_the_judged_cycles_fails(tmp_path):
    result = run_early_taps(tmp_path, "lock_point_ps = -20\n")
    assert result.returncode == 1
    assert "from the fitted lock point" in result.stderr


def test_missing_lock_point_fails(tmp_path):
    path = write_wrdata(tmp_path / "taps.dat", record())
    (tmp_path / "run.log").write_text("settled = 1\n")
    result = run(path)
    assert result.returncode == 1
    assert "no 'lock_point_ps = ' line" in result.stderr


# bad input

def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "none.dat")
    assert result.returncode == 1
    assert "cannot read" in result.stderr


def test_missing_tap_column_fails(tmp_path):
    data = record()
    del data["v(tap5)"]
    result = run(write_wrdata(tmp_path / "taps.dat", data))
    assert result.returncode == 1
    assert "v(tap5)" in result.stderr


def test_garbled_value_fails(tmp_path):
    path = write_wrdata(tmp_path / "taps.dat", record())
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run(path)
    assert result.returncode == 1
    assert "not numeric" in result.stderr


def test_stuck_tap_fails():
    data = record()
    data["v(tap3)"] = np.zeros_like(data["time"])
    with pytest.raises(WaveError, match="tap3"):
        from_record(data)


def test_short_record_fails():
    with pytest.raises(WaveError, match="whole cycles"):
        measure(*edges(cycles=3))


def test_missing_tap_edge_fails():
    ck0_rise, ck0_fall, rise, fall = edges()
    rise[5] = np.delete(rise[5], 8)
    with pytest.raises(WaveError, match="tap6 rise"):
        measure(ck0_rise, ck0_fall, rise, fall)
