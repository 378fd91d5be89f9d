"""VCO bench figures"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import vco  # noqa: E402
from vco_lib import MeasureError  # noqa: E402

VTUNES = (0.3, 0.6, 0.9)


def point(freq, amplitude=1.5, power=5e-3, vgd=2.5, vds=2.0):
    return {"freq": freq, "amplitude": amplitude, "current": power / 1.2, "power": power,
            "vgd_peak": vgd, "vds_peak": vds}


def two_bands():
    # band 0 from 3.30 to 3.42 GHz, band 1 from 3.20 to 3.32 GHz
    return {
        0: [point(3.30e9), point(3.36e9, power=6e-3), point(3.42e9, vgd=2.9)],
        1: [point(3.20e9), point(3.26e9), point(3.32e9, vds=2.2)],
    }


def test_known_figures():
    values = vco.figures(two_bands(), VTUNES)
    assert values["range_low_ghz"] == pytest.approx(3.20)
    assert values["range_high_ghz"] == pytest.approx(3.42)
    assert values["overlap_min_pct"] == pytest.approx(100 * 0.02 / 0.12)
    assert values["kvco_min_mhz_v"] == pytest.approx(200)
    assert values["kvco_max_mhz_v"] == pytest.approx(200)
    assert values["core_mw_max"] == pytest.approx(6.0)
    assert values["vgd_peak_v"] == pytest.approx(2.9)
    assert values["vds_peak_v"] == pytest.approx(2.2)
    assert values["dead_points"] == 0


def test_worst_slope_found_in_either_band():
    results = two_bands()
    results[1][2] = point(3.35e9)
    assert vco.figures(results, VTUNES)["kvco_max_mhz_v"] == pytest.approx(300)
    results = two_bands()
    results[0][0] = point(3.27e9)
    assert vco.figures(results, VTUNES)["kvco_max_mhz_v"] == pytest.approx(300)


def test_dead_point_is_left_out():
    results = two_bands()
    results[1][0] = point(3.10e9, amplitude=0.1)
    values = vco.figures(results, VTUNES)
    assert values["dead_points"] == 1
    assert values["range_low_ghz"] == pytest.approx(3.26)
    assert values["amplitude_min_v"] == pytest.approx(1.5)


def test_dead_band_fails():
    results = two_bands()
    results[1] = [point(3.2e9, amplitude=0.0)] * 3
    with pytest.raises(MeasureError):
        vco.figures(results, VTUNES)


def test_missing_cell_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vco_core a b\n.ends\n.subckt gate_bias a\n.ends\n.subckt div2 a\n.ends\n")
    with pytest.raises(MeasureError):
        vco.require_cells(str(netlist))
    netlist.write_text(netlist.read_text() + ".SUBCKT peak_det a\n.ends\n")
    vco.require_cells(str(netlist))
