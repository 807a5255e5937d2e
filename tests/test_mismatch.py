"""Per-device threshold offsets written into copies of the subcircuits."""

import statistics

import pytest

from bench import mismatch

CELLS = """
* leaf with two devices and a resistor
.subckt leaf a b vdd vss k=1
Nup a b vdd vdd pmos_rvt l=20n nfin={k*2}
Ndown a b vss vss nmos_rvt l=20n nfin={k*2}
Rload a vss 1k
.ends leaf

* two leaves, one scaled
.subckt pair a b c vdd vss
X1 a b vdd vss leaf k=1
X2 b c vdd vss leaf k=4
.ends pair
"""


def copies(seed, overrides=None, tops=None):
    return mismatch.flattened(mismatch.library([CELLS]), tops or {"xtop": "pair"}, seed, overrides)


def test_every_device_gets_its_own_offset():
    text, names, offsets = copies(3)
    assert names == {"xtop": "pair__xtop"}
    assert sorted(offsets) == ["xtop.x1.ndown", "xtop.x1.nup", "xtop.x2.ndown", "xtop.x2.nup"]
    device_lines = [line for line in text.splitlines() if line.startswith("N")]
    assert len(device_lines) == 4
    assert all("delvtrand=" in line for line in device_lines)
    assert not any("delvtrand" in line for line in text.splitlines() if line.startswith("R"))
    assert len(set(offsets.values())) == 4


def test_instances_point_at_their_own_copies():
    text, _, _ = copies(3)
    assert "X1 a b vdd vss leaf__xtop_x1 k=1" in text
    assert "X2 b c vdd vss leaf__xtop_x2 k=4" in text
    assert ".subckt leaf__xtop_x1 a b vdd vss k=1" in text


def test_a_device_keeps_its_value_in_every_deck_of_a_sample():
    _, _, whole = copies(7)
    _, _, alone = copies(7, tops={"xtop.x2": "leaf"})
    assert alone["xtop.x2.nup"] == whole["xtop.x2.nup"]
    assert alone["xtop.x2.ndown"] == whole["xtop.x2.ndown"]


def test_seeds_differ_and_repeat():
    _, _, first = copies(1)
    _, _, again = copies(1)
    _, _, other = copies(2)
    assert first == again
    assert all(first[path] != other[path] for path in first)


def test_override_replaces_the_draw():
    _, _, offsets = copies(1, {"xtop.x1.nup": 0.03})
    assert offsets["xtop.x1.nup"] == 0.03


def test_override_of_a_missing_device_fails():
    with pytest.raises(mismatch.MismatchError):
        copies(1, {"xtop.x1.nowhere": 0.03})


def test_undefined_subcircuit_fails():
    with pytest.raises(mismatch.MismatchError):
        copies(1, tops={"xtop": "nothing"})


def test_draws_have_the_stated_sigma():
    values = [mismatch.draw(seed, "xcmp.ninp") for seed in range(2000)]
    assert abs(statistics.mean(values)) < 0.001
    assert abs(statistics.stdev(values) - 0.015) < 0.001


def test_a_repeated_equal_subcircuit_is_taken_once():
    cells = mismatch.library([CELLS, CELLS.split("* two leaves")[0]])
    assert sorted(cells) == ["leaf", "pair"]


def test_a_repeated_different_subcircuit_fails():
    changed = CELLS.replace("nfin={k*2}\nNdown", "nfin={k*3}\nNdown")
    with pytest.raises(mismatch.MismatchError):
        mismatch.library([CELLS, changed])


def test_a_subcircuit_without_its_end_fails():
    with pytest.raises(mismatch.MismatchError):
        mismatch.library([".subckt open a b\nR1 a b 1k\n"])
