"""Random jitter estimate at tap 8"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# integration band of the row
F_LOW = 1e3
F_HIGH = 250e6

# kick run
KICK_CHARGE = 2e-15
KICK_RISE = 1e-12
KICK_FLAT = 2e-12
STEPS_PER_CYCLE = 200
SETTLE_CYCLES = 5
CLEAN_EVERY = 4
SOURCE_DELAY = 0.5e-9
SOURCE_EDGE = 80e-12

# .noise grid
NOISE_POINTS_PER_DECADE = 2
NOISE_START = 1e3
NOISE_STOP = 1e9
PUMP_POINTS_PER_DECADE = 4
PUMP_STOP = 1e11

# Stage 3 stands for all eight stages of the line. Stage 6 takes every other stage kick,
# placed at the same point of its own transition, to halve the kick run.
STAGE = 3
TWIN_STAGE = 6
LINE_STAGES = 8

# kicked nodes: node, its driver's input, the node after it, edge on the rising wavefront, kicks
NODES = {
    "rx_mid": ("xrx.mid", "in", "ck0", "fall", 9),
    "rx_out": ("ck0", "xrx.mid", "xline.n1a", "rise", 9),
    "stage_mid": (f"xline.n{STAGE}a", f"tap{STAGE - 1}", f"tap{STAGE}", "fall", 14),
    "stage_out": (f"tap{STAGE}", f"xline.n{STAGE}a", f"xline.n{STAGE + 1}a", "rise", 14),
}
GROUPS = {"receiver": ("rx_mid", "rx_out"), "stage": ("stage_mid", "stage_out")}

# taps that split the shifts: receiver kicks at tap 1, stage 3 kicks between tap 1 and
# tap 5, stage 6 kicks between tap 5 and tap 8
SPLIT_TAPS = ("tap1", "tap5", "tap8")


def twin(node):
    return node.replace(f"n{STAGE}a", f"n{TWIN_STAGE}a").replace(
        f"tap{STAGE}", f"tap{TWIN_STAGE}")


SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class JitterError(RuntimeError):
    pass


def progress(message):
    print(f"jitter: {message}", flush=True)


# ngspice runs

def run_deck(folder, name, text, outputs):
    """Run one deck in batch and check that it wrote every output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    started = time.time()
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=environment)
    log_text = (folder / f"{name}.log").read_text(errors="replace")
    failed = result.returncode != 0
    for line in log_text.splitlines():
        low = line.strip().lower()
        if low.startswith("error") or "aborted" in low or "timestep too small" in low:
            failed = True
    missing = [output for output in outputs if not (folder / output).is_file()]
    if failed or missing:
        tail = "\n".join(log_text.splitlines()[-12:])
        raise JitterError(f"ngspice failed on {deck} (missing {missing}):\n{tail}")
    progress(f"{folder.name}/{name} ran in {time.time() - started:.1f} s")
    return log_text


def deck_head(title, header, netlist):
    return (f"{title}\n.include {header}\n.include {netlist}\n"
            f".include {ROOT / 'spice' / 'coupe_dll.spice'}\n")


def read_columns(path, names):
    """Read a wrdata file written with one time column and vector names."""
    path = Path(path)
    if not path.is_file():
        raise JitterError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise JitterError(f"{path} holds no data")
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(names) + 1 or not np.all(np.isfinite(data)):
        raise JitterError(f"{path} does not hold {len(names)} finite vectors")
    return data[:, 0], {name: data[:, k + 1] for k, name in enumerate(names)}


def read_raw(path):
    """Read an ASCII rawfile into its plot name and a dict of real vectors."""
    path = Path(path)
    if not path.is_file():
        raise JitterError(f"noise file {path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    try:
        plotname = next(line.split(":", 1)[1].strip() for line in lines
                        if line.startswith("Plotname:"))
        count = int(next(line.split(":", 1)[1] for line in lines
                         if line.startswith("No. Variables:")))
        points = int(next(line.split(":", 1)[1] for line in lines
                          if line.startswith("No. Points:")))
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
        first = lines.index("Values:") + 1
        values = []
        for line in lines[first:]:
            fields = line.split()
            if fields:
                values.append(float(fields[-1]))
    except (StopIteration, ValueError, IndexError) as error:
        raise JitterError(f"noise file {path} is garbled: {error}") from None
    if len(values) != count * points:
        raise JitterError(f"noise file {path} holds {len(values)} values, "
                          f"not {count} x {points}")
    table = np.array(values).reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise JitterError(f"noise file {path} holds values that are not finite")
    vectors = {}
    for k, name in enumerate(names):
        match = re.fullmatch(r"v\((.*)\)", name)
        vectors[match.group(1) if match else name] = table[:, k]
    return plotname, vectors


def device_noise(path):
    """White density of a node (A2/Hz) and the flicker density of each device on it."""
    plotname, vectors = read_raw(path)
    if not plotname.lower().startswith("noise spectral density"):
        raise JitterError(f"{path} holds '{plotname}', not a noise spectrum")
    frequency = vectors.get("frequency")
    if frequency is None or "onoise_spectrum" not in vectors:
        raise JitterError(f"{path} has no frequency or output noise vector")
    flicker = {}
    for name, density in vectors.items():
        match = re.fullmatch(r"onoise\.(.+)\.1overf", name)
        if match:
            flicker[match.group(1)] = density ** 2
    if not flicker:
        raise JitterError(f"{path} lists no device flicker noise")
    white = np.maximum(vectors["onoise_spectrum"] ** 2 - sum(flicker.values()), 0.0)
    return frequency, float(np.median(white[frequency >= 1e6])), flicker


def crossings(t, v, level, rising=True):
    """Times where v crosses level, each from a cubic through the four nearest points."""
    above = v > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    times = []
    for i in index:
        lo, hi = max(i - 1, 0), min(i + 3, len(t))
        tt, vv = t[lo:hi], v[lo:hi]
        if len(tt) == 4 and np.all(np.diff(vv) * (1 if rising else -1) > 0):
            times.append(float(np.polyval(np.polyfit(vv - level, tt, 3), 0.0)))
        else:
            times.append(float(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])))
    return np.array(times)


