"""Block fits of the loop model"""

from pathlib import Path

import numpy as np
import pytest

from model import fit
from model.bench import preset_walk, target_n

CASES = Path(__file__).parent / "cases"


def noise_tables():
    freq = np.array([1e3, 1e4, 1e5])
    return {state: (freq, np.full(3, level)) for state, level in
            (("off", 1e-24), ("up", 5e-24), ("dn", 9e-24), ("both", 13e-24))}


def test_pump_currents_from_a_log():
    print("pump currents, offset and mismatch from printed values")
    values = fit.read_values((CASES / "model_pump_ok.log").read_text(), "pumpfit", fit.PUMP_STATES)
    pump = fit.pump_summary(values, noise_tables())
    assert pump["icp_up"] == pytest.approx(30e-6)
    assert pump["icp_dn"] == pytest.approx(30.9e-6)
    assert pump["i_offset"] == pytest.approx(-4.5e-6)
    assert pump["mismatch"] == pytest.approx(-0.9 / 30.45, rel=1e-6)
    assert pump["noise_up"][0] == pytest.approx(4e-24)
    assert pump["noise_dn"][0] == pytest.approx(8e-24)


def test_mismatch_sign_in_both_orders():
    print("mismatch changes sign when UP and DN swap")
    stronger_up = {"off": 0.0, "up": 32e-6, "dn": -30e-6, "both": 2e-6}
    stronger_dn = {"off": 0.0, "up": 30e-6, "dn": -32e-6, "both": -2e-6}
    assert fit.pump_summary(stronger_up, noise_tables())["mismatch"] > 0
    assert fit.pump_summary(stronger_dn, noise_tables())["mismatch"] < 0


def test_pump_with_swapped_sign_fails():
    print("a pump whose UP sinks must fail")
    with pytest.raises(fit.MeasureError):
        fit.pump_summary({"off": 0.0, "up": -30e-6, "dn": 30e-6, "both": 0.0}, noise_tables())


def test_unresolved_value_fails():
    print("a measure that printed no number must fail")
    with pytest.raises(fit.MeasureError):
        fit.read_values((CASES / "model_pump_missing.log").read_text(), "pumpfit", fit.PUMP_STATES)
    with pytest.raises(fit.MeasureError):
        fit.read_values("pumpfit off = 1e-6\npumpfit off = 2e-6\n", "pumpfit", ["off"])


def test_noise_table():
    print("noise table read and garbled table refused")
    table = fit.read_table(CASES / "model_noise_ok.txt", 2)
    assert table.shape == (4, 2)
    assert table[3, 1] == pytest.approx(5e-12)
    with pytest.raises(fit.MeasureError):
        fit.read_table(CASES / "model_noise_garbled.txt", 2)
    with pytest.raises(fit.MeasureError):
        fit.read_table(CASES / "model_noise_ok.txt", 5)


def test_reset_pulse_in_both_orders():
    print("reset pulse from fb late and fb early")
    widths = {"dn_late": 200e-12, "up_late": 1.2e-9, "up_early": 220e-12, "dn_early": 1.22e-9}
    assert fit.reset_summary(widths) == pytest.approx(210e-12)
    swapped = {"dn_late": 1.2e-9, "up_late": 200e-12, "up_early": 1.22e-9, "dn_early": 220e-12}
    with pytest.raises(fit.MeasureError):
        fit.reset_summary(swapped)


def test_filter_fit_recovers_values():
    print("filter values from a synthetic AC response")
    truth = np.array([17.1e3, 86e-12, 3.3e-12, 3.2e3, 1.3e-12])
    f = np.geomspace(1e3, 3e8, 110)
    z, t = fit.filter_model(truth, f)
    values, error = fit.fit_filter_response(f, z, t, [18e3, 90e-12, 3e-12, 3e3, 1e-12])
    assert np.allclose(values, truth, rtol=1e-4)
    assert error < 1e-4


def test_filter_fit_reports_a_bad_match():
    print("a response the network cannot follow shows a large fit error")
    truth = np.array([18e3, 90e-12, 3e-12, 3e3, 1e-12])
    f = np.geomspace(1e3, 3e8, 110)
    z, t = fit.filter_model(truth, f)
    z = z * (1 + 0.3 * (f > 1e6))
    _, error = fit.fit_filter_response(f, z, t, truth)
    assert error > 0.05


