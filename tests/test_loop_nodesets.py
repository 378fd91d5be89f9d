"""Gate bias nodesets of the ten-cycle run"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from corner import MeasureError  # noqa: E402

LISTING = """vdd = 1.200000e+00
vgate = 7.797262e-01
xlad.vbuf = 7.798685e-01
xlad.tap3 = 5.570000e-01
xlad.xmrep.si = 6.990000e-01
xbias.nb = 4.100000e-01
"""


def test_nodesets_name_the_instance_nets():
    lines = loop.ladder_nodesets(LISTING)
    text = " ".join(lines)
    assert lines[0].startswith(".nodeset ")
    assert "v(xtop.xladder.vbuf)=0.779868" in text
    assert "v(xtop.xladder.tap3)=0.557" in text
    assert "xmrep" not in text and "xbias" not in text and "v(xtop.xladder.vgate)" not in text


def test_offset_buffer_nets_stay_free():
    listing = LISTING + "xlad.tofs = 6.831460e-01\nxlad.tbt = 4.188167e-01\nxlad.bo1 = 7.281849e-01\n"
    text = " ".join(loop.ladder_nodesets(listing))
    assert "tofs" not in text and "tbt" not in text and "bo1" not in text
    assert "v(xtop.xladder.tap3)=0.557" in text
    assert "tap3" in " ".join(loop.ladder_nodesets(listing, free=frozenset()))
    assert "tofs" in " ".join(loop.ladder_nodesets(listing, free=frozenset()))


def test_nodesets_continue_past_six_nets():
    listing = "".join(f"xlad.net{index} = {0.1 * index:.6e}\n" for index in range(13)) + "xlad.vbuf = 0.5\n"
    lines = loop.ladder_nodesets(listing)
    assert len(lines) == 3 and all(line.startswith("+ ") for line in lines[1:])
    assert sum(line.count("v(") for line in lines) == 14


def test_listing_without_vbuf_fails():
    with pytest.raises(MeasureError):
        loop.ladder_nodesets("xlad.tap3 = 5.57e-01\n")


def test_garbled_value_fails():
    with pytest.raises(MeasureError):
        loop.ladder_nodesets(LISTING.replace("7.798685e-01", "nan"))
    with pytest.raises(MeasureError):
        loop.ladder_nodesets(LISTING.replace("5.570000e-01", "5.5.7"))


def test_op_deck_sets_the_code_bits():
    class Setup:
        vdd = 1.2
        header = "h.spice"
        netlist = "n.spice"

    deck = loop.ladder_op_deck(Setup(), 9)
    assert "vladder3 ladder3_src 0 1.2" in deck and "vladder2 ladder2_src 0 0.0" in deck
    assert "vladder0 ladder0_src 0 1.2" in deck and "vbypass bypass_src 0 1.2" in deck
    assert "vbypass bypass_src 0 0.0" in loop.ladder_op_deck(Setup(), 9, bypass=0)
    assert "set num_threads=1" in deck