# line under kicks

def line_deck(header, netlist, band, vctrl, period, cycles, kicks=()):
    bits = [(band >> k) & 1 for k in range(3)]
    stop = SOURCE_DELAY + cycles * period
    high = period / 2 - SOURCE_EDGE
    lines = [deck_head("Line under charge kicks, placed loads", header, netlist)]
    lines.append(f"""
vsupply_rx vdd_rx 0 {{vdd}}
vsupply_line vdd_line 0 {{vdd}}
vsupply_loads vdd_loads 0 {{vdd}}
vsource source 0 pulse(0 {{vdd}} {SOURCE_DELAY} {SOURCE_EDGE} {SOURCE_EDGE} {high} {period})
rsource source in 50
xpad in 0 ref_pad
xrx in ck0 vdd_rx 0 refrx
xline ck0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vctrl band0 band1 band2 vdd_line 0 dline
vvctrl vctrl 0 {vctrl:.6f}
vband0 band0 0 {{{bits[0]}*vdd}}
vband1 band1 0 {{{bits[1]}*vdd}}
vband2 band2 0 {{{bits[2]}*vdd}}
xloads ck0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vdd_loads 0 line_loads
""")
    for k in range(1, 9):
        lines.append(f"xflop{k} tap{k} ck0 q{k} vdd_loads 0 fl_dff\n")
    lines.append("xpfd ck0 tap8 0 up upb dn dnb early late vdd_loads 0 pfd\n"
                 "xdiv ck0 vdd_loads clk_logic vdd_loads 0 div8\n")

    # kick sources, one a node
    amplitude = KICK_CHARGE / (KICK_RISE + KICK_FLAT)
    by_node = {}
    for node, start in kicks:
        by_node.setdefault(node, []).append(start)
    for number, (node, starts) in enumerate(sorted(by_node.items())):
        points = ["0 0"]
        for start in sorted(starts):
            points += [f"{start:.6e} 0", f"{start + KICK_RISE:.6e} {amplitude:.6e}",
                       f"{start + KICK_FLAT:.6e} {amplitude:.6e}",
                       f"{start + KICK_FLAT + KICK_RISE:.6e} 0"]
        lines.append(f"ikick{number} 0 {node} pwl(" + " ".join(points) + ")\n")

    saved = probe_nodes()
    vectors = " ".join(f"v({node})" for node in saved)
    lines.append(f"""
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {vectors}
tran {period / STEPS_PER_CYCLE:.4e} {stop:.6e} 0 {period / STEPS_PER_CYCLE:.4e}
wrdata line.dat {vectors}
.endc
.end
""")
    return "".join(lines)


def probe_nodes():
    nodes = ["in", "ck0", *[f"tap{k}" for k in range(1, 9)], f"xline.n{TWIN_STAGE}a"]
    for node, driver, after, _, _ in NODES.values():
        nodes += [node, driver, after]
    return list(dict.fromkeys(nodes))


def run_line(folder, header, netlist, band, vctrl, period, cycles, kicks=()):
    run_deck(folder, "line", line_deck(header, netlist, band, vctrl, period, cycles, kicks),
             ["line.dat"])
    return read_columns(Path(folder) / "line.dat", probe_nodes())


def rising_edges(t, waves, node, vdd, period, cycles):
    """Rising edge of each wavefront on a tap, less its source edge. Each tap's edge is the
    first after the tap before it, because a slow first wavefront can be swallowed on the
    way down the line, so counting edges from the start would pair the wrong ones."""
    edges = crossings(t, waves["ck0"], vdd / 2, True)
    times = np.full(cycles, np.nan)
    count = min(cycles, len(edges))
    times[:count] = edges[:count]
    if node != "ck0":
        last = int(node.removeprefix("tap"))
        for k in range(1, last + 1):
            edges = crossings(t, waves[f"tap{k}"], vdd / 2, True)
            later = np.searchsorted(edges, times)
            times = np.where(later < len(edges), edges[np.minimum(later, len(edges) - 1)],
                             np.nan)
    return times - SOURCE_DELAY - np.arange(cycles) * period


