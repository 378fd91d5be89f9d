"""Loop parameters"""

from dataclasses import dataclass, replace

import numpy as np

F_REF = 125e6

# Plan values, the defaults of LoopParams
PLAN = {
    "icp_up": 30e-6,
    "icp_dn": 30e-6,
    "i_offset": -0.05 * 30e-6,
    "t_reset": 200e-12,
    "r1": 18e3,
    "c1": 90e-12,
    "c2": 3e-12,
    "r3": 3e3,
    "c3": 1e-12,
    "kvco": 220e6,
    "v_preset": 0.575,
}


@dataclass
class TuningCurve:
    """VCO frequency against vtune in one band, from a sweep."""

    band: int
    vtune: np.ndarray
    freq: np.ndarray

    def __post_init__(self):
        self.vtune = np.asarray(self.vtune, dtype=float)
        self.freq = np.asarray(self.freq, dtype=float)
        if self.vtune.ndim != 1 or self.vtune.size < 3 or self.vtune.size != self.freq.size:
            raise ValueError(f"band {self.band}: tuning curve needs at least 3 matching points")
        if not (np.all(np.isfinite(self.vtune)) and np.all(np.isfinite(self.freq))):
            raise ValueError(f"band {self.band}: tuning curve has a missing point")
        order = np.argsort(self.vtune)
        self.vtune = self.vtune[order]
        self.freq = self.freq[order]
        if np.any(np.diff(self.vtune) <= 0):
            raise ValueError(f"band {self.band}: repeated vtune point")
        if np.any(np.diff(self.freq) <= 0):
            raise ValueError(f"band {self.band}: frequency does not rise with vtune")

        # Fit a low-order polynomial so that the slope is smooth between sweep points
        degree = min(3, self.vtune.size - 1)
        self._poly = np.polynomial.Polynomial.fit(self.vtune, self.freq, degree)
        self._slope = self._poly.deriv()

    @property
    def f_min(self):
        return float(self.freq[0])

    @property
    def f_max(self):
        return float(self.freq[-1])

    def frequency(self, v):
        return self._poly(v)

    def kvco(self, v):
        return self._slope(v)

    def local_kvco(self, v, count=3):
        """Slope at v of a quadratic through the count sweep points nearest to v, least squares beyond three."""
        if self.vtune.size < 3:
            raise ValueError(f"band {self.band}: a quadratic needs three points")
        nearest = np.sort(np.argsort(np.abs(self.vtune - v), kind="stable")[:count])
        local = np.polynomial.Polynomial.fit(self.vtune[nearest], self.freq[nearest], 2)
        return float(local.deriv()(v))

    def vtune_at(self, f):
        """vtune at which the band runs at f, or None outside the swept range."""
        if not self.f_min <= f <= self.f_max:
            return None
        v = float(np.interp(f, self.freq, self.vtune))
        for _ in range(20):
            v -= (self.frequency(v) - f) / self.kvco(v)
        return v


@dataclass
class LoopParams:
    """Everything the loop model needs."""

    n: float = 13.2
    f_ref: float = F_REF
    icp_up: float = PLAN["icp_up"]
    icp_dn: float = PLAN["icp_dn"]
    i_offset: float = PLAN["i_offset"]
    t_reset: float = PLAN["t_reset"]
    r1: float = PLAN["r1"]
    c1: float = PLAN["c1"]
    c2: float = PLAN["c2"]
    r3: float = PLAN["r3"]
    c3: float = PLAN["c3"]
    kvco: float = PLAN["kvco"]
    v_preset: float = PLAN["v_preset"]
    v_lock: float = PLAN["v_preset"]
    temperature: float = 300.15
    static_error_override: float | None = None

    def __post_init__(self):
        override = self.static_error_override
        if override is not None and not (np.isfinite(override) and abs(override) < self.t_ref):
            raise ValueError(f"static error {override} s is not within one reference period")

    @property
    def t_ref(self):
        return 1.0 / self.f_ref

    @property
    def n_div(self):
        """Division from the VCO to the PFD."""
        return 2.0 * self.n

    @property
    def f_vco(self):
        return self.n_div * self.f_ref

    @property
    def static_error(self):
        """fb edge minus ref edge (s) in lock, measured when given, else from the pump's balance."""
        if self.static_error_override is not None:
            return float(self.static_error_override)
        return self.static_error_formula

    @property
    def static_error_formula(self):
        """fb edge minus ref edge (s) at which a cycle's pump charge is zero."""
        # Try the UP side first: UP runs for error + reset, DN for the reset only
        error = (self.icp_dn * self.t_reset - self.icp_up * self.t_reset
                 - self.i_offset * self.t_ref) / self.icp_up
        if error >= 0:
            return error
        return (self.icp_dn * self.t_reset - self.icp_up * self.t_reset
                - self.i_offset * self.t_ref) / self.icp_dn

    @property
    def icp(self):
        """Pump gain at the lock point, from the side the static error sits on."""
        return self.icp_up if self.static_error >= 0 else self.icp_dn

    def with_values(self, **values):
        return replace(self, **values)
