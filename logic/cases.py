# Closed-loop cases of the controller around the model

import os
from pathlib import Path

import cocotb

from logic import facts
from logic.catalogue import CASES
from logic.harness import (
    ADDRESS_BAND,
    ADDRESS_CONTROL,
    BAND_FIXED,
    CONTROL_RUN,
    TRIM_DONE,
    TRIM_START,
    Bench,
    RESTART,
    HarnessError,
    record_verdict,
)
from logic.pattern import is_correct, is_harmonic, is_inside, is_long
from model.dll import Params

LOCK_ROW_US = 4.0
LOCK_LIMIT_US = 10.0
HOLD_EDGES = 256
RANGE_LIMIT_EDGES = 4000
REACT_EDGES = 800
DRIFT_RAMP_US = 10.0
DRIFT_HOLD_US = 3.0
CHATTER_EDGES = 2400
TRIM_LIMIT_EDGES = 48000
DUTY_LOW_PCT = 48.0
DUTY_HIGH_PCT = 52.0
SETTLED_EDGES = 20
SETTLED_VCTRL_V = 2e-3


def load_params(corner):
    return Params.load(str(Path(os.environ["COUPE_PARAMS_DIR"]) / f"params_{corner}.json"))


def flags(bench):
    return ", ".join(f"{name} {value}" for name, value in bench.status.items())


def stopped(bench):
    return bench.status["range_low"] or bench.status["range_high"] or bench.status["lock_fail"]


async def lock_from_reset(bench, limit_us=LOCK_LIMIT_US, trace=None):
    """Run from reset until lock or a stop flag; return the lock time after release in us.

    Each model edge after the release is appended to trace when one is given."""
    await bench.start()
    bench.write_register(ADDRESS_CONTROL, CONTROL_RUN)
    edges = int(limit_us * 1e-6 * bench.fref_hz)

    def done(b):
        if trace is not None:
            trace.append(b.out)
        return b.status["lock"] or stopped(b)

    await bench.run(edges, until=done)
    lock_ps = bench.first("lock")
    if not bench.status["lock"] or lock_ps is None:
        return None
    return bench.since_release_us(lock_ps)


def lock_problems(bench, lock_us, limit_us=LOCK_LIMIT_US):
    problems = []
    if lock_us is None:
        problems.append(f"no lock within {LOCK_LIMIT_US:g} us ({flags(bench)})")
    elif lock_us > limit_us:
        problems.append(f"lock at {lock_us:.3f} us, over {limit_us:g} us")
    band = bench.controls[0]
    if lock_us is not None and not facts.band_holds(bench.params, band, bench.fref_hz, bench.loop.delay_scale):
        problems.append(f"band {band} cannot hold T inside the window")
    for name in ("range_low", "range_high", "lock_fail"):
        if bench.status[name]:
            problems.append(f"{name} set")
    return problems


def verdict(bench, problems, summary):
    problems = problems + bench.faults[:2]
    if problems:
        return False, "; ".join(problems)
    return True, summary


# Lock from reset at one corner and frequency
def edges_before_lock(bench, trace, problems):
    """The last SETTLED_EDGES model edges up to the clk_logic edge that raised lock, or None."""
    lock_ps = bench.first("lock")
    before = [out for out in trace if out is not None and out.time_s * 1e12 <= lock_ps][-SETTLED_EDGES:]
    if len(before) < SETTLED_EDGES:
        problems.append(f"only {len(before)} model edges before the lock")
        return None
    return before


async def case_lock(dut, name, corner, mhz):
    bench = Bench(dut, load_params(corner), mhz * 1e6, name=name)
    lock_us = await lock_from_reset(bench)
    problems = lock_problems(bench, lock_us, limit_us=LOCK_ROW_US)
    if lock_us is not None:
        band = bench.controls[0]
        await bench.run(HOLD_EDGES)
        if not bench.status["lock"]:
            problems.append(f"lock lost within {HOLD_EDGES} reference cycles ({flags(bench)})")
        if bench.controls[0] != band:
            problems.append(f"band moved from {band} to {bench.controls[0]} within {HOLD_EDGES} reference cycles")
    summary = f"lock at {lock_us:.3f} us in band {bench.controls[0]}" if lock_us is not None else ""
    return verdict(bench, problems, summary)


