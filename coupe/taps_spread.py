"""Tap spacing and lock-point spread over the taps samples"""

import argparse
import math
import re
import statistics
import sys
from pathlib import Path

LIMIT_PS = 15.0
SPACING = "spacing_error_ps"
LOCK = "phase_error_ps"
FIGURE = re.compile(rf"^\s*({SPACING}|{LOCK})\s*=(.*)$")
CIRCUIT = re.compile(r"^Circuit:\s*\*\s*run at\s+(\w+),", re.I)


class SpreadError(RuntimeError):
    pass


def progress(message):
    print(f"taps_spread: {message}", file=sys.stderr, flush=True)


def sample_folders(root, corner):
    """The sample folders of one corner, in sample order."""
    root = Path(root)
    if not root.is_dir():
        raise SpreadError(f"{root} does not exist or is not a folder")
    name = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
    found = [(int(match.group(1)), path) for path in root.iterdir()
             if path.is_dir() and (match := name.match(path.name))]
    if not found:
        raise SpreadError(f"{root} holds no {corner}_sample_N folders")
    return [path for _, path in sorted(found)]


def read_text(path):
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise SpreadError(f"cannot read {path}: {error.strerror or error}") from None


def read_sample(folder, corner):
    """The sample's spacing error and lock point in ps (None where not printed), and a note on a failed run.

    The deck's run.log names the corner, and the post script's figures and messages land in post.log.
    A sample without a post.log has no figure rather than an unreadable log, since the post script
    never ran on it.
    """
    # Check the deck's corner
    for line in read_text(folder / "run.log").splitlines():
        match = CIRCUIT.match(line)
        if match and match.group(1).lower() != corner.lower():
            raise SpreadError(f"{folder / 'run.log'} was run at {match.group(1)}, not {corner}")

    post = folder / "post.log"
    if not post.exists():
        return None, None, "post.log not written"

    # Collect the figures and the last error message
    values, error = {SPACING: [], LOCK: []}, None
    for line in read_text(post).splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)].append(match.group(2).strip())
        elif "error:" in line:
            error = line.strip()

    # Parse each figure, which the post script prints once
    figures = {}
    for name, texts in values.items():
        if not texts:
            figures[name] = None
            continue
        if len(texts) > 1:
            raise SpreadError(f"{post} prints {name} {len(texts)} times")
        try:
            value = float(texts[0])
        except ValueError:
            raise SpreadError(f"{post}: {name} = {texts[0]} is not a number") from None
        if not math.isfinite(value):
            raise SpreadError(f"{post}: {name} = {texts[0]} is not a finite number")
        figures[name] = value
    if figures[SPACING] is not None and figures[SPACING] < 0:
        raise SpreadError(f"{post}: {SPACING} = {figures[SPACING]} is negative")
    return figures[SPACING], figures[LOCK], error and f"last error: {error}"


def spread(root, corner, limit_ps=LIMIT_PS):
    """The corner's figures as (name, value) pairs, and each sample with no figure and its reason."""
    folders = sample_folders(root, corner)
    progress(f"reading {len(folders)} {corner} samples under {root}")

    # Read every sample, keeping those without a figure apart
    used, missing = [], []
    for folder in folders:
        spacing, lock, note = read_sample(folder, corner)
        if spacing is None or lock is None:
            absent = [name for name, value in ((SPACING, spacing), (LOCK, lock)) if value is None]
            reason = f"no {' and no '.join(absent)}" + (f", {note}" if note else "")
            progress(f"{folder.name}: {reason}")
            missing.append((folder.name, reason))
            continue
        progress(f"{folder.name}: spacing {spacing:.3f} ps, lock point {lock:+.3f} ps")
        used.append((folder.name, spacing, lock))
    if len(used) < 2:
        raise SpreadError(f"{len(used)} of {len(folders)} {corner} samples have both figures, "
                          "at least 2 are needed for a sigma")

    # Take the peak and the lock point's mean and sample sigma
    peak = max(used, key=lambda row: row[1])
    locks = [lock for _, _, lock in used]
    figures = [("corner", corner),
               ("samples", len(folders)),
               ("with_figure", len(used)),
               ("no_figure", len(missing)),
               ("spacing_peak_ps", f"{peak[1]:.3f}"),
               ("spacing_peak_sample", peak[0]),
               (f"over_{limit_ps:g}_ps", sum(spacing > limit_ps for _, spacing, _ in used)),
               ("lock_mean_ps", f"{statistics.mean(locks):.3f}"),
               ("lock_sigma_ps", f"{statistics.stdev(locks):.3f}")]
    return figures, missing


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="peak tap spacing error and lock-point mean and sigma over the taps samples")
    parser.add_argument("root", help="the taps bench's folder of one run, such as build/signoff/coupe/spec/taps")
    parser.add_argument("--corner", required=True, help="corner whose CORNER_sample_N folders are read")
    parser.add_argument("--limit-ps", type=float, default=LIMIT_PS, help="spacing error counted as over, ps")
    args = parser.parse_args(argv)
    try:
        figures, missing = spread(args.root, args.corner, args.limit_ps)
    except SpreadError as error:
        progress(f"error: {error}")
        return 1

    for name, reason in missing:
        print(f"{name}: no figure ({reason})")
    print(", ".join(f"{name} = {value}" for name, value in figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
