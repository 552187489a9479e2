"""Synthetic loop records for the measurement tests."""

import numpy as np

LOCK_PATTERN = (0, 0, 0, 1, 1, 1, 1, 0)
CURRENTS = {"rx": -1e-3, "line": -2e-3, "pump": -0.2e-3, "pi0": -0.5e-3, "buf0": -0.4e-3,
            "pfd": -0.1e-3}


def time_grid(end, seed=1, shortest=4e-12, longest=20e-12):
    """Non-uniform time points from 0 to end."""
    steps = np.random.default_rng(seed).uniform(shortest, longest, int(end / shortest) + 2)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < end], end)


def levels(t, changes, values, initial, edge=50e-12):
    """A signal that starts at `initial` and ramps to values[k] centred on changes[k]."""
    points, volts, previous = [], [], initial
    for time, value in zip(changes, values):
        points += [time - edge / 2, time + edge / 2]
        volts += [previous, value]
        previous = value
    if not points:
        return np.full_like(t, initial)
    return np.interp(t, points, volts)


def clock(t, rises, period, vdd, edge=60e-12):
    """Square wave with linear edges, rising 50% crossings at `rises`, 50% duty."""
    changes = np.ravel(np.column_stack((rises, np.asarray(rises) + period / 2)))
    return levels(t, changes, np.tile([vdd, 0.0], len(rises)), 0.0, edge)


def ck0_edge(n, period):
    """Rising edge n of the synthetic ck0."""
    return period * (1 + n)


def en_edge(before, period):
    """Default rise of en: a quarter period ahead of ck0 edge `before`."""
    return ck0_edge(before, period) - period / 4


def synth_loop(period=2e-9, before=5, after=50, tap8_offset=37e-12, vdd=1.8,
               vctrl=None, ripple=0.0, patterns=None, vc_lo=(), vc_hi=(),
               currents=None, enable=None, lock=None, band=1, seed=1):
    """A loop record with `after` whole ck0 cycles after en and `before` ck0 edges ahead of it.

    tap8_offset and ripple (in-cycle peak-to-peak of vctrl, V) are scalars or one value a ck0
    edge. vctrl(t) is the slow part of vctrl. patterns maps a cycle to its eight flop bits.
    vc_lo and vc_hi are lists of (start, stop) pulses. enable is the time en rises. lock is a
    list of (rise, fall) pulses of the controller's lock bit, by default one that rises 300 ps after
    ck0 edge before + 10 and stays high. band is the band the band nodes hold throughout, or a
    list of (time, band) changes from band 0.
    """
    count = before + after + 1
    edges = ck0_edge(np.arange(count), period)
    t = time_grid(edges[-1] + 0.75 * period, seed)
    offsets = np.broadcast_to(tap8_offset, count)
    ripples = np.broadcast_to(ripple, count)

    # vctrl: slow part plus a ripple locked to ck0, flat-topped so that sampling can't clip it
    phases = np.array([0, 1, 3, 5, 7]) * period / 8
    corners = np.ravel(edges[:, None] + phases)
    shape = np.ravel(np.outer(ripples, [0, 0.5, 0.5, -0.5, -0.5]))
    slow = vctrl(t) if vctrl else np.full_like(t, 0.9)
    data = {
        "time": t,
        "v(vdd)": np.full_like(t, vdd),
        "v(ck0)": clock(t, edges, period, vdd),
        "v(tap8)": clock(t, edges + offsets, period, vdd),
        "v(vctrl)": slow + np.interp(t, corners, shape, left=0.0),
    }

    # flops settle 100 ps after each ck0 edge
    patterns = patterns or {}
    bits = np.array([patterns.get(n, LOCK_PATTERN) for n in range(count)])
    for k in range(8):
        data[f"v(q{k + 1})"] = levels(t, edges + 100e-12, vdd * bits[:, k], vdd * bits[0, k])

    for name, pulses in (("v(vc_lo)", vc_lo), ("v(vc_hi)", vc_hi)):
        changes = [time for pulse in pulses for time in pulse]
        data[name] = levels(t, changes, [vdd, 0.0] * len(pulses), 0.0)
    rise = en_edge(before, period) if enable is None else enable
    data["v(en)"] = levels(t, [rise], [vdd], 0.0)
    if lock is None:
        lock = [(ck0_edge(before + 10, period) + 300e-12, 2 * t[-1])]
    data["v(lock)"] = levels(t, [time for pulse in lock for time in pulse],
                             [vdd, 0.0] * len(lock), 0.0)

    changes = [(0.0, band)] if isinstance(band, int) else [(0.0, 0), *band]
    for k in range(3):
        bits = [vdd * (value >> k & 1) for _, value in changes]
        data[f"v(band{k})"] = levels(t, [time for time, _ in changes[1:]], bits[1:], bits[0])

    for block, amps in (CURRENTS if currents is None else currents).items():
        data[f"i(vdd_{block})"] = np.full_like(t, amps)
    return data


def write_wrdata(path, data):
    """Write a record the way ngspice wrdata does with wr_singlescale and wr_vecnames."""
    names = list(data)
    rows = np.column_stack([data[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" " + "".join(f"{name:<16}" for name in names) + "\n")
        np.savetxt(stream, rows, fmt="% .8e", delimiter=" ")
    return path
