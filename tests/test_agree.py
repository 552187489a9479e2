"""Agreement of the model with the transistor loop, on synthetic traces."""

import math
from types import SimpleNamespace

import numpy as np
import pytest

from loopwave import levels, time_grid, write_wrdata
from model import agree
from model.agree import AgreeError, Trace, compare

PS = 1e-12
PERIOD, STEP = 2000 * PS, 100 * PS
GAIN = 0.063
SETTLE, CYCLES = 25, 80


def first_order(gain, settle=SETTLE, cycles=CYCLES, offset=0.0, step=STEP, start=0.0):
    """Tap-8 error of a first-order loop that starts `start` from lock and whose period grows
    by `step` after `settle` cycles."""
    n = np.arange(settle + cycles)
    errors = offset + start * (1 - gain) ** n
    errors[settle:] -= step * (1 - gain) ** (n[settle:] - settle)
    return Trace(errors, settle)


def synth_record(trace, vdd=1.8, vctrl=0.77, glitch=None, step=STEP):
    """A wrdata record whose ck0 steps its period at the trace's step and whose tap8 follows it."""
    count = trace.errors.size
    periods = np.where(np.arange(count) < trace.step, PERIOD, PERIOD + step)
    rises = 3e-9 + np.concatenate(([0.0], np.cumsum(periods[1:])))
    t = time_grid(rises[-1] + PERIOD, seed=3, shortest=5 * PS, longest=25 * PS)

    def clock(edges):
        changes = np.ravel(np.column_stack((edges, edges + periods / 2)))
        return levels(t, changes, np.tile([vdd, 0.0], count), 0.0, edge=60 * PS)

    tap8 = clock(rises + trace.errors)
    if glitch is not None:
        tap8 = np.maximum(tap8, levels(t, [glitch, glitch + 100 * PS], [vdd, 0.0], 0.0))
    return {
        "time": t,
        "v(ck0)": clock(rises),
        "v(tap8)": tap8,
        "v(vctrl)": np.full_like(t, vctrl),
        "v(en)": levels(t, [2e-9], [vdd], 0.0),
    }


def largest_gap(gain, other):
    n = np.arange(CYCLES)
    return 100 * np.max(np.abs((1 - gain) ** n - (1 - other) ** n))


# comparison

def test_identical_traces_agree_exactly():
    trace = first_order(GAIN)
    assert compare(trace, trace, CYCLES).step_error_pct == 0


def test_shift_after_the_step_is_reported_as_itself():
    trace = first_order(GAIN)
    shifted = Trace(trace.errors.copy(), trace.step)
    shifted.errors[trace.step:] += 7 * PS
    result = compare(trace, shifted, CYCLES)
    assert result.step_error_pct == pytest.approx(7.0, abs=1e-9)


def test_static_error_is_removed():
    result = compare(first_order(GAIN), first_order(GAIN, offset=-14 * PS), CYCLES)
    assert result.step_error_pct == pytest.approx(0, abs=1e-6)
    assert result.static_ps == pytest.approx((0, -14))


@pytest.mark.parametrize("start", [-40, 25])
def test_settling_from_the_start_is_removed(start):
    settling = first_order(GAIN, offset=-14 * PS, start=start * PS)
    result = compare(first_order(GAIN), settling, CYCLES)
    assert result.step_error_pct == pytest.approx(0, abs=1e-3)
    assert result.static_ps[1] == pytest.approx(-14, abs=1e-3)


def test_settling_fit_known_answer():
    n = np.arange(25)
    static, amplitude, ratio = agree.settling(-14 + 30 * 0.95 ** n)
    assert (static, amplitude, ratio) == pytest.approx((-14, 30, 0.95), abs=1e-4)


def test_doubled_gain_fails_the_row():
    result = compare(first_order(GAIN), first_order(2 * GAIN), CYCLES)
    print(f"doubled gain: {result.step_error_pct:.1f}% at cycle {result.worst_cycle}")
    assert result.step_error_pct == pytest.approx(largest_gap(GAIN, 2 * GAIN), abs=1e-6)
    assert result.step_error_pct > 20
    assert result.gain == pytest.approx((GAIN, 2 * GAIN), rel=1e-6)


