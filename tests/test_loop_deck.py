"""Loop bench deck overrides"""
import re

import pytest

from model import bench

ENV = {"header": "/run/header.spice", "netlist": "/run/netlist.spice"}


def param(deck, name):
    match = re.search(rf"^\.param\s+{name}=(\S+)$", deck, re.M)
    assert match, f"no .param {name} in the deck"
    return float(match.group(1))


def test_the_deck_keeps_its_own_step_limit_by_default():
    print("writing the loop deck with no step override")
    deck = bench.loop_deck(ENV, 2, 500e6)
    assert param(deck, "steps") == 100
    assert "{tref/steps}" in deck


def test_a_step_override_reaches_the_deck():
    print("writing the loop deck at 200 steps a period, band 3, 550 MHz")
    deck = bench.loop_deck(ENV, 3, 550e6, settle_cycles=321, steps=200)
    assert param(deck, "steps") == 200
    assert param(deck, "band") == 3
    assert param(deck, "fref") == pytest.approx(550e6)
    assert param(deck, "settle_cycles") == 321


def test_a_deck_without_the_step_parameter_fails():
    print("writing a loop deck from a source with no steps parameter")
    source = "title\n.param band=1\n.param fref=500e6\n.tran 2p 1n 0 {tref/100}\n"
    with pytest.raises(bench.BenchError, match="steps"):
        bench.loop_deck(ENV, 1, 500e6, source=source, steps=200)


def test_the_search_gets_its_longer_release():
    print("writing the loop deck for the whole search from reset")
    fixed = bench.loop_deck(ENV, 2, 600e6)
    search = bench.loop_deck(ENV, 2, 600e6, release_cycles=bench.SEARCH_RELEASE_CYCLES)
    assert param(fixed, "release_cycles") == 700
    assert param(search, "release_cycles") == bench.SEARCH_RELEASE_CYCLES


@pytest.mark.parametrize("search", [False, True])
def test_the_controller_image_writes_the_band_only_when_fixed(tmp_path, search):
    # The wrapper drops its register write of BAND when SEARCH is set; the compiled image
    # carries both parameters.
    print(f"compiling the controller with search={search}")
    bench.compile_controller(tmp_path, 3, search)
    image = (tmp_path / bench.CONTROLLER_IMAGE).read_text(errors="replace")
    assert re.search(rf'\.param/l "SEARCH" .*C4<{int(search)}>;', image)
    assert re.search(r'\.param/l "BAND" .*C4<0+11>;', image)