def line_delay(folder, header, netlist, band, vctrl, period, vdd):
    cycles = SETTLE_CYCLES + 4
    t, waves = run_line(folder, header, netlist, band, vctrl, period, cycles)
    delay = (rising_edges(t, waves, "tap8", vdd, period, cycles)
             - rising_edges(t, waves, "ck0", vdd, period, cycles))[SETTLE_CYCLES]
    if not np.isfinite(delay):
        raise JitterError(f"no tap 8 edge at band {band}, vctrl {vctrl:.3f} V")
    return float(delay)


# lock point

def lookup(params, *names):
    for name in names:
        if isinstance(params, dict) and name in params:
            return params[name]
        if not isinstance(params, dict) and hasattr(params, name):
            return getattr(params, name)
    return None


def preset_levels(vdd, params):
    preset = lookup(params, "preset")
    if preset:
        return float(preset["lo_v"]), float(preset["hi_v"])
    scale = vdd / 1.8
    low, high = 0.35 * scale, vdd - 0.45 * scale
    return low + 0.05 * (high - low), high - 0.05 * (high - low)


def table_lock(params, period, vdd, band=None):
    """Band, vctrl and line gain at lock from the model's tuning table. Without a band, the
    first band that reads long at the slow preset is taken."""
    grid = lookup(params, "vctrl_v")
    delay = lookup(params, "delay_s")
    if grid is None or delay is None:
        return None
    grid = np.asarray(grid, float)
    pre_lo, _ = preset_levels(vdd, params)
    for index, row in enumerate(delay):
        if band is not None and index != band:
            continue
        row = np.asarray(row, float)
        if np.interp(pre_lo, grid, row) >= period >= row.min():
            order = np.argsort(row)
            vctrl = float(np.interp(period, row[order], grid[order]))
            slope = float(np.interp(vctrl, grid, np.gradient(row, grid)))
            return index, vctrl, abs(slope)
    return None


def find_lock(folder, header, netlist, params, period, vdd, band=None):
    """Lock point from the parameters, or from a search on the kick deck itself."""
    known = [lookup(params, name) for name in ("lock_band", "lock_vctrl_v", "line_gain_s_per_v")]
    if None not in known:
        progress(f"lock from the parameters: band {known[0]}, vctrl {known[1]:.4f} V")
        return int(known[0]), float(known[1]), float(known[2])
    table = table_lock(params, period, vdd, band)
    if band is not None and table is None:
        raise JitterError(f"band {band} does not hold the reference in the model's tuning table")
    if table is not None:
        progress(f"lock from the tuning table: band {table[0]}, vctrl {table[1]:.4f} V")
        return table

    # ascending band search at the slow preset
    pre_lo, pre_hi = preset_levels(vdd, params)
    progress("no tuning table in the parameters; searching the bands on the line deck")
    for band in range(8):
        slow = line_delay(folder, header, netlist, band, pre_lo, period, vdd)
        progress(f"band {band} at the slow preset: D {slow * 1e12:.0f} ps")
        if slow >= period:
            break
    else:
        raise JitterError(f"no band reaches {period * 1e12:.0f} ps")

    # secant on D(vctrl) = T
    points = [(pre_lo, slow)]
    vctrl = 0.5 * (pre_lo + pre_hi)
    points.append((vctrl, line_delay(folder, header, netlist, band, vctrl, period, vdd)))
    for _ in range(6):
        (v0, d0), (v1, d1) = points[-2], points[-1]
        if abs(d1 - period) < 1e-12 or d1 == d0:
            break
        v2 = float(np.clip(v1 + (period - d1) * (v1 - v0) / (d1 - d0), pre_lo - 0.1,
                           pre_hi + 0.1))
        points.append((v2, line_delay(folder, header, netlist, band, v2, period, vdd)))
    vctrl, delay = points[-1]
    if abs(delay - period) > 5e-12:
        raise JitterError(f"line delay {delay * 1e12:.1f} ps at band {band} does not reach "
                          f"{period * 1e12:.0f} ps")
    near = sorted(points, key=lambda p: abs(p[0] - vctrl))[:3]
    slope = np.polyfit([p[0] for p in near], [p[1] for p in near], 1)[0]
    progress(f"lock at band {band}, vctrl {vctrl:.4f} V, D {delay * 1e12:.1f} ps, "
             f"gain {slope * 1e9:.2f} ps/mV")
    return band, vctrl, abs(float(slope))


# impulse sensitivity

def kick_plan(t, waves, vdd, period, origin):
    """Kick phases for each node over its rising-wavefront transition."""
    low, high = 0.05 * vdd, 0.95 * vdd
    inside = (t >= origin) & (t < origin + 1.5 * period)
    tt = t[inside]
    plan = {}
    for key, (node, driver, after, edge, count) in NODES.items():
        rising = edge == "rise"
        start_level = low if not rising else high
        end_level = high if rising else low
        begin = crossings(tt, waves[driver][inside], start_level, not rising)
        end = crossings(tt, waves[node][inside], end_level, rising)
        follow = crossings(tt, waves[after][inside], vdd / 2, not rising)
        if not len(begin) or not len(end[end > begin[0]]) or not len(follow[follow > begin[0]]):
            raise JitterError(f"no {edge} edge on {node} in the clean run")
        first = begin[0] - 20e-12
        last = max(end[end > first][0], follow[follow > first][0]) + 20e-12

        # The held node recovers from a kick through its on device, slowly on the heavily
        # loaded line nodes, so sparse points also cover the 300 ps before the transition.
        lead = first - np.array([270e-12, 180e-12, 90e-12])
        core = np.linspace(first, last, count - 4)
        plan[key] = np.concatenate([lead, core, [last + 100e-12]]) - origin
    return plan


