"""Source records of the parameter sets"""

import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from model import provenance

ROOT = Path(__file__).resolve().parent.parent


def project_copy(tmp_path):
    """The tracked files of the project, copied into tmp_path."""
    listed = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True)
    names = listed.stdout.split() if listed.returncode == 0 else []
    if not names:
        pytest.fail("git ls-files listed nothing, so the project cannot be copied")
    copy = tmp_path / "project"
    for name in names:
        source = ROOT / name
        if source.is_file():
            target = copy / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target)
    return copy


def widen_first_device(path):
    text = path.read_text()
    changed = re.sub(r" w=([0-9.]+) l=", lambda match: f" w={1.1 * float(match.group(1)):.4g} l=", text, count=1)
    assert changed != text, f"{path} has no device width to change"
    path.write_text(changed)


def test_record_names_every_netlist_and_script():
    files = provenance.record()["files"]
    print(f"record holds {len(files)} files")
    assert "spice/cpump.spice" in files and "spice/dline.spice" in files
    assert "layout/dline.py" in files and "model/characterise.py" in files


def test_a_changed_device_is_found_and_a_changed_comment_is_not(tmp_path):
    copy = project_copy(tmp_path)
    before = provenance.record(copy)
    pump = copy / "spice" / "cpump.spice"
    pump.write_text(pump.read_text().replace("* loop capacitor", "* loop capacitor, reworded"))
    assert provenance.differences(before, copy) == []
    widen_first_device(pump)
    assert provenance.differences(before, copy) == ["spice/cpump.spice"]


def test_a_missing_source_fails(tmp_path):
    with pytest.raises(provenance.ProvenanceError):
        provenance.record(tmp_path)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_committed_sets_match_the_project(corner):
    data = json.loads((ROOT / "tests" / "cases" / f"params_{corner}.json").read_text())
    assert provenance.differences(data.get("source"), ROOT) == []


def test_logic_bench_fails_on_a_changed_netlist(tmp_path):
    copy = project_copy(tmp_path)
    widen_first_device(copy / "spice" / "cpump.spice")
    print("running the logic bench on a copy with a wider pump device")
    result = subprocess.run([sys.executable, "-m", "logic.run", "--case", "lock_500_tt"], cwd=copy,
                            capture_output=True, text=True)
    print(result.stdout[-2000:], result.stderr[-2000:])
    assert result.returncode != 0
    assert "spice/cpump.spice" in result.stderr
