"""Plot script tests."""

import subprocess
import sys
from pathlib import Path

import matplotlib.image
import numpy as np
import pytest

from coupe.plots import read_curves
from coupe.waves import WaveError
from loopwave import synth_loop, write_wrdata

ROOT = Path(__file__).resolve().parents[1]


def plot(*args):
    return subprocess.run([sys.executable, "-m", "coupe.plots", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True)


def tuning_log(skip=None):
    lines = ["Circuit: tuning", "Doing analysis at TEMP = 27.000000"]
    for band in range(8):
        for point in range(6):
            if (band, point) != skip:
                lines.append(f"curve_b{band}_v{point}_ps = {1100 + 300 * band - 100 * point}")
    return "\n".join(lines) + "\n"


def test_lock_plot(tmp_path):
    write_wrdata(tmp_path / "loop.dat", synth_loop(ripple=5e-3))
    out = tmp_path / "lock.png"
    done = plot("lock", tmp_path, out, "--corner", "tt")
    assert done.returncode == 0, done.stderr
    assert matplotlib.image.imread(out).shape[:2] == (500, 800)
    assert out.stat().st_size < 200_000


def test_lock_plot_needs_a_record(tmp_path):
    done = plot("lock", tmp_path, tmp_path / "lock.png")
    assert done.returncode != 0
    assert "cannot read" in done.stderr
    assert not (tmp_path / "lock.png").exists()


def test_read_curves(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(tuning_log())
    delay = read_curves(log)
    assert delay.shape == (8, 6)
    assert delay[3, 2] == 1100 + 900 - 200
    assert np.all(np.diff(delay, axis=0) > 0)


def test_tuning_plot(tmp_path):
    log, out = tmp_path / "run.log", tmp_path / "tuning.png"
    log.write_text(tuning_log())
    done = plot("tuning", log, out)
    assert done.returncode == 0, done.stderr
    assert matplotlib.image.imread(out).shape[:2] == (500, 800)


def test_tuning_plot_missing_line_fails(tmp_path):
    log, out = tmp_path / "run.log", tmp_path / "tuning.png"
    log.write_text(tuning_log(skip=(5, 3)))
    done = plot("tuning", log, out)
    assert done.returncode != 0
    assert "curve_b5_v3_ps" in done.stderr
    assert not out.exists()


@pytest.mark.parametrize("bad", ["curve_b2_v1_ps = -5", "curve_b2_v1_ps = 7e3x",
                                 "curve_b9_v1_ps = 900", "curve_b2_v1_ps = 901"])
def test_read_curves_refuses_bad_values(tmp_path, bad):
    log = tmp_path / "run.log"
    log.write_text(tuning_log() + bad + "\n")
    with pytest.raises(WaveError):
        read_curves(log)