# Band fixed through the BAND register, as for bring-up
async def case_fixed_band(dut, name, corner, mhz, band):
    bench = Bench(dut, load_params(corner), mhz * 1e6, name=name)
    await bench.start()
    bench.write_register(ADDRESS_BAND, BAND_FIXED | band)
    bench.write_register(ADDRESS_CONTROL, CONTROL_RUN | RESTART)
    edges = int(LOCK_LIMIT_US * 1e-6 * bench.fref_hz)
    await bench.run(edges, until=lambda b: b.status["lock"] or stopped(b))
    lock_ps = bench.first("lock")
    lock_us = bench.since_release_us(lock_ps) if bench.status["lock"] and lock_ps is not None else None
    problems = lock_problems(bench, lock_us, limit_us=LOCK_ROW_US)
    if lock_us is not None and bench.controls[0] != band:
        problems.append(f"locked in band {bench.controls[0]}, not the fixed band {band}")
    summary = f"lock at {lock_us:.3f} us in fixed band {band}" if lock_us is not None else ""
    return verdict(bench, problems, summary)


# Reference outside every band
async def case_range(dut, name, corner, side):
    params = load_params(corner)
    shortest, longest = facts.table_span_s(params)
    fast_end = facts.preset_delays_s(params, 0)[0]

    # Below: even the longest line on the table is 30% short of T. Above: the
    # line at band 0 and the fast preset is 1.25 T, where the pattern still
    # reads long (it aliases to short past 1.5 T).
    fref = 0.7 / longest if side == "low" else 1.25 / fast_end
    bench = Bench(dut, params, fref, name=name)
    bench.say(f"reference {fref * 1e-6:.1f} MHz, line {shortest * 1e9:.3f} to {longest * 1e9:.3f} ns")
    problems = []
    if side == "high" and shortest * fref < 1.0:
        problems.append(f"the line reaches {shortest * 1e9:.3f} ns above the fast preset, so no reference is above every band")

    await bench.start()
    bench.write_register(ADDRESS_CONTROL, CONTROL_RUN)
    await bench.run(RANGE_LIMIT_EDGES, until=stopped)

    wanted, other = ("range_low", "range_high") if side == "low" else ("range_high", "range_low")
    if not bench.status[wanted]:
        problems.append(f"{wanted} not set within {RANGE_LIMIT_EDGES} reference cycles ({flags(bench)})")
    if bench.status[other]:
        problems.append(f"{other} set")
    if bench.first("lock") is not None:
        problems.append("lock was set")
    if bench.enable_rises:
        problems.append("pfd_en rose")
    time_ps = bench.first(wanted)
    summary = f"{wanted} at {bench.since_release_us(time_ps):.3f} us, {fref * 1e-6:.0f} MHz" if time_ps else ""
    return verdict(bench, problems, summary)


# Range trial: a reference just above band 0's reach, where the line starts long
async def case_range_trial(dut, name, corner, ratio):
    params = load_params(corner)
    fast_end = facts.fast_end_delay_s(params, 0)
    fref = ratio / fast_end
    bench = Bench(dut, params, fref, name=name)
    bench.say(f"reference {fref * 1e-6:.1f} MHz, {ratio:g} times band 0's reach at the fast-end flag")
    await bench.start()
    bench.write_register(ADDRESS_CONTROL, CONTROL_RUN)
    edges = int(LOCK_LIMIT_US * 1e-6 * fref)
    await bench.run(edges, until=stopped)

    # The range check must read band 0 as near and close it as a trial, which raises pfd_en once.
    problems = []
    if len(bench.enable_rises) != 1:
        problems.append(f"pfd_en rose {len(bench.enable_rises)} times, once for the trial expected")
    if not bench.status["range_high"]:
        problems.append(f"range_high not set within {edges} reference cycles ({flags(bench)})")
    for other in ("range_low", "lock_fail"):
        if bench.status[other]:
            problems.append(f"{other} set")
    if bench.first("lock") is not None:
        problems.append("lock was set")
    time_ps = bench.first("range_high")
    summary = f"range_high at {bench.since_release_us(time_ps):.3f} us, {fref * 1e-6:.1f} MHz" if time_ps else ""
    return verdict(bench, problems, summary)


