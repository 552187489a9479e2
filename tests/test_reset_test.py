"""Controller reset test in Icarus."""

import shutil

import pytest

from logic.reset_test import OUTPUTS, ROOT, ResetTestError, parse, run

BUILD = ROOT / "build" / "test_reset_test"


def rtl_copy(name):
    target = BUILD / name / "rtl"
    shutil.rmtree(target.parent, ignore_errors=True)
    shutil.copytree(ROOT / "rtl", target)
    return target


def test_controller_leaves_no_output_unknown():
    assert run(work_dir=BUILD / "clean", verbose=False) == 0


def test_register_without_reset_is_counted():
    rtl = rtl_copy("no_reset")
    source = rtl / "coupe_regs.sv"
    text = source.read_text()
    assert text.count("code0 <= 6'd0;") == 1
    source.write_text(text.replace("code0 <= 6'd0;", ""))

    # Six bits on code0 and six more on reg_rdata while the address points at it
    assert run(rtl_dir=rtl, work_dir=rtl.parent, verbose=False) == 12


def test_garbled_rtl_fails():
    rtl = rtl_copy("garbled")
    source = rtl / "coupe_ctrl.sv"
    text = source.read_text()
    source.write_text(text[: len(text) // 2])
    with pytest.raises(ResetTestError, match="iverilog failed"):
        run(rtl_dir=rtl, work_dir=rtl.parent, verbose=False)


def test_missing_rtl_fails(tmp_path):
    with pytest.raises(ResetTestError):
        run(rtl_dir=tmp_path, work_dir=tmp_path / "work", verbose=False)


def test_missing_iverilog_fails(tmp_path):
    with pytest.raises(ResetTestError, match="not on the PATH"):
        run(work_dir=tmp_path, iverilog="iverilog-nowhere", verbose=False)


def test_parse_counts_x_and_z_bits():
    good = ("band=000 pfd_en=0 pre_hi=1 pre_lo=0 code0=000000 code1=000000 code2=000000 "
            "code3=000000 trim0=10000 trim1=10000 trim2=10000 trim3=10000 lock=0 lol=0 "
            "range_low=0 range_high=0 lock_fail=0 reg_rdata=00000000")
    bad = good.replace("band=000", "band=0x0").replace("reg_rdata=00000000", "reg_rdata=zz000000")
    clean = parse(f"sample reset {good}\nsample run {good}\ndone\n")
    assert sorted(clean) == sorted(OUTPUTS) and sum(clean.values()) == 0
    counts = parse(f"sample reset {good}\nsample run {bad}\nsample run {good}\ndone\n")
    assert counts["band"] == 1 and counts["reg_rdata"] == 2 and sum(counts.values()) == 3


def test_parse_rejects_unfinished_or_garbled_logs():
    good = ("band=000 pfd_en=0 pre_hi=1 pre_lo=0 code0=000000 code1=000000 code2=000000 "
            "code3=000000 trim0=10000 trim1=10000 trim2=10000 trim3=10000 lock=0 lol=0 "
            "range_low=0 range_high=0 lock_fail=0 reg_rdata=00000000")
    with pytest.raises(ResetTestError, match="did not finish"):
        parse(f"sample reset {good}\nsample run {good}\n")
    with pytest.raises(ResetTestError, match="wrong outputs"):
        parse(f"sample run {good.replace(' lock=0', '')}\ndone\n")
    with pytest.raises(ResetTestError, match="bits"):
        parse(f"sample run {good.replace('band=000', 'band=00')}\ndone\n")