def test_corner_needs_signoff_environment(tmp_path):
    print("a bench without the corner's files must fail")
    with pytest.raises(fit.MeasureError):
        fit.Corner({"SIGNOFF_DIR": str(tmp_path)})
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "none.spice"),
           "SIGNOFF_NETLIST": str(tmp_path / "none.spice"), "SIGNOFF_VDD": "1.2",
           "SIGNOFF_TEMP": "27"}
    with pytest.raises(fit.MeasureError):
        fit.Corner(env)


def test_target_ratio():
    print("N from the environment, checked against the ratio range")
    assert target_n({}) == 13.2
    assert target_n({"JIAFRAC_N": "12.9"}) == 12.9
    for text in ("13,2", "14.0", "8"):
        with pytest.raises(fit.MeasureError):
            target_n({"JIAFRAC_N": text})


def test_noise_deck_must_agree_with_the_sweep():
    print("noise deck currents against the pump sweep")
    held = {"icp_up": 30e-6, "icp_dn": 30.5e-6, "i_offset": -6e-6}
    fit.check_currents(held, {"iup": 30.2e-6, "idn": 30.4e-6, "ioff": 6.1e-6})
    with pytest.raises(fit.MeasureError):
        fit.check_currents(held, {"iup": 30.2e-6, "idn": 30.4e-6, "ioff": -6.1e-6})
    with pytest.raises(fit.MeasureError):
        fit.check_currents(held, {"iup": 33e-6, "idn": 30.4e-6, "ioff": 6.1e-6})


def test_preset_walk_brackets_the_targets():
    print("band walk from either side of the target range")
    presets = {band: 3.58e9 / 1.02 ** band for band in range(8)}
    for start in (1, 4, 7):
        seen = []
        measured = preset_walk(lambda band: seen.append(band) or presets[band],
                               3.20e9, 3.36e9, 10.4e6, start=start)
        assert min(f for f in measured.values()) < 3.20e9 - 10.4e6
        assert max(f for f in measured.values()) > 3.36e9 + 10.4e6
        assert len(seen) == len(set(seen))


def test_preset_walk_refuses_unordered_bands():
    print("a band that runs above a lower code must fail")
    presets = {3: 3.30e9, 4: 3.35e9, 5: 3.10e9, 2: 3.40e9}
    with pytest.raises(fit.MeasureError):
        preset_walk(lambda band: presets[band], 3.20e9, 3.36e9, 10.4e6, start=4)


# Pump noise in lock

class LockPoint:
    static_error = 1.5e-9
    t_reset = 0.5e-9
    t_ref = 8e-9


def pump_spectra(up, dn, freq):
    return {"noise_freq": freq, "noise_off": np.full(freq.shape, 1e-25), "noise_up": up, "noise_dn": dn}


def test_white_pump_noise_scales_with_on_time():
    print("flat pump noise passes by the on-time")
    freq = np.logspace(3, 9, 61)
    flat = np.full(freq.shape, 4e-24)
    total = fit.pump_noise_in_lock(pump_spectra(flat, flat, freq), LockPoint())
    expected = 1e-25 + (2.0 / 8) * 4e-24 + (0.5 / 8) * 4e-24
    assert total == pytest.approx(np.full(freq.shape, expected), rel=1e-9)


def test_flicker_pump_noise_scales_with_the_square_of_on_time():
    print("flicker passes by the square of the on-time, white by the on-time")
    freq = np.logspace(3, 9, 61)
    white = 4e-24
    up = white * (1 + 1e3 / freq)
    total = fit.pump_noise_in_lock(pump_spectra(up, np.zeros(freq.shape), freq), LockPoint())
    duty_up, duty_dn = 2.0 / 8, 0.5 / 8
    at_1khz = total[0] - 1e-25
    assert at_1khz == pytest.approx(duty_up * white + duty_up ** 2 * white, rel=2e-3)
    assert at_1khz < 0.7 * duty_up * 2 * white
    assert total[-1] - 1e-25 == pytest.approx(duty_up * white, rel=2e-3)


