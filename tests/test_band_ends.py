"""Band ends of the model against the tuning bench, on a recorded pair at ss"""

import json
from pathlib import Path

import pytest

from model import band_ends

CASES = Path(__file__).parent / "cases"
PARAMS = CASES / "band_ends_params_ss.json"
TUNING = CASES / "band_ends_tuning_ss.log"


def altered_params(tmp_path, change):
    data = json.loads(PARAMS.read_text())
    change(data)
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    return path


def altered_log(tmp_path, change):
    path = tmp_path / "run.log"
    path.write_text("\n".join(change(TUNING.read_text().splitlines())) + "\n")
    return path


def test_recorded_pair_agrees_within_one_percent(capsys):
    params, rows, over = band_ends.compare(PARAMS, TUNING)
    print(f"worst band end {max(abs(row[5]) for row in rows):.2f}% at {params.corner}")
    assert len(rows) == 16 and over == 0
    assert band_ends.main([str(PARAMS), str(TUNING)]) == 0
    assert "every band end within 1%" in capsys.readouterr().out


def test_a_slow_band_end_fails(tmp_path, capsys):
    def slow_band0(data):
        data["delay_s"][0] = [1.027 * delay for delay in data["delay_s"][0]]

    path = altered_params(tmp_path, slow_band0)
    assert band_ends.main([str(path), str(TUNING)]) == 1
    out = capsys.readouterr().out
    assert "   0  hi" in out and "over" in out


def test_a_missing_band_end_fails(tmp_path, capsys):
    path = altered_log(tmp_path, lambda lines: [line for line in lines if not line.startswith("d_b3_lo_ps")])
    assert band_ends.main([str(PARAMS), str(path)]) == 1
    assert "d_b3_lo_ps" in capsys.readouterr().err


def test_a_garbled_band_end_fails(tmp_path, capsys):
    path = altered_log(tmp_path, lambda lines: [
        "d_b5_hi_ps = 37x5.6" if line.startswith("d_b5_hi_ps") else line for line in lines])
    assert band_ends.main([str(PARAMS), str(path)]) == 1
    assert "d_b5_hi_ps" in capsys.readouterr().err


@pytest.mark.parametrize("which", ["params", "tuning"])
def test_a_missing_file_fails(tmp_path, which):
    params = tmp_path / "absent.json" if which == "params" else PARAMS
    tuning = tmp_path / "absent.log" if which == "tuning" else TUNING
    assert band_ends.main([str(params), str(tuning)]) == 1


def test_a_log_without_its_corner_fails(tmp_path, capsys):
    path = altered_log(tmp_path, lambda lines: [line for line in lines if not line.startswith("Circuit:")])
    assert band_ends.main([str(PARAMS), str(path)]) == 1
    assert "names no corner" in capsys.readouterr().err


@pytest.mark.parametrize("key, value", [("corner", "tt"), ("vdd", 1.8), ("temp", "27")])
def test_another_corner_fails(tmp_path, key, value):
    path = altered_params(tmp_path, lambda data: data.update({key: value}))
    with pytest.raises(band_ends.BandEndsError, match="the parameters are from"):
        band_ends.compare(path, TUNING)


def test_a_preset_outside_the_table_fails(tmp_path):
    path = altered_log(tmp_path, lambda lines: [
        "pre_hi_v = 1.65" if line.startswith("pre_hi_v") else line for line in lines])
    with pytest.raises(band_ends.BandEndsError, match="outside the model's table"):
        band_ends.compare(PARAMS, path)
