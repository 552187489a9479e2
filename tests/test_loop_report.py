"""Loop report tests on synthetic records."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from coupe.loop_report import analyse, figures
from loopwave import LOCK_PATTERN, ck0_edge, clock, en_edge, synth_loop, write_wrdata

ROOT = Path(__file__).resolve().parents[1]
PS, MV = 1e-12, 1e-3
BEFORE, AFTER = 5, 50
LAST = BEFORE + AFTER - 20   # start edge of the judged window


def report(**options):
    return dict(figures(analyse(synth_loop(**options))))


def run(*args, env=None):
    return subprocess.run([sys.executable, "-m", "coupe.loop_report", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, **(env or {})})


def linear_drift(total, period, start_edge=LAST):
    """Slow vctrl that moves `total` volts between the window's first and last samples."""
    t0 = ck0_edge(start_edge, period) + period / 2
    return lambda t: 0.9 + total * (t - t0) / (19 * period)


# phase error

@pytest.mark.parametrize("period", [2e-9, 1e-9])
@pytest.mark.parametrize("offset", [37e-12, -37e-12])
def test_phase_error_sign_and_size(period, offset):
    result = report(period=period, tap8_offset=offset)
    assert result["phase_error_signed_ps"] == pytest.approx(offset / PS, abs=0.01)
    assert result["phase_error_ps"] == pytest.approx(37, abs=0.01)
    assert result["tap8_spread_ps"] < 0.01
    assert result["locked"] == 1


def test_swapped_ck0_and_tap8_flip_the_sign():
    data = synth_loop(tap8_offset=37e-12)
    data["v(ck0)"], data["v(tap8)"] = data["v(tap8)"], data["v(ck0)"]
    assert dict(figures(analyse(data)))["phase_error_signed_ps"] == pytest.approx(-37, abs=0.01)


def test_phase_error_averages_the_window_only():
    offsets = np.full(BEFORE + AFTER + 1, 30e-12)
    offsets[:LAST] = 400e-12
    offsets[LAST:LAST + 10] = 34e-12
    result = report(tap8_offset=offsets)
    assert result["phase_error_signed_ps"] == pytest.approx(32, abs=0.01)
    assert result["tap8_spread_ps"] == pytest.approx(4, abs=0.01)


@pytest.mark.parametrize("outlier", [0, 19])
@pytest.mark.parametrize("size, locked", [(12e-12, 0), (-12e-12, 0), (8e-12, 1), (-8e-12, 1)])
def test_tap8_spread_either_order(outlier, size, locked):
    offsets = np.full(BEFORE + AFTER + 1, 37e-12)
    offsets[LAST + outlier] += size
    result = report(tap8_offset=offsets)
    assert result["tap8_spread_ps"] == pytest.approx(abs(size) / PS, abs=0.01)
    assert result["locked"] == locked


def test_missing_tap8_edge_is_not_lock():
    data = synth_loop()
    t = data["time"]
    quiet = (t > ck0_edge(LAST + 7, 2e-9) - 0.4e-9) & (t < ck0_edge(LAST + 7, 2e-9) + 1.2e-9)
    data["v(tap8)"][quiet] = 0.0
    result = dict(figures(analyse(data)))
    assert result["phase_error_ps"] == pytest.approx(37, abs=0.01)
    assert result["locked"] == 0


# vctrl drift and ripple (R3)

@pytest.mark.parametrize("drift, locked", [(1.0, 1), (-1.0, 1), (3.0, 0), (-3.0, 0)])
def test_sampled_drift_with_ripple(drift, locked):
    result = report(vctrl=linear_drift(drift * MV, 2e-9), ripple=10 * MV)
    assert result["vctrl_drift_mv"] == pytest.approx(abs(drift), abs=0.1)
    assert result["vctrl_ripple_mv"] == pytest.approx(10, abs=0.2)
    assert result["locked"] == locked
    assert result["pattern_ok"] == 1


