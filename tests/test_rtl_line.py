"""Controller against the stand-in line in Icarus."""

import re
import shutil
import subprocess

import pytest

from logic.reset_test import ROOT

BUILD = ROOT / "build" / "test_rtl_line"
AFTER = re.compile(r"after (\d+) cycles \(([\d.]+) us\): lock (\d) band (\d)")
LEVEL = re.compile(r"after \d+ cycles .* level ([\d.]+)")
RISES = re.compile(r"pfd_en rose (\d+) times, lock rose (\d+) times")
SETTLE = re.compile(r"last settle took (\d+) cycles")
CLOSURE = re.compile(r"window_tb: ([\w ]+): settle (\d+), harmonic read (\d+), lock wait (\d+) cycles, "
                     r"lock (\d)")


@pytest.fixture(scope="module")
def image():
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on the PATH"
    BUILD.mkdir(parents=True, exist_ok=True)
    target = BUILD / "line_tb.vvp"
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    command = ["iverilog", "-g2012", "-o", str(target), "-s", "line_tb",
               str(ROOT / "rtl" / "sim" / "line_tb.sv")] + sources
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return target


def run_line(image, **plusargs):
    command = ["vvp", "-n", str(image)] + [f"+{key}={value}" for key, value in plusargs.items()]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert "line_tb: failures = 0" in result.stdout
    return result.stdout


def simulate(image, **plusargs):
    cycles, microseconds, locked, band = AFTER.search(run_line(image, **plusargs)).groups()
    return int(cycles), float(microseconds), int(locked), int(band)


def simulate_settle(image, **plusargs):
    """Return the lock figures and the cycles of the last loop settle."""
    text = run_line(image, **plusargs)
    cycles, microseconds, locked, band = AFTER.search(text).groups()
    settle = int(SETTLE.search(text).group(1))
    return int(cycles), float(microseconds), int(locked), int(band), settle


def closures(image, **plusargs):
    enable_rises, lock_rises = RISES.findall(run_line(image, **plusargs))[-1]
    return int(enable_rises), int(lock_rises)


@pytest.mark.parametrize("fref_mhz, scale, band", [(400, 0.5, 7), (500, 1.0, 2), (600, 1.3, 0)])
def test_lock_from_reset_within_budget(image, fref_mhz, scale, band):
    cycles, microseconds, locked, chosen = simulate(image, fref_mhz=fref_mhz, scale=scale)
    assert locked == 1 and chosen == band
    assert microseconds < 4.0


def test_worst_band_takes_the_counted_cycles(image):
    # Reset 2, range 19, first band 19, seven more bands 49, close 19, settle, check 3, count 16.
    # The fine window ends the settle before the 32-cycle timer.
    cycles, _, _, _, settle = simulate_settle(image, fref_mhz=400, scale=0.5)
    assert 4 <= settle < 32
    assert 127 + settle <= cycles <= 130 + settle


def test_flop_setup_choice_moves_to_the_next_band(image):
    # Band 2 reads short at the search level even with the 90 ps setup time, band 3 long
    _, microseconds, locked, band = simulate(image, fref_mhz=500, scale=0.9366)
    assert locked == 1 and band == 3 and microseconds < 4.0


def test_setup_time_choice_locks_below_the_search_level(image):
    # Band 2 reads long at the search level (0.20) only through the 90 ps setup time, so it locks
    # a little below that level and still inside the window
    text = run_line(image, fref_mhz=500, scale=1.0)
    _, _, locked, band = AFTER.search(text).groups()
    level = float(LEVEL.search(text).group(1))
    assert int(locked) == 1 and int(band) == 2
    assert 0.1 < level < 0.2


def test_band_7_short_at_the_search_level_locks_from_the_slow_preset(image):
    # With the setup time band 7 is 2.48 ns at the search level and 2.59 ns at the slow preset
    text = run_line(image, fref_mhz=400, scale=0.447)
    _, _, locked, band = AFTER.search(text).groups()
    level = float(LEVEL.search(text).group(1))
    assert int(locked) == 1 and int(band) == 7
    assert 0.02 < level < 0.2


@pytest.mark.parametrize("fref_mhz, tau_ns, band", [(450, 300, 2), (600, 600, 0)])
def test_slow_preset_still_locks(image, fref_mhz, tau_ns, band):
    # At 600 MHz and 20 times the preset time constant the search passes over band 0, and the
    # close step comes back to it
    _, microseconds, locked, chosen = simulate(image, fref_mhz=fref_mhz, scale=1.3, preset_tau_ns=tau_ns)
    assert locked == 1 and chosen == band and microseconds < 4.0


def test_range_check_within_setup_time_closes_band_0(image):
    # Band 0 at the fast preset is 1619 ps against 1667 ps, so tap 8 misses ck0 by the 90 ps
    # setup time and the range check reads long between taps 7 and 8
    cycles, microseconds, locked, band, settle = simulate_settle(image, fref_mhz=600, scale=1.6157)
    assert locked == 1 and band == 0
    # Tap 8 leads ck0 by 48 ps, inside the 50 ps window from the start, so the settle lasts only
    # its four window samples. Reset 2, range 19, settle 4, check 3, count 16.
    assert settle == 4
    assert 39 + settle <= cycles <= 43 + settle and microseconds < 4.0