def kick_schedule(plan):
    """Each kicked wavefront takes a receiver kick, a stage 3 kick and a stage 6 kick, and
    every CLEAN_EVERY-th wavefront stays clean."""
    receiver = [(key, p) for key in GROUPS["receiver"] for p in plan[key]]
    stage = [(key, p) for key in GROUPS["stage"] for p in plan[key]]
    slots, clean = [], []
    cycle = SETTLE_CYCLES
    while receiver or stage:
        if (cycle - SETTLE_CYCLES) % CLEAN_EVERY == 0:
            clean.append(cycle)
        else:
            slots.append((cycle, receiver.pop(0) if receiver else None,
                          stage.pop(0) if stage else None, stage.pop(0) if stage else None))
        cycle += 1
    clean += [cycle, cycle + 1]
    return slots, clean, cycle + 3


def sensitivities(folder, header, netlist, band, vctrl, period, vdd):
    """Shift of the tap 8 rising edge per unit charge on each node (s/C).

    The line is time invariant between wavefronts, so an earlier kick moves every later tap
    alike, and each kick's own shift is the difference of the taps on either side of it."""
    t0, waves0 = run_line(Path(folder) / "clean", header, netlist, band, vctrl, period, 3)
    origin = SOURCE_DELAY + period
    plan = kick_plan(t0, waves0, vdd, period, origin)
    half = vdd / 2
    offset = (crossings(t0, waves0[twin(NODES["stage_mid"][0])], half, False)
              - crossings(t0, waves0[NODES["stage_mid"][0]], half, False))[1]
    slots, clean, cycles = kick_schedule(plan)
    kicks = []
    for cycle, rx_item, first, second in slots:
        start = SOURCE_DELAY + cycle * period - KICK_RISE - KICK_FLAT / 2
        if rx_item:
            kicks.append((NODES[rx_item[0]][0], start + rx_item[1]))
        if first:
            kicks.append((NODES[first[0]][0], start + first[1]))
        if second:
            kicks.append((twin(NODES[second[0]][0]), start + second[1] + offset))
    progress(f"kick run: {len(kicks)} kicks of {KICK_CHARGE * 1e15:.1f} fC "
             f"on {len(slots)} of {cycles} wavefronts")
    started = time.time()
    t, waves = run_line(Path(folder) / "kicks", header, netlist, band, vctrl, period, cycles,
                        kicks)
    progress(f"kick run took {time.time() - started:.0f} s")

    # shifts against a baseline through the clean wavefronts
    shifts, floor = {}, 0.0
    for node in SPLIT_TAPS:
        edges = rising_edges(t, waves, node, vdd, period, cycles)
        if not np.all(np.isfinite(edges[clean])):
            raise JitterError(f"a clean wavefront of the kick run has no {node} edge")
        for k in range(1, len(clean) - 1):
            guess = np.interp(clean[k], [clean[k - 1], clean[k + 1]],
                              [edges[clean[k - 1]], edges[clean[k + 1]]])
            floor = max(floor, abs(edges[clean[k]] - guess))
        shifts[node] = edges - np.interp(np.arange(cycles), clean, edges[clean])
    delay = float(np.mean((rising_edges(t, waves, "tap8", vdd, period, cycles)
                           - rising_edges(t, waves, "ck0", vdd, period, cycles))[clean]))

    # each kick's shift from the taps around it
    first_tap, middle_tap, last_tap = SPLIT_TAPS
    rows = {key: [] for key in NODES}
    for cycle, rx_item, first, second in slots:
        if rx_item:
            rows[rx_item[0]].append((rx_item[1], shifts[first_tap][cycle]))
        if first:
            rows[first[0]].append((first[1], shifts[middle_tap][cycle]
                                   - shifts[first_tap][cycle]))
        if second:
            rows[second[0]].append((second[1], shifts[last_tap][cycle]
                                    - shifts[middle_tap][cycle]))
    result = {}
    for key, samples in rows.items():
        samples.sort()
        phases = np.array([row[0] for row in samples])
        shift = np.array([row[1] for row in samples])
        if not np.all(np.isfinite(shift)):
            raise JitterError(f"a wavefront kicked on {key} has no tap edge")
        group = "receiver" if key in GROUPS["receiver"] else "stage"
        forced = [NODES[k][0] for k in GROUPS[group]] + [NODES[GROUPS[group][0]][1]]
        result[key] = {
            "phase_s": phases.tolist(),
            "isf_s_per_c": (shift / KICK_CHARGE).tolist(),
            "bias": {node: values.tolist() for node, values in
                     bias_at(t0, waves0, forced, origin + phases).items()},
        }
    peak = max(max(abs(np.array(r["isf_s_per_c"]))) for r in result.values()) * KICK_CHARGE

    # The check leaves each clean wavefront out and spans twice the gap, so it overstates
    # the baseline error of a drift with curvature about four times.
    progress(f"D {delay * 1e12:.1f} ps, baseline check {floor * 1e15:.0f} fs, "
             f"largest shift {peak * 1e12:.3f} ps")
    if floor > 0.2 * peak:
        raise JitterError(f"baseline check {floor * 1e12:.3f} ps is too close to the "
                          f"largest kick shift of {peak * 1e12:.3f} ps")
    return result, {"baseline_check_s": floor, "delay_s": delay, "cycles": cycles,
                    "kicks": len(kicks)}