def test_vctrl_sampled_half_a_period_after_ck0():
    # The ripple crosses zero at T/2 and sits at +5 mV and -5 mV around T/4 and 3T/4.
    for period in (2e-9, 1e-9):
        window = analyse(synth_loop(period=period, ripple=10 * MV)).window
        assert window.vctrl == pytest.approx(0.9, abs=0.01 * MV)
        assert window.period == pytest.approx(period, rel=1e-6)


def test_period_from_the_window_only():
    # Most of the record runs at 2.5 ns, the last 24 cycles at 2 ns.
    data = synth_loop(after=60)
    late = ck0_edge(np.arange(BEFORE + 36, BEFORE + 61), 2e-9)
    early = late[0] - 2.5e-9 * np.arange(32, 0, -1)
    data["v(ck0)"] = clock(data["time"], np.concatenate((early, late)), 2e-9, 1.8)
    assert analyse(data).window.period == pytest.approx(2e-9, rel=1e-6)


@pytest.mark.parametrize("big", [0, 19])
def test_ripple_is_the_largest_cycle_either_order(big):
    ripple = np.full(BEFORE + AFTER + 1, 4 * MV)
    ripple[:LAST] = 30 * MV
    ripple[LAST + big] = 10 * MV
    result = report(ripple=ripple)
    assert result["vctrl_ripple_mv"] == pytest.approx(10, abs=0.05)
    assert result["vctrl_drift_mv"] < 0.01
    assert result["locked"] == 1


@pytest.mark.parametrize("ripple", [10 * MV, -10 * MV, 0.0])
def test_step_is_vctrl_high_less_low_with_ck0(ripple):
    # The synthetic ripple averages 3/8 of its peak-to-peak over each half of the cycle.
    result = report(ripple=ripple, vctrl=linear_drift(1.0 * MV, 2e-9))
    assert result["vctrl_step_mv"] == pytest.approx(0.75 * ripple / MV, abs=0.1)


# flags and flop pattern

@pytest.mark.parametrize("flag", ["vc_lo", "vc_hi"])
def test_window_flag_clears_lock(flag):
    inside = ck0_edge(LAST + 12, 2e-9)
    assert report(**{flag: [(inside, inside + 0.3e-9)]})["locked"] == 0


@pytest.mark.parametrize("flag", ["vc_lo", "vc_hi"])
def test_flag_before_window_delays_lock_time(flag):
    pulse = ck0_edge(BEFORE + 10, 2e-9) + 0.5e-9
    result = report(**{flag: [(pulse, pulse + 0.3e-9)]})
    assert result["locked"] == 1
    assert result["lock_time_ns"] == pytest.approx(after_en(BEFORE + 11), abs=1e-6)


@pytest.mark.parametrize("flop, wrong", [(1, 1), (2, 1), (6, 0), (7, 0)])
def test_wrong_pattern_in_last_cycle(flop, wrong):
    bits = list(LOCK_PATTERN)
    bits[flop - 1] = wrong
    result = report(patterns={LAST + 19: tuple(bits)})
    assert result["pattern_ok"] == 0
    assert result["locked"] == 0


@pytest.mark.parametrize("flop", [3, 4, 5, 8])
def test_other_flops_do_not_decide(flop):
    bits = list(LOCK_PATTERN)
    bits[flop - 1] = 1 - bits[flop - 1]
    result = report(patterns={n: tuple(bits) for n in range(LAST, LAST + 20)})
    assert result["pattern_ok"] == 1
    assert result["locked"] == 1


# lock time

def after_en(edge, period=2e-9, enable=None):
    """Time from the rise of en to ck0 edge `edge`, ns."""
    rise = en_edge(BEFORE, period) if enable is None else enable
    return (ck0_edge(edge, period) - rise) / 1e-9


def test_lock_time_from_first_settled_window():
    offsets = np.full(BEFORE + AFTER + 1, 37e-12)
    offsets[:BEFORE + 12] = 200e-12
    result = report(tap8_offset=offsets)
    assert result["lock_time_ns"] == pytest.approx(after_en(BEFORE + 12), abs=1e-6)


