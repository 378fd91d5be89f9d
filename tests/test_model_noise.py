"""Jitter, spur and MASH measurements"""

import numpy as np
import pytest

from model import loop, mash, noise
from model.bench import mash_run
from model.params import LoopParams

F_VCO = 3.3e9
F_REF = 125e6


def test_flat_phase_noise_integrates_to_known_jitter():
    print("flat -100 dBc/Hz from 10 kHz to 60 MHz")
    f = np.geomspace(1e3, 1e8, 40)
    jitter = noise.integrate_jitter(f, noise.dbc_to_s_phi(np.full(f.size, -100.0)), F_VCO)
    expected = np.sqrt(2e-10 * (60e6 - 10e3)) / (2 * np.pi * F_VCO)
    assert jitter == pytest.approx(expected, rel=1e-3)
    assert jitter * 1e12 == pytest.approx(5.283, abs=0.01)


def test_slope_integrates_to_known_jitter():
    print("-100 dBc/Hz at 1 MHz falling 20 dB a decade")
    f = np.geomspace(1e3, 1e8, 6)
    s = noise.vco_free_running(f, -100.0, 0.0)
    expected = np.sqrt(2e-10 * 1e12 * (1 / 10e3 - 1 / 60e6)) / (2 * np.pi * F_VCO)
    assert noise.integrate_jitter(f, s, F_VCO) == pytest.approx(expected, rel=1e-3)


def test_jitter_input_must_be_sound():
    print("missing, falling, negative or short spectra must fail")
    f = np.geomspace(1e3, 1e8, 10)
    s = np.full(10, 1e-12)
    for bad_f, bad_s in [
        (f, np.where(np.arange(10) == 4, np.nan, s)),
        (f[::-1], s),
        (f, -s),
        (f[:5], s[:5]),
        (f, s[:9]),
    ]:
        with pytest.raises(ValueError):
            noise.integrate_jitter(bad_f, bad_s, F_VCO)


def test_white_phase_sequence_jitter():
    print("white phase sequence of known variance")
    sigma = 1e-3
    x = np.random.default_rng(7).standard_normal(1 << 16) * sigma
    expected = sigma * np.sqrt((60e6 - 10e3) / (F_REF / 2)) / (2 * np.pi * F_VCO)
    assert noise.jitter_from_phase(x, F_REF, F_VCO) == pytest.approx(expected, rel=0.03)
    with pytest.raises(ValueError):
        noise.jitter_from_phase(x[:1000], F_REF, F_VCO)


def test_spur_of_a_sinusoidal_vtune_ripple():
    print("vtune ripple of 20 uV at 3.1 MHz through 220 MHz/V")
    kvco, amplitude, f_ripple = 220e6, 20e-6, 3.1e6
    t = np.arange(1 << 15) / F_REF

    # Integrate the frequency deviation to phase, as the VCO does
    freq = kvco * amplitude * np.cos(2 * np.pi * f_ripple * t)
    phase = 2 * np.pi * np.cumsum(freq) / F_REF
    lines = noise.spurs(phase, F_REF)
    expected = 20 * np.log10(kvco * amplitude / (2 * f_ripple))
    assert lines[0][0] == pytest.approx(f_ripple, rel=1e-3)
    assert lines[0][1] == pytest.approx(expected, abs=0.3)


def test_largest_spur_in_both_orders():
    print("two tones of unequal size, swapped")
    t = np.arange(1 << 14) / F_REF
    for big, small in [(2e6, 7e6), (7e6, 2e6)]:
        phase = 1e-3 * np.sin(2 * np.pi * big * t) + 1e-4 * np.sin(2 * np.pi * small * t)
        lines = noise.spurs(phase, F_REF)
        assert lines[0][0] == pytest.approx(big, rel=1e-3)
        assert lines[0][1] == pytest.approx(20 * np.log10(0.5e-3), abs=0.3)
        assert lines[1][1] == pytest.approx(20 * np.log10(0.5e-4), abs=0.5)


def test_spur_input_must_be_sound():
    print("a short or broken phase sequence must fail")
    with pytest.raises(ValueError):
        noise.spurs(np.zeros(100), F_REF)
    with pytest.raises(ValueError):
        noise.spurs(np.where(np.arange(4096) == 9, np.inf, 0.0), F_REF)


