"""Characterisation helpers and the model bench's loop deck"""

import numpy as np
import pytest

from model import bench, characterise
from model.characterise import CharacterisationError


def test_crossings_of_a_known_ramp():
    t = np.linspace(0.1e-9, 10e-9, 991)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * t / 4e-9)
    rises = characterise.crossings(t, v, 0.9, rising=True)
    falls = characterise.crossings(t, v, 0.9, rising=False)
    assert np.allclose(rises, [4e-9, 8e-9], atol=0.1e-12)
    assert np.allclose(falls, [2e-9, 6e-9], atol=0.1e-12)


def test_crossings_interpolate_between_points():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 1.0, 3.0])
    assert characterise.crossings(t, v, 2.0) == pytest.approx([1.5])
    assert len(characterise.crossings(t, v, 2.0, rising=False)) == 0


def test_flip_point_in_both_orders():
    samples = [(-100e-12, True), (-60e-12, True), (-20e-12, False), (20e-12, False)]
    assert characterise.flip_point(samples, "rise") == pytest.approx(-40e-12)
    assert characterise.flip_point(samples[::-1], "rise") == pytest.approx(-40e-12)


def test_flip_point_needs_both_outcomes():
    with pytest.raises(CharacterisationError):
        characterise.flip_point([(0.0, True), (1e-12, True)], "rise")
    with pytest.raises(CharacterisationError):
        characterise.flip_point([(0.0, False), (1e-12, True)], "rise")


def test_window_edge_in_both_orders():
    samples = [(-60e-12, True), (-50e-12, True), (-40e-12, False), (30e-12, False)]
    assert characterise.window_edge(samples, "early") == pytest.approx(-45e-12)
    assert characterise.window_edge(samples[::-1], "early") == pytest.approx(-45e-12)


def test_window_edge_needs_both_reads_in_order():
    with pytest.raises(CharacterisationError, match="never changes"):
        characterise.window_edge([(0.0, False), (1e-12, False)], "late")
    with pytest.raises(CharacterisationError, match="not monotonic"):
        characterise.window_edge([(0.0, False), (1e-12, True)], "late")


def test_fine_deck_moves_fb_by_each_offset():
    deck = characterise.fine_deck({"vdd": 1.8}, [-20e-12, 30e-12])
    assert "xpfd ref fb en up upb dn dnb early late vdd 0 pfd" in deck
    assert "9.8e-10 1.8" in deck and "3.03e-09 1.8" in deck


def test_read_table(tmp_path):
    path = tmp_path / "good.dat"
    path.write_text("time v(a) v(b)\n0 1 2\n1e-9 3 4\n")
    table = characterise.read_table(path)
    assert list(table) == ["time", "v(a)", "v(b)"]
    assert table["v(b)"][1] == 4


@pytest.mark.parametrize("text", ["", "time v(a)\n0 1\n", "time v(a)\n0 1 2\n1 2 3\n", "time v(a)\n0 x\n1 y\n"])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(CharacterisationError):
        characterise.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(CharacterisationError):
        characterise.read_table(tmp_path / "absent.dat")


def test_environment_must_be_set(monkeypatch, tmp_path):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(CharacterisationError, match="SIGNOFF_DIR"):
        characterise.environment()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(CharacterisationError, match="does not exist"):
        characterise.environment()


def test_pulse_widths():
    t = np.linspace(0, 10e-9, 10001)
    v = np.where((t > 2e-9) & (t < 2.3e-9), 1.8, 0.0) + np.where((t > 6e-9) & (t < 6.5e-9), 1.8, 0.0)
    widths = characterise.pulse_widths(t, v, 0.9, after=1e-9)
    assert [w for _, w in widths] == pytest.approx([300e-12, 500e-12], abs=2e-12)
    assert len(characterise.pulse_widths(t, v, 0.9, after=3e-9)) == 1