# Preset several times slower than designed
async def case_slow_preset(dut, name, corner, mhz, tau_factor):
    params = load_params(corner)
    bench = Bench(dut, params, mhz * 1e6, name=name)
    bench.loop.preset_tau_s = tau_factor * facts.preset_tau_s(params)
    bench.say(f"preset tau {bench.loop.preset_tau_s * 1e9:.0f} ns")
    lock_us = await lock_from_reset(bench)
    problems = lock_problems(bench, lock_us)

    for time_ps, band, pattern, pre_hi in bench.enable_rises:
        when = f"{bench.since_release_us(time_ps):.3f} us"
        if pattern is None or is_long(pattern):
            problems.append(f"pfd_en rose at {when} while the pattern read long")
        if not pre_hi:
            problems.append(f"pfd_en rose at {when} without pre_hi")
    rises = len(bench.enable_rises)
    summary = f"lock at {lock_us:.3f} us after {rises} loop closure(s)" if lock_us is not None else ""
    return verdict(bench, problems, summary)


# vctrl forced to a rail after lock
async def case_rail(dut, name, corner, mhz, rail):
    params = load_params(corner)
    bench = Bench(dut, params, mhz * 1e6, name=name)
    lock_us = await lock_from_reset(bench)
    problems = lock_problems(bench, lock_us)
    if lock_us is None:
        return verdict(bench, problems, "")

    volts = 0.0 if rail == "low" else facts.supply_v(params)
    bench.say(f"vctrl forced to {volts:.2f} V")
    forced_ps = bench.now_ps()
    bench.loop.force_vctrl = volts
    await bench.run(REACT_EDGES)

    lol_ps = bench.first("lol", after_ps=forced_ps)
    if bench.status["lock"]:
        problems.append(f"lock still set {REACT_EDGES} reference cycles after the force")
    if not bench.status["lol"]:
        problems.append("lol not set")
    summary = ""
    if lol_ps is not None:
        summary = f"lol {(lol_ps - forced_ps) * 1e-3:.0f} ns after the force"
    return verdict(bench, problems, summary)


# Supply and temperature drift after lock
async def case_drift(dut, name, corner, mhz, change):
    bench = Bench(dut, load_params(corner), mhz * 1e6, name=name)
    lock_us = await lock_from_reset(bench)
    problems = lock_problems(bench, lock_us)
    if lock_us is None:
        return verdict(bench, problems, "")

    # Hold the first lock before the ramp, so that a lock that was about to fail is not taken
    # for one that the drift broke
    await bench.run(HOLD_EDGES)
    if not bench.status["lock"]:
        problems.append(f"lock lost within {HOLD_EDGES} reference cycles, before the drift ({flags(bench)})")
        return verdict(bench, problems, "")

    ramp_edges = int(DRIFT_RAMP_US * 1e-6 * bench.fref_hz)
    start_band = bench.controls[0]
    start_vctrl = bench.out.vctrl
    start = bench.edges
    start_ps = bench.now_ps()
    bench.say(f"delay x{1 + change:.3f} over {DRIFT_RAMP_US:g} us from {start_vctrl:.3f} V in band {start_band}")

    seen = {"flags": [], "bands": set()}

    def ramp(b):
        share = min(1.0, (b.edges - start) / ramp_edges)
        b.loop.delay_scale = 1.0 + change * share
        if b.controls[0] != start_band:
            seen["bands"].add(b.controls[0])
        if b.out is not None and (b.out.vc_lo or b.out.vc_hi) and not seen["flags"]:
            seen["flags"].append((b.now_ps(), "vc_lo" if b.out.vc_lo else "vc_hi", b.out.vctrl))

    bench.edge_hooks.append(ramp)
    await bench.run(ramp_edges + int(DRIFT_HOLD_US * 1e-6 * bench.fref_hz))
    if bench.out.vc_lo or bench.out.vc_hi:
        seen["flags"].append((bench.now_ps(), "vc_lo" if bench.out.vc_lo else "vc_hi", bench.out.vctrl))

    losses = sum(1 for time_ps, event, level in bench.events
                 if event == "lock" and level == 0 and time_ps >= start_ps)
    if losses:
        first = bench.first("lock", value=0, after_ps=start_ps)
        problems.append(f"{losses} loss(es) of lock, the first {bench.since_release_us(first):.3f} us after release")
    if seen["bands"]:
        problems.append(f"band moved from {start_band} to {sorted(seen['bands'])}")
    if seen["flags"]:
        time_ps, flag, vctrl = seen["flags"][0]
        problems.append(f"{flag} at {vctrl:.3f} V, {(time_ps - start_ps) * 1e-6:.3f} us into the drift")
    for flag in ("lol", "lock_fail", "range_low", "range_high"):
        if bench.first(flag, after_ps=start_ps) is not None:
            problems.append(f"{flag} set during the drift")
    summary = (f"delay x{1 + change:.3f}: band {start_band}, "
               f"vctrl {start_vctrl:.3f} to {bench.out.vctrl:.3f} V, lock held")
    return verdict(bench, problems, summary)


