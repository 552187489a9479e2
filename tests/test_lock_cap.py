# Loop bench cap against a lock that waits for the fine window

import numpy as np
import pytest

from model import bench
from model.dll import Loop, Params, loop_gain
from test_model_dll import PERIOD, synthetic

SYNC_CYCLES = 8 * 3


def closing(params, cycles):
    """Tap-8 error and vctrl of each edge after en, from the fast preset in band 2."""
    loop = Loop(params, 1 / PERIOD)
    loop.vctrl = params.pre_hi_v
    edges = [loop.edge(2, 1, 0, 0) for _ in range(cycles)]
    return np.array([edge.error_s for edge in edges]), np.array([edge.vctrl for edge in edges])


@pytest.mark.parametrize("gain", [0.2, 0.06, 0.015, 0.005])
def test_cap_holds_a_lock_that_waits_for_the_window(gain):
    # a linear line of 1 ps/mV with a window of +-45 ps
    params = Params(synthetic(100e-6 * gain / 0.05))
    assert loop_gain(params, 2, 1 / PERIOD) == pytest.approx(gain, rel=1e-6)
    lock_cycles = bench.rtl_lock_cycles()
    _, _, cap = bench.settle_cap(params, 2, 1 / PERIOD, lock_cycles)
    errors, vctrl = closing(params, cap)

    # entry into the window for good, and vctrl settled to the residue over a judged window
    outside = np.nonzero((errors < params.early_s) | (errors >= params.late_s))[0]
    entry = int(outside[-1]) + 1 if outside.size else 0
    judged = 20
    spans = np.array([np.ptp(vctrl[k - judged:k]) for k in range(judged, cap)])
    settled = int(np.nonzero(spans < bench.SETTLE_RESIDUE_V)[0][0]) + judged
    latest_lock = max(lock_cycles, entry + bench.rtl_lock_cycles(names=("LOCK_COUNT",))) + SYNC_CYCLES
    print(f"g {gain}: entry {entry}, settled {settled}, lock by {latest_lock}, cap {cap} cycles")
    assert entry < cap / 3
    assert latest_lock + judged <= cap
    assert settled + judged <= cap