def test_step_of_the_wrong_sign_fails():
    wrong = first_order(GAIN, step=-STEP)
    assert compare(first_order(GAIN), wrong, CYCLES).step_error_pct == pytest.approx(200)


@pytest.mark.parametrize("early, late", [(9, 12), (12, 9)])
@pytest.mark.parametrize("swap", [False, True])
def test_worst_cycle_in_both_orders(early, late, swap):
    trace = first_order(GAIN)
    other = Trace(trace.errors.copy(), trace.step)
    other.errors[trace.step + 3] -= early * PS
    other.errors[trace.step + 60] += late * PS
    pair = (other, trace) if swap else (trace, other)
    result = compare(*pair, CYCLES)
    assert result.step_error_pct == pytest.approx(max(early, late))
    assert result.worst_cycle == (3 if early > late else 60)


def test_time_constant_of_a_known_loop():
    result = compare(first_order(GAIN), first_order(0.03), CYCLES)
    assert result.time_constant_cycles[0] == pytest.approx(-1 / math.log(1 - GAIN), rel=1e-6)
    assert result.time_constant_cycles[1] == pytest.approx(-1 / math.log(0.97), rel=1e-6)


@pytest.mark.parametrize("settle, cycles", [(3, CYCLES), (SETTLE, CYCLES - 1)])
def test_short_traces_fail(settle, cycles):
    short = first_order(GAIN, settle=settle, cycles=cycles)
    with pytest.raises(AgreeError):
        compare(first_order(GAIN), short, CYCLES)


def test_nan_in_a_trace_fails():
    broken = first_order(GAIN)
    broken.errors[SETTLE + 10] = np.nan
    with pytest.raises(AgreeError, match="NaN"):
        compare(first_order(GAIN), broken, CYCLES)


# transistor record

def test_record_gives_the_error_of_each_cycle(tmp_path):
    trace = first_order(GAIN, offset=-14 * PS)
    path = write_wrdata(tmp_path / "agree.dat", synth_record(trace))
    data, (measured, enable, edges) = agree.read_record(path, 1.8)
    assert measured.step == SETTLE
    assert enable == pytest.approx(2e-9, abs=1 * PS)
    assert measured.errors / PS == pytest.approx(trace.errors / PS, abs=0.05)


def test_record_against_doubled_gain_model_fails(tmp_path):
    path = write_wrdata(tmp_path / "agree.dat", synth_record(first_order(GAIN)))
    _, (measured, _, _) = agree.read_record(path, 1.8)
    assert compare(measured, first_order(GAIN), CYCLES).step_error_pct < 0.1
    assert compare(measured, first_order(2 * GAIN), CYCLES).step_error_pct > 20


def test_missing_record_fails(tmp_path):
    with pytest.raises(AgreeError, match="cannot read"):
        agree.read_record(tmp_path / "agree.dat", 1.8)


def test_garbled_record_fails(tmp_path):
    path = write_wrdata(tmp_path / "agree.dat", synth_record(first_order(GAIN)))
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(AgreeError, match="not numeric"):
        agree.read_record(path, 1.8)


def test_record_without_tap8_fails(tmp_path):
    data = synth_record(first_order(GAIN))
    del data["v(tap8)"]
    with pytest.raises(AgreeError, match="tap8"):
        agree.read_record(write_wrdata(tmp_path / "agree.dat", data), 1.8)


def test_record_without_a_step_fails(tmp_path):
    data = synth_record(first_order(GAIN, step=0.0, cycles=5), step=0.0)
    with pytest.raises(AgreeError, match="no period step"):
        agree.read_record(write_wrdata(tmp_path / "agree.dat", data), 1.8)


def test_extra_tap8_edge_fails(tmp_path):
    data = synth_record(first_order(GAIN), glitch=30.5e-9)
    with pytest.raises(AgreeError, match="2 tap8 edges"):
        agree.read_record(write_wrdata(tmp_path / "agree.dat", data), 1.8)


