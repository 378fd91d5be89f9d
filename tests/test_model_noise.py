"""Jitter, spur and MASH measurements"""

import numpy as np
import pytest

from model import mash, noise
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