# Receiver duty at its limits
async def case_receiver_duty(dut, name, corner, mhz, duty):
    params = load_params(corner)
    # Set the source so that the receiver output, which the flops see, has this duty
    source_duty = duty - facts.receiver_duty_error(params)
    bench = Bench(dut, params, mhz * 1e6, duty=source_duty, name=name)
    lock_us = await lock_from_reset(bench)
    problems = lock_problems(bench, lock_us)
    if lock_us is None:
        return verdict(bench, problems, "")

    await bench.run(HOLD_EDGES)
    band = bench.controls[0]
    pattern = bench.out.q
    ratio = facts.line_delay_s(bench.loop, band, bench.out.vctrl) / (bench.period_ps * 1e-12)
    if not is_correct(pattern) or is_harmonic(pattern):
        problems.append(f"pattern {pattern} is not the lock pattern")
    if abs(ratio - 1.0) > 0.05:
        problems.append(f"line delay is {ratio:.2f} T in band {band}")
    summary = f"lock at {lock_us:.3f} us in band {band}, line delay {ratio:.3f} T"
    return verdict(bench, problems, summary)


# Larger flop offset at ss
async def case_flop_offset(dut, name, corner, offset_ps):
    params = load_params(corner)
    offset = max(facts.flop_offset_s(params), offset_ps * 1e-12)
    facts.set_flop_offset(params, offset)

    # Put one band's delay at the search level half an offset short of T. The
    # offset makes that band read long there, so the search closes it and the
    # loop must find T below the search level, still inside the window.
    choices = []
    for band in range(7):
        searched = facts.search_delay_s(params, band)
        choices.append((abs(searched + 0.5 * offset - 2e-9), band, 1.0 / (searched + 0.5 * offset)))
    _, trap_band, fref = min(choices)
    bench = Bench(dut, params, fref, name=name)
    bench.say(f"flop offset {offset * 1e12:.0f} ps, {fref * 1e-6:.1f} MHz just past band {trap_band} "
              f"at the search level")

    lock_us = await lock_from_reset(bench)
    problems = lock_problems(bench, lock_us)
    summary = ""
    if lock_us is not None:
        summary = f"lock at {lock_us:.3f} us in band {bench.controls[0]} ({fref * 1e-6:.0f} MHz, {offset * 1e12:.0f} ps)"
    return verdict(bench, problems, summary)


