# Loop bench cap against a lock that waits for the fine window

import numpy as np
import pytest

from model import bench
from model.dll import Loop, Params, loop_gain

PERIOD = 2e-9
KD = 1e-9
CAP = 2e-12
WINDOW_S = 45e-12
SYNC_CYCLES = 8 * 3


def linear_set(current):
    """A linear line of 1 ps/mV, flat pump and equal reset pulses, with a window of +-45 ps."""
    grid = np.linspace(0.3, 1.4, 12)
    pump_grid = np.linspace(0.2, 1.5, 5)
    return Params({
        "vdd": 1.8,
        "vctrl_v": list(grid),
        "delay_s": [[2.2e-9 + 0.3e-9 * (band - 2) - KD * (v - 0.85) for v in grid] for band in range(8)],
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
        "fine": {"early_s": -WINDOW_S, "late_s": WINDOW_S},
    })


def closing(params, cycles):
    """Tap-8 error and vctrl of each edge after en, from the fast preset in band 2."""
    loop = Loop(params, 1 / PERIOD)
    loop.vctrl = params.pre_hi_v
    edges = [loop.edge(2, 1, 0, 0) for _ in range(cycles)]
    return np.array([edge.error_s for edge in edges]), np.array([edge.vctrl for edge in edges])


@pytest.mark.parametrize("gain", [0.2, 0.06, 0.015, 0.005])
def test_cap_holds_a_lock_that_waits_for_the_window(gain):
    params = linear_set(100e-6 * gain / 0.05)
    assert loop_gain(params, 2, 1 / PERIOD) == pytest.approx(gain, rel=1e-6)
    lock_cycles = bench.rtl_lock_cycles()
    _, _, cap = bench.settle_cap(params, 2, 1 / PERIOD, lock_cycles)
    errors, vctrl = closing(params, cap)

    # entry into the window for good, and vctrl settled to the residue over a judged window
    outside = np.nonzero((errors < -WINDOW_S) | (errors >= WINDOW_S))[0]
    entry = int(outside[-1]) + 1 if outside.size else 0
    judged = 20
    spans = np.array([np.ptp(vctrl[k - judged:k]) for k in range(judged, cap)])
    settled = int(np.nonzero(spans < bench.SETTLE_RESIDUE_V)[0][0]) + judged
    latest_lock = max(lock_cycles, entry + bench.rtl_lock_cycles(names=("LOCK_COUNT",))) + SYNC_CYCLES
    print(f"g {gain}: entry {entry}, settled {settled}, lock by {latest_lock}, cap {cap} cycles")
    assert entry < cap / 3
    assert latest_lock + judged <= cap
    assert settled + judged <= cap
