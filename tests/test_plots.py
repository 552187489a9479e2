"""Plot script tests."""

import subprocess
import sys
from pathlib import Path

import matplotlib.image
import numpy as np
import pytest

from coupe.plots import read_curves, read_splits
from coupe.waves import WaveError
from loopwave import synth_loop, write_wrdata

ROOT = Path(__file__).resolve().parents[1]


def plot(*args):
    return subprocess.run([sys.executable, "-m", "coupe.plots", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True)


LEVELS = (1.3, 1.0, 0.7, 0.4)


def tuning_log(skip=None, levels=LEVELS):
    lines = ["Circuit: tuning", "Doing analysis at TEMP = 27.000000"]
    lines += [f"curve_v{point}_v = {volts}" for point, volts in enumerate(levels)]
    for band in range(8):
        for point in range(len(levels)):
            if (band, point) != skip:
                lines.append(f"curve_b{band}_v{point}_ps = {1100 + 300 * band + 100 * point}")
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
    levels, delay = read_curves(log)
    assert list(levels) == list(LEVELS)
    assert delay.shape == (8, 4)
    assert delay[3, 2] == 1100 + 900 + 200
    assert delay[2, 3] == 1100 + 600 + 300
    assert np.all(np.diff(delay, axis=0) > 0)
    assert np.all(np.diff(delay, axis=1) > 0)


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
                                 "curve_b9_v1_ps = 900", "curve_b2_v1_ps = 901",
                                 "curve_b2_v4_ps = 900", "curve_v1_v = 0.9",
                                 "curve_v1_v = 1.0x", "curve_v1_v = -0.2"])
def test_read_curves_refuses_bad_values(tmp_path, bad):
    log = tmp_path / "run.log"
    log.write_text(tuning_log() + bad + "\n")
    with pytest.raises(WaveError):
        read_curves(log)


def without_levels(text):
    return "\n".join(line for line in text.splitlines() if not line.startswith("curve_v"))


@pytest.mark.parametrize("text", [
    without_levels(tuning_log()),
    tuning_log(levels=(1.3,)),
    tuning_log().replace("curve_v2_v = 0.7", "curve_v5_v = 0.7"),
], ids=["no levels", "one level", "gap"])
def test_read_curves_needs_every_level(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(WaveError):
        read_curves(log)


def split_log(skip=None):
    lines = [tuning_log()]
    for band in range(8):
        for point in range(len(LEVELS)):
            if (band, point) != skip:
                lines.append(f"split_b{band}_v{point}_ps = {10 * band - 5 * point}")
    return "\n".join(lines) + "\n"


def test_read_splits(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(split_log())
    split = read_splits(log, len(LEVELS))
    assert split.shape == (8, 4)
    assert split[6, 2] == 50


def test_split_plot(tmp_path):
    out = tmp_path / "split.png"
    logs = []
    for corner in ("tt", "ss", "ff"):
        log = tmp_path / f"{corner}.log"
        log.write_text(split_log())
        logs.append(f"{corner}={log}")
    done = plot("split", *logs, out)
    assert done.returncode == 0, done.stderr
    assert matplotlib.image.imread(out).shape[:2] == (500, 800)


def test_split_plot_missing_line_fails(tmp_path):
    log, out = tmp_path / "run.log", tmp_path / "split.png"
    log.write_text(split_log(skip=(4, 1)))
    done = plot("split", f"tt={log}", out)
    assert done.returncode != 0
    assert "split lines missing" in done.stderr
    assert not out.exists()


def test_split_plot_needs_corner_names(tmp_path):
    log, out = tmp_path / "run.log", tmp_path / "split.png"
    log.write_text(split_log())
    done = plot("split", log, out)
    assert done.returncode != 0
    assert not out.exists()