def test_mash_statistics():
    print("MASH mean, range and accumulated phase")
    integer, frac = mash.fraction_word(13.2)
    assert (integer, frac) == (13, 209715)
    y = mash.mash111(frac, 1 << 16)
    assert y.min() >= -3 and y.max() <= 4
    assert y.mean() == pytest.approx(frac / 2 ** 20, abs=1e-4)
    wander = np.cumsum(y - frac / 2 ** 20)
    assert np.std(wander) == pytest.approx(np.sqrt(0.5), rel=0.05)
    assert np.max(np.abs(wander)) < 2
    with pytest.raises(ValueError):
        mash.mash111(1 << 20, 10)


def test_mash_noise_matches_linear_shaping():
    print("MASH in the time-domain loop against its linear shaping")
    p = LoopParams(icp_up=30e-6, icp_dn=30e-6, i_offset=-5e-6, t_reset=200e-12, kvco=225e6)
    phase, _ = mash_run(p, 1 << 14)
    measured = noise.jitter_from_phase(phase, p.f_ref, p.f_vco, segment=4096)
    f = np.geomspace(1e3, 62e6, 400)
    linear = noise.loop_noise(p, f, np.zeros(f.size), np.zeros(f.size))["mash"]
    expected = noise.integrate_jitter(f, linear, p.f_vco)
    assert measured == pytest.approx(expected, rel=0.1)


# Each source through the loop against its low-frequency limit

K_T = 1.380649e-23 * 300.15
LOW_HZ = 1e3


def loop_point():
    return LoopParams(icp_up=30e-6, icp_dn=30e-6, i_offset=-5e-6, t_reset=200e-12, kvco=225e6, n=13.2)


def low_frequency_gain(p, f):
    """|L| well below the loop's zero: Icp Kvco / (2N (C1 + C2 + C3) w^2), with 2N from the VCO to the PFD."""
    return p.icp * p.kvco / (2 * p.n * (p.c1 + p.c2 + p.c3) * (2 * np.pi * f) ** 2)


def terms_at(p, f, vco_open=0.0, pump=0.0):
    grid = np.array([f, 2 * f])
    return {name: value[0] for name, value in
            noise.loop_noise(p, grid, np.full(2, vco_open), np.full(2, pump)).items()}


def test_pump_term_inside_the_bandwidth():
    print("flat pump current noise reaches the output as (2 pi 2N / Icp)^2 inside the bandwidth")
    p = loop_point()
    out = terms_at(p, LOW_HZ, pump=1e-24)["pump"]
    assert out == pytest.approx(1e-24 * (2 * np.pi * 2 * p.n / p.icp) ** 2, rel=1e-3)
    assert out / (1e-24 * (2 * np.pi * p.n / p.icp) ** 2) == pytest.approx(4, rel=1e-3)


def test_vco_term_inside_the_bandwidth():
    print("free-running VCO noise suppressed by the loop gain squared at 1 kHz")
    p = loop_point()
    out = terms_at(p, LOW_HZ, vco_open=1e-6)["vco"]
    assert out == pytest.approx(1e-6 / low_frequency_gain(p, LOW_HZ) ** 2, rel=1e-3)
    assert out / (1e-6 / (2 * low_frequency_gain(p, LOW_HZ)) ** 2) == pytest.approx(4, rel=1e-3)


def test_vco_term_far_outside_the_bandwidth():
    print("free-running VCO noise passes unchanged at 40 MHz")
    p = loop_point()
    assert terms_at(p, 40e6, vco_open=1e-12)["vco"] == pytest.approx(1e-12, rel=0.05)


def test_r1_term_inside_the_bandwidth():
    print("R1 noise at 1 kHz: 4kT R1 (C1 / Ctot)^2 through Kvco / f over the loop gain")
    p = loop_point()
    ctot = p.c1 + p.c2 + p.c3
    expected = 4 * K_T * p.r1 * (p.c1 / ctot) ** 2 * (p.kvco / LOW_HZ) ** 2 / low_frequency_gain(p, LOW_HZ) ** 2
    out = terms_at(p, LOW_HZ)["r1"]
    assert out == pytest.approx(expected, rel=1e-3)
    assert out == pytest.approx(4 * K_T * p.r1 * (p.c1 * 2 * p.n * (2 * np.pi) ** 2 * LOW_HZ / p.icp) ** 2,
                                rel=1e-3)


