"""Edge-by-edge loop model"""

import copy
import json
import math

import numpy as np
import pytest

from model.dll import (DutyLoop, Loop, Params, ParamsError, bandwidth_hz, drift_margin, lock_vctrl, loop_gain,
                       search_band)

PERIOD = 2e-9
KD = 1e-9          # s/V, so 1 ps/mV
CURRENT = 100e-6
CAP = 2e-12


def synthetic(current=CURRENT):
    """A linear line, flat pump and capacitance, equal reset pulses."""
    grid = np.linspace(0.3, 1.4, 12)
    delay = [[2.2e-9 + 0.3e-9 * (band - 2) - KD * (v - 0.85) for v in grid] for band in range(8)]
    pump_grid = np.linspace(0.2, 1.5, 5)
    return {
        "generator": "tests/test_model_dll.py",
        "corner": "test",
        "vdd": 1.8,
        "vctrl_v": list(grid),
        "delay_s": delay,
        "cap_f": [[CAP] * len(grid) for _ in range(8)],
        "pump": {"vctrl_v": list(pump_grid), "i_up_a": [current] * 5, "i_dn_a": [current] * 5,
                 "leak_a": [0.0] * 5},
        "preset": {"hi_v": 1.3, "hi_ohm": 10e3, "lo_v": 0.4, "lo_ohm": 10e3, "search_v": 0.7, "search_ohm": 20e3},
        "window": {"lo_on_v": 0.37, "lo_off_v": 0.375, "hi_off_v": 1.325, "hi_on_v": 1.33},
        "flop": {"setup_rise_s": 0.0, "setup_fall_s": 0.0},
        "receiver": {"delay_s": 90e-12, "duty": 0.5},
        "detector": {"reset_up_s": 250e-12, "reset_dn_s": 250e-12, "first_skip_below_s": 0.0,
                     "first_dn_lead_s": [0.0, 500e-12], "first_dn_width_s": [250e-12, 750e-12],
                     "period_s": PERIOD},
        "fine": {"early_s": -45e-12, "late_s": 45e-12},
        "duty": {"trim_codes": [16, 0, 31], "duty_pct": [50.0, 46.0, 53.875], "step_pct": 0.25,
                 "tau_s": 400e-9},
    }


def locked_loop(params, band=2):
    loop = Loop(params, 1 / PERIOD)
    loop.force_vctrl = lock_vctrl(params, band, 1 / PERIOD)
    for _ in range(3):
        loop.edge(band, 1, 0, 0)
    loop.force_vctrl = None
    return loop


def step_response(params, cycles=30):
    loop = locked_loop(params)
    loop.fref_hz = 1 / (PERIOD + 40e-12)
    return np.array([loop.edge(2, 1, 0, 0).error_s for _ in range(cycles)])


def test_error_decays_by_the_loop_gain():
    params = Params(synthetic())
    gain = loop_gain(params, 2, 1 / PERIOD)
    print(f"g = {gain:.4f}")
    assert gain == pytest.approx(KD * CURRENT / CAP, rel=1e-6)
    errors = step_response(params)
    assert errors[0] == pytest.approx(-40e-12, rel=1e-6)
    expected = errors[0] * (1 - gain) ** np.arange(len(errors))
    assert np.allclose(errors, expected, rtol=1e-6, atol=1e-16)


def test_doubled_current_doubles_the_gain():
    single = Params(synthetic())
    double = Params(synthetic(current=2 * CURRENT))
    ratio = loop_gain(double, 2, 1 / PERIOD) / loop_gain(single, 2, 1 / PERIOD)
    assert ratio == pytest.approx(2.0, rel=1e-6)
    errors = step_response(double)
    decay = errors[1:] / errors[:-1]
    assert np.allclose(decay, 1 - 2 * KD * CURRENT / CAP, rtol=1e-6)


def test_bandwidth_follows_the_gain():
    params = Params(synthetic())
    expected = KD * CURRENT / CAP / PERIOD / (2 * math.pi)
    assert bandwidth_hz(params, 2, 1 / PERIOD) == pytest.approx(expected, rel=1e-6)


def test_long_line_raises_vctrl_and_short_line_lowers_it():
    params = Params(synthetic())
    lock = lock_vctrl(params, 2, 1 / PERIOD)
    for start, sign in ((lock - 0.2, 1), (lock + 0.2, -1)):
        loop = locked_loop(params)
        loop.vctrl = start
        out = loop.edge(2, 1, 0, 0)
        assert math.copysign(1, out.error_s) == sign
        assert math.copysign(1, loop.vctrl - start) == sign