def bias_at(t, waves, nodes, times):
    return {node: np.interp(times, t, waves[node]) for node in nodes}


# device noise at the bias points

def noise_deck(header, netlist, group, band, vctrl, points):
    """Forced node voltages with a probe on the kicked node, one .noise a point."""
    bits = [(band >> k) & 1 for k in range(3)]
    first, second = GROUPS[group]
    mid_node, in_node = NODES[first][0], NODES[first][1]
    out_node = NODES[second][0]
    lines = [deck_head(f"Device noise of the {group} at the cycle's bias points",
                       header, netlist)]
    lines.append("vsupply vdd 0 {vdd}\n")
    if group == "receiver":
        lines.append("xrx in ck0 vdd 0 refrx\n")
    else:
        lines.append(f"""xline ck0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vctrl band0 band1 band2 vdd 0 dline
vck0 ck0 0 0
vvctrl vctrl 0 {vctrl:.6f}
vband0 band0 0 {{{bits[0]}*vdd}}
vband1 band1 0 {{{bits[1]}*vdd}}
vband2 band2 0 {{{bits[2]}*vdd}}
""")
    lines.append(f"""vforce_in {in_node} 0 0
vforce_mid force_mid 0 0
vprobe_mid force_mid {mid_node} 0
hsense_mid sense_mid 0 vprobe_mid 1
vforce_out force_out 0 0
vprobe_out force_out {out_node} 0
hsense_out sense_out 0 vprobe_out 1
vreference reference 0 dc 0 ac 1
rreference reference 0 1k
.options sparse
.control
set num_threads=1
set filetype=ascii
""")
    for number, (key, bias) in enumerate(points):
        sense = "sense_mid" if key == first else "sense_out"
        lines.append(f"alter vforce_in dc = {bias[in_node]:.6f}\n"
                     f"alter vforce_mid dc = {bias[mid_node]:.6f}\n"
                     f"alter vforce_out dc = {bias[out_node]:.6f}\n"
                     f"noise v({sense}) vreference dec {NOISE_POINTS_PER_DECADE} "
                     f"{NOISE_START:g} {NOISE_STOP:g} 1\n"
                     f"setplot noise{2 * number + 1}\n"
                     f"write noise_{number}.raw\n")
    lines.append(".endc\n.end\n")
    return "".join(lines)


def node_sources(folder, header, netlist, band, vctrl, isf):
    """Noise densities of the devices on each kicked node at each kick's bias point."""
    sources = {}
    for group, keys in GROUPS.items():
        points = []
        for key in keys:
            bias = isf[key]["bias"]
            for k in range(len(isf[key]["phase_s"])):
                points.append((key, {node: values[k] for node, values in bias.items()}))
        target = Path(folder) / f"noise_{group}"
        names = [f"noise_{n}.raw" for n in range(len(points))]
        run_deck(target, "noise", noise_deck(header, netlist, group, band, vctrl, points), names)
        for number, (key, _) in enumerate(points):
            frequency, white, flicker = device_noise(target / names[number])
            sources.setdefault(key, []).append((white, flicker))
    return frequency, sources


def node_jitter(isf, sources, frequency):
    """Per-cycle white variance (s2) and flicker timing density (s2/Hz) of one node."""
    phase = np.array(isf["phase_s"])
    h = np.array(isf["isf_s_per_c"])
    white = np.array([w for w, _ in sources])
    variance = 0.5 * np.trapezoid(h ** 2 * white, phase)
    names = sorted(set().union(*[flicker.keys() for _, flicker in sources]))
    density = np.zeros(len(frequency))
    for name in names:
        amplitude = np.array([np.sqrt(flicker[name]) if name in flicker
                              else np.zeros(len(frequency)) for _, flicker in sources])
        gamma = np.trapezoid(h[:, None] * amplitude, phase, axis=0)
        density += gamma ** 2
    return float(variance), density


# pump and its bias

