"""Waveform measures for the CML block checks"""

import math

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path, names):
    """Read an ngspice wrdata file whose vectors are listed in names."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if data.shape[0] < 3 or data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: expected {2 * len(names)} columns, found {data.shape[1]} in {data.shape[0]} rows")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0) or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: time is not increasing or a value is not finite")
    return time, {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def crossings(time, signal, level, edge):
    """Interpolated times where signal crosses level, rising or falling."""
    if edge == "fall":
        signal, level = -signal, -level
    elif edge != "rise":
        raise ValueError(f"unknown edge {edge}")
    below = signal < level
    index = np.where(below[:-1] & ~below[1:])[0]
    slope = (signal[index + 1] - signal[index]) / (time[index + 1] - time[index])
    return time[index] + (level - signal[index]) / slope


def window(time, signal, start):
    keep = time >= start
    return time[keep], signal[keep]


def periods(time, signal, level, start=0.0):
    """Periods between rising crossings after start."""
    rises = crossings(*window(time, signal, start), level, "rise")
    if len(rises) < 3:
        raise MeasureError(f"only {len(rises)} rising crossings of {level:g} after {start:g} s")
    return np.diff(rises)


def duty(time, signal, level, start=0.0):
    """High share of every whole cycle between the first and last rising crossing, in percent."""
    time, signal = window(time, signal, start)
    rises = crossings(time, signal, level, "rise")
    falls = crossings(time, signal, level, "fall")
    if len(rises) < 3:
        raise MeasureError(f"only {len(rises)} rising crossings of {level:g}")
    cycle = np.diff(rises)
    if np.any(np.abs(cycle - np.median(cycle)) > 0.1 * np.median(cycle)):
        raise MeasureError("cycle lengths differ by more than 10%")
    high = []
    for first, last in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < last)]
        if len(inside) != 1:
            raise MeasureError(f"{len(inside)} falling crossings in the cycle at {first:g} s")
        high.append((inside[0] - first) / (last - first))
    return 100.0 * float(np.mean(high))


def division_error(time, signal, level, input_frequency, ratio, start=0.0):
    """Largest relative error of an output period against ratio input periods."""
    measured = periods(time, signal, level, start)
    expected = ratio / input_frequency
    return float(np.max(np.abs(measured - expected)) / expected)


def mean_power(time, current, supply, start=0.0):
    """Mean power in W drawn from a source whose branch current is current (ngspice sign)."""
    time, current = window(time, current, start)
    if len(time) < 2:
        raise MeasureError("no samples in the power window")
    return float(-np.trapezoid(current, time) / (time[-1] - time[0]) * supply)


def phasor(time, signal, frequency, start):
    """Complex amplitude at frequency over the whole cycles after start."""
    cycles = math.floor((time[-1] - start) * frequency)
    if cycles < 1:
        raise MeasureError("less than one cycle for the phasor")
    stop = start + cycles / frequency
    grid = np.linspace(start, stop, 64 * cycles, endpoint=False)
    values = np.interp(grid, time, signal)
    return 2.0 * np.mean(values * np.exp(-2j * math.pi * frequency * grid))


def input_load(time, node, source, resistance, frequency, start):
    """Parallel capacitance and resistance seen at node, driven from source through resistance."""
    current = (source - node) / resistance
    admittance = phasor(time, current, frequency, start) / phasor(time, node, frequency, start)
    capacitance = admittance.imag / (2.0 * math.pi * frequency)
    conductance = admittance.real
    return capacitance, (1.0 / conductance if conductance > 0 else math.inf)


def settle_time(time, signal, tolerance):
    """First time after which signal stays within tolerance (relative) of its final value.

    The signal must hold for the last tenth of the run at least, otherwise it counts as unsettled.
    """
    final = signal[-1]
    if final == 0:
        raise MeasureError("final value is zero")
    outside = np.where(np.abs(signal - final) > tolerance * abs(final))[0]
    if len(outside) == 0:
        return float(time[0])
    settled = float(time[outside[-1] + 1])
    if settled > time[0] + 0.9 * (time[-1] - time[0]):
        raise MeasureError("signal has not settled at the end of the run")
    return settled


TERMINAL_PAIRS = {"gs": ("g", "s"), "gd": ("g", "d"), "ds": ("d", "s"), "gb": ("g", "b"), "db": ("d", "b"), "sb": ("s", "b")}


def terminal_stress(terminals, start_index=0):
    """Largest magnitude of each terminal-pair voltage of one device, from waveforms keyed d, g, s, b."""
    missing = [name for name in "dgsb" if name not in terminals]
    if missing:
        raise MeasureError(f"terminal waveforms missing: {missing}")
    waves = {name: np.asarray(terminals[name], dtype=float)[start_index:] for name in "dgsb"}
    lengths = {len(wave) for wave in waves.values()}
    if len(lengths) != 1 or 0 in lengths:
        raise MeasureError(f"terminal waveforms differ in length or are empty: {sorted(lengths)}")
    if not all(np.all(np.isfinite(wave)) for wave in waves.values()):
        raise MeasureError("a terminal waveform is not finite")
    return {pair: float(np.max(np.abs(waves[first] - waves[second])))
            for pair, (first, second) in TERMINAL_PAIRS.items()}


def trip_amplitude(amplitudes, differences):
    """Amplitude at which the detector difference first rises through zero, interpolated."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    differences = np.asarray(differences, dtype=float)
    if amplitudes.shape != differences.shape or len(amplitudes) < 2:
        raise MeasureError("need at least two amplitudes, each with one difference")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(differences))):
        raise MeasureError("an amplitude or a difference is not finite")
    order = np.argsort(amplitudes)
    amplitudes, differences = amplitudes[order], differences[order]
    rising = np.where((differences[:-1] < 0) & (differences[1:] >= 0))[0]
    if len(rising) == 0:
        raise MeasureError("the difference never rises through zero over the amplitudes run")
    index = rising[0]
    share = -differences[index] / (differences[index + 1] - differences[index])
    return float(amplitudes[index] + share * (amplitudes[index + 1] - amplitudes[index]))