def test_first_pulse_after_en_is_down():
    data = synthetic()
    params = Params(data)
    loop = Loop(params, 1 / PERIOD)
    loop.vctrl = lock_vctrl(params, 2, 1 / PERIOD) + 0.1
    loop.edge(2, 0, 0, 0)
    out = loop.edge(2, 1, 0, 0)
    assert out.dn_s == pytest.approx(-out.error_s + 250e-12)

    # a skipped ref edge adds a period and swallows the next comparison
    data["detector"]["first_skip_below_s"] = 1e-9
    data["detector"]["first_dn_width_s"] = [PERIOD + 250e-12, PERIOD + 750e-12]
    loop = Loop(Params(data), 1 / PERIOD)
    loop.vctrl = lock_vctrl(params, 2, 1 / PERIOD) + 0.1
    loop.edge(2, 0, 0, 0)
    out = loop.edge(2, 1, 0, 0)
    assert out.dn_s == pytest.approx(-out.error_s + PERIOD + 250e-12)
    follow = loop.edge(2, 1, 0, 0)
    assert follow.up_s == 0 and follow.dn_s == 0


def test_line_that_starts_long_pairs_each_feedback_edge_with_the_next_ref_edge():
    # The start latch opens on the first feedback edge, after the ref edge it belongs to, so the
    # detector leads with the feedback edge by T - error and vctrl runs toward the slow end.
    params = Params(synthetic())
    loop = Loop(params, 1 / PERIOD)
    loop.vctrl = lock_vctrl(params, 2, 1 / PERIOD) - 0.3
    loop.edge(2, 0, 0, 0)
    start = loop.vctrl
    outs = [loop.edge(2, 1, 0, 0) for _ in range(5)]
    for out in outs:
        assert out.error_s > 0
        assert out.up_s == pytest.approx(250e-12)
        assert out.dn_s == pytest.approx(250e-12 + PERIOD - out.error_s)
    assert loop.vctrl < start
    assert np.all(np.diff([out.error_s for out in outs]) > 0)

    # after en falls the pairing is forgotten, and a line that starts short compares as usual
    loop.edge(2, 0, 0, 0)
    loop.vctrl = lock_vctrl(params, 2, 1 / PERIOD) + 0.1
    loop.edge(2, 0, 0, 0)
    out = loop.edge(2, 1, 0, 0)
    assert out.error_s < 0 and out.dn_s == pytest.approx(-out.error_s + 250e-12)


def test_late_pairing_ends_when_the_line_is_short():
    params = Params(synthetic())
    loop = Loop(params, 1 / PERIOD)
    loop.vctrl = lock_vctrl(params, 2, 1 / PERIOD) - 0.01
    loop.edge(2, 0, 0, 0)
    assert loop.edge(2, 1, 0, 0).dn_s > PERIOD / 2
    loop.force_vctrl = lock_vctrl(params, 2, 1 / PERIOD) + 0.05
    out = loop.edge(2, 1, 0, 0)
    assert out.error_s < 0
    assert out.up_s == pytest.approx(250e-12) and out.dn_s == pytest.approx(250e-12 - out.error_s)


def pattern_at(params, delay):
    loop = Loop(params, 1 / PERIOD)
    return loop.pattern(delay)


# Tap 8 switches exactly on the sampling edge at T and 1.5 T, so those cases sit 20 ps off it.
@pytest.mark.parametrize("delay, expected", [
    (0.5 * PERIOD, (0, 0, 0, 0, 0, 0, 0, 0)),
    (PERIOD - 20e-12, (0, 0, 0, 0, 1, 1, 1, 1)),
    (PERIOD + 20e-12, (0, 0, 0, 1, 1, 1, 1, 0)),
    (1.5 * PERIOD - 20e-12, (0, 0, 1, 1, 1, 0, 0, 0)),
])
def test_flop_pattern(delay, expected):
    assert pattern_at(Params(synthetic()), delay) == expected


def test_flop_offset_moves_the_sample_earlier():
    data = synthetic()
    data["flop"] = {"setup_rise_s": 50e-12, "setup_fall_s": 50e-12}
    q = pattern_at(Params(data), PERIOD)
    assert q[7] == 0 and q[3] == 1
    data["flop"] = {"setup_rise_s": -50e-12, "setup_fall_s": -50e-12}
    q = pattern_at(Params(data), PERIOD)
    assert q[7] == 1 and q[3] == 0