def test_r3_term_inside_the_bandwidth():
    print("R3 noise at 1 kHz: 4kT R3 ((C1 + C2) / Ctot)^2 through Kvco / f over the loop gain")
    p = loop_point()
    ctot = p.c1 + p.c2 + p.c3
    expected = (4 * K_T * p.r3 * ((p.c1 + p.c2) / ctot) ** 2 * (p.kvco / LOW_HZ) ** 2
                / low_frequency_gain(p, LOW_HZ) ** 2)
    assert terms_at(p, LOW_HZ)["r3"] == pytest.approx(expected, rel=1e-3)


def test_r3_term_outside_the_bandwidth():
    print("R3 noise at 20 MHz: the R3 C3 low-pass into the open VCO")
    p = loop_point()
    f = 20e6
    w = 2 * np.pi * f

    # Solve the filter's two nodes with R3's noise voltage in series, pump open
    y1 = 1 / (p.r1 + 1 / (1j * w * p.c1))
    y2 = 1j * w * p.c2
    y3 = 1j * w * p.c3
    matrix = np.array([[y1 + y2 + 1 / p.r3, -1 / p.r3], [-1 / p.r3, 1 / p.r3 + y3]])
    v2, v3 = np.linalg.solve(matrix, np.array([-1 / p.r3, 1 / p.r3]))
    sensitivity = abs(loop.sensitivity(p, f)[0]) ** 2
    expected = 4 * K_T * p.r3 * abs(v3) ** 2 * (p.kvco / f) ** 2 * sensitivity
    assert terms_at(p, f)["r3"] == pytest.approx(expected, rel=1e-3)


def test_mash_term_inside_the_bandwidth():
    print("MASH 1-1-1 at 10 kHz: (4 pi)^2 (2 / 12 / fref) (2 pi f / fref)^4, twice the MMD's cycles at the VCO")
    p = loop_point()
    f = 10e3
    expected = (4 * np.pi) ** 2 * (2 / 12 / p.f_ref) * (2 * np.pi * f / p.f_ref) ** 4
    out = terms_at(p, f)["mash"]
    assert out == pytest.approx(expected, rel=2e-3)


def test_pump_in_lock_to_the_output():
    print("pump spectra with a set on-time, through the loop at 1 kHz")
    from model import fit
    p = loop_point().with_values(static_error_override=1.8e-9)
    duty = (1.8e-9 + p.t_reset) / p.t_ref
    freq = np.logspace(3, 9, 61)
    white = 2e-24
    spectra = {"noise_freq": freq, "noise_off": np.zeros(61), "noise_dn": np.zeros(61)}
    gain = (2 * np.pi * 2 * p.n / p.icp) ** 2

    # White alone passes by the on-time, a 1/f part at 1 kHz by its square
    flat = fit.pump_noise_in_lock(dict(spectra, noise_up=np.full(61, white)), p)
    flicker = fit.pump_noise_in_lock(dict(spectra, noise_up=white * (1 + 1e5 / freq)), p)
    assert terms_at(p, LOW_HZ, pump=flat[0])["pump"] == pytest.approx(duty * white * gain, rel=1e-3)
    at_1khz = terms_at(p, LOW_HZ, pump=flicker[0])["pump"]
    assert at_1khz == pytest.approx((duty * white + duty ** 2 * 100 * white) * gain, rel=2e-3)
    assert at_1khz < 0.5 * duty * 101 * white * gain


def test_n_for_2n_slip_moves_every_loop_term(monkeypatch):
    print("with N where the VCO runs at 2N times the reference, each known answer misses by 4")
    p = loop_point()
    right = terms_at(p, LOW_HZ, vco_open=1e-6, pump=1e-24)
    monkeypatch.setattr(LoopParams, "n_div", property(lambda self: self.n))
    slipped = terms_at(p, LOW_HZ, vco_open=1e-6, pump=1e-24)
    assert slipped["pump"] / right["pump"] == pytest.approx(0.25, rel=2e-3)
    for name in ("vco", "r1", "r3"):
        assert slipped[name] / right[name] == pytest.approx(0.25, rel=2e-3)