def pump_deck(header, netlist, vctrl, vdd):
    return deck_head("Pump current noise into vctrl, switches on and off", header, netlist) + f"""
vsupply vdd 0 {{vdd}}
vup up 0 0
vupb upb 0 {{vdd}}
vdn dn 0 0
vdnb dnb 0 {{vdd}}
xpump up upb dn dnb 0 0 vctrl vdd 0 cpump
vforce force 0 {vctrl:.6f}
vprobe force vctrl 0
hsense sense 0 vprobe 1
vreference reference 0 dc 0 ac 1
rreference reference 0 1k
.options sparse
.control
set num_threads=1
set filetype=ascii
noise v(sense) vreference dec {PUMP_POINTS_PER_DECADE} {NOISE_START:g} {PUMP_STOP:g} 1
setplot noise1
write pump_off.raw
alter vup dc = {vdd}
alter vupb dc = 0
op
print vprobe#branch
alter vdn dc = {vdd}
alter vdnb dc = 0
alter vup dc = 0
alter vupb dc = {vdd}
op
print vprobe#branch
alter vup dc = {vdd}
alter vupb dc = 0
noise v(sense) vreference dec {PUMP_POINTS_PER_DECADE} {NOISE_START:g} {PUMP_STOP:g} 1
setplot noise3
write pump_on.raw
.endc
.end
"""


def pump_noise(folder, header, netlist, vctrl, vdd):
    log = run_deck(folder, "pump", pump_deck(header, netlist, vctrl, vdd),
                   ["pump_off.raw", "pump_on.raw"])
    currents = [abs(float(x)) for x in re.findall(r"vprobe#branch\s*=\s*(\S+)", log)]
    if len(currents) != 2 or min(currents) <= 0:
        raise JitterError("pump currents missing from the pump run")
    spectra = {}
    for state in ("on", "off"):
        plotname, vectors = read_raw(Path(folder) / f"pump_{state}.raw")
        if "onoise_spectrum" not in vectors or "frequency" not in vectors:
            raise JitterError(f"pump_{state}.raw holds '{plotname}', not a noise spectrum")
        frequency = vectors["frequency"]
        spectra[state] = vectors["onoise_spectrum"] ** 2
    return frequency, spectra, float(np.mean(currents))


def gated_density(frequency, density, duty, fref, grid):
    """Low-frequency density of a stationary current passed for a share duty of each cycle.

    The window's harmonics fold the density at k fref down to every offset, so broadband
    noise counts in proportion to duty and slow noise in proportion to duty squared."""
    base = duty ** 2 * interpolate_loglog(frequency, density, grid)
    harmonics = np.arange(1, int(frequency[-1] / fref) + 1)
    folded = interpolate_loglog(frequency, density, harmonics * fref)
    weight = 2 * duty ** 2 * np.sinc(harmonics * duty) ** 2
    return base + float(np.sum(weight * folded))


def pump_on_time(folder, header, netlist, params, vctrl, period):
    detector = lookup(params, "detector")
    if detector and "reset_up_s" in detector:
        return 0.5 * (float(detector["reset_up_s"]) + float(detector["reset_dn_s"])), "parameters"
    high = period / 2 - SOURCE_EDGE
    stop = 10 * period
    text = deck_head("Detector pulses in lock", header, netlist) + f"""
vsupply vdd 0 {{vdd}}
vsource source 0 pulse(0 {{vdd}} {SOURCE_DELAY} {SOURCE_EDGE} {SOURCE_EDGE} {high} {period})
rsource source in 50
xpad in 0 ref_pad
xrxr in ref vdd 0 refrx
xrxf in fb vdd 0 refrx
xpfd ref fb vdd up upb dn dnb early late vdd 0 pfd
xpump up upb dn dnb 0 0 vctrl vdd 0 cpump
vvctrl vctrl 0 {vctrl:.6f}
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {period / 100:.4e} {stop:.4e} 0 {period / 100:.4e}
wrdata detector.dat v(up) v(dn) v(vdd)
.endc
.end
"""
    run_deck(folder, "detector", text, ["detector.dat"])
    t, waves = read_columns(Path(folder) / "detector.dat", ["up", "dn", "vdd"])
    half = waves["vdd"][0] / 2
    widths = []
    for name in ("up", "dn"):
        rise = crossings(t, waves[name], half, True)
        fall = crossings(t, waves[name], half, False)
        rise = rise[rise > stop - 4 * period]
        for edge in rise:
            later = fall[fall > edge]
            if len(later):
                widths.append(later[0] - edge)
    if len(widths) < 4:
        raise JitterError("too few detector pulses in lock")
    return float(np.median(widths)), "detector run"


# loop weighting and integration

def loop_transfers(frequency, gain, fref):
    """|H|2, |1 - H|2 and the receiver's |1 - H(1 - z)|2 of the sampled first-order loop."""
    z = np.exp(2j * np.pi * np.asarray(frequency) / fref)
    h = gain / z / (1 - (1 - gain) / z)
    return abs(h) ** 2, abs(1 - h) ** 2, abs(1 - h * (1 - z)) ** 2


def phase_noise_dbc(timing_density, fref):
    """Single-sideband phase noise L(f) in dBc/Hz from a one-sided timing density (s2/Hz)."""
    return 10 * np.log10(0.5 * (2 * np.pi * fref) ** 2 * np.asarray(timing_density))