# Tap 8 is inside the window for errors from -45 to +45 ps. Near 2T the early flop sees tap 8's
# rise a period late and reads inside again, and near T/2 both flops see the tap at its middle.
@pytest.mark.parametrize("delay, expected", [
    (PERIOD - 60e-12, (1, 1)),
    (PERIOD - 40e-12, (0, 1)),
    (PERIOD, (0, 1)),
    (PERIOD + 40e-12, (0, 1)),
    (PERIOD + 60e-12, (0, 0)),
    (2 * PERIOD - 20e-12, (0, 1)),
    (0.5 * PERIOD, (1, 0)),
])
def test_fine_window_flops(delay, expected):
    loop = Loop(Params(synthetic()), 1 / PERIOD)
    assert loop.fine(delay) == expected


def test_fine_window_flops_follow_the_high_time():
    # A line of 0.6 T rises 800 ps before the edge, past the 600 ps high time of a 30% duty
    params = Params(synthetic())
    assert Loop(params, 1 / PERIOD).fine(0.6 * PERIOD) == (1, 1)
    assert Loop(params, 1 / PERIOD, duty=0.3).fine(0.6 * PERIOD) == (0, 0)


def test_edge_carries_the_fine_window():
    params = Params(synthetic())
    loop = Loop(params, 1 / PERIOD)
    lock = lock_vctrl(params, 2, 1 / PERIOD)
    for offset, expected in ((0.0, (0, 1)), (-0.1, (0, 0)), (0.1, (1, 1))):
        # 100 mV is 100 ps on the synthetic line, a lower vctrl is a longer line
        loop.force_vctrl = lock + offset
        out = loop.edge(2, 1, 0, 0)
        print(f"error {out.error_s * 1e12:+.1f} ps: early {out.early}, late {out.late}")
        assert (out.early, out.late) == expected
        assert (out.early, out.late) == loop.fine(loop.delay(2, out.vctrl))


def test_closed_loop_needs_the_fine_window():
    data = synthetic()
    del data["fine"]
    params = Params(data)
    assert not params.has_fine
    loop = Loop(params, 1 / PERIOD)
    out = loop.edge(2, 0, 1, 0)
    assert out.early is None and out.late is None
    with pytest.raises(ParamsError, match="fine"):
        loop.edge(2, 1, 0, 0)


def test_charge_scale_scales_the_gain():
    params = Params(synthetic())
    gain = loop_gain(params, 2, 1 / PERIOD)
    loop = locked_loop(params)
    loop.charge_scale = 0.25
    loop.fref_hz = 1 / (PERIOD + 40e-12)
    errors = np.array([loop.edge(2, 1, 0, 0).error_s for _ in range(10)])
    assert np.allclose(errors[1:] / errors[:-1], 1 - 0.25 * gain, rtol=1e-6)


def test_window_hysteresis():
    loop = Loop(Params(synthetic()), 1 / PERIOD)
    assert loop.window(0.372) == (0, 0)
    assert loop.window(0.36) == (1, 0)
    assert loop.window(0.372) == (1, 0)
    assert loop.window(0.38) == (0, 0)
    assert loop.window(1.328) == (0, 0)
    assert loop.window(1.34) == (0, 1)
    assert loop.window(1.328) == (0, 1)


def test_preset_settles_with_its_time_constant():
    params = Params(synthetic())
    loop = Loop(params, 1 / PERIOD)
    loop.vctrl = 0.4
    cycles = int(round(10e3 * CAP / PERIOD))
    for _ in range(cycles):
        loop.edge(0, 0, 1, 0)
    assert loop.vctrl == pytest.approx(1.3 - 0.9 * math.exp(-1), abs=2e-3)
    loop.preset_tau_s = 4 * 10e3 * CAP
    loop.vctrl = 0.4
    for _ in range(cycles):
        loop.edge(0, 0, 1, 0)
    assert loop.vctrl == pytest.approx(1.3 - 0.9 * math.exp(-0.25), abs=2e-3)


def test_both_enables_select_the_search_level():
    params = Params(synthetic())
    loop = Loop(params, 1 / PERIOD)
    loop.vctrl = 1.3
    cycles = int(round(20e3 * CAP / PERIOD))
    for _ in range(cycles):
        loop.edge(0, 0, 1, 1)
    assert loop.vctrl == pytest.approx(0.7 + 0.6 * math.exp(-1), abs=2e-3)
    assert params.preset_level(1, 0) == (1.3, 10e3)
    assert params.preset_level(0, 1) == (0.4, 10e3)
    assert params.preset_tau_s == pytest.approx(20e3 * CAP)