def test_swapped_static_error_moves_the_weight():
    print("a negative static error weights the DN source instead")
    freq = np.logspace(3, 9, 61)
    up = np.full(freq.shape, 4e-24)
    dn = np.zeros(freq.shape)
    point = LockPoint()
    late = fit.pump_noise_in_lock(pump_spectra(up, dn, freq), point)
    point.static_error = -1.5e-9
    early = fit.pump_noise_in_lock(pump_spectra(up, dn, freq), point)
    assert late[0] == pytest.approx(1e-25 + 0.25 * 4e-24)
    assert early[0] == pytest.approx(1e-25 + 0.0625 * 4e-24)


def test_noise_without_a_white_band_fails():
    print("a noise grid that stops below 1 MHz fails")
    freq = np.logspace(3, 5.5, 20)
    flat = np.full(freq.shape, 4e-24)
    with pytest.raises(fit.MeasureError):
        fit.pump_noise_in_lock(pump_spectra(flat, flat, freq), LockPoint())
    with pytest.raises(fit.MeasureError):
        fit.split_flicker(freq, flat[:-1])


# Pump currents at each lock point

def linear_sweep(slope_up=0.02, slope_dn=-0.03):
    """UP and DN that change by slope_up and slope_dn of 30 uA a volt, offset 6 uA."""
    vctrl = np.linspace(0.30, 0.85, 12)
    return {"vctrl": vctrl, "iup": 30e-6 * (1 + slope_up * (vctrl - 0.30)),
            "idn": 30e-6 * (1 + slope_dn * (vctrl - 0.30)), "ioff": np.full(12, 6e-6)}


def test_pump_currents_interpolated_at_the_lock_point():
    print("UP and DN read at 0.6 V from a sweep that changes over vctrl")
    at = fit.pump_at(linear_sweep(), 0.6)
    assert at["icp_up"] == pytest.approx(30e-6 * (1 + 0.02 * 0.3), rel=1e-9)
    assert at["icp_dn"] == pytest.approx(30e-6 * (1 - 0.03 * 0.3), rel=1e-9)
    assert at["i_offset"] == pytest.approx(-6e-6)
    assert at["mismatch"] == pytest.approx((0.006 + 0.009) / (1 + 0.5 * (0.006 - 0.009)), rel=1e-6)
    low, high = fit.pump_at(linear_sweep(), 0.30), fit.pump_at(linear_sweep(), 0.85)
    assert high["icp_up"] / low["icp_up"] == pytest.approx(1.011, rel=1e-9)
    assert high["icp_dn"] / low["icp_dn"] == pytest.approx(1 - 0.0165, rel=1e-9)


def test_pump_mismatch_sign_in_both_orders_of_the_sweep():
    print("mismatch follows the stronger side at the lock point")
    assert fit.pump_at(linear_sweep(0.05, -0.05), 0.8)["mismatch"] > 0
    assert fit.pump_at(linear_sweep(-0.05, 0.05), 0.8)["mismatch"] < 0


def test_pump_sweep_outside_or_garbled_fails():
    print("a lock point outside the sweep, or a broken sweep, must fail")
    with pytest.raises(fit.MeasureError):
        fit.pump_at(linear_sweep(), 0.29)
    with pytest.raises(fit.MeasureError):
        fit.pump_at(linear_sweep(), 0.86)
    broken = linear_sweep()
    broken["iup"] = broken["iup"][:-1]
    with pytest.raises(fit.MeasureError):
        fit.pump_at(broken, 0.6)
    broken = linear_sweep()
    broken["idn"][5] = np.nan
    with pytest.raises(fit.MeasureError):
        fit.pump_at(broken, 0.6)
    swapped = linear_sweep()
    swapped["idn"] = -swapped["idn"]
    with pytest.raises(fit.MeasureError):
        fit.pump_at(swapped, 0.6)
    with pytest.raises(fit.MeasureError):
        fit.pump_at({}, 0.6)


def test_pump_grid_spans_the_lock_range():
    print("the pump sweep covers vtune 0.30 to 0.85 V")
    assert fit.PUMP_GRID[0] <= 0.30 and fit.PUMP_GRID[-1] >= 0.85
