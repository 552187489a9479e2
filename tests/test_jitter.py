"""Random jitter estimate"""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from model import jitter

CASES = Path(__file__).parent / "cases"
FREF = 500e6


def test_flat_phase_noise_gives_analytic_rms():
    # rms = sqrt(2 L (f2 - f1)) / (2 pi f0), here 7.118 ps
    print("integrating a flat -120 dBc/Hz from 1 kHz to 250 MHz")
    frequency = np.logspace(3, math.log10(250e6), 60)
    level = -120.0
    result = jitter.rms_jitter(frequency, np.full(len(frequency), level), FREF)
    expected = math.sqrt(2 * 10 ** (level / 10) * (250e6 - 1e3)) / (2 * math.pi * FREF)
    assert result == pytest.approx(expected, rel=1e-9)
    assert result == pytest.approx(7.118e-12, rel=1e-3)


def test_one_over_f_phase_noise_gives_log_area():
    print("integrating L(f) = -60 dBc/Hz at 1 kHz falling 10 dB a decade")
    frequency = np.logspace(3, math.log10(250e6), 30)
    level = -60 - 10 * np.log10(frequency / 1e3)
    result = jitter.rms_jitter(frequency, level, FREF)
    area = 1e-6 * 1e3 * math.log(250e6 / 1e3)
    assert result == pytest.approx(math.sqrt(2 * area) / (2 * math.pi * FREF), rel=1e-9)


def test_band_must_be_covered():
    print("a spectrum that stops at 100 MHz must be refused")
    frequency = np.logspace(3, 8, 20)
    with pytest.raises(jitter.JitterError):
        jitter.rms_jitter(frequency, np.full(len(frequency), -120.0), FREF)


def test_white_timing_density_round_trip():
    # 1 ps rms per cycle, white over 0 to fref/2, must integrate back to 1 ps
    print("white timing jitter of 1 ps a cycle over the whole band")
    frequency = np.logspace(-2, math.log10(FREF / 2), 50)
    density = np.full(len(frequency), 2 * (1e-12) ** 2 / FREF)
    noise = jitter.phase_noise_dbc(density, FREF)
    result = jitter.rms_jitter(frequency, noise, FREF, frequency[0], frequency[-1])
    assert result == pytest.approx(1e-12, rel=1e-6)


def test_loop_weights_are_low_and_high_pass():
    gain = 0.063
    corner = gain * FREF / (2 * math.pi)
    print(f"first-order loop, corner {corner / 1e6:.2f} MHz")
    frequency = np.array([1e3, corner, 200e6])
    low, high, receiver = jitter.loop_transfers(frequency, gain, FREF)

    # line noise is suppressed well inside the loop bandwidth
    assert high[0] < 1e-4
    assert high[2] == pytest.approx(1, abs=0.1)

    # pump noise passes inside the bandwidth and is filtered outside it
    assert low[0] == pytest.approx(1, abs=1e-4)
    assert low[2] < 0.01

    # both halves are 3 dB at the corner, and receiver noise passes within the gain
    assert low[1] == pytest.approx(0.5, rel=0.1)
    assert high[1] == pytest.approx(0.5, rel=0.1)
    assert np.all(abs(receiver - 1) < 2.5 * gain)


def test_swapped_filters_are_caught():
    gain = 0.063
    grid = np.array([1e3, 1e4, 100e6, 250e6])
    raw = np.full(len(grid), 1e-30)
    print("each source weighted by its own path through the loop")
    weighted = jitter.combine(grid, FREF, gain, {"line_flicker": raw, "pump": raw,
                                                 "line_thermal": raw, "receiver": raw})

    # line noise through the high-pass, pump noise through the low-pass
    for name in ("line_flicker", "line_thermal"):
        assert np.all(weighted[name][:2] < 1e-4 * raw[:2])
        assert np.all(abs(weighted[name][2:] / raw[2:] - 1) < 0.1)
    assert np.all(abs(weighted["pump"][:2] / raw[:2] - 1) < 1e-3)
    assert np.all(weighted["pump"][2:] < 0.01 * raw[2:])

    # the receiver passes at every offset
    assert np.all(abs(weighted["receiver"] / raw - 1) < 0.15)


def test_gated_noise_counts_duty_for_white_and_duty_squared_for_slow():
    frequency = np.logspace(3, 11, 40)
    grid = np.array([1e4, 1e5])
    duty = 0.13
    print(f"pump noise gated at {duty:.0%} of each cycle")
    white = jitter.gated_density(frequency, np.full(len(frequency), 1e-22), duty, FREF, grid)
    assert white == pytest.approx(duty * 1e-22, rel=0.05)
    slow = np.where(frequency < 1e8, 1e-22, 1e-40)
    gated = jitter.gated_density(frequency, slow, duty, FREF, grid)
    assert gated == pytest.approx(duty ** 2 * 1e-22, rel=0.01)


def test_noise_file_is_read():
    print("reading the committed noise spectrum of one device")
    frequency, white, flicker = jitter.device_noise(CASES / "jitter_noise_good.raw")
    assert len(frequency) == 3
    assert list(flicker) == ["m.xa.mn"]
    assert flicker["m.xa.mn"][0] == pytest.approx(9e-22)
    assert white == pytest.approx(4e-24 - 1e-26, rel=1e-6)


@pytest.mark.parametrize("name", ["jitter_noise_garbled.raw", "jitter_noise_short.raw",
                                  "jitter_noise_integrated.raw", "jitter_noise_missing.raw"])
def test_bad_noise_file_fails(name):
    print(f"{name} must be refused")
    with pytest.raises(jitter.JitterError):
        jitter.device_noise(CASES / name)


def test_crossings_are_interpolated():
    print("crossing times of a sampled ramp and its fall")
    t = np.linspace(0, 1e-9, 101)
    v = np.clip((t - 0.2e-9) / 0.2e-9, 0, 1) - np.clip((t - 0.6e-9) / 0.2e-9, 0, 1)
    assert jitter.crossings(t, v, 0.5, True)[0] == pytest.approx(0.3e-9, abs=1e-15)
    assert jitter.crossings(t, v, 0.5, False)[0] == pytest.approx(0.7e-9, abs=1e-15)


def test_white_variance_from_sensitivity():
    # a flat 1000 s/C over 100 ps with 1e-22 A2/Hz gives 0.5 * 1e6 * 1e-22 * 1e-10
    print("per-cycle variance of a flat sensitivity window")
    isf = {"phase_s": np.linspace(0, 100e-12, 11).tolist(), "isf_s_per_c": [1000.0] * 11}
    frequency = np.array([1e3, 1e6])
    sources = [(1e-22, {"m1": np.array([1e-20, 1e-23])})] * 11
    variance, flicker = jitter.node_jitter(isf, sources, frequency)
    assert variance == pytest.approx(0.5 * 1e6 * 1e-22 * 100e-12, rel=1e-9)
    assert flicker[0] == pytest.approx((1000 * 1e-10) ** 2 * 1e-20, rel=1e-9)


def test_missing_params_file_fails(tmp_path):
    print("a parameter file that is not there must be refused")
    with pytest.raises(jitter.JitterError):
        jitter.load_params(tmp_path / "params.json")


def test_failed_simulation_raises(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    print("a deck with an unknown model must raise")
    deck = "broken deck\nm1 d g 0 0 nomodel w=1u l=1u\nvd d 0 1\nvg g 0 1\n.op\n.end\n"
    with pytest.raises(jitter.JitterError):
        jitter.run_deck(tmp_path, "broken", deck, ["never.dat"])
