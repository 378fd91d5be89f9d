"""Time-domain loop against the linear sampled model"""

import numpy as np
import pytest

from model import control, lock, loop, mash
from model.params import LoopParams, TuningCurve
from model.timedomain import LoopSimulator, phase_step_response, settling_response

IDEAL = dict(icp_up=30e-6, icp_dn=30e-6, i_offset=0.0, t_reset=0.0, kvco=225e6, v_lock=0.55)


def linear_step(p, step, cycles):
    """Phase error of the sampled model after a step, charge as impulses."""
    phi, gamma = loop.sampled_matrices(p)
    state = np.zeros(4)
    errors = []
    for _ in range(cycles):
        error = step - state[3]
        errors.append(error)
        state = phi @ state + gamma * p.icp * error
    return np.array(errors)


def test_step_matches_sampled_model():
    print("event-driven step response against the sampled model")
    p = LoopParams(**IDEAL)
    step = 50e-12
    result = phase_step_response(p, step, 300)
    expected = linear_step(p, step, 300)
    assert np.max(np.abs(result["phase_error_s"] - expected)) < 0.03 * step


@pytest.mark.parametrize("step", [100e-12, -100e-12])
def test_first_charge_has_the_sign_of_the_step(step):
    print(f"first cycle charge for a {step * 1e12:.0f} ps step")
    p = LoopParams(icp_up=30e-6, icp_dn=31e-6, i_offset=-6e-6, t_reset=200e-12, kvco=225e6)
    result = phase_step_response(p, step, 20)
    assert result["charge_c"][0] == pytest.approx(p.icp * step, rel=0.01)
    assert np.sign(result["charge_c"][0]) == np.sign(step)


def test_lock_holds_static_error():
    print("offset current is balanced by the static phase error")
    p = LoopParams(icp_up=30e-6, icp_dn=31e-6, i_offset=-6e-6, t_reset=200e-12, kvco=225e6)
    result = phase_step_response(p, 0.0, 200)
    assert np.allclose(result["phase_error_s"][-50:], p.static_error, atol=1e-12)
    assert np.allclose(result["charge_c"][-50:], 0.0, atol=1e-17)
    assert p.static_error == pytest.approx((6e-6 * 8e-9 + 1e-6 * 200e-12) / 30e-6)


def test_settling_from_preset():
    print("settling from a 5000 ppm frequency error")
    p = LoopParams(**IDEAL).with_values(v_preset=0.575)
    result = settling_response(p, 5000.0, 0.0, 1500)
    error = result["freq_error_ppm"]
    assert error[0] == pytest.approx(5000.0, rel=0.02)
    assert np.max(np.abs(error[-200:])) < 1.0
    assert result["vtune_v"][-1] == pytest.approx(0.575 - 5000e-6 * p.f_vco / p.kvco, rel=1e-3)


def test_settling_sign_follows_error():
    print("a fast VCO pulls vtune down, a slow one up")
    p = LoopParams(**IDEAL).with_values(v_preset=0.575)
    fast = settling_response(p, 2000.0, 0.0, 200)
    slow = settling_response(p, -2000.0, 0.0, 200)
    assert fast["vtune_v"][100] < 0.575 < slow["vtune_v"][100]


def test_mash_divider_counts_moduli():
    print("fb periods follow the MMD ratios")
    p = LoopParams(**IDEAL).with_values(n=13.2)
    moduli = mash.moduli(13.2, 400)
    simulator = LoopSimulator(p)
    result = simulator.run(300, np.full(3, p.v_lock), 0.0, moduli)
    periods = np.diff(result["fb_times_s"][:200])
    expected = 2 * moduli[:199] / p.f_vco
    assert np.max(np.abs(periods - expected)) < 20e-12


def test_tuning_curve_rejects_garbage():
    print("tuning curves with missing or falling points must fail")
    with pytest.raises(ValueError):
        TuningCurve(3, [0.3, 0.5, 0.7], [3.2e9, np.nan, 3.3e9])
    with pytest.raises(ValueError):
        TuningCurve(3, [0.3, 0.5, 0.7], [3.3e9, 3.25e9, 3.2e9])
    with pytest.raises(ValueError):
        TuningCurve(3, [0.3, 0.5], [3.2e9, 3.3e9])
    curve = TuningCurve(3, [0.7, 0.3, 0.5], [3.3e9, 3.2e9, 3.25e9])
    assert curve.vtune_at(3.25e9) == pytest.approx(0.5, abs=1e-6)
    assert curve.vtune_at(3.4e9) is None
    assert curve.kvco(0.5) == pytest.approx(250e6, rel=1e-6)


def test_settled_index():
    print("lock is taken after the last window outside 50 ppm")
    error = np.concatenate([np.full(100, 1000.0), np.zeros(200)])
    assert lock.settled_index(error, window=10) == 110
    assert lock.settled_index(error[::-1], window=10) is None
    with pytest.raises(ValueError):
        lock.settled_index(np.array([0.0, np.nan] * 20), window=10)


def test_search_bands_in_both_orders():
    spacing = 2 * control.HALF_STEP * control.SIXTEENTH_HZ
    print(f"bands {spacing / 1e6:.1f} MHz apart: the search's band on a preset, both neighbours at their midpoint")
    presets = {band: 3.40e9 - band * spacing for band in range(8)}
    reverse = dict(reversed(list(presets.items())))
    middle = 0.5 * (presets[3] + presets[4])
    for group in (presets, reverse):
        assert lock.search_bands(group, presets[4], 125e6) == [4]
        assert lock.search_bands(group, presets[3], 125e6) == [3]
        assert lock.search_bands(group, middle, 125e6) == [3, 4]


def test_switch_to_the_same_loop_changes_nothing():
    print("a switch to identical parameters at cycle 40 leaves the run as it was")
    p = LoopParams(**IDEAL)
    plain = LoopSimulator(p).run(120, np.full(3, 0.56), 1e-9)
    switched = LoopSimulator(p).run(120, np.full(3, 0.56), 1e-9, switch=(40, p.with_values()))
    assert np.allclose(plain["vtune_v"], switched["vtune_v"], rtol=0, atol=1e-9)
    assert np.allclose(plain["phase_error_s"], switched["phase_error_s"], rtol=0, atol=1e-15)


def test_switch_keeps_the_capacitor_voltages():
    print("pump four times and R1 halved until cycle 40: vtune carries on across the switch")
    p = LoopParams(**IDEAL)
    wide = p.with_values(icp_up=4 * p.icp_up, icp_dn=4 * p.icp_dn, r1=p.r1 / 2)
    result = LoopSimulator(wide).run(120, np.full(3, 0.56), 1e-9, switch=(40, p))
    alone = LoopSimulator(wide).run(41, np.full(3, 0.56), 1e-9)
    assert result["vtune_v"][40] == pytest.approx(alone["vtune_v"][40], abs=1e-9)
    steps = np.abs(np.diff(result["vtune_v"][30:41]))
    assert abs(result["vtune_v"][41] - result["vtune_v"][40]) < 2 * steps.max()
    after = LoopSimulator(p).run(120, np.full(3, 0.56), 1e-9)
    assert not np.allclose(result["vtune_v"][:40], after["vtune_v"][:40], rtol=0, atol=1e-6)
    with pytest.raises(ValueError):
        LoopSimulator(p).run(50, np.full(3, 0.56), 1e-9, switch=(10, p.with_values(n=13.3)))