@pytest.mark.parametrize("scenario, fref_mhz", [("range_low", 150), ("range_high", 1200)])
def test_reference_outside_every_band(image, scenario, fref_mhz):
    _, _, locked, _ = simulate(image, scenario=scenario, fref_mhz=fref_mhz)
    assert locked == 0
    assert closures(image, scenario=scenario, fref_mhz=fref_mhz) == (0, 0)


def test_range_high_after_band_0_pins_at_the_fast_end(image):
    # At 1025 MHz the fast preset line (1002 ps) reads long only between taps 7 and 8, and the
    # fastest line (980 ps) is still longer than T
    cycles, _, locked, _, settle = simulate_settle(image, scenario="range_high", fref_mhz=1025)
    assert locked == 0 and 18 + settle <= cycles <= 38 + settle
    assert closures(image, scenario="range_high", fref_mhz=1025) == (1, 0)


def test_range_high_after_band_0_times_out(image):
    # The closed loop reads a pattern that is neither correct nor harmonic until the timeout
    settings = {"scenario": "stuck_pattern", "fref_mhz": 600, "scale": 1.6157}
    cycles, _, locked, _, settle = simulate_settle(image, **settings)
    # Reset 2, range 19, settle, check 3, timeout 64
    assert locked == 0 and 86 + settle <= cycles <= 92 + settle
    assert closures(image, **settings) == (1, 0)


@pytest.mark.parametrize("scenario", ["drift_slow", "drift_fast"])
def test_drift_moves_one_band_and_relocks(image, scenario):
    simulate(image, scenario=scenario)


def test_duty_trim_within_one_step(image):
    simulate(image, scenario="trim")


def test_three_false_locks_set_lock_fail(image):
    _, _, locked, _ = simulate(image, scenario="false_lock")
    assert locked == 0


def test_wrong_patterns_set_lol_and_relock(image):
    simulate(image, scenario="pattern_loss")


def test_fixed_band_locks_without_search(image):
    # Band 3 holds 500 MHz but is not the search's choice (band 2). From reset: synchroniser 2,
    # writes and restart 5, close 19, settle, check 3, count 16, in cycles of 16 ns.
    _, microseconds, locked, band, settle = simulate_settle(image, scenario="fixed", fixed_band=3)
    assert locked == 1 and band == 3 and settle < 32
    assert (43 + settle) * 0.016 <= microseconds <= (48 + settle) * 0.016


def test_fixed_band_move_restarts_in_the_same_band(image):
    _, _, locked, band = simulate(image, scenario="fixed_drift", fixed_band=3)
    assert locked == 1 and band == 3
    assert closures(image, scenario="fixed_drift", fixed_band=3) == (2, 2)


def test_fixed_band_that_cannot_lock_sets_lock_fail(image):
    _, _, locked, band = simulate(image, scenario="fixed_fail", fixed_band=7)
    assert locked == 0 and band == 7
    assert closures(image, scenario="fixed_fail", fixed_band=7) == (0, 0)


@pytest.mark.parametrize("window_count", [4, 24])
def test_lock_waits_for_the_fine_window(window_count):
    # A correct pattern with tap 8 outside the window, then in runs one sample too short, then one
    # correct sample too few at the timeout, then inside
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on the PATH"
    BUILD.mkdir(parents=True, exist_ok=True)
    target = BUILD / f"window_tb_{window_count}.vvp"
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    command = ["iverilog", "-g2012", "-o", str(target), "-s", "window_tb",
               f"-Pwindow_tb.WINDOW_COUNT={window_count}",
               str(ROOT / "rtl" / "sim" / "window_tb.sv")] + sources
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    result = subprocess.run(["vvp", "-n", str(target)], capture_output=True, text=True, timeout=120)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert "window_tb: failures = 0" in result.stdout

    found = {name: tuple(map(int, rest)) for name, *rest in CLOSURE.findall(result.stdout)}
    assert found["outside"] == (32, 3, 64, 1)
    assert found["short runs"] == (32, 3, 64, 1)
    assert found["one short"] == (32, 3, 64, 0)
    assert found["inside"] == (window_count, 3, 16, 1)


def test_loop_wrapper_compiles_with_its_band(tmp_path):
    from model import bench
    bench.compile_controller(tmp_path, 5)
    image = (tmp_path / bench.CONTROLLER_IMAGE).read_text(errors="replace")
    assert "loop_ctrl" in image and "BAND" in image


def test_loop_wrapper_without_iverilog_fails(tmp_path, monkeypatch):
    from model import bench
    monkeypatch.setattr(bench.shutil, "which", lambda name: None)
    with pytest.raises(bench.BenchError, match="iverilog"):
        bench.compile_controller(tmp_path, 5)
