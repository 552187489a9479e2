"""Lock transient and line tuning plots."""

import argparse
import os
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from coupe import loop_report  # noqa: E402
from coupe.waves import WaveError, read_wrdata, sample_at  # noqa: E402

BANDS = 8
REFERENCE_MHZ = (400, 500, 600)
CURVE = re.compile(r"^\s*curve_b(\d+)_v(\d+)_ps\s*=\s*(\S+)", re.MULTILINE)
LEVEL = re.compile(r"^\s*curve_v(\d+)_v\s*=\s*(\S+)", re.MULTILINE)
SPLIT = re.compile(r"^\s*split_b(\d+)_v(\d+)_ps\s*=\s*(\S+)", re.MULTILINE)
SIZE = (8, 5)
DPI = 100


def progress(message):
    print(f"plots: {message}", file=sys.stderr, flush=True)


def title(what, corner, extra=""):
    parts = [what] + ([corner] if corner else []) + ([extra] if extra else [])
    return ", ".join(parts)


def lock_plot(folder, out, corner=None):
    """vctrl and the per-cycle tap8 error of a loop.dat against time."""
    path = Path(folder) / "loop.dat"
    progress(f"reading {path}")
    data = read_wrdata(path, loop_report.REQUIRED)
    result = loop_report.analyse(data)
    loop, window = result.loop, result.window
    t, vctrl = data["time"], data["v(vctrl)"]

    # sample vctrl once a cycle, the way the lock decision does
    times = loop.ck0 + window.period / 2
    times = times[times <= t[-1]]
    samples = sample_at(t, vctrl, times)
    errors = loop.tap8 - loop.ck0[loop.tap8_cycle]

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=SIZE, dpi=DPI)
    top.plot(1e9 * t, vctrl, lw=0.4, color="0.6", label="vctrl")
    top.plot(1e9 * times, samples, ".", ms=2.5, color="C0", label="at ck0 + T/2")
    top.set_ylabel("vctrl (V)")
    bottom.plot(1e9 * loop.tap8, 1e12 * errors, ".", ms=2.5, color="C1")
    bottom.set_ylabel("tap8 - ck0 (ps)")
    bottom.set_xlabel("time (ns)")

    # mark the judged window and the lock time
    for axes in (top, bottom):
        axes.axvspan(1e9 * window.edges[0], 1e9 * window.edges[-1], color="C2", alpha=0.15,
                     label="last 20 cycles")
        if result.lock_start is not None:
            axes.axvline(1e9 * loop.ck0[result.lock_start], color="C3", lw=0.8,
                         label="lock time")
        axes.grid(alpha=0.3)
    top.legend(fontsize=7, loc="best")

    status = "locked" if window.locked else "not locked"
    frequency = f"{1e-6 / window.period:.0f} MHz"
    top.set_title(title("Lock transient, transistor loop", corner, frequency) + f" ({status})",
                  fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)
    progress(f"wrote {out}")


def read_levels(text, log):
    """vctrl of each curve point in V, from curve_v{k}_v lines."""
    found = {}
    for point, value in LEVEL.findall(text):
        point = int(point)
        try:
            value = float(value)
        except ValueError:
            raise WaveError(f"{log}: curve_v{point}_v is not a number ({value!r})")
        if not (np.isfinite(value) and 0 < value < 2):
            raise WaveError(f"{log}: curve_v{point}_v = {value} is not a control voltage")
        if point in found and found[point] != value:
            raise WaveError(f"{log}: curve_v{point}_v is given twice, differently")
        found[point] = value
    if len(found) < 2 or sorted(found) != list(range(len(found))):
        raise WaveError(f"{log}: the curve levels curve_v0_v, curve_v1_v, ... are missing or "
                        f"have gaps (found {sorted(found)})")
    return np.array([found[k] for k in range(len(found))])


def read_curves(log):
    """vctrl levels in V and the rising-edge line delay in ps as an array [band, level]."""
    text = Path(log).read_text(errors="replace")
    levels = read_levels(text, log)
    delay = np.full((BANDS, len(levels)), np.nan)
    for band, point, value in CURVE.findall(text):
        band, point = int(band), int(point)
        try:
            value = float(value)
        except ValueError:
            raise WaveError(f"{log}: curve_b{band}_v{point}_ps is not a number ({value!r})")
        if band >= BANDS or point >= len(levels):
            raise WaveError(f"{log}: curve_b{band}_v{point}_ps is outside {BANDS} bands x "
                            f"{len(levels)} levels")
        if not (np.isfinite(value) and value > 0):
            raise WaveError(f"{log}: curve_b{band}_v{point}_ps = {value} is not a delay")
        if np.isfinite(delay[band, point]) and delay[band, point] != value:
            raise WaveError(f"{log}: curve_b{band}_v{point}_ps is given twice, differently")
        delay[band, point] = value

    missing = [f"curve_b{b}_v{k}_ps" for b, k in zip(*np.nonzero(np.isnan(delay)))]
    if missing:
        raise WaveError(f"{log}: {len(missing)} of {delay.size} tuning lines missing "
                        f"({', '.join(missing[:4])}{', ...' if len(missing) > 4 else ''})")
    return levels, delay