# The synthetic line is D = 2.2 ns + 0.3 ns (band - 2) - 1 ps/mV (vctrl - 0.85 V)
def test_search_closes_the_first_band_long_at_the_search_level():
    params = Params(synthetic())
    # at 2 ns band 1 reads 2.05 ns at 0.7 V and locks 50 mV above it
    assert search_band(params, 1 / PERIOD) == 1
    assert lock_vctrl(params, 1, 1 / PERIOD) == pytest.approx(0.75, abs=1e-6)
    # at 3.55 ns band 7 reads 3.85 ns at 0.7 V, band 6 only 3.55 ns less 1 ps
    assert search_band(params, 1 / 3.55e-9) == 7


def test_search_reads_band_7_at_the_slow_preset():
    params = Params(synthetic())
    # band 7 is 3.85 ns at the search level and 4.15 ns at the slow preset
    assert search_band(params, 1 / 4.0e-9) == 7
    assert search_band(params, 1 / 4.3e-9) is None


def test_search_falls_back_when_the_fast_preset_reads_long():
    data = synthetic()
    data["preset"]["search_v"] = 1.2
    params = Params(data)
    # band 2 is 1.85 ns at 1.2 V and 1.75 ns at 1.3 V, so at 1.7 ns it reads long at both
    assert search_band(params, 1 / 1.7e-9) == 1


def test_range_check_stops_above_every_band():
    params = Params(synthetic())
    # band 0 at the fast preset is 1.15 ns and at the window's fast end 1.12 ns
    assert search_band(params, 1 / 1.0e-9) is None


def test_drift_margin_both_ways():
    params = Params(synthetic())
    # band 2 at 2 ns: 1.72 ns at vc_hi (1.33 V) and 2.68 ns at vc_lo (0.37 V)
    slower, faster = drift_margin(params, 2, 1 / PERIOD)
    assert slower == pytest.approx(2.0 / 1.72 - 1, rel=1e-3)
    assert faster == pytest.approx(1 - 2.0 / 2.68, rel=1e-3)
    # band 1 at 2 ns locks 0.3 V lower: 1.42 ns at vc_hi and 2.38 ns at vc_lo
    slower, faster = drift_margin(params, 1, 1 / PERIOD)
    assert slower == pytest.approx(2.0 / 1.42 - 1, rel=1e-3)
    assert faster == pytest.approx(1 - 2.0 / 2.38, rel=1e-3)
    with pytest.raises(ValueError):
        drift_margin(params, 7, 1 / PERIOD)


@pytest.mark.parametrize("order", [(400e6, 500e6), (500e6, 400e6)])
def test_bench_prints_the_worst_drift_margin(capsys, order):
    from model import bench
    params = Params(synthetic())
    # band 2 at 500 MHz leaves 16.3% slower, band 4 at 400 MHz locks at 1.15 V with 7.8%
    bands = {fref: (2 if fref == 500e6 else 4) for fref in order}
    bench.print_drift_margins(params, bands)
    out = capsys.readouterr().out
    worst = min(min(drift_margin(params, band, fref)) for fref, band in bands.items())
    assert f"drift_margin_pct = {100 * worst:.6g}" in out
    assert "drift_margin_up_pct_400mhz" in out and "drift_margin_down_pct_500mhz" in out
    assert worst == pytest.approx(min(drift_margin(params, 4, 400e6)), rel=1e-9)


def test_bench_drift_margin_without_a_lock_prints_no_figure(capsys):
    from model import bench
    bench.print_drift_margins(Params(synthetic()), {})
    out = capsys.readouterr().out
    assert "drift_margin_pct =" not in out and "is not known" in out


def test_bench_drift_margin_where_the_model_holds_no_lock_fails():
    from model import bench
    with pytest.raises(bench.BenchError):
        bench.print_drift_margins(Params(synthetic()), {500e6: 7})


def test_delay_scale_and_forced_vctrl():
    params = Params(synthetic())
    loop = Loop(params, 1 / PERIOD)
    loop.force_vctrl = 0.85
    out = loop.edge(2, 1, 0, 0)
    assert out.vctrl == 0.85 and out.error_s == pytest.approx(0.2e-9)
    loop.delay_scale = 1.1
    assert loop.edge(2, 1, 0, 0).error_s == pytest.approx(2.2e-9 * 1.1 - PERIOD)
    assert loop.time_s == pytest.approx(2 * PERIOD)


