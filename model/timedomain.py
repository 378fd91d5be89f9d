"""Event-driven loop in the time domain"""

import numpy as np

from . import loop


def _phi1(lam, h):
    """(exp(lam h) - 1) / lam, and h at lam = 0."""
    x = lam * h
    small = np.abs(x) < 1e-6
    safe = np.where(small, 1.0, lam)
    return np.where(small, h * (1 + x / 2 + x * x / 6), np.expm1(x) / safe)


def _phi2(lam, h):
    """(exp(lam h) - 1 - lam h) / lam^2, and h^2 / 2 at lam = 0."""
    x = lam * h
    small = np.abs(x) < 1e-3
    safe = np.where(small, 1.0, lam)
    series = h * h * (0.5 + x / 6 + x * x / 24 + x ** 3 / 120)
    return np.where(small, series, (np.expm1(x) - x) / (safe * safe))


class LoopSimulator:
    """Tri-state PFD, pump with offset and mismatch, filter, VCO and MMD.

    Filter voltages are advanced exactly between events in the filter's
    modal coordinates. The VCO frequency is linearized at the start of each
    segment, which is shorter than a reference period.
    """

    def __init__(self, p, frequency=None, slope=None):
        self.p = p
        self.modes = self._modes(p)
        if frequency is None:
            frequency = lambda v: p.f_vco + p.kvco * (v - p.v_lock)
            slope = lambda v: p.kvco
        self.frequency = frequency
        self.slope = slope

    @staticmethod
    def _modes(p):
        """Modal rates, vectors, input and vtune row of a filter."""
        a, b = loop.filter_state_space(p)
        lam, vec = np.linalg.eig(a)
        if np.max(np.abs(lam.imag)) > 1e-6 * np.max(np.abs(lam.real)):
            raise ValueError("filter has complex modes")
        vec = vec.real
        vec_inv = np.linalg.inv(vec)
        return {"lam": lam.real, "vec": vec, "vec_inv": vec_inv, "b_modal": vec_inv @ b[:, 0], "v3_row": vec[2]}

    def _use(self, modes):
        self.lam, self.vec, self.vec_inv = modes["lam"], modes["vec"], modes["vec_inv"]
        self.b_modal, self.v3_row = modes["b_modal"], modes["v3_row"]

    def _segment(self, w, current, h):
        """Modal state after h and the integral of v3 over it."""
        decay = np.exp(self.lam * h)
        phi1 = _phi1(self.lam, h)
        phi2 = _phi2(self.lam, h)
        w_end = decay * w + phi1 * self.b_modal * current
        area = self.v3_row @ (phi1 * w + phi2 * self.b_modal * current)
        return w_end, area

    def run(self, cycles, v_start, error_start, moduli=None, ref_shift=None, switch=None):
        """Run for a number of reference cycles.

        v_start holds the three capacitor voltages, error_start the first fb
        edge minus the first ref edge (s). moduli gives the MMD ratio of each fb
        cycle (None divides by N exactly). ref_shift moves each ref edge (s).
        switch is (cycle, params): pump and filter change to those of params at
        that reference edge, with the capacitor voltages kept.
        """
        p = self.p
        self._use(self.modes)
        switch_at, switched = (None, None) if switch is None else (int(switch[0]), switch[1])
        if switched is not None and (switched.f_ref != p.f_ref or switched.n != p.n):
            raise ValueError("a switched loop keeps the reference frequency and N")
        ref_times = np.arange(cycles + 1) * p.t_ref
        if ref_shift is not None:
            ref_shift = np.asarray(ref_shift, dtype=float)
            ref_times[:ref_shift.size] += ref_shift[:cycles + 1]
        fb_cycles = int(1.1 * cycles) + 16
        if moduli is None:
            steps = np.full(fb_cycles, p.n_div)
        else:
            moduli = np.asarray(moduli)
            if moduli.size < fb_cycles:
                moduli = np.concatenate([moduli, np.resize(moduli, fb_cycles - moduli.size)])
            steps = 2.0 * moduli[:fb_cycles]

        # Start half a nanosecond before the first edge, PFD idle
        w = self.vec_inv @ np.asarray(v_start, dtype=float)
        time = min(0.0, error_start) - 0.5e-9
        f_start = self.frequency(self.v3_row @ w)

        # Keep the phase local to the current fb cycle. An absolute phase of a
        # million cycles would leave Newton's tolerance below double precision.
        phase = -f_start * (error_start - time)
        base = 0.0
        target = 0.0
        fb_index = 0
        up = dn = False
        reset_at = None

        fb_times = []
        ref_phase = np.empty(cycles + 1)
        ref_v = np.empty((cycles + 1, 3))
        charge = np.zeros(cycles + 1)
        pulse_charge = np.zeros(cycles + 1)
        ref_index = 0

        while ref_index <= cycles:
            horizon = ref_times[ref_index]
            event = "ref"
            if reset_at is not None and reset_at <= horizon:
                horizon, event = reset_at, "reset"
            h = horizon - time
            pulse = (p.icp_up if up else 0.0) - (p.icp_dn if dn else 0.0)
            current = pulse + p.i_offset

            # Advance to the next ref or reset, unless fb comes first
            v3 = self.v3_row @ w
            f0, k0 = self.frequency(v3), self.slope(v3)
            w_end, area = self._segment(w, current, h)
            advance = f0 * h + k0 * (area - v3 * h)
            if phase + advance >= target:
                event = "fb"
                h = min(h, max(0.0, (target - phase) / f0))
                for _ in range(30):
                    w_end, area = self._segment(w, current, h)
                    error = phase + f0 * h + k0 * (area - v3 * h) - target
                    rate = f0 + k0 * (self.v3_row @ w_end - v3)
                    h -= error / rate
                    if abs(error) < 1e-12:
                        break
                else:
                    raise RuntimeError("fb edge search did not converge")
                h = max(h, 0.0)
                w_end, area = self._segment(w, current, h)
                advance = target - phase

            # Book the segment
            if ref_index > 0:
                charge[ref_index - 1] += current * h
                pulse_charge[ref_index - 1] += pulse * h
            w, phase, time = w_end, phase + advance, time + h

            # Apply the event to the PFD
            edge_lost = reset_at is not None
            if event == "reset":
                up = dn = False
                reset_at = None
            elif event == "ref":
                ref_phase[ref_index] = base + phase
                ref_v[ref_index] = self.vec @ w
                if ref_index == switch_at:
                    p = switched
                    self._use(self._modes(p))
                    w = self.vec_inv @ ref_v[ref_index]
                ref_index += 1
                up = up or not edge_lost
            else:
                fb_times.append(time)
                step = steps[fb_index] if fb_index < steps.size else p.n_div
                fb_index += 1
                base += target
                phase -= target
                target = step
                dn = dn or not edge_lost
            if up and dn and reset_at is None:
                reset_at = time + p.t_reset

        fb_times = np.array(fb_times)
        count = min(cycles, fb_times.size)
        period_phase = np.diff(ref_phase)
        return {
            "cycle": np.arange(cycles),
            "t_ref_s": ref_times[:cycles],
            "phase_error_s": np.concatenate([fb_times[:count] - ref_times[:count],
                                             np.full(cycles - count, np.nan)]),
            "charge_c": charge[:cycles],
            "pulse_charge_c": pulse_charge[:cycles],
            "vctrl_v": ref_v[:cycles, 1],
            "vtune_v": ref_v[:cycles, 2],
            "vco_phase": ref_phase[:cycles],
            "freq_error_ppm": (period_phase / np.diff(ref_times) / p.f_vco - 1) * 1e6,
            "fb_times_s": fb_times,
        }


