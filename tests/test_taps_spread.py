"""Tap spacing and lock-point spread on hand-written taps sample folders"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from coupe import taps_spread

ROOT = Path(__file__).resolve().parents[1]
RUN = Path(__file__).parent / "cases" / "taps_spread_run"


def figures_of(out):
    """The name = value pairs of the corner's figure line."""
    line = [line for line in out.splitlines() if line.startswith("corner = ")]
    assert len(line) == 1, out
    return dict(pair.split(" = ") for pair in line[0].split(", "))


def copied(tmp_path):
    root = tmp_path / "taps"
    shutil.copytree(RUN, root)
    return root


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# known answers

def test_known_answer_at_tt(capsys):
    assert taps_spread.main([str(RUN), "--corner", "tt"]) == 0
    figures = figures_of(capsys.readouterr().out)
    print(f"tt: mean {figures['lock_mean_ps']} ps, sigma {figures['lock_sigma_ps']} ps")

    # lock points -4, +12 and +1 ps: mean 3, sample sigma sqrt(67)
    assert float(figures["lock_mean_ps"]) == pytest.approx(3.0, abs=1e-3)
    assert float(figures["lock_sigma_ps"]) == pytest.approx(8.185, abs=1e-3)
    assert figures["spacing_peak_ps"] == "17.840"
    assert figures["spacing_peak_sample"] == "tt_sample_2"

    # 15.000 ps meets the limit, so only 17.84 ps is over
    assert figures["over_15_ps"] == "1"


@pytest.mark.parametrize("corner, sample, peak, over, mean, sigma", [
    ("ss", "ss_sample_1", "19.360", "1", -13.5, 9.899),
    ("ff", "ff_sample_2", "12.800", "0", 3.75, 1.061),
])
def test_peak_is_found_first_or_last(capsys, corner, sample, peak, over, mean, sigma):
    assert taps_spread.main([str(RUN), "--corner", corner]) == 0
    figures = figures_of(capsys.readouterr().out)
    assert (figures["spacing_peak_sample"], figures["spacing_peak_ps"]) == (sample, peak)
    assert figures["over_15_ps"] == over
    assert figures["samples"] == figures["with_figure"] == "2"
    assert float(figures["lock_mean_ps"]) == pytest.approx(mean, abs=1e-3)
    assert float(figures["lock_sigma_ps"]) == pytest.approx(sigma, abs=1e-3)


# samples without a figure

def test_sample_without_figure_is_listed_and_counted(capsys):
    assert taps_spread.main([str(RUN), "--corner", "tt"]) == 0
    out = capsys.readouterr().out
    figures = figures_of(out)
    assert (figures["samples"], figures["with_figure"], figures["no_figure"]) == ("4", "3", "1")
    assert "tt_sample_4: no figure (no spacing_error_ps and no phase_error_ps, last error: taps: error:" in out


def test_sample_without_post_log_is_listed(tmp_path, capsys):
    root = copied(tmp_path)
    (root / "tt_sample_4" / "post.log").unlink()
    assert taps_spread.main([str(root), "--corner", "tt"]) == 0
    out = capsys.readouterr().out
    assert "tt_sample_4: no figure (no spacing_error_ps and no phase_error_ps, post.log not written)" in out
    assert figures_of(out)["no_figure"] == "1"


def test_sample_with_one_figure_is_not_used(tmp_path, capsys):
    root = copied(tmp_path)
    edit(root / "tt_sample_2" / "post.log", "phase_error_ps = 12.000\n", "")
    assert taps_spread.main([str(root), "--corner", "tt"]) == 0
    out = capsys.readouterr().out
    figures = figures_of(out)
    assert "tt_sample_2: no figure (no phase_error_ps)" in out
    assert figures["spacing_peak_ps"] == "15.000"
    assert float(figures["lock_mean_ps"]) == pytest.approx(-1.5, abs=1e-3)


def test_fewer_than_two_figures_fail(tmp_path, capsys):
    root = copied(tmp_path)
    (root / "ss_sample_2" / "post.log").unlink()
    assert taps_spread.main([str(root), "--corner", "ss"]) == 1
    assert "1 of 2 ss samples have both figures" in capsys.readouterr().err


# inputs that must fail

@pytest.mark.parametrize("old, new, message", [
    ("phase_error_ps = -4.000", "phase_error_ps = -4.0.00", "is not a number"),
    ("spacing_error_ps = 3.214", "spacing_error_ps = nan", "is not a finite number"),
    ("spacing_error_ps = 3.214", "spacing_error_ps =", "is not a number"),
    ("spacing_error_ps = 3.214", "spacing_error_ps = -3.214", "is negative"),
    ("split_ps = 4.210", "phase_error_ps = 5.000", "prints phase_error_ps 2 times"),
])
def test_garbled_post_log_fails(tmp_path, capsys, old, new, message):
    root = copied(tmp_path)
    edit(root / "tt_sample_1" / "post.log", old, new)
    assert taps_spread.main([str(root), "--corner", "tt"]) == 1
    assert message in capsys.readouterr().err


def test_log_of_another_corner_fails(tmp_path, capsys):
    root = copied(tmp_path)
    edit(root / "ff_sample_1" / "run.log", "run at ff", "run at ss")
    assert taps_spread.main([str(root), "--corner", "ff"]) == 1
    assert "was run at ss, not ff" in capsys.readouterr().err


def test_missing_run_log_fails(tmp_path, capsys):
    root = copied(tmp_path)
    (root / "ff_sample_2" / "run.log").unlink()
    assert taps_spread.main([str(root), "--corner", "ff"]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_corner_without_samples_fails(capsys):
    assert taps_spread.main([str(RUN), "--corner", "ss_hot"]) == 1
    assert "no ss_hot_sample_N folders" in capsys.readouterr().err


def test_missing_folder_fails_from_the_command_line(tmp_path):
    result = subprocess.run([sys.executable, "-m", "coupe.taps_spread", str(tmp_path / "absent"), "--corner", "tt"],
                            cwd=ROOT, capture_output=True, text=True, env=dict(os.environ))
    assert result.returncode == 1
    assert "does not exist" in result.stderr and result.stdout == ""
