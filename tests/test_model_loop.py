"""Linear loop model against hand calculations"""

import numpy as np
import pytest

from model import loop
from model.bench import bandwidth_figures
from model.params import LoopParams

# Filter and gain of the design review's sizing, 2N = 26.4
REVIEW = dict(r1=18e3, c1=90e-12, c2=3e-12, r3=3e3, c3=1e-12, kvco=225e6,
              icp_up=30e-6, icp_dn=30e-6, i_offset=0.0, t_reset=0.0, n=13.2)


def hand_loop_gain(f, gain=1.0):
    """Icp Kvco Z / (2N s) with the half-period delay, Z from the node admittance."""
    r1, c1, c2, r3, c3 = 18e3, 90e-12, 3e-12, 3e3, 1e-12
    s = 2j * np.pi * f
    z_ctrl = 1 / (s * c2 + 1 / (r1 + 1 / (s * c1)) + 1 / (r3 + 1 / (s * c3)))
    z = z_ctrl / (1 + s * r3 * c3)
    return gain * 30e-6 * 225e6 * z / (26.4 * s) * np.exp(-s * 4e-9)


def hand_figures(gain=1.0):
    grid = np.geomspace(1e4, 3e7, 200001)
    l = hand_loop_gain(grid, gain)
    cross = grid[np.argmin(np.abs(np.abs(l) - 1))]
    margin = 180 + np.degrees(np.angle(hand_loop_gain(cross, gain)))
    h = np.abs(l / (1 + l))
    bandwidth = grid[np.nonzero(h < 10 ** (-3 / 20))[0][0]]
    return cross, margin, bandwidth, 20 * np.log10(h.max())


@pytest.mark.parametrize("gain", [0.75, 1.0, 1.25])
def test_against_hand_calculation(gain):
    print(f"review filter at {gain:.2f} of the gain")
    p = LoopParams(**REVIEW).with_values(kvco=225e6 * gain)
    model = loop.summary(p)
    cross, margin, bandwidth, peak = hand_figures(gain)
    print(model, cross, margin, bandwidth, peak)
    assert model["crossover_mhz"] * 1e6 == pytest.approx(cross, rel=0.02)
    assert model["phase_margin_deg"] == pytest.approx(margin, abs=1.5)
    assert model["bw_mhz"] * 1e6 == pytest.approx(bandwidth, rel=0.03)
    assert model["peaking_db"] == pytest.approx(peak, abs=0.2)


def test_review_range():
    print("review range over +-25% gain")
    low = loop.summary(LoopParams(**REVIEW).with_values(kvco=0.75 * 225e6))
    high = loop.summary(LoopParams(**REVIEW).with_values(kvco=1.25 * 225e6))
    assert low["bw_mhz"] == pytest.approx(0.79, rel=0.03)
    assert high["bw_mhz"] == pytest.approx(1.35, rel=0.03)
    assert max(low["peaking_db"], high["peaking_db"]) <= 1.25
    assert min(low["phase_margin_deg"], high["phase_margin_deg"]) >= 60


def test_gain_doubles_crossover_roughly():
    print("crossover rises with gain, bandwidth too")
    base = loop.summary(LoopParams(**REVIEW))
    double = loop.summary(LoopParams(**REVIEW).with_values(icp_up=60e-6, icp_dn=60e-6))
    assert 1.5 < double["crossover_mhz"] / base["crossover_mhz"] < 2.1
    assert double["bw_mhz"] > 1.5 * base["bw_mhz"]


def test_sampled_gain_matches_continuous_below_nyquist():
    print("exact sampled gain against the continuous one with delay")
    p = LoopParams(**REVIEW)
    f = np.geomspace(1e5, 2e6, 20)
    ratio = loop.open_loop(p, f) / loop.open_loop_continuous(p, f)
    assert np.max(np.abs(np.abs(ratio) - 1)) < 0.03
    assert np.max(np.abs(np.degrees(np.angle(ratio)))) < 3.0


def test_gain_side_follows_static_error():
    print("pump gain is taken on the side of the static error")
    up_side = LoopParams(**REVIEW).with_values(icp_up=28e-6, icp_dn=32e-6, i_offset=-4.5e-6,
                                               t_reset=200e-12)
    dn_side = up_side.with_values(i_offset=4.5e-6)
    assert up_side.static_error > 0 and up_side.icp == 28e-6
    assert dn_side.static_error < 0 and dn_side.icp == 32e-6


def test_worst_picked_in_both_orders():
    print("worst bandwidth, peaking and margin in both orders")
    rows = [
        {"bw_mhz": 0.8, "peaking_db": 1.5, "phase_margin_deg": 58.0},
        {"bw_mhz": 1.3, "peaking_db": 0.7, "phase_margin_deg": 66.0},
    ]
    for order in (rows, rows[::-1]):
        figures = bandwidth_figures(order)
        assert figures["bw_min_mhz"] == 0.8
        assert figures["bw_max_mhz"] == 1.3
        assert figures["peaking_db"] == 1.5
        assert figures["phase_margin_min_deg"] == 58.0


def test_no_lock_point_fails():
    print("an empty set of lock points must fail")
    with pytest.raises(RuntimeError):
        bandwidth_figures([])
