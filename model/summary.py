"""Model parameter table for the datasheet"""

import argparse
import sys

from model.dll import Params, ParamsError, bandwidth_hz, lock_vctrl, loop_gain, search_band


def rows(params, fref, band=None):
    if band is None:
        band = search_band(params, fref)
        if band is None:
            raise ParamsError(f"the search stops on a range flag at {fref / 1e6:.0f} MHz")
    vctrl = lock_vctrl(params, band, fref)
    if vctrl is None:
        raise ParamsError(f"band {band} does not hold {fref / 1e6:.0f} MHz")
    table = []
    for each in range(8):
        fast = params.delay(each, params.pre_hi_v) * 1e12
        slow = params.delay(each, params.pre_lo_v) * 1e12
        table.append((f"band {each} D at pre_hi, pre_lo", f"{fast:.0f}, {slow:.0f} ps"))
    table += [
        (f"lock point at {fref / 1e6:.0f} MHz", f"band {band}, vctrl {vctrl:.3f} V"),
        ("Kd at lock", f"{-params.delay_slope(band, vctrl) * 1e9:.3f} ps/mV"),
        ("C on vctrl at lock", f"{params.cap(band, vctrl) * 1e12:.2f} pF"),
        ("I_up, I_dn at lock", f"{params.i_up(vctrl) * 1e6:.1f}, {params.i_dn(vctrl) * 1e6:.1f} uA"),
        ("g, bandwidth", f"{loop_gain(params, band, fref):.4f}, {bandwidth_hz(params, band, fref) / 1e6:.2f} MHz"),
        ("preset levels", f"{params.pre_lo_v:.3f}, {params.pre_hi_v:.3f} V"),
        ("preset tau (slowest band)", f"{params.preset_tau_s * 1e9:.1f} ns"),
        ("vc_lo on, off", f"{params.lo_on_v:.3f}, {params.lo_off_v:.3f} V"),
        ("vc_hi on, off", f"{params.hi_on_v:.3f}, {params.hi_off_v:.3f} V"),
        ("flop setup, rise and fall", f"{(params.flop_offset_s - params.flop_skew_s / 2) * 1e12:.1f}, "
                                      f"{(params.flop_offset_s + params.flop_skew_s / 2) * 1e12:.1f} ps"),
        ("receiver delay, ck0 duty", f"{params.receiver_delay_s * 1e12:.0f} ps, {params.ref_duty * 100:.1f}%"),
    ]
    if params.has_detector:
        table.append(("detector reset, up and dn", f"{params.reset_up_s * 1e12:.0f}, {params.reset_dn_s * 1e12:.0f} ps"))
        table.append(("first dn skips a ref edge below", f"{params.first_skip_below_s * 1e12:.0f} ps lead"))
    if params.has_duty:
        table.append(("duty at trim 16, step a code", f"{params.lane_duty_pct(16):.2f}%, {params.duty_step_pct:.3f}%"))
        table.append(("duty filter tau", f"{params.duty_tau_s * 1e9:.0f} ns"))
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description="print the model parameters of one or more corners")
    parser.add_argument("params", nargs="+")
    parser.add_argument("--fref", type=float, default=500e6)
    parser.add_argument("--band", type=int, help="band of the lock point (default: the band that the search closes in the model)")
    args = parser.parse_args(argv)
    try:
        columns = [rows(Params.load(path), args.fref, args.band) for path in args.params]
    except ParamsError as error:
        print(f"summary: error: {error}", file=sys.stderr)
        return 1
    for index, (name, _) in enumerate(columns[0]):
        print(" | ".join([name] + [column[index][1] for column in columns]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