# Duty trim with the filter at its ss time constant
async def case_duty_trim(dut, name, corner, mhz, offsets):
    params = load_params(corner)
    bench = Bench(dut, params, mhz * 1e6, lane_offsets=offsets, name=name)
    lock_us = await lock_from_reset(bench)
    problems = lock_problems(bench, lock_us)
    if lock_us is None:
        return verdict(bench, problems, "")

    bench.say(f"trim started, filter tau {facts.duty_tau_s(params) * 1e9:.0f} ns")
    started_ps = bench.now_ps()
    bench.write_register(ADDRESS_CONTROL, CONTROL_RUN | TRIM_START)
    await bench.run(TRIM_LIMIT_EDGES, until=lambda b: b.control & TRIM_DONE and b.now_ps() > started_ps + 1e5)

    duties = [facts.lane_duty_pct(lane, trim) for lane, trim in zip(bench.lanes, bench.trims)]
    if not bench.control & TRIM_DONE:
        problems.append(f"trim not done within {TRIM_LIMIT_EDGES} reference cycles")
    for lane, duty in enumerate(duties):
        if not DUTY_LOW_PCT <= duty <= DUTY_HIGH_PCT:
            problems.append(f"lane {lane} ends at {duty:.2f}% (trim {bench.trims[lane]})")
    took_us = (bench.now_ps() - started_ps) * 1e-6
    summary = f"trims {bench.trims}, duty {', '.join(f'{d:.2f}' for d in duties)} %, {took_us:.1f} us"
    return verdict(bench, problems, summary)


# Window flag chattering on the ripple
async def case_chatter(dut, name, corner, mhz, high, low):
    params = load_params(corner)
    bench = Bench(dut, params, mhz * 1e6, name=name)
    lock_us = await lock_from_reset(bench)
    problems = lock_problems(bench, lock_us)
    if lock_us is None:
        return verdict(bench, problems, "")

    start = bench.edges
    start_ps = bench.now_ps()
    period = high + low

    def chatter(b, vc_lo, vc_hi):
        return vc_lo, vc_hi | int((b.edges - start) % period < high)

    bench.flag_override = chatter
    await bench.run(CHATTER_EDGES)

    if bench.first("lock", value=0, after_ps=start_ps) is not None:
        problems.append("lock dropped while vc_hi chattered")
    if bench.first("lol", after_ps=start_ps) is not None:
        problems.append("lol set while vc_hi chattered")
    summary = f"vc_hi {high} cycles high, {low} low for {CHATTER_EDGES} cycles, lock held"
    return verdict(bench, problems, summary)


# Loop gain brought down at the lock point, where lock must wait until the loop has settled
async def case_slow_gain(dut, name, corner, mhz, gain):
    params = load_params(corner)
    bench = Bench(dut, params, mhz * 1e6, name=name)
    early_s, late_s = facts.fine_window_s(params)
    scales = {}

    # Scale the pump in each closed band to the wanted gain at that band's lock point
    def weaken(b):
        band = b.controls[0]
        if not b.controls[1]:
            return
        if band not in scales:
            natural = facts.lock_gain(params, band, b.fref_hz)
            scales[band] = None if natural is None else gain / natural
            if natural is not None:
                b.say(f"band {band}: gain {natural:.4f} a cycle, pump scaled by {scales[band]:.3f}")
        if scales[band] is not None:
            b.loop.charge_scale = scales[band]

    bench.edge_hooks.append(weaken)
    trace = []
    lock_us = await lock_from_reset(bench, trace=trace)
    problems = lock_problems(bench, lock_us, limit_us=LOCK_ROW_US)
    if lock_us is None:
        return verdict(bench, problems, "")
    if scales.get(bench.controls[0]) is None:
        problems.append(f"band {bench.controls[0]} has no lock point in the model, so its gain was not set")

    # Judge the loop on the edges up to the clk_logic edge that raised lock
    before = edges_before_lock(bench, trace, problems)
    if before is None:
        return verdict(bench, problems, "")
    error = before[-1].error_s
    moved = max(out.vctrl for out in before) - min(out.vctrl for out in before)
    if not early_s <= error < late_s:
        problems.append(f"tap-8 error {error * 1e12:+.1f} ps at the lock, outside the window "
                        f"{early_s * 1e12:+.0f} to {late_s * 1e12:+.0f} ps")
    if moved >= SETTLED_VCTRL_V:
        problems.append(f"vctrl moved {moved * 1e3:.2f} mV over the {SETTLED_EDGES} reference cycles before the lock")
    summary = (f"lock at {lock_us:.3f} us in band {bench.controls[0]} at gain {gain:g}, error "
               f"{error * 1e12:+.1f} ps, vctrl moved {moved * 1e3:.2f} mV over the last {SETTLED_EDGES} cycles")
    return verdict(bench, problems, summary)


