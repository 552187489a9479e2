"""Window comparator characterisation: start state and trip levels"""

import numpy as np
import pytest

from model import characterise
from model.characterise import CharacterisationError

VDD = 1.71
NAMES = ["time", "v(vctrl)", "v(vc_lo)", "v(vc_hi)", "v(xwin.lo0)", "v(xwin.lrefsel)",
         "v(xwin.hi0)", "v(xwin.hrefsel)"]


def ramp_table(start=None):
    """A window run at 1.71 V: vctrl down through the low trip and back, then up through the high one."""
    t = np.linspace(0, 27.5e-6, 5501)
    vctrl = np.interp(t, [0, 1e-6, 7e-6, 13e-6, 14e-6, 20e-6, 26e-6, 27e-6],
                      [0.475, 0.399, 0.304, 0.399, 1.197, 1.33, 1.197, 0.855])
    falling = np.gradient(vctrl) < 0
    vc_lo = np.where(vctrl < np.where(falling, 0.3487, 0.3570), VDD, 0.0)
    vc_hi = np.where(vctrl > np.where(falling, 1.2573, 1.2654), VDD, 0.0)

    # hold each flag through its hysteresis band
    for flag, low, high in ((vc_lo, 0.3487, 0.3570), (vc_hi, 1.2573, 1.2654)):
        for k in range(1, len(t)):
            if low <= vctrl[k] <= high:
                flag[k] = flag[k - 1]
    columns = [t, vctrl, vc_lo, vc_hi, np.full_like(t, 0.3515), np.full_like(t, 0.3515),
               np.full_like(t, 1.2636), np.full_like(t, 1.2636)]
    if start:
        for name, value in start.items():
            columns[NAMES.index(name)][0] = value
    return columns


def fake_run(tmp_path, monkeypatch, columns):
    def run_deck(name, title, body, env):
        assert "v(xwin.lrefsel)" in body and "v(xwin.hrefsel)" in body
        lines = [" ".join(NAMES)] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
        (tmp_path / "window.dat").write_text("\n".join(lines) + "\n")
        return tmp_path

    monkeypatch.setattr(characterise, "run_deck", run_deck)
    return {"folder": tmp_path, "vdd": VDD}


def test_levels_from_a_sound_start(tmp_path, monkeypatch):
    print("window levels from a sound start")
    levels = characterise.measure_window(fake_run(tmp_path, monkeypatch, ramp_table()))
    assert levels["lo_on_v"] == pytest.approx(0.3487, abs=1e-3)
    assert levels["lo_off_v"] == pytest.approx(0.3570, abs=1e-3)
    assert levels["hi_off_v"] == pytest.approx(1.2573, abs=1e-3)
    assert levels["hi_on_v"] == pytest.approx(1.2654, abs=1e-3)


# first row of the committed comparator's run at ss with the passives low
FALSE_POINT = {"v(vc_lo)": VDD, "v(vc_hi)": VDD, "v(xwin.lo0)": 2.169e9, "v(xwin.lrefsel)": 117.5e3,
               "v(xwin.hi0)": -225.9, "v(xwin.hrefsel)": -28.48}


@pytest.mark.parametrize("start", [
    FALSE_POINT,
    {"v(vc_lo)": VDD},
    {"v(xwin.lrefsel)": 0.3563},
    {"v(xwin.hrefsel)": -28.48},
], ids=["review", "flag", "low_reference", "high_reference"])
def test_false_start_stops_the_characterisation(tmp_path, monkeypatch, start):
    print(f"window start with {sorted(start)} off")
    with pytest.raises(CharacterisationError, match="false operating point"):
        characterise.measure_window(fake_run(tmp_path, monkeypatch, ramp_table(start)))
