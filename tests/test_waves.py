"""Waveform helper tests."""

import numpy as np
import pytest

from coupe.waves import (WaveError, crossings, mean_power, read_wrdata, sample_at, supplies,
                         window_edges)
from loopwave import clock, time_grid, write_wrdata

PS = 1e-12


# crossings

def test_clock_crossings_exact_at_uneven_steps():
    t = time_grid(20e-9, seed=3)
    rises = 1e-9 + 2e-9 * np.arange(9) + 13.7 * PS
    v = clock(t, rises, 2e-9, 1.71)
    assert np.ptp(np.diff(t)) > 10 * PS
    found = crossings(t, v, 1.71 / 2)
    assert found.size == rises.size
    assert np.max(np.abs(found - rises)) < 0.1 * PS


def test_falling_crossings_are_not_rising():
    t = time_grid(20e-9, seed=4)
    rises = 1e-9 + 2e-9 * np.arange(9)
    v = clock(t, rises, 2e-9, 1.8)
    falls = crossings(t, v, 0.9, rising=False)
    assert np.max(np.abs(falls - (rises + 1e-9))) < 0.1 * PS
    assert np.max(np.abs(crossings(t, v, 0.9) - rises)) < 0.1 * PS


def test_sine_crossings_at_uneven_steps():
    t = time_grid(10e-9, seed=5, shortest=2 * PS, longest=10 * PS)
    frequency, delay = 500e6, 123.4 * PS
    v = 0.9 + 0.9 * np.sin(2 * np.pi * frequency * (t - delay))
    expected_rises = delay + np.arange(5) / frequency
    expected_falls = expected_rises + 0.5 / frequency
    assert np.max(np.abs(crossings(t, v, 0.9) - expected_rises)) < 0.1 * PS
    assert np.max(np.abs(crossings(t, v, 0.9, rising=False) - expected_falls)) < 0.1 * PS


def test_crossing_level_follows_each_sample():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    vdd = np.array([1.8, 1.8, 1.6, 1.6])
    v = np.array([0.0, 0.0, 1.6, 1.6])
    # -0.9 V below the level at t = 1, +0.8 V above it at t = 2
    assert crossings(t, v, vdd / 2) == pytest.approx([1 + 0.9 / 1.7])


# sampling and power

def test_sample_at_interpolates_and_refuses_outside():
    t = np.array([0.0, 0.1, 0.7, 1.0])
    assert sample_at(t, 3 * t + 1, [0.05, 0.4, 1.0]) == pytest.approx([1.15, 2.2, 4.0])
    with pytest.raises(WaveError):
        sample_at(t, t, [1.2])


def test_mean_power_constant_current():
    t = time_grid(10e-9)
    assert mean_power(t, np.full_like(t, 1.8), np.full_like(t, -2e-3), 1e-9, 9e-9) \
        == pytest.approx(3.6e-3, rel=1e-9)


def test_mean_power_weights_uneven_steps():
    # Dense steps in the first half would pull a plain sample mean low.
    t = np.concatenate((np.linspace(0, 5e-9, 2001), np.linspace(5e-9, 10e-9, 21)[1:]))
    current = -(1e-3 + 2e-3 * t / 10e-9)
    assert mean_power(t, np.full_like(t, 1.71), current, 0.0, 10e-9) \
        == pytest.approx(1.71 * 2e-3, rel=1e-9)
    assert mean_power(t, np.full_like(t, 1.71), current, 2.5e-9, 7.5e-9) \
        == pytest.approx(1.71 * 2e-3, rel=1e-9)
    assert mean_power(t, np.full_like(t, 1.71), current, 0.0, 5e-9) \
        == pytest.approx(1.71 * 1.5e-3, rel=1e-9)


def test_window_edges_takes_last_whole_cycles():
    edges = np.arange(30.0)
    assert list(window_edges(edges, 20)) == list(range(9, 30))
    assert list(window_edges(edges, 20, start=2)) == list(range(2, 23))
    with pytest.raises(WaveError):
        window_edges(edges, 20, start=10)


# reading wrdata

def test_read_wrdata_names_and_values(tmp_path):
    path = tmp_path / "w.dat"
    path.write_text(" time            vdd             v(CK0)          vdd_rx#branch   i(vdd_pfd)\n"
                    " 0.0e+00  1.8  0.0 -1.0e-03 -2e-3\n 1.0e-10  1.8  0.9 -1.5e-03 -2e-3\n")
    data = read_wrdata(path, ["v(ck0)", "i(vdd_rx)"])
    assert list(data) == ["time", "v(vdd)", "v(ck0)", "i(vdd_rx)", "i(vdd_pfd)"]
    assert data["v(ck0)"] == pytest.approx([0.0, 0.9])
    assert data["i(vdd_rx)"] == pytest.approx([-1e-3, -1.5e-3])
    assert supplies(data) == {"rx": "i(vdd_rx)", "pfd": "i(vdd_pfd)"}


def test_read_wrdata_writes_back(tmp_path):
    t = np.linspace(0, 1e-9, 11)
    data = read_wrdata(write_wrdata(tmp_path / "w.dat", {"time": t, "v(a)": 2 * t}))
    assert data["v(a)"] == pytest.approx(2 * t)


@pytest.mark.parametrize("text, message", [
    (" 0 1\n 1 2\n", "header"),
    (" time v(a) v(a)\n 0 1 1\n 1 2 2\n", "repeated"),
    (" time v(a)\n 0 1\n 1 2\n", "missing column(s) v(b)"),
    (" time v(a) v(b)\n 0 1 1\n 1 x 2\n", "line 3 is not numeric"),
    (" time v(a) v(b)\n 0 1 1\n 1 2\n", "line 3 has 2 fields"),
    (" time v(a) v(b)\n 0 1 1\n 1 nan 2\n", "NaN"),
    (" time v(a) v(b)\n 0 1 1\n", "fewer than two"),
    (" time v(a) v(b)\n 0 1 1\n 2 1 1\n 1 1 1\n", "backwards on line 4"),
    ("", "header"),
])
def test_read_wrdata_refuses_garbled(tmp_path, text, message):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(WaveError, match=message.replace("(", r"\(").replace(")", r"\)")):
        read_wrdata(path, ["v(b)"])


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(WaveError, match="cannot read"):
        read_wrdata(tmp_path / "none.dat")