def triangle(share):
    """A triangle wave of unit amplitude that starts at zero and rises."""
    share %= 1.0
    if share < 0.25:
        return 4 * share
    if share < 0.75:
        return 2 - 4 * share
    return 4 * share - 4


def longest_run(flags):
    longest = run = 0
    for flag in flags:
        run = run + 1 if flag else 0
        longest = max(longest, run)
    return longest


# Line delay swept faster than the loop follows from the rise of pfd_en
async def case_moving(dut, name, corner, mhz, swing, sweep_edges, sweeps):
    params = load_params(corner)
    bench = Bench(dut, params, mhz * 1e6, name=name)
    span = sweep_edges * sweeps
    sweep = {"start": None}

    def move(b):
        if sweep["start"] is None and b.controls[1]:
            sweep["start"] = b.edges
            b.say(f"delay swept by {100 * swing:g}% every {sweep_edges} reference cycles, {sweeps} times")
        if sweep["start"] is not None:
            elapsed = b.edges - sweep["start"]
            b.loop.delay_scale = 1.0 + swing * triangle(elapsed / sweep_edges) if elapsed < span else 1.0

    bench.edge_hooks.append(move)
    trace = []
    lock_us = await lock_from_reset(bench, trace=trace)
    problems = lock_problems(bench, lock_us)
    if sweep["start"] is None:
        problems.append("pfd_en never rose, so the line was not swept")
        return verdict(bench, problems, "")
    end_ps = (sweep["start"] + span) * bench.period_ps
    lock_ps = bench.first("lock")
    if lock_ps is not None and lock_ps < end_ps:
        problems.append(f"lock rose at {bench.since_release_us(lock_ps):.3f} us while the line moved, "
                        f"{(end_ps - lock_ps) * 1e-6:.3f} us before the sweep ended")

    # Read tap 8 and the pattern as clk_logic samples them during the sweep
    samples = []
    for out in trace:
        edge = int(round(out.time_s * bench.fref_hz))
        if edge % 8 == 0 and sweep["start"] <= edge < sweep["start"] + span:
            samples.append((is_correct(out.q) and not is_harmonic(out.q) and not (out.vc_lo or out.vc_hi),
                            is_inside(out.early, out.late)))
    inside = sum(1 for _, flag in samples if flag)
    inside_run = longest_run(flag for _, flag in samples)
    correct_run = longest_run(flag for flag, _ in samples)

    # A lock on the pattern alone comes after the settle, the votes and LOCK_COUNT samples
    pattern_lock = int(dut.LOOP_SETTLE.value) + int(dut.VOTES.value) + int(dut.LOCK_COUNT.value)
    if not inside:
        problems.append("tap 8 never read inside the window during the sweep")
    if correct_run < pattern_lock:
        problems.append(f"the pattern read correct for only {correct_run} samples in a row during the sweep, "
                        f"fewer than the {pattern_lock} after which the pattern alone locks")
    summary = (f"no lock while moving: pattern correct {correct_run} samples in a row of the sweep's "
               f"{len(samples)} (the pattern alone locks after {pattern_lock}), tap 8 inside {inside} times, "
               f"at most {inside_run} in a row")
    if lock_us is not None:
        summary += f"; lock at {lock_us:.3f} us in band {bench.controls[0]} after {len(bench.enable_rises)} closure(s)"
    return verdict(bench, problems, summary)