def rms_jitter(frequency, phase_noise, fref, f_low=F_LOW, f_high=F_HIGH):
    """Rms jitter (s) of L(f) in dBc/Hz, integrated over [f_low, f_high] in log-log segments."""
    frequency = np.asarray(frequency, float)
    density = 10 ** (np.asarray(phase_noise, float) / 10)
    if frequency[0] > f_low * 1.0001 or frequency[-1] < f_high * 0.9999:
        raise JitterError("the spectrum does not cover the integration band")
    keep = (frequency >= f_low * 0.9999) & (frequency <= f_high * 1.0001)
    f, s = frequency[keep], density[keep]
    area = 0.0
    for k in range(len(f) - 1):
        slope = math.log(s[k + 1] / s[k]) / math.log(f[k + 1] / f[k])
        if abs(slope + 1) < 1e-9:
            area += s[k] * f[k] * math.log(f[k + 1] / f[k])
        else:
            area += s[k] * f[k] / (slope + 1) * ((f[k + 1] / f[k]) ** (slope + 1) - 1)
    return math.sqrt(2 * area) / (2 * math.pi * fref)


def interpolate_loglog(frequency, values, grid):
    values = np.maximum(np.asarray(values, float), 1e-60)
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(values)))


def combine(grid, fref, gain, sources):
    """Timing density at tap 8 of each source after the loop's weighting."""
    low_pass, high_pass, receiver = loop_transfers(grid, gain, fref)
    weights = {"line_thermal": high_pass, "line_flicker": high_pass,
               "receiver": receiver, "pump": low_pass}
    return {name: np.asarray(density) * weights[name] for name, density in sources.items()}


def loop_gain_for(params, model_params, band, vctrl, fref, current, line_gain):
    if model_params is not None:
        try:
            from model import dll
            return float(dll.loop_gain(model_params, band, fref)), "model.dll.loop_gain"
        except Exception as error:
            progress(f"model.dll.loop_gain not usable ({error}); taking I K / C")
    cap = lookup(params, "cap_f")
    grid = lookup(params, "vctrl_v")
    if cap is not None and grid is not None:
        capacitance = float(np.interp(vctrl, grid, cap[band]))
    else:
        capacitance = lookup(params, "c_vctrl_f")
    if capacitance is None:
        raise JitterError("the parameters give neither loop_gain nor the vctrl capacitance")
    return current * line_gain / float(capacitance), "I K / C from the pump and line runs"


# estimate

def load_params(params):
    """Plain values for the lookups, and the model's own object for its loop gain."""
    model_params = None
    if isinstance(params, (str, Path)):
        path = Path(params)
        if not path.is_file():
            raise JitterError(f"parameter file {path} is missing")
        raw = json.loads(path.read_text())
        try:
            from model import dll
            model_params = dll.Params.load(path)
        except Exception:
            model_params = None
        return raw, model_params
    if isinstance(params, dict):
        return params, None
    raw = getattr(params, "data", None) or getattr(params, "raw", None) or vars(params)
    return raw, params


def header_vdd(header):
    match = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", Path(header).read_text(), re.M)
    if match:
        return float(match.group(1))
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    raise JitterError(f"no vdd in {header}")


