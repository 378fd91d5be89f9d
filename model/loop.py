"""Linear sampled loop"""

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq

K_BOLTZMANN = 1.380649e-23


def filter_state_space(p):
    """Filter states v1 (C1), v2 (C2, vctrl), v3 (C3, vtune).

    Inputs are the pump current into vctrl and the thermal noise voltages
    of R1 and R3, each in series with its resistor.
    """
    a = np.array([
        [-1 / (p.r1 * p.c1), 1 / (p.r1 * p.c1), 0.0],
        [1 / (p.r1 * p.c2), -1 / (p.r1 * p.c2) - 1 / (p.r3 * p.c2), 1 / (p.r3 * p.c2)],
        [0.0, 1 / (p.r3 * p.c3), -1 / (p.r3 * p.c3)],
    ])
    b = np.array([
        [0.0, -1 / (p.r1 * p.c1), 0.0],
        [1 / p.c2, 1 / (p.r1 * p.c2), 1 / (p.r3 * p.c2)],
        [0.0, 0.0, -1 / (p.r3 * p.c3)],
    ])
    return a, b


def filter_response(p, f, source=0):
    """vtune over the chosen input (0 pump current, 1 R1 noise, 2 R3 noise)."""
    a, b = filter_state_space(p)
    out = []
    for s in 2j * np.pi * np.atleast_1d(f):
        x = np.linalg.solve(s * np.eye(3) - a, b[:, source])
        out.append(x[2])
    return np.array(out)


def impedance(p, f):
    """Transimpedance from pump current to vtune (ohm)."""
    return filter_response(p, f, 0)


def open_loop_continuous(p, f):
    """Icp Kvco Z / (2N s) with the half-period sampling delay."""
    s = 2j * np.pi * np.atleast_1d(f)
    return p.icp * p.kvco * impedance(p, f) / (p.n_div * s) * np.exp(-s * p.t_ref / 2)


def sampled_matrices(p):
    """One reference period of the filter and VCO after a charge impulse.

    The state is the filter voltages and the fb edge advance tau (s), which
    grows at Kvco v3 / f_vco.
    """
    a, b = filter_state_space(p)
    a_aug = np.zeros((4, 4))
    a_aug[:3, :3] = a
    a_aug[3, 2] = p.kvco / p.f_vco
    phi = expm(a_aug * p.t_ref)
    b_aug = np.zeros(4)
    b_aug[:3] = b[:, 0]
    return phi, phi @ b_aug


def open_loop(p, f):
    """Exact sampled loop gain L(z) at z = exp(j w T), from ref time to fb advance.

    The charge of each cycle enters as an impulse at the ref edge, which is
    where the half-period delay of the sampler comes from.
    """
    phi, gamma = sampled_matrices(p)
    out = []
    for z in np.exp(2j * np.pi * np.atleast_1d(f) * p.t_ref):
        x = np.linalg.solve(z * np.eye(4) - phi, gamma)
        out.append(p.icp * x[3])
    return np.array(out)


def closed_loop(p, f):
    """Reference phase to VCO phase, normalized to 1 at DC."""
    gain = open_loop(p, f)
    return gain / (1 + gain)


def sensitivity(p, f):
    gain = open_loop(p, f)
    return 1 / (1 + gain)


def crossover(p, f_lo=1e4, f_hi=None):
    f_hi = f_hi or 0.45 * p.f_ref
    level = lambda f: np.log(abs(open_loop(p, f)[0]))
    if level(f_lo) < 0 or level(f_hi) > 0:
        raise ValueError("loop gain does not cross unity in the searched range")
    return brentq(level, f_lo, f_hi, xtol=1.0, rtol=1e-9)


def phase_margin(p, f_cross=None):
    f_cross = f_cross or crossover(p)
    return 180.0 + np.degrees(np.angle(open_loop(p, f_cross)[0]))


def bandwidth(p, f_lo=1e3, f_hi=None):
    """Highest frequency at which |H| falls through -3 dB."""
    f_hi = f_hi or 0.45 * p.f_ref
    grid = np.geomspace(f_lo, f_hi, 600)
    level = 20 * np.log10(abs(closed_loop(p, grid))) + 3.0103
    below = np.nonzero(level < 0)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("no -3 dB point in the searched range")
    first = below[0]
    return brentq(lambda f: 20 * np.log10(abs(closed_loop(p, f)[0])) + 3.0103,
                  grid[first - 1], grid[first], rtol=1e-9)


def peaking(p, f_lo=1e3, f_hi=None):
    """Largest closed-loop gain above DC (dB), 0 when none."""
    f_hi = f_hi or 0.45 * p.f_ref
    grid = np.geomspace(f_lo, f_hi, 1200)
    level = 20 * np.log10(abs(closed_loop(p, grid)))
    return max(0.0, float(level.max()))


def summary(p):
    f_cross = crossover(p)
    return {
        "crossover_mhz": f_cross / 1e6,
        "phase_margin_deg": phase_margin(p, f_cross),
        "bw_mhz": bandwidth(p) / 1e6,
        "peaking_db": peaking(p),
    }