def test_lock_time_needs_every_later_window():
    offsets = np.full(BEFORE + 60 + 1, 37e-12)
    offsets[BEFORE + 25] = 60e-12
    result = report(after=60, tap8_offset=offsets)
    assert result["lock_time_ns"] == pytest.approx(after_en(BEFORE + 26), abs=1e-6)


@pytest.mark.parametrize("period", [2e-9, 1e-9])
def test_lock_time_counts_from_en(period):
    # Locked from the first edge after en, which rises a quarter period ahead of it.
    result = report(period=period)
    assert result["lock_time_ns"] == pytest.approx(period / 4 / 1e-9, abs=1e-6)


@pytest.mark.parametrize("lead", [0.3e-9, 1.7e-9])
def test_lock_time_moves_with_en(lead):
    enable = ck0_edge(BEFORE, 2e-9) - lead
    offsets = np.full(BEFORE + AFTER + 1, 37e-12)
    offsets[:BEFORE + 12] = 200e-12
    result = report(tap8_offset=offsets, enable=enable)
    assert result["lock_time_ns"] == pytest.approx(24 + lead / 1e-9, abs=1e-6)


def test_lock_time_from_sampled_drift_despite_ripple():
    # vctrl falls 0.5 mV a cycle until edge 30, then holds, with 10 mV ripple throughout.
    settle, period = BEFORE + 30, 2e-9
    start = ck0_edge(0, period)
    slope = -0.5 * MV / period
    result = report(ripple=10 * MV,
                    vctrl=lambda t: 1.0 + slope * (np.minimum(t, ck0_edge(settle, period)) - start))
    assert result["locked"] == 1
    assert result["lock_time_ns"] == pytest.approx(after_en(settle - 4, period), abs=1e-6)


def test_no_lock_time_when_unlocked():
    result = report(vctrl=linear_drift(5 * MV, 2e-9))
    assert result["locked"] == 0
    assert "lock_time_ns" not in result


# loop gain from the settling tail

def decay(gain, start=200e-12, final=30e-12, sign=1.0, after=AFTER):
    """tap8 offsets that fall from final + start toward final by (1 - gain) a cycle after en."""
    count = BEFORE + after + 1
    steps = np.clip(np.arange(count) - BEFORE, 0, None)
    return final + sign * start * (1 - gain) ** steps


@pytest.mark.parametrize("gain", [0.063, 0.126, 0.03])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_loop_gain_of_a_known_decay(gain, sign):
    result = report(after=260, tap8_offset=decay(gain, sign=sign, after=260))
    assert result["loop_gain"] == pytest.approx(gain, rel=0.02)


def test_loop_gain_ignores_the_start():
    offsets = decay(0.063, after=120)
    offsets[BEFORE:BEFORE + 5] = -400e-12
    assert report(after=120, tap8_offset=offsets)["loop_gain"] == pytest.approx(0.063, rel=0.02)


def test_no_loop_gain_with_overshoot():
    steps = np.clip(np.arange(BEFORE + 121) - BEFORE, 0, None)
    offsets = 30e-12 + 200e-12 * 0.95 ** steps * np.cos(0.15 * steps)
    assert "loop_gain" not in report(after=120, tap8_offset=offsets)


def test_no_loop_gain_without_settling():
    assert "loop_gain" not in report()


# the controller's lock bit

def test_lock_bit_held_over_the_window():
    result = report()
    assert result["rtl_lock"] == 1 and result["locked"] == 1
    assert result["rtl_lock_time_ns"] == pytest.approx(after_en(BEFORE + 10) + 0.3, abs=1e-3)