def read_splits(log, levels):
    """Tap 8's rise less fall in ps as an array [band, level]."""
    text = Path(log).read_text(errors="replace")
    split = np.full((BANDS, levels), np.nan)
    for band, point, value in SPLIT.findall(text):
        band, point = int(band), int(point)
        try:
            value = float(value)
        except ValueError:
            raise WaveError(f"{log}: split_b{band}_v{point}_ps is not a number ({value!r})")
        if band >= BANDS or point >= levels or not np.isfinite(value):
            raise WaveError(f"{log}: split_b{band}_v{point}_ps = {value} is outside {BANDS} bands "
                            f"x {levels} levels or not finite")
        split[band, point] = value
    missing = int(np.isnan(split).sum())
    if missing:
        raise WaveError(f"{log}: {missing} of {split.size} split lines missing")
    return split


def split_plot(logs, out):
    """Tap 8's rise less fall against band, one trace a corner, from sign-off tuning logs."""
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    bands = np.arange(BANDS)
    for corner, log in logs:
        progress(f"reading {log}")
        levels, _ = read_curves(log)
        split = read_splits(log, len(levels))
        mean = split.mean(axis=1)
        line, = axes.plot(bands, mean, "o-", ms=4, label=f"{corner}, mean of the {len(levels)} levels")
        axes.fill_between(bands, split.min(axis=1), split.max(axis=1), color=line.get_color(), alpha=0.15)
    axes.axhline(0, color="0.4", lw=0.8)
    axes.set_xlabel("band")
    axes.set_ylabel("tap 8 rise less fall delay (ps)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.suptitle("Tap 8 rise less fall by band between the presets, line as placed", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)
    progress(f"wrote {out}")


def tuning_plot(log, out, corner=None):
    """Rising-edge line delay and 1/D against vctrl for the eight bands."""
    progress(f"reading {log}")
    levels, delay = read_curves(log)

    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    for band in range(BANDS):
        left.plot(levels, delay[band] / 1e3, "o-", ms=3, label=f"band {band}")
        right.plot(levels, 1e6 / delay[band], "o-", ms=3)
    for mhz in REFERENCE_MHZ:
        right.axhline(mhz, color="0.4", lw=0.8, ls="--")
    left.set_ylabel("rising-edge line delay D (ns)")
    right.set_ylabel("1/D (MHz)")
    for axes in (left, right):
        axes.set_xlabel("vctrl (V)")
        axes.grid(alpha=0.3)
    left.legend(fontsize=7)

    figure.suptitle(title("Line tuning between the presets, line as placed", corner), fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)
    progress(f"wrote {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m coupe.plots")
    kinds = parser.add_subparsers(dest="kind", required=True)
    lock = kinds.add_parser("lock", help="lock transient from FOLDER/loop.dat")
    lock.add_argument("folder")
    tuning = kinds.add_parser("tuning", help="tuning curves from a sign-off run.log")
    tuning.add_argument("log")
    split = kinds.add_parser("split", help="tap 8 rise less fall by band from sign-off run.logs")
    split.add_argument("logs", nargs="+", metavar="CORNER=LOG")
    split.add_argument("out", help="PNG file to write")
    for sub in (lock, tuning):
        sub.add_argument("out", help="PNG file to write")
        sub.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"),
                         help="corner name for the title (default $SIGNOFF_CORNER)")
    args = parser.parse_args(argv)

    try:
        if args.kind == "lock":
            lock_plot(args.folder, args.out, args.corner)
        elif args.kind == "split":
            pairs = [entry.partition("=") for entry in args.logs]
            if any(not corner or not log for corner, _, log in pairs):
                progress("error: give each log as CORNER=LOG")
                return 1
            split_plot([(corner, log) for corner, _, log in pairs], args.out)
        else:
            tuning_plot(args.log, args.out, args.corner)
    except (WaveError, OSError) as error:
        progress(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