def test_duty_loop():
    params = Params(synthetic())
    duty = DutyLoop(params)
    assert duty.advance(31, 5 * 400e-9) == 1
    assert duty.advance(0, 5 * 400e-9) == 0
    # one time constant from +3.875% toward -4% leaves the filter above zero
    duty = DutyLoop(params)
    duty.advance(31, 20 * 400e-9)
    assert duty.advance(0, 0.3 * 400e-9) == 1
    assert DutyLoop(params, offset_pct=-1.0).advance(18, 1e-5) == 0
    assert DutyLoop(params, offset_pct=1.0).advance(14, 1e-5) == 1


def test_missing_file_fails(tmp_path):
    with pytest.raises(ParamsError):
        Params.load(tmp_path / "absent.json")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text('{"vdd": 1.8, "delay_s": [')
    with pytest.raises(ParamsError):
        Params.load(path)


@pytest.mark.parametrize("damage", [
    lambda d: d.pop("delay_s"),
    lambda d: d["delay_s"].pop(),
    lambda d: d["cap_f"][3].__setitem__(0, -1e-12),
    lambda d: d["pump"].__setitem__("i_up_a", "fast"),
    lambda d: d["window"].__setitem__("lo_on_v", 1.5),
    lambda d: d.pop("flop"),
    lambda d: d.__setitem__("vctrl_v", d["vctrl_v"][::-1]),
    lambda d: d["detector"].pop("first_dn_width_s"),
    lambda d: d["preset"].pop("search_v"),
    lambda d: d["preset"].__setitem__("search_v", 1.35),
    lambda d: d["fine"].pop("early_s"),
    lambda d: d["fine"].__setitem__("late_s", "late"),
    lambda d: d["fine"].__setitem__("late_s", 2e-9),
    lambda d: d["fine"].__setitem__("early_s", 45e-12),
    lambda d: d["fine"].__setitem__("early_s", 60e-12),
    lambda d: d.__setitem__("fine", [-45e-12, 45e-12]),
])
def test_damaged_parameters_fail(tmp_path, damage):
    data = copy.deepcopy(synthetic())
    damage(data)
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ParamsError):
        Params.load(path)


def test_committed_sets_load():
    from pathlib import Path
    folder = Path(__file__).parent / "cases"
    sets = sorted(folder.glob("params_*.json"))
    for path in sets:
        params = Params.load(path)
        assert "generator" in params.data
        print(f"{path.name}: band 0 {params.delay(0, params.pre_hi_v) * 1e12:.0f} ps at the fast preset")


def test_delay_passes_the_levels_with_a_continuous_slope():
    data = synthetic()
    grid = np.array(data["vctrl_v"])
    data["delay_s"] = [list(2e-9 + 1e-9 * (1.4 - grid) ** 2) for _ in range(8)]
    params = Params(data)
    for v, d in zip(grid, data["delay_s"][0]):
        assert params.delay(0, v) == pytest.approx(d, rel=1e-12)
    knot = grid[5]
    below, above = params.delay_slope(0, knot - 1e-6), params.delay_slope(0, knot + 1e-6)
    assert below == pytest.approx(above, rel=1e-3)
    assert below == pytest.approx(-2e-9 * (1.4 - knot), rel=0.05)
    fine = np.linspace(grid[0], grid[-1], 200)
    assert np.all(np.diff([params.delay(0, v) for v in fine]) <= 0)


def test_bench_prints_the_gain_range_over_the_search_choices(capsys):
    from model import bench
    data = synthetic()
    # pump current rising with vctrl, so the gain differs between lock points
    data["pump"]["i_up_a"] = data["pump"]["i_dn_a"] = [50e-6, 75e-6, 100e-6, 125e-6, 150e-6]
    params = Params(data)
    gains = [loop_gain(params, search_band(params, fref), fref) for fref in bench.GAIN_FREQUENCIES]
    bench.print_gain_range(params)
    out = capsys.readouterr().out
    assert f"loop_gain_min = {min(gains):.6g}" in out
    assert f"loop_gain_max = {max(gains):.6g}" in out
    assert max(gains) > 1.2 * min(gains)
    assert "outside" not in out


def test_bench_names_a_gain_outside_the_plan(capsys):
    from model import bench
    bench.print_gain_range(Params(synthetic(current=10e-6)))
    assert "loop gain outside 0.02 to 0.2" in capsys.readouterr().out