# Loop that settles with tap 8 past the fine window's late edge and a correct pattern, as a part
# with mismatch can
async def case_outside_window(dut, name, corner, mhz, beyond_ps):
    params = load_params(corner)
    bench = Bench(dut, params, mhz * 1e6, name=name)
    early_s, late_s = facts.fine_window_s(params)
    target_s = late_s + beyond_ps * 1e-12
    bench.say(f"tap 8 held at {target_s * 1e12:+.1f} ps, {beyond_ps:g} ps past the window's late edge "
              f"({early_s * 1e12:+.1f} to {late_s * 1e12:+.1f} ps)")

    # Take away each cycle the charge that the pump gives at the target, so that the loop balances there
    def hold(b):
        if b.controls[1]:
            vctrl = b.loop.vctrl
            charge = facts.holding_charge(params, b.fref_hz, vctrl, target_s)
            b.loop.vctrl = vctrl - charge / facts.node_cap(params, b.controls[0], vctrl)

    bench.edge_hooks.append(hold)
    trace = []
    lock_us = await lock_from_reset(bench, trace=trace)
    problems = lock_problems(bench, lock_us, limit_us=LOCK_ROW_US)
    if lock_us is None:
        return verdict(bench, problems, "")

    # Lock must come in the band that was closed, with no move and no second closure
    band = bench.controls[0]
    closed = [rise_band for _, rise_band, _, _ in bench.enable_rises]
    if closed != [band]:
        problems.append(f"closed in band(s) {closed}, locked in band {band}")

    # Judge the loop on the edges up to the clk_logic edge that raised lock
    before = edges_before_lock(bench, trace, problems)
    if before is None:
        return verdict(bench, problems, "")
    error = before[-1].error_s
    moved = max(out.vctrl for out in before) - min(out.vctrl for out in before)
    inside = sum(1 for out in before if is_inside(out.early, out.late))
    if error - late_s < 0.9 * beyond_ps * 1e-12:
        problems.append(f"tap-8 error {error * 1e12:+.1f} ps at the lock, less than {0.9 * beyond_ps:g} ps "
                        f"past the late edge")
    if inside:
        problems.append(f"tap 8 read inside the window on {inside} of the {SETTLED_EDGES} edges before the lock")
    if moved >= SETTLED_VCTRL_V:
        problems.append(f"vctrl moved {moved * 1e3:.2f} mV over the {SETTLED_EDGES} reference cycles before the lock")

    # Hold the lock with tap 8 still outside
    await bench.run(HOLD_EDGES)
    if not bench.status["lock"]:
        problems.append(f"lock lost within {HOLD_EDGES} reference cycles ({flags(bench)})")
    if bench.controls[0] != band:
        problems.append(f"band moved from {band} to {bench.controls[0]} within {HOLD_EDGES} reference cycles")
    summary = (f"lock at {lock_us:.3f} us in band {band}, closed once, tap-8 error {error * 1e12:+.1f} ps "
               f"({(error - late_s) * 1e12:.1f} ps past the late edge), vctrl moved {moved * 1e3:.2f} mV "
               f"over the last {SETTLED_EDGES} cycles")
    return verdict(bench, problems, summary)


BODIES = {
    "lock": case_lock,
    "fixed_band": case_fixed_band,
    "range": case_range,
    "range_trial": case_range_trial,
    "slow_preset": case_slow_preset,
    "rail": case_rail,
    "drift": case_drift,
    "receiver_duty": case_receiver_duty,
    "flop_offset": case_flop_offset,
    "duty_trim": case_duty_trim,
    "chatter": case_chatter,
    "slow_gain": case_slow_gain,
    "moving": case_moving,
    "outside_window": case_outside_window,
}


def make_test(name, kind, settings):
    body = BODIES[kind]

    async def test(dut):
        print(f"{name}: running", flush=True)
        try:
            passed, detail = await body(dut, name, **settings)
        except HarnessError as error:
            passed, detail = False, str(error)
        record_verdict(name, passed, detail)
        print(f"{name}: {'pass' if passed else 'FAIL'}, {detail}", flush=True)
        assert passed, detail

    test.__name__ = test.__qualname__ = name
    return cocotb.test(name=name)(test)


for _name, _kind, _settings in CASES:
    globals()[_name] = make_test(_name, _kind, _settings)