def phase_step_response(params, step_s, cycles, moduli=None):
    """Response of a locked loop to a phase step.

    The loop starts in lock with every filter capacitor at params.v_lock and
    the first fb edge params.static_error + step_s after the first ref edge,
    so a positive step_s makes fb late and drives UP. moduli is an optional
    sequence of MMD ratios, one a fb cycle, starting with the first fb edge.

    Returns a dict of arrays with one entry a reference cycle k:
    phase_error_s (fb edge k minus ref edge k, s), charge_c (net pump charge
    from ref edge k to ref edge k + 1, offset included, C), pulse_charge_c
    (the same without the offset current), vctrl_v and vtune_v (at ref edge
    k, V), freq_error_ppm (VCO frequency averaged over the cycle against
    2N f_ref) and t_ref_s.
    """
    v_start = np.full(3, params.v_lock)
    simulator = LoopSimulator(params)
    return simulator.run(cycles, v_start, params.static_error + step_s, moduli)


def settling_response(params, f_error_ppm, phase_error_s, cycles, moduli=None):
    """Settling from the vtune preset with a frequency and a phase error.

    Every filter capacitor starts at params.v_preset, where the VCO runs
    f_error_ppm above 2N f_ref and tunes with params.kvco. The first fb edge
    comes phase_error_s after the first ref edge. moduli is as for
    phase_step_response.

    Returns the same dict of per-cycle arrays as phase_step_response. The
    cycle-averaged freq_error_ppm is what the settling run compares.
    """
    f_start = params.f_vco * (1 + f_error_ppm * 1e-6)
    simulator = LoopSimulator(
        params,
        frequency=lambda v: f_start + params.kvco * (v - params.v_preset),
        slope=lambda v: params.kvco)
    v_start = np.full(3, params.v_preset)
    return simulator.run(cycles, v_start, phase_error_s, moduli)
