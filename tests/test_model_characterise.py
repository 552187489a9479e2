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


@pytest.mark.parametrize("with_ramp", [True, False])
def test_line_plan_steps_before_each_launch(with_ramp):
    levels = np.linspace(1.44, 0.26, 8)
    starts, periods, vctrl, window, stop = characterise.line_plan(levels, 3e-9, (0.2, 1.5), 1.8, with_ramp)
    times = [t for t, _ in vctrl]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    settle = characterise.LINE_SETTLE_CYCLES
    for j, level in enumerate(levels[1:], start=1):
        launch = starts[settle + j - 1]
        assert np.interp(launch, times, [v for _, v in vctrl]) == pytest.approx(level)
        assert np.interp(launch - 0.2e-9, times, [v for _, v in vctrl]) == pytest.approx(levels[j - 1])
    assert periods[0] == pytest.approx(3.5e-9)
    if with_ramp:
        begin, end = window
        assert end - begin == pytest.approx(characterise.LINE_RAMP_CYCLES * characterise.LINE_PERIOD)
        assert starts[-1] < stop
    else:
        assert window is None and starts[-1] < stop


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
