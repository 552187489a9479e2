# Figures the cases take from the model parameters

from model.dll import Loop, lock_vctrl, loop_gain


def supply_v(params):
    return params.vdd


def preset_tau_s(params):
    return params.preset_tau_s


def preset_delays_s(params, band):
    """Line delay of a band at the fast and at the slow preset."""
    return params.delay(band, params.pre_hi_v), params.delay(band, params.pre_lo_v)


def fast_end_delay_s(params, band):
    """Line delay of a band where the fast-end flag rises, the band's reach inside the window."""
    return params.delay(band, params.hi_on_v)


def search_delay_s(params, band):
    """Line delay of a band at the search level."""
    return params.delay(band, params.search_v)


def band_holds(params, band, fref_hz, scale=1.0):
    """The band reaches T with vctrl inside the window comparator's levels."""
    fast = params.delay(band, params.hi_on_v)
    slow = params.delay(band, params.lo_on_v)
    return scale * fast <= 1.0 / fref_hz <= scale * slow


def table_span_s(params):
    """Shortest and longest line over the whole vctrl table."""
    return float(params.delay_s[0].min()), float(params.delay_s[7].max())


def fine_window_s(params):
    """Tap-8 errors at which the early and late window flops flip."""
    return params.early_s, params.late_s


def lock_gain(params, band, fref_hz):
    """Loop gain a reference cycle at the band's lock point, or None where the band cannot reach T."""
    if lock_vctrl(params, band, fref_hz) is None:
        return None
    return loop_gain(params, band, fref_hz)


def holding_charge(params, fref_hz, vctrl, error_s):
    """Net charge a reference cycle of the pump and its leak with tap 8 held error_s late."""
    scratch = Loop(params, fref_hz)
    up, dn = scratch.pulses(scratch.period_s + error_s, first=False)
    return params.i_up(vctrl) * up - params.i_dn(vctrl) * dn + params.leak(vctrl) / fref_hz


def node_cap(params, band, vctrl):
    return params.cap(band, vctrl)


def line_delay_s(loop, band, vctrl):
    return loop.delay(band, vctrl)


def flop_offset_s(params):
    return params.flop_offset_s


def set_flop_offset(params, seconds):
    params.flop_offset_s = seconds
    return params


def receiver_duty_error(params):
    return params.ref_duty - 0.5


def duty_tau_s(params):
    return params.duty_tau_s


def lane_duty_pct(lane, trim):
    return lane.duty_pct(trim)
