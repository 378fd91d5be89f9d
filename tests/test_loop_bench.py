"""Loop bench helper tests"""

import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
import loop  # noqa: E402
import loop_lib as lib  # noqa: E402


class Curve:
    def __init__(self, vtune, freq, band=3):
        self.vtune = np.asarray(vtune)
        self.freq = np.asarray(freq)
        self.band = band


def test_behav_fit_recovers_cubic():
    v = np.array([0.30, 0.41, 0.52, 0.63, 0.74, 0.85])
    dv = v - 0.6
    freq = 3.3e9 + 230e6 * dv - 40e6 * dv ** 2 + 15e6 * dv ** 3
    fit = loop.behav_fit(Curve(v, freq), 0.6)
    assert fit["f0"] == pytest.approx(3.3e9, rel=1e-9)
    assert fit["k1"] == pytest.approx(230e6, rel=1e-6)
    assert fit["k2"] == pytest.approx(-40e6, rel=1e-5)
    assert loop.behav_frequency(fit, 0.7) == pytest.approx(3.3e9 + 23e6 - 0.4e6 + 0.015e6, rel=1e-9)


def test_behav_fit_rejects_poor_curve():
    v = np.array([0.30, 0.41, 0.52, 0.63, 0.74, 0.85])
    freq = 3.3e9 * (1 + 0.05 * np.array([0, 1, 0, 1, 0, 1]))
    with pytest.raises(lib.MeasureError):
        loop.behav_fit(Curve(v, freq), 0.6)


def test_crossings_both_ways():
    up, down = loop.crossings_15_16([13, 13, 16, 10, 15, 12])
    assert up == [1]
    assert down == [2]
    assert loop.crossings_15_16([15, 15, 14, 15]) == ([], [])
    assert loop.crossings_15_16([16, 15, 16]) == ([1], [0])


def test_mash_inputs_order():
    nodes = loop.mash_inputs(13, 409, 1920)
    assert len(nodes) == 31
    assert nodes[:4] == ["d_mclk", "d_high", "d_enable", "d_low"]
    bits = [1 if n == "d_high" else 0 for n in nodes[4:]]
    assert lib.ratio_word(bits[:5]) == 13
    assert lib.ratio_word(bits[5:16]) == 409
    assert lib.ratio_word(bits[16:]) == 1920


def test_mash_cosim_n():
    assert loop.mash_cosim_n(13, 409) == pytest.approx(13 + (409 * 512 + 1) / 2 ** 20)


def test_replay_reference_edges():
    lines = loop.replay_ref(1.2, [1e-9, 9e-9], 20e-9)
    text = lines[1]
    assert "pwl(" in text
    values = [float(x) for x in text[text.index("(") + 1:text.index(")")].split()]
    times, levels = values[0::2], values[1::2]
    assert np.all(np.diff(times) >= 0)
    t = np.linspace(0, 20e-9, 4001)
    wave = np.interp(t, times, levels)
    rises = lib.edge_times(t, wave, 0.6)
    assert rises == pytest.approx([1.025e-9, 9.025e-9], abs=5e-12)


def test_muxed_reference_passes_agree():
    first = loop.muxed_ref(1.2)
    second = loop.muxed_ref(1.2, [10e-9, 18e-9], 6e-9, 30e-9)
    names = [line.split()[0] for line in first if not line.startswith("*")]
    assert names == [line.split()[0] for line in second if not line.startswith("*")]
    assert "xrefmux ref_clk follow periodic sel vdd 0 sg13g2_mux2_1" in first
    switch = next(line for line in second if line.startswith("vsel"))
    assert "6.00000e-09 0 6.05000e-09 1.2" in switch
    assert "rrefsrc refsrc periodic 50" in second


def test_behav_fit_three_points_is_quadratic():
    v = np.array([0.30, 0.575, 0.85])
    dv = v - 0.5
    freq = 3.28e9 + 210e6 * dv + 60e6 * dv ** 2
    fit = loop.behav_fit(Curve(v, freq), 0.5)
    assert fit["k3"] == 0
    assert fit["k1"] == pytest.approx(210e6, rel=1e-6)
    assert fit["k2"] == pytest.approx(60e6, rel=1e-5)
    with pytest.raises(lib.MeasureError):
        loop.behav_fit(Curve([0.5], [3.3e9]), 0.5)


def test_loop_refuses_missing_corner(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert loop.main(["loop.py", "loop"]) == 1
    assert "(unset)" in capsys.readouterr().err


def test_pfd_phase_pairs_by_pulse_sign():
    period = 8e-9
    assert loop.pfd_phase(3.75e-9, -150e-15, period) == pytest.approx(-4.25e-9)
    assert loop.pfd_phase(-3.9e-9, 120e-15, period) == pytest.approx(4.1e-9)
    assert loop.pfd_phase(-3.5e-9, -150e-15, period) == pytest.approx(-3.5e-9)
    assert loop.pfd_phase(1.0e-9, 30e-15, period) == pytest.approx(1.0e-9)


def test_rail_offset_reads_the_largest_distance_from_vdd():
    assert loop.rail_offset_mv([1.2, 1.201, 1.197], 1.2) == pytest.approx(3.0)
    assert loop.rail_offset_mv([1.197, 1.201, 1.2], 1.2) == pytest.approx(3.0)
    assert loop.rail_offset_mv([2.0, 2.1], 1.2) == pytest.approx(900.0)
    with pytest.raises(loop.MeasureError):
        loop.rail_offset_mv([], 1.2)
    with pytest.raises(loop.MeasureError):
        loop.rail_offset_mv([1.2, float("nan")], 1.2)