@pytest.mark.parametrize("rise_edge, time_ns", [(BEFORE + 3, 6.8), (BEFORE + 25, 50.8)])
def test_lock_bit_time_from_en(rise_edge, time_ns):
    result = report(lock=[(ck0_edge(rise_edge, 2e-9) + 0.3e-9, 1.0)])
    assert result["rtl_lock_time_ns"] == pytest.approx(time_ns, abs=1e-3)
    assert result["locked"] == 1


def test_lock_bit_that_never_rises_is_not_lock(tmp_path):
    result = report(lock=[])
    assert result["rtl_lock"] == 0 and result["locked"] == 0
    assert "rtl_lock_time_ns" not in result
    assert result["pattern_ok"] == 1
    done = run(write_wrdata(tmp_path / "loop.dat", synth_loop(lock=[])))
    assert "locked = 0" in done.stdout.splitlines()
    assert "lock bit never rises" in done.stderr


@pytest.mark.parametrize("fall_edge", [BEFORE + 20, LAST + 10, BEFORE + AFTER])
def test_lock_bit_that_falls_is_not_lock(tmp_path, fall_edge):
    # A fall before the window, inside it, or after it but still in the record
    pulse = [(ck0_edge(BEFORE + 10, 2e-9) + 0.3e-9, ck0_edge(fall_edge, 2e-9) + 0.3e-9)]
    result = report(lock=pulse)
    assert result["rtl_lock"] == 0 and result["locked"] == 0
    done = run(write_wrdata(tmp_path / "loop.dat", synth_loop(lock=pulse)))
    assert "lock bit falls" in done.stderr


def test_lock_bit_rising_inside_the_window_is_not_lock():
    result = report(lock=[(ck0_edge(LAST + 5, 2e-9) + 0.3e-9, 1.0)])
    assert result["rtl_lock"] == 0 and result["locked"] == 0


def test_lock_bit_does_not_rescue_an_unlocked_loop():
    result = report(vctrl=linear_drift(5 * MV, 2e-9))
    assert result["rtl_lock"] == 1 and result["locked"] == 0


# power

def test_power_from_known_currents():
    result = report(vdd=1.71, currents={"rx": -1e-3, "line": -2e-3, "pump": 0.0, "pi0": 0.0,
                                        "buf0": 0.0, "pfd": -0.5e-3})
    assert result["power_rx_mw"] == pytest.approx(1.71, rel=1e-9)
    assert result["power_line_mw"] == pytest.approx(3.42, rel=1e-9)
    assert result["power_pfd_mw"] == pytest.approx(0.855, rel=1e-9)
    assert result["power_mw"] == pytest.approx(5.13, rel=1e-9)


# command line

def test_output_format(tmp_path):
    path = write_wrdata(tmp_path / "loop.dat", synth_loop())
    done = run(path)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert all(re.fullmatch(r"[a-z0-9_]+ = -?\d+(\.\d+)?", line) for line in lines), lines
    assert [line.split(" = ")[0] for line in lines] == [
        "phase_error_ps", "phase_error_signed_ps", "tap8_spread_ps", "loop_band", "vctrl_drift_mv",
        "vctrl_ripple_mv", "vctrl_step_mv", "pattern_ok", "rtl_lock", "locked", "lock_time_ns",
        "rtl_lock_time_ns", "power_rx_mw",
        "power_line_mw", "power_pump_mw", "power_pi0_mw", "power_buf0_mw", "power_pfd_mw",
        "power_mw"]
    assert "phase_error_ps = 37.000" in lines
    assert "power_mw = 7.3800" in lines
    assert "reading" in done.stderr