def test_loop_deck_sets_band_and_reference(tmp_path):
    env = {"header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}
    source = "Loop\n.param fref=500e6\n.param band=2\nxdll a b coupe_dll\n.end\n"
    deck = bench.loop_deck(env, 5, 500e6, source)
    assert ".param band=5" in deck and ".param band=2" not in deck
    assert ".param fref=5e+08" in deck
    assert deck.splitlines()[1] == f".include {env['header']}"


def test_loop_deck_without_band_parameter_fails(tmp_path):
    env = {"header": tmp_path / "h", "netlist": tmp_path / "n"}
    with pytest.raises(bench.BenchError):
        bench.loop_deck(env, 5, 500e6, "Loop\n.param fref=500e6\n.end\n")


def test_parse_figures():
    text = "search: running\nlock_us = 2.49\nband = 2\n  x = 1e-3\nnote: a = b\nbad = 1.2.3\n"
    assert bench.parse_figures(text) == {"lock_us": 2.49, "band": 2.0, "x": 1e-3}


def test_worst_lock_in_both_orders():
    assert bench.worst_lock({400e6: 2.5, 500e6: 1.9, 600e6: 1.4}) == (400e6, 2.5)
    assert bench.worst_lock({400e6: 1.4, 500e6: 1.9, 600e6: 2.5}) == (600e6, 2.5)
    with pytest.raises(bench.BenchError):
        bench.worst_lock({})


def test_missing_logic_runner_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    with pytest.raises(bench.BenchError, match="logic/run.py is missing"):
        bench.logic_run("lock", "--fref", "5e8")


def test_skip_threshold_in_both_orders():
    table = [(0.0, 2.26e-9), (100e-12, 2.36e-9), (200e-12, 0.46e-9), (500e-12, 0.76e-9)]
    assert characterise.skip_threshold(table, 0.26e-9, 2e-9) == pytest.approx(150e-12)
    assert characterise.skip_threshold(table[::-1], 0.26e-9, 2e-9) == pytest.approx(150e-12)
    assert characterise.skip_threshold(table[2:], 0.26e-9, 2e-9) == 0.0
    with pytest.raises(CharacterisationError):
        characterise.skip_threshold([(0.0, 0.3e-9), (100e-12, 2.4e-9)], 0.26e-9, 2e-9)


def test_line_levels_hold_the_slow_end_and_each_ramp_middle():
    launches, levels = characterise.line_levels(1.8)
    assert len(launches) == characterise.LINE_RAMP_CYCLES + 1
    assert len(levels) == characterise.LINE_RAMP_CYCLES + 1
    assert np.all(np.diff(levels) > 0)
    assert levels[0] == pytest.approx(0.26) and launches[-1] == pytest.approx(1.8 - 0.36)
    assert levels[1:] == pytest.approx((launches[1:] + launches[:-1]) / 2)


def test_line_plan_runs_each_level_at_its_own_period():
    launches, levels = characterise.line_levels(1.8)
    predict = lambda v: 2e-9 - 0.5e-9 * v
    starts, periods, vctrl, stop = characterise.line_plan(launches, predict)
    times = np.array([t for t, _ in vctrl])
    values = np.array([v for _, v in vctrl])
    assert np.all(np.diff(times) > 0) and np.all(np.diff(starts) > 0)
    assert np.allclose(np.diff(starts), periods[:-1])
    assert periods[0] == pytest.approx(characterise.LINE_LEAD * predict(launches[0]))

    # vctrl holds the slow end for the first two edges, then takes one step a cycle
    assert np.interp(starts[1] + periods[1] * 0.99, times, values) == pytest.approx(launches[0])
    for k, level in enumerate(launches):
        assert np.interp(starts[2 + k], times, values) == pytest.approx(level)
    for k in range(characterise.LINE_RAMP_CYCLES):
        assert periods[2 + k] == pytest.approx(predict(levels[k + 1]))
    assert periods[-1] == pytest.approx(predict(launches[-1]))
    assert stop == pytest.approx(starts[-1] + characterise.LINE_TAIL * periods[-1])


def test_band_prediction_from_the_bands_below():
    env = {"vdd": 1.8, "temp": "27"}
    levels = np.array([0.3, 0.9, 1.4])
    guess = characterise.band_prediction(0, [], levels, env)
    assert guess(1.44) == pytest.approx(1.304e-9)
    assert guess(0.26) > guess(0.9) > guess(1.44)
    table = [[2.0e-9, 1.5e-9, 1.2e-9], [2.5e-9, 1.9e-9, 1.5e-9]]
    assert characterise.band_prediction(1, table[:1], levels, env)(0.9) == pytest.approx(1.5e-9 + characterise.LINE_BAND1_STEP * 1.2e-9)
    assert characterise.band_prediction(2, table, levels, env)(1.4) == pytest.approx(1.5e-9 ** 2 / 1.2e-9)
    table.append([3.0e-9, 2.3e-9, 1.9e-9])
    assert characterise.band_prediction(3, table, levels, env)(1.4) == pytest.approx(2.3e-9)


def test_band0_guess_scales_with_supply_and_temperature():
    cold = characterise.band0_guess({"vdd": 1.8, "temp": "27"})
    hot = characterise.band0_guess({"vdd": 1.71, "temp": "125"})
    assert hot(1.2 * 0.95) / cold(1.2) == pytest.approx(0.95 ** -2 * (1 + 98 * characterise.LINE_GUESS_TEMPCO))


def test_receiver_figures_take_the_loop_references():
    cycles = [(1.0e-9, 100e-12, 0.52), (2.0e-9, 110e-12, 0.50), (2.5e-9, 112e-12, 0.51), (5e-9, 120e-12, 0.49)]
    figures = characterise.receiver_figures(cycles)
    assert figures["delay_s"] == pytest.approx(111e-12)
    assert figures["duty"] == pytest.approx(0.505)
    with pytest.raises(CharacterisationError):
        characterise.receiver_figures([(1.0e-9, 100e-12, 0.5), (5e-9, 100e-12, 0.5)])


def line_trace(levels_v, cap, period):
    """A vctrl ramp drawing C dv from its source, one cycle a level step."""
    t = np.linspace(0, period * (len(levels_v) - 1), 2001)
    vctrl = np.interp(t, period * np.arange(len(levels_v)), levels_v)
    slope = np.gradient(vctrl, t)
    return t, {"v(vctrl)": vctrl, "i(vvctrl)": -cap(vctrl) * slope}


def test_ramp_cap_recovers_a_known_capacitance():
    launches, levels = characterise.line_levels(1.8)
    period = 2e-9
    cap = lambda v: 1e-12 + 0.5e-12 * v
    t, data = line_trace(launches, cap, period)
    edges = period * np.arange(len(launches))
    caps = characterise.ramp_cap(t, data, edges, levels, 0)
    assert caps[1:] == pytest.approx(cap(levels[1:]), rel=1e-3)
    assert caps[0] == pytest.approx(caps[1])


def test_ramp_cap_needs_every_cycle():
    launches, levels = characterise.line_levels(1.8)
    t, data = line_trace(launches, lambda v: 1e-12 + 0 * v, 2e-9)
    edges = 2e-9 * np.arange(len(launches))
    with pytest.raises(CharacterisationError):
        characterise.ramp_cap(t, data, edges[:-2], levels, 0)


def test_reference_edges_rise_once_a_start():
    points = characterise.reference_edges([1e-9, 3e-9, 6e-9], [2e-9, 3e-9, 3e-9], 1.8)
    t = np.array([p[0] for p in points])
    v = np.array([p[1] for p in points])
    assert np.all(np.diff(t) > 0)
    rises = characterise.crossings(t, v, 0.9)
    assert rises == pytest.approx([1.04e-9, 3.04e-9, 6.04e-9])


def bench_env(tmp_path, name="run"):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* tt\n.temp 27\n")
    netlist.write_text("x1 a b pump\n")
    folder = tmp_path / name
    folder.mkdir(exist_ok=True)
    return {"folder": folder, "header": header, "netlist": netlist, "vdd": 1.8,
            "corner": "tt", "temp": "27"}


def test_each_bench_characterises_from_its_own_simulations(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(characterise, "characterise", lambda env: calls.append(env) or {"corner": "tt"})
    monkeypatch.setattr(bench.Params, "load", staticmethod(lambda path: path.read_text()))
    first = bench.characterised(bench_env(tmp_path, "model"))
    second = bench.characterised(bench_env(tmp_path, "loop"))
    assert len(calls) == 2
    assert first[0].parent.name == "model" and second[0].parent.name == "loop"
    written = sorted(path.relative_to(tmp_path).as_posix() for path in tmp_path.rglob("*") if path.is_file())
    assert written == ["cells.spice", "header.spice", "loop/params.json", "model/params.json"]


def test_a_failed_characterisation_writes_no_parameters(tmp_path, monkeypatch):
    def failing(env):
        raise CharacterisationError("pump deck failed")

    monkeypatch.setattr(characterise, "characterise", failing)
    env = bench_env(tmp_path)
    with pytest.raises(CharacterisationError):
        bench.characterised(env)
    assert not (env["folder"] / "params.json").exists()
