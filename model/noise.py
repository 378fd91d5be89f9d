"""Phase noise, jitter and spurs"""

import numpy as np
from scipy import signal

from . import loop

F_LO = 10e3
F_HI = 60e6


def _check_spectrum(f, s):
    f = np.asarray(f, dtype=float)
    s = np.asarray(s, dtype=float)
    if f.ndim != 1 or f.shape != s.shape or f.size < 2:
        raise ValueError("spectrum needs matching frequency and density arrays")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))):
        raise ValueError("spectrum has a missing point")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ValueError("spectrum frequencies must be positive and rising")
    if np.any(s < 0):
        raise ValueError("spectrum has a negative density")
    return f, s


def integrate_jitter(f, s_phi, f_carrier, f_lo=F_LO, f_hi=F_HI):
    """rms jitter (s) from a one-sided phase density S_phi (rad^2/Hz).

    The density is interpolated log-log between its points, so a sparse
    grid of a power law integrates correctly.
    """
    f, s_phi = _check_spectrum(f, s_phi)
    if f[0] > f_lo * (1 + 1e-9) or f[-1] < f_hi * (1 - 1e-9):
        raise ValueError(f"spectrum covers {f[0]:.3g} to {f[-1]:.3g} Hz, not {f_lo:.3g} to {f_hi:.3g}")
    grid = np.geomspace(f_lo, f_hi, 4000)
    floor = np.maximum(s_phi, 1e-300)
    dense = np.exp(np.interp(np.log(grid), np.log(f), np.log(floor)))
    variance = np.trapezoid(dense, grid)
    return float(np.sqrt(variance) / (2 * np.pi * f_carrier))


def dbc_to_s_phi(l_dbc):
    """Single-sideband L(f) in dBc/Hz to the one-sided phase density."""
    return 2 * 10 ** (np.asarray(l_dbc, dtype=float) / 10)


def s_phi_to_dbc(s_phi):
    return 10 * np.log10(np.maximum(np.asarray(s_phi, dtype=float), 1e-300) / 2)


def vco_free_running(f, l_1mhz_dbc, flicker_corner):
    """Free-running VCO density with a 1/f^2 slope and 1/f^3 below the corner."""
    f = np.asarray(f, dtype=float)
    s = dbc_to_s_phi(l_1mhz_dbc) * (1e6 / f) ** 2
    return s * (1 + flicker_corner / f)


def loop_noise(p, f, vco_open, pump_current):
    """Output phase density (rad^2/Hz at the VCO) of each source through the loop.

    vco_open is the free-running VCO density and pump_current the pump's
    averaged output noise current density (A^2/Hz), both on the grid f.
    """
    f = np.asarray(f, dtype=float)
    h = loop.closed_loop(p, f)
    s = loop.sensitivity(p, f)
    temperature = p.temperature
    to_phase = (p.kvco / f) ** 2 * np.abs(s) ** 2

    # MMD phase in MMD input cycles is (1 - z^-1)^2 e with var(e) = 1/12
    z = np.exp(-2j * np.pi * f * p.t_ref)
    mash_cycles = 2 * (1 / 12) / p.f_ref * np.abs(1 - z) ** 4

    return {
        "vco": vco_open * np.abs(s) ** 2,
        "pump": pump_current * (2 * np.pi * p.n_div / p.icp) ** 2 * np.abs(h) ** 2,
        "r1": 4 * loop.K_BOLTZMANN * temperature * p.r1
              * np.abs(loop.filter_response(p, f, 1)) ** 2 * to_phase,
        "r3": 4 * loop.K_BOLTZMANN * temperature * p.r3
              * np.abs(loop.filter_response(p, f, 2)) ** 2 * to_phase,
        "mash": (4 * np.pi) ** 2 * mash_cycles * np.abs(h) ** 2,
    }


def phase_density(phase, f_sample, segment=8192):
    """One-sided density (rad^2/Hz) of a phase sequence, Welch with a Hann window."""
    phase = np.asarray(phase, dtype=float)
    if phase.ndim != 1 or phase.size < segment or not np.all(np.isfinite(phase)):
        raise ValueError(f"phase sequence needs at least {segment} finite samples")
    f, s = signal.welch(phase, fs=f_sample, window="hann", nperseg=segment,
                        detrend="linear", scaling="density")
    return f[1:], s[1:]


def jitter_from_phase(phase, f_sample, f_carrier, f_lo=F_LO, f_hi=F_HI, segment=8192):
    """rms jitter (s) of a sampled phase sequence (rad), summed over the band."""
    f, s = phase_density(phase, f_sample, segment)
    if f_hi > f[-1] * (1 + 1e-9):
        raise ValueError("band reaches above the Nyquist frequency")
    band = (f >= f_lo) & (f <= f_hi)
    variance = np.sum(s[band]) * (f[1] - f[0])
    return float(np.sqrt(variance) / (2 * np.pi * f_carrier))


def spurs(phase, f_sample, f_lo=F_LO):
    """Phase modulation lines of a sampled phase sequence (rad).

    Returns (frequency, dBc, floor dBc) for each local peak, largest first.
    dBc is the sideband of the line, so a phase tone of amplitude b gives
    20 log10(b / 2). floor is the same line measure of the median
    neighbourhood, so a peak well above it is a discrete line.
    """
    phase = np.asarray(phase, dtype=float)
    if phase.ndim != 1 or phase.size < 1024 or not np.all(np.isfinite(phase)):
        raise ValueError("phase sequence needs at least 1024 finite samples")
    count = phase.size
    x = signal.detrend(phase, type="linear")
    window = signal.windows.blackmanharris(count, sym=False)
    spectrum = np.abs(np.fft.rfft(x * window)) ** 2
    freq = np.fft.rfftfreq(count, 1 / f_sample)

    # Sum the main lobe (four bins either side) and scale by Parseval to b^2 / 4
    line = np.convolve(spectrum, np.ones(9), mode="same") / (count * np.sum(window ** 2))
    peaks, _ = signal.find_peaks(spectrum)
    peaks = peaks[(freq[peaks] >= f_lo) & (freq[peaks] < f_sample / 2 - 4 * f_sample / count)]

    rows = []
    for k in peaks:
        lo, hi = max(0, k - 80), min(spectrum.size, k + 81)
        around = np.concatenate([line[lo:max(lo, k - 12)], line[k + 13:hi]])
        floor = np.median(around) if around.size else line[k]
        rows.append((float(freq[k]), 10 * np.log10(line[k]), 10 * np.log10(floor)))
    rows.sort(key=lambda row: row[1], reverse=True)
    return rows