def estimate(params, workdir, header, netlist, fref_hz=500e6, plot=None, band=None):
    """Random jitter at tap 8 from kick sensitivities and device noise. An estimate, not a
    noise transient: ngspice devices are silent in transient."""
    started = time.time()
    cpu_start = os.times()
    params, model_params = load_params(params)
    workdir = Path(workdir) / "jitter"
    workdir.mkdir(parents=True, exist_ok=True)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise JitterError(f"{path} does not exist")
    vdd = header_vdd(header)
    period = 1 / fref_hz

    band, vctrl, line_gain = find_lock(workdir / "lock", header, netlist, params, period, vdd, band)
    isf, kick_run = sensitivities(workdir, header, netlist, band, vctrl, period, vdd)
    frequency, sources = node_sources(workdir, header, netlist, band, vctrl, isf)
    progress(f"noise at {sum(len(s) for s in sources.values())} bias points")

    # line and receiver
    per_node = {key: node_jitter(isf[key], sources[key], frequency) for key in NODES}
    line_white = LINE_STAGES * (per_node["stage_mid"][0] + per_node["stage_out"][0])
    line_flicker = LINE_STAGES * (per_node["stage_mid"][1] + per_node["stage_out"][1])
    rx_white = per_node["rx_mid"][0] + per_node["rx_out"][0]
    rx_flicker = per_node["rx_mid"][1] + per_node["rx_out"][1]

    # pump and bias
    pump_frequency, pump, current = pump_noise(workdir / "pump", header, netlist, vctrl, vdd)
    on_time, on_source = pump_on_time(workdir / "detector", header, netlist, params, vctrl,
                                      period)
    duty = on_time / period
    gain, gain_source = loop_gain_for(params, model_params, band, vctrl, fref_hz, current,
                                     line_gain)
    progress(f"pump {current * 1e6:.1f} uA, on {on_time * 1e12:.0f} ps a cycle ({on_source}), "
             f"loop gain {gain:.4f} a cycle ({gain_source})")

    # timing densities at tap 8 before the loop
    grid = np.logspace(math.log10(F_LOW), math.log10(min(F_HIGH, fref_hz / 2)), 241)
    scale = (period / current) ** 2
    raw = {
        "line_thermal": np.full(len(grid), 2 * line_white / fref_hz),
        "line_flicker": interpolate_loglog(frequency, line_flicker, grid),
        "receiver": 2 * rx_white / fref_hz + interpolate_loglog(frequency, rx_flicker, grid),
        "pump": scale * (gated_density(pump_frequency, pump["on"], duty, fref_hz, grid)
                         + gated_density(pump_frequency, pump["off"], 1 - duty, fref_hz, grid)),
    }
    weighted = combine(grid, fref_hz, gain, raw)
    total = sum(weighted.values())
    breakdown = {name: rms_jitter(grid, phase_noise_dbc(density, fref_hz), fref_hz,
                                  F_LOW, grid[-1]) * 1e12
                 for name, density in weighted.items()}
    rj = rms_jitter(grid, phase_noise_dbc(total, fref_hz), fref_hz, F_LOW, grid[-1]) * 1e12

    cpu_end = os.times()
    cpu = (cpu_end.children_user + cpu_end.children_system + cpu_end.user + cpu_end.system
           - cpu_start.children_user - cpu_start.children_system - cpu_start.user
           - cpu_start.system)
    result = {
        "rj_ps": rj,
        "breakdown_ps": breakdown,
        "estimate": "from charge-kick sensitivities and .noise densities, flicker at steady bias",
        "fref_hz": fref_hz,
        "band": band,
        "vctrl_v": vctrl,
        "line_gain_s_per_v": line_gain,
        "pump_current_a": current,
        "pump_on_s": on_time,
        "loop_gain": gain,
        "loop_gain_source": gain_source,
        "line_white_per_cycle_s": math.sqrt(line_white),
        "receiver_white_per_cycle_s": math.sqrt(rx_white),
        "kick_run": kick_run,
        "isf": {key: {k: v for k, v in value.items() if k != "bias"}
                for key, value in isf.items()},
        "frequency_hz": grid.tolist(),
        "phase_noise_dbc": {name: phase_noise_dbc(d, fref_hz).tolist()
                            for name, d in weighted.items()},
        "wall_s": time.time() - started,
        "cpu_s": cpu,
    }
    result["phase_noise_dbc"]["total"] = phase_noise_dbc(total, fref_hz).tolist()
    (workdir / "jitter.json").write_text(json.dumps(result, indent=1) + "\n")
    progress("random jitter is an estimate from kick sensitivities and .noise, "
             "not from a noise transient")
    for name, value in breakdown.items():
        progress(f"{name.replace('_', ' ')} {value:.3f} ps rms")
    progress(f"total {rj:.3f} ps rms, {cpu / 60:.2f} CPU minutes")
    if plot:
        plot_phase_noise(result, plot)
    return result


def plot_phase_noise(result, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 4.2))
    frequency = np.array(result["frequency_hz"])
    labels = {"line_thermal": "line, white", "line_flicker": "line, flicker",
              "receiver": "receiver", "pump": "pump and bias", "total": "total"}
    for name, label in labels.items():
        style = {"color": "black", "linewidth": 2} if name == "total" else {}
        axes.semilogx(frequency, result["phase_noise_dbc"][name], label=label, **style)
    axes.set_xlabel("Offset frequency (Hz)")
    axes.set_ylabel("L(f) at tap 8 (dBc/Hz)")
    axes.set_title(f"Tap 8 phase noise estimate at {result['fref_hz'] / 1e6:.0f} MHz, "
                   f"{result['rj_ps']:.2f} ps rms")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)
    plt.close(figure)


# command bench

def main(argv=None):
    parser = argparse.ArgumentParser(description="random jitter estimate at tap 8")
    sub = parser.add_subparsers(dest="action")
    draw = sub.add_parser("plot", help="draw the phase noise of a finished estimate")
    draw.add_argument("result")
    draw.add_argument("png")
    parser.add_argument("--params", help="parameter file (default: params.json in $SIGNOFF_DIR)")
    parser.add_argument("--fref", type=float, default=500e6)
    parser.add_argument("--plot", help="phase noise plot to write")
    args = parser.parse_args(argv)

    if args.action == "plot":
        plot_phase_noise(json.loads(Path(args.result).read_text()), args.png)
        progress(f"wrote {args.png}")
        return 0

    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"jitter: error: {', '.join(missing)} not set; run through signoff sim",
              file=sys.stderr)
        return 1
    folder = Path(os.environ["SIGNOFF_DIR"])
    params_path = Path(args.params) if args.params else folder / "params.json"
    if not params_path.is_file():
        print(f"jitter: error: no parameter file {params_path}", file=sys.stderr)
        return 1
    try:
        result = estimate(params_path, folder, os.environ["SIGNOFF_HEADER"],
                          os.environ["SIGNOFF_NETLIST"], args.fref, args.plot)
    except JitterError as error:
        print(f"jitter: error: {error}", file=sys.stderr)
        return 1
    for name, value in result["breakdown_ps"].items():
        print(f"rj_{name}_ps = {value:.4f}")
    print(f"rj_ps = {result['rj_ps']:.4f}")
    print(f"jitter_cpu_min = {result['cpu_s'] / 60:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
