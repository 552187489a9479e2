"""Lane clock duty after trim."""

import os
import sys
from pathlib import Path

import numpy as np

from coupe.waves import WaveError, crossings, read_wrdata

CYCLES = 2
REQUIRED = ("time", "v(vdd)", "v(clk_lane)")
TAP_DUTIES = ("45", "55")


def duty(t, clock, half, cycles=CYCLES):
    """Mean high time over mean period of the last `cycles` whole cycles, as a fraction."""
    rises = crossings(t, clock, half, rising=True)
    falls = crossings(t, clock, half, rising=False)
    if rises.size < cycles + 1:
        raise WaveError(f"{rises.size} rising edges, need {cycles + 1}")
    rises = rises[-cycles - 1:]
    index = np.searchsorted(falls, rises[:-1], side="right")
    if np.any(index >= falls.size):
        raise WaveError("record ends before the last falling edge")
    highs = falls[index] - rises[:-1]
    if np.any(highs >= np.diff(rises)):
        raise WaveError("a cycle of the window has no falling edge")
    return float(highs.mean() / np.diff(rises).mean())


def from_record(data, cycles=CYCLES):
    half = float(np.median(data["v(vdd)"])) / 2
    if not half > 0:
        raise WaveError("supply column is not positive")
    return duty(data["time"], data["v(clk_lane)"], half, cycles)


def worst(duties):
    """The input duty whose lane duty lies furthest from 50%, and that duty."""
    if not duties:
        raise WaveError("no lane duty measured")
    key = max(duties, key=lambda name: abs(duties[name] - 0.5))
    return key, duties[key]


def progress(message):
    print(f"duty: {message}", file=sys.stderr, flush=True)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        folder = Path(argv[0])
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        progress("error: give a folder or set SIGNOFF_DIR")
        return 2
    expected = argv[1:] if len(argv) > 1 else list(TAP_DUTIES)

    duties = {}
    try:
        for percent in expected:
            path = folder / f"duty_d{percent}.dat"
            progress(f"reading {path}")
            data = read_wrdata(path, REQUIRED)
            duties[percent] = from_record(data)
            progress(f"input {percent}%: lane duty {100 * duties[percent]:.3f}%")
        name, value = worst(duties)
    except WaveError as error:
        progress(f"error: {error}")
        return 1

    for percent, value_k in duties.items():
        print(f"duty_pct_d{percent} = {100 * value_k:.3f}")
        print(f"duty_pct = {100 * value_k:.3f}")
    print(f"duty_worst_pct = {100 * value:.3f}")
    progress(f"worst at input {name}%")
    return 0


if __name__ == "__main__":
    sys.exit(main())