# model run and band choice

class FirstOrderParams:
    """Linear delay around a lock point in each band."""

    def __init__(self, locks, gain=GAIN):
        self.locks, self.gain, self.slope = locks, gain, 1000 * PS

    def vctrl_range(self, band):
        return 0.4, 1.3

    def delay(self, band, vctrl):
        return PERIOD - self.slope * (vctrl - self.locks[band])


class FirstOrderLoop:
    def __init__(self, params, fref_hz):
        self.params, self.fref_hz = params, fref_hz
        self.force_vctrl, self.vctrl = None, 0.0

    def edge(self, band, en, pre_hi, pre_lo):
        if self.force_vctrl is not None:
            self.vctrl = self.force_vctrl
        error = self.params.delay(band, self.vctrl) - 1 / self.fref_hz
        if en and self.force_vctrl is None:
            self.vctrl += self.params.gain * error / self.params.slope
        return SimpleNamespace(error_s=error, vctrl=self.vctrl)


def test_model_steps_at_the_settle_edge():
    params = FirstOrderParams({2: 0.8})
    model = agree.model_trace(FirstOrderLoop(params, 500e6), 2, 0.82, SETTLE, CYCLES)
    assert model.step == SETTLE
    expected = first_order(GAIN, start=-20 * PS).errors
    assert model.errors / PS == pytest.approx(expected / PS, abs=1e-6)


def test_a_band_that_does_not_hold_the_reference_fails(tmp_path):
    params = FirstOrderParams({b: 2.0 for b in range(8)} | {2: 0.77})
    with pytest.raises(AgreeError, match="band 3 does not hold"):
        agree.run(params, tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 3,
                  loop_class=FirstOrderLoop, cycles=CYCLES)


def test_reference_steps_once_by_exactly_the_step():
    rises, periods = agree.reference_edges(60, agree.STEP_EDGE)
    gaps = np.diff(rises)
    assert set(gaps[:agree.STEP_EDGE]) == {2000}
    assert set(gaps[agree.STEP_EDGE:]) == {2100}


def test_start_request_lands_inside_the_divider_reset(tmp_path):
    agree.write_deck(tmp_path / "agree.sp", "header", "cells", 4, 0.77, 1.89, CYCLES)
    text = (tmp_path / "agree.sp").read_text()
    assert "vrst rst 0 pwl(0 1.89 2.0n 1.89 2.1n 0)" in text
    assert "vstart start 0 pwl(0 0 1.0n 0 1.1n 1.89)" in text
    assert "vband2 band2 0 1.89" in text and "vband0 band0 0 0" in text


def test_run_end_to_end(tmp_path, monkeypatch):
    params = FirstOrderParams({b: 2.0 for b in range(8)} | {2: 0.77})
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=1.8\n")

    def simulate(deck, workdir):
        text = deck.read_text()
        assert ".ic v(en)=0 v(xen.slave)=0 v(vctrl)=0.790000" in text
        assert "vband1 band1 0 1.8" in text and "vband0 band0 0 0" in text
        ours = first_order(GAIN, cycles=CYCLES + 2, offset=-14 * PS, start=-20 * PS)
        write_wrdata(workdir / agree.RECORD, synth_record(ours, vctrl=0.79))
        return 60.0

    monkeypatch.setattr(agree, "simulate", simulate)
    result = agree.run(params, tmp_path, header, tmp_path / "cells.spice", 2,
                       loop_class=FirstOrderLoop, cycles=CYCLES)
    assert result["band"] == 2
    assert result["settle_cycles"] == SETTLE
    assert result["step_error_pct"] < 0.1
    assert result["transistor_static_ps"] == pytest.approx(-14, abs=0.05)
    assert result["transistor_start_ps"] == pytest.approx(-34, abs=0.05)
    assert result["cpu_minutes"] == 1.0
    rows = (tmp_path / "agree.csv").read_text().splitlines()
    assert len(rows) == 1 + SETTLE + CYCLES
    assert rows[1 + SETTLE].startswith("0,")
