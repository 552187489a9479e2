"""Band ends of the model against the tuning bench"""

import argparse
import math
import re
import sys
from pathlib import Path

from model.dll import Params, ParamsError

LIMIT_PCT = 1.0
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
CIRCUIT = re.compile(r"^Circuit:\s*\*\s*run at\s+(\w+),\s*([\d.]+)\s*v,\s*(-?[\d.]+)\s*c\b", re.I)


class BandEndsError(RuntimeError):
    pass


def progress(message):
    print(f"band_ends: {message}", flush=True)


def read_tuning(path):
    """Corner, supply, temperature and figures printed by a tuning run."""
    path = Path(path)
    if not path.is_file():
        raise BandEndsError(f"{path} does not exist")
    figures, corner = {}, None
    for line in path.read_text(errors="replace").splitlines():
        match = CIRCUIT.match(line)
        if match and corner is None:
            corner = (match.group(1).lower(), float(match.group(2)), float(match.group(3)))
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = match.group(2)
    if corner is None:
        raise BandEndsError(f"{path} names no corner on its 'Circuit:' line")
    return corner, figures


def tuning_ends(figures, path):
    names = ["pre_hi_v", "pre_lo_v"] + [f"d_b{band}_{end}_ps" for band in range(8) for end in ("hi", "lo")]
    missing = [name for name in names if name not in figures]
    if missing:
        raise BandEndsError(f"{path} prints no {', '.join(missing)}")
    values = {}
    for name in names:
        try:
            values[name] = float(figures[name])
        except ValueError:
            raise BandEndsError(f"{path}: {name} = {figures[name]} is not a number") from None
        if not math.isfinite(values[name]) or values[name] <= 0:
            raise BandEndsError(f"{path}: {name} = {figures[name]} is not a positive figure")
    return values["pre_hi_v"], values["pre_lo_v"], {
        (band, end): values[f"d_b{band}_{end}_ps"] * 1e-12 for band in range(8) for end in ("hi", "lo")}


def same_corner(params, corner, path):
    name, vdd, temp = corner
    try:
        model_temp = float(params.data.get("temp"))
    except (TypeError, ValueError):
        raise BandEndsError("the parameter set names no temperature") from None
    if params.corner.lower() != name or abs(params.vdd - vdd) > 1e-3 or abs(model_temp - temp) > 0.01:
        raise BandEndsError(f"the parameters are from {params.corner}, {params.vdd} V, {model_temp} C and "
                            f"{path} from {name}, {vdd} V, {temp} C")


def compare(params_path, tuning_path, limit_pct=LIMIT_PCT):
    """Rows of (band, end, vctrl, model, tuning, difference in %) and the number over the limit."""
    params = Params.load(params_path)
    corner, figures = read_tuning(tuning_path)
    same_corner(params, corner, tuning_path)
    pre_hi, pre_lo, tuning = tuning_ends(figures, tuning_path)
    for name, level in (("pre_hi_v", pre_hi), ("pre_lo_v", pre_lo)):
        if not params.vctrl_v[0] <= level <= params.vctrl_v[-1]:
            raise BandEndsError(f"tuning's {name} = {level:.4f} V lies outside the model's table "
                                f"({params.vctrl_v[0]:.4f} to {params.vctrl_v[-1]:.4f} V)")
    rows, over = [], 0
    for band in range(8):
        for end, level in (("hi", pre_hi), ("lo", pre_lo)):
            model = params.delay(band, level)
            measured = tuning[(band, end)]
            difference = 100 * (model - measured) / measured
            over += abs(difference) > limit_pct
            rows.append((band, end, level, model, measured, difference))
    return params, rows, over


def main(argv=None):
    parser = argparse.ArgumentParser(description="compare the model's band ends with those of the tuning bench")
    parser.add_argument("params", help="params.json of a model, agree or loop run")
    parser.add_argument("tuning", help="run.log of the tuning bench at the same corner")
    parser.add_argument("--limit-pct", type=float, default=LIMIT_PCT, help="largest difference allowed, %%")
    args = parser.parse_args(argv)
    try:
        params, rows, over = compare(args.params, args.tuning, args.limit_pct)
    except (BandEndsError, ParamsError) as error:
        print(f"band_ends: error: {error}", file=sys.stderr, flush=True)
        return 1

    progress(f"corner {params.corner}: model {args.params} against tuning {args.tuning}")
    progress(f"the model's own presets are {params.pre_hi_v:.4f} and {params.pre_lo_v:.4f} V")
    print(f"{'band':>4} {'end':>3} {'vctrl V':>8} {'model ps':>9} {'tuning ps':>9} {'diff %':>7}")
    for band, end, level, model, measured, difference in rows:
        flag = "  over" if abs(difference) > args.limit_pct else ""
        print(f"{band:>4} {end:>3} {level:>8.4f} {model * 1e12:>9.1f} {measured * 1e12:>9.1f} {difference:>7.2f}{flag}")
    worst = max(rows, key=lambda row: abs(row[5]))
    print(f"band_end_worst_pct = {abs(worst[5]):.4g}")
    if over:
        progress(f"{over} band ends differ by more than {args.limit_pct:g}% (worst band {worst[0]} "
                 f"{worst[1]}, {worst[5]:+.2f}%)")
        return 1
    progress(f"every band end within {args.limit_pct:g}%")
    return 0


if __name__ == "__main__":
    sys.exit(main())