def test_reads_signoff_dir(tmp_path):
    write_wrdata(tmp_path / "loop.dat", synth_loop(tap8_offset=-20e-12))
    done = run(env={"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    assert "phase_error_signed_ps = -20.000" in done.stdout.splitlines()


def drop(data, name):
    return {key: value for key, value in data.items() if key != name}


@pytest.mark.parametrize("case, message", [
    ("missing", "cannot read"),
    ("no ck0", r"missing column\(s\) v\(ck0\)"),
    ("no pi0 supply", r"missing column\(s\) i\(vdd_pi0\)"),
    ("no lock bit", r"missing column\(s\) v\(lock\)"),
    ("no band node", r"missing column\(s\) v\(band2\)"),
    ("lock bit high from start", "lock bit is high at the start"),
    ("non-numeric", "line 7 is not numeric"),
    ("nan", "NaN"),
    ("39 cycles", "39 whole ck0 cycles"),
    ("no en rise", "en never rises"),
    ("en high from start", "en never rises"),
])
def test_garbled_input_fails(tmp_path, case, message):
    path = tmp_path / "loop.dat"
    data = synth_loop()
    if case == "no ck0":
        write_wrdata(path, drop(data, "v(ck0)"))
    elif case == "no pi0 supply":
        write_wrdata(path, drop(data, "i(vdd_pi0)"))
    elif case == "no lock bit":
        write_wrdata(path, drop(data, "v(lock)"))
    elif case == "no band node":
        write_wrdata(path, drop(data, "v(band2)"))
    elif case == "lock bit high from start":
        write_wrdata(path, {**data, "v(lock)": 0 * data["v(lock)"] + 1.8})
    elif case in ("non-numeric", "nan"):
        lines = write_wrdata(path, data).read_text().splitlines()
        fields = lines[6].split()
        fields[2] = "nan" if case == "nan" else "0.9V"
        lines[6] = " ".join(fields)
        path.write_text("\n".join(lines) + "\n")
    elif case == "39 cycles":
        write_wrdata(path, synth_loop(after=39))
    elif case == "no en rise":
        write_wrdata(path, {**data, "v(en)": 0 * data["v(en)"]})
    elif case == "en high from start":
        write_wrdata(path, {**data, "v(en)": 0 * data["v(en)"] + 1.8})
    done = run(path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert re.search(message, done.stderr), done.stderr


def test_forty_cycles_are_enough(tmp_path):
    done = run(write_wrdata(tmp_path / "loop.dat", synth_loop(after=40)))
    assert done.returncode == 0, done.stderr


def test_no_input_named_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, "-m", "coupe.loop_report"], cwd=ROOT,
                          capture_output=True, text=True, env=env)
    assert done.returncode != 0
    assert done.stdout == ""


def test_dead_tap8_fails_without_phase_error(tmp_path):
    data = synth_loop()
    done = run(write_wrdata(tmp_path / "loop.dat", {**data, "v(tap8)": 0 * data["v(tap8)"]}))
    assert done.returncode != 0
    assert "locked = 0" in done.stdout.splitlines()
    assert "phase_error" not in done.stdout


@pytest.mark.parametrize("code, name", [(1, "RANGE_SETTLE"), (8, "HARMONIC_READ")])
def test_unlocked_run_names_the_final_state(tmp_path, code, name):
    data = synth_loop(lock=[])
    for bit in range(4):
        data[f"v(state{bit})"] = np.full_like(data["time"], 1.8 * ((code >> bit) & 1))
    done = run(write_wrdata(tmp_path / "loop.dat", data))
    assert "locked = 0" in done.stdout.splitlines()
    assert f"the sequencer ends in {name}" in done.stderr, done.stderr


# cap of the loop bench

class LinearLine:
    """Model parameters with a straight tuning line, so the gain is known: g = k I / C."""

    def __init__(self, slope=400e-12, current=200e-6, cap=2e-12, pre_hi_v=1.3, period=2e-9,
                 lock_v=1.25):
        self.vctrl_v = np.array([0.3, 1.4])
        self.slope, self.current, self.capacitance = slope, current, cap
        self.pre_hi_v, self.period, self.lock_v = pre_hi_v, period, lock_v

    def delay(self, band, vctrl):
        return self.period + self.slope * (self.lock_v - vctrl)

    def delay_slope(self, band, vctrl):
        return -self.slope

    def cap(self, band, vctrl):
        return self.capacitance

    def i_up(self, vctrl):
        return self.current

    def i_dn(self, vctrl):
        return self.current


def test_cap_from_a_known_gain():
    from model import bench
    line = LinearLine()
    vctrl, gain, cap = bench.settle_cap(line, 0, 500e6, lock_cycles=100)
    assert vctrl == pytest.approx(1.25, abs=1e-6)
    assert gain == pytest.approx(0.04, rel=1e-6)
    offset = 0.05
    expected = np.ceil(bench.SETTLE_MARGIN * np.log(offset / 1e-3) / 0.04)
    assert cap == expected + bench.SETTLE_SPARE_CYCLES


@pytest.mark.parametrize("slopes", [(400e-12, 200e-12), (200e-12, 400e-12)])
def test_lower_gain_gives_a_longer_cap(slopes):
    from model import bench
    results = [bench.settle_cap(LinearLine(slope=slope, period=1 / 600e6, lock_v=0.9), 0, 600e6,
                                lock_cycles=0) for slope in slopes]
    gains = [gain for _, gain, _ in results]
    caps = [cap for _, _, cap in results]
    spare = bench.SETTLE_SPARE_CYCLES
    assert (caps[0] - spare) * gains[0] == pytest.approx((caps[1] - spare) * gains[1], rel=0.02)
    assert (caps[0] > caps[1]) == (gains[0] < gains[1])


def test_cap_never_below_the_rtl_lock_count():
    from model import bench
    _, _, cap = bench.settle_cap(LinearLine(current=2e-3), 0, 500e6, lock_cycles=408)
    assert cap == 408 + bench.SETTLE_SPARE_CYCLES


def test_no_lock_point_fails():
    from model import bench
    with pytest.raises(bench.BenchError, match="no lock point"):
        bench.settle_cap(LinearLine(), 0, 300e6, lock_cycles=408)


def test_rtl_lock_count_from_the_defaults():
    from model import bench
    source = ("module coupe_ctrl #(parameter int LOOP_SETTLE = 32, parameter int WINDOW_COUNT = 4,\n"
              "    parameter int VOTES = 3, parameter int LOCK_COUNT = 16) ();\nendmodule\n")
    assert bench.rtl_lock_cycles(source) == 8 * (32 + 3 + 16)
    with pytest.raises(bench.BenchError, match="LOCK_COUNT"):
        bench.rtl_lock_cycles(source.replace("LOCK_COUNT", "LOCKS"))


def test_loop_deck_sets_the_cap(tmp_path):
    from model import bench
    env = {"header": tmp_path / "h", "netlist": tmp_path / "n"}
    source = "Loop\n.param fref=500e6\n.param band=2\n.param settle_cycles=450\n.end\n"
    deck = bench.loop_deck(env, 3, 600e6, source, settle_cycles=731)
    assert ".param settle_cycles=731" in deck and "settle_cycles=450" not in deck
    with pytest.raises(bench.BenchError, match="settle_cycles"):
        bench.loop_deck(env, 3, 600e6, "Loop\n.param fref=500e6\n.param band=2\n.end\n",
                        settle_cycles=731)


def test_loop_bench_deck_holds_the_cap_and_the_stop():
    text = (ROOT / "bench" / "loop.sp").read_text()
    for name in ("fref", "band", "settle_cycles", "release_cycles", "judged", "settled_mv"):
        assert re.search(rf"^\.param {name}=", text, re.M), name
    assert "stop when v(en)" in text and "resume" in text


# slow tail of vctrl

def approach(gain, size, period=2e-9, sign=1.0):
    """Slow vctrl that approaches 0.9 V by (1 - gain) a cycle from en on."""
    start = en_edge(BEFORE, period)
    return lambda t: 0.9 + sign * size * (1 - gain) ** (np.maximum(t - start, 0) / period)


@pytest.mark.parametrize("gain, size", [(0.057, 0.2), (0.01, 0.05)])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_tail_gain_of_a_known_approach(gain, size, sign):
    result = report(after=100, ripple=10 * MV, vctrl=approach(gain, size, sign=sign))
    assert result["tail_gain"] == pytest.approx(gain, rel=0.03)


def test_no_tail_gain_once_settled():
    assert "tail_gain" not in report(after=100, vctrl=approach(0.057, 0.005))


def test_no_tail_gain_while_ringing():
    start = en_edge(BEFORE, 2e-9)
    ringing = lambda t: 0.9 + 0.05 * np.cos(np.maximum(t - start, 0) / 2e-9 * np.pi / 20)
    assert "tail_gain" not in report(after=100, vctrl=ringing)


def test_no_tail_gain_without_three_windows():
    assert "tail_gain" not in report(after=50, vctrl=approach(0.01, 0.05))


# band

@pytest.mark.parametrize("band", [0, 3, 5, 7])
def test_band_read_from_the_band_nodes(band):
    assert report(band=band)["loop_band"] == band


def test_record_in_the_band_asked_for_passes(tmp_path):
    done = run(write_wrdata(tmp_path / "loop.dat", synth_loop(band=4)), "--band", 4)
    assert done.returncode == 0, done.stderr
    assert "loop_band = 4" in done.stdout.splitlines()


def test_record_in_another_band_fails(tmp_path):
    # The controller was asked for band 4 and the line ran in band 5
    done = run(write_wrdata(tmp_path / "loop.dat", synth_loop(band=5)), "--band", 4)
    assert done.returncode == 1
    assert "ran in band 5, not in band 4" in done.stderr


def test_band_changing_in_the_window_fails(tmp_path):
    change = ck0_edge(LAST + 8, 2e-9) + 0.3e-9
    record = synth_loop(band=[(1e-12, 2), (change, 3)])
    assert "loop_band" not in dict(figures(analyse(record)))
    done = run(write_wrdata(tmp_path / "loop.dat", record))
    assert done.returncode == 1
    assert "band changes inside the judged window" in done.stderr


def test_band_change_before_the_window_is_the_search():
    # The search leaves band 2 for band 3 before the loop settles
    record = synth_loop(band=[(1e-12, 2), (ck0_edge(BEFORE + 2, 2e-9), 3)])
    assert dict(figures(analyse(record)))["loop_band"] == 3


# range trial

def trial_record(tmp_path, code=12, band=0, range_high_at=60e-9, lock=(), vc_lo=((50e-9, 80e-9),)):
    """A trial record: en rises once, vc_lo is held from 50 ns and range_high rises at 60 ns."""
    data = synth_loop(lock=list(lock), band=band, vc_lo=list(vc_lo))
    t = data["time"]
    data["v(range_high)"] = (1.8 * (t >= range_high_at) if range_high_at is not None
                             else np.zeros_like(t))
    for bit in range(4):
        data[f"v(state{bit})"] = np.full_like(t, 1.8 * ((code >> bit) & 1))
    return write_wrdata(tmp_path / "loop.dat", data)


def test_trial_that_ends_in_range_high(tmp_path):
    done = run(trial_record(tmp_path), "--trial")
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert "range_high = 1" in lines
    assert "trial_band = 0" in lines
    assert "vc_lo_at_range_high = 1" in lines
    enable = en_edge(BEFORE, 2e-9)
    shown = float(next(line for line in lines if line.startswith("range_high_ns")).split("=")[1])
    assert shown == pytest.approx(1e9 * (60e-9 - enable), abs=0.01)


@pytest.mark.parametrize("case, message", [
    ({"range_high_at": None}, "range_high never rises"),
    ({"code": 10}, "must stop, not end in LOCKED"),
    ({"band": 1}, "not band 0"),
    ({"lock": [(70e-9, 1.0)]}, "lock bit is high"),
])
def test_trial_that_ends_otherwise_fails(tmp_path, case, message):
    done = run(trial_record(tmp_path, **case), "--trial")
    assert done.returncode == 1
    assert message in done.stderr, done.stderr
