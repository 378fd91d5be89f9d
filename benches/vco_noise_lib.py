"""VCO phase noise estimate"""

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import corner  # noqa: E402
import vco_lib  # noqa: E402
import vco_point  # noqa: E402
from corner import MeasureError  # noqa: E402

K_BOLTZMANN = 1.380649e-23

TARGET_HZ = 3.30e9
VTUNE_MID = 0.575

# kick run
STEPS_PER_CYCLE = 200
SETTLE_CYCLES = 8
KICKS = 20
KICK_SPACING = 6
WINDOW_CROSSINGS = 2
KICK_CHARGE = 20e-15
KICK_HALF_WIDTH = 2e-12

# bias nodes, sensed at 50 steps a cycle
SENSE_STEPS_PER_CYCLE = 50
SENSE_SKIP = 5
SENSE_CYCLES = 7
SENSE_DELTA = 0.02
SENSE_LOW_HZ = 2.8e9
DECAY_LIMIT = 0.5
BIAS_OFFSETS = np.logspace(3, 8, 11)

# cycle of bias points and harmonics kept
BIAS_POINTS = 64
HARMONICS = 6
FLICKER_HZ = 1e3
OFFSET_HZ = 1e6

WAVE_COLUMNS = ("outp", "outn", "gate1", "gate2", "itank", "icore")


def echo_default(message):
    print(f"vco_noise: {message}", flush=True)


# netlist

def subckt_lines(netlist, name):
    """Instance lines of one .subckt, continuation lines joined."""
    with open(netlist) as f:
        text = f.read()
    joined = re.sub(r"\n\+", " ", text)
    lines = joined.splitlines()
    body = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            body = []
            continue
        if body is not None:
            if words[0].lower() == ".ends":
                return body
            if not line.lstrip().startswith("*"):
                body.append(line.strip())
    raise MeasureError(f"no complete .subckt {name} in {netlist}")


PAIR_MODELS = ("sg13_hv_nmos", "sg13_lv_nmos")
RESISTOR_MODELS = ("rhigh", "rppd", "rsil")
CORE_PORTS = ("outp", "outn", "vtune", "band2", "band1", "band0", "vgate", "vdd", "vss")


def pair_device(netlist, drain="outp"):
    """Cross-coupled device on one tank node: name, model, gate node and parameters."""
    found = []
    for line in subckt_lines(netlist, "vco_core"):
        words = line.split()
        if len(words) < 6 or words[0][0].lower() != "x":
            continue
        nodes, model = words[1:5], words[5]
        params = words[6:]
        if model not in PAIR_MODELS or any(p.lower().startswith("rfmode=1") for p in params):
            continue
        if nodes[0] == drain and nodes[2] == "vss" and nodes[1] not in ("outp", "outn"):
            found.append({"name": words[0], "model": model, "gate": nodes[1], "params": " ".join(params)})
    if len(found) != 1:
        raise MeasureError(f"expected one pair device on {drain} in vco_core, found {len(found)}")
    return found[0]


def varactor_bias(netlist):
    """Bias nodes of the AC-coupled varactor sections, each with the gates it feeds.

    A core with staggered section bias gives one entry a bias node. A gate
    fed from two nodes has no single bias level, so it fails.
    """
    lines = [line.split() for line in subckt_lines(netlist, "vco_core")]
    gates = sorted({words[2] for words in lines
                    if len(words) >= 6 and words[5] == "sg13_lv_nmos" and "rfmode=1" in words[6:]
                    and words[2] not in ("outp", "outn")})
    feeds = {gate: set() for gate in gates}
    for words in lines:
        if len(words) >= 5 and words[4] in RESISTOR_MODELS and words[0][0].lower() == "x":
            ends = words[1:3]
            for gate in gates:
                if gate in ends:
                    feeds[gate].add(ends[1 - ends.index(gate)])
    groups = {}
    for gate in gates:
        if len(feeds[gate]) != 1:
            raise MeasureError(f"varactor gate {gate} is fed from {sorted(feeds[gate]) or 'no resistor'}")
        groups.setdefault(feeds[gate].pop(), []).append(gate)

    # leave out sections fed from a port
    # A section fed from vgate moves with the gate step already, and vtune
    # and the supplies are held by the bench.
    return [{"node": node, "gates": groups[node]} for node in sorted(groups) if node not in CORE_PORTS]


def ladder_code(corner):
    """Class-C ladder code of a corner, from the vco bench's library."""
    if not hasattr(vco_lib, "classc_code"):
        return int(vco_lib.CLASS_C_CODE)
    if not corner:
        raise MeasureError("the class-C code depends on the corner, and none was given")
    code = vco_lib.classc_code(corner)
    if not (isinstance(code, int) and 0 <= code < 16):
        raise MeasureError(f"class-C code {code!r} of corner {corner} is no 4-bit code")
    return code


# band at the target

def nearest_band(freqs, target=TARGET_HZ):
    """Band whose mid-range frequency lies nearest the target."""
    if not freqs:
        raise MeasureError("no band measured")
    for band, freq in freqs.items():
        if not np.isfinite(freq) or freq <= 0:
            raise MeasureError(f"band {band} has frequency {freq}")
    return min(freqs, key=lambda band: (abs(freqs[band] - target), band))


def find_band(measure, target=TARGET_HZ, start=4, echo=echo_default):
    """Walk the bands until the target is passed, measure(band) giving each frequency.

    Band code 0 is the highest, so a band above the target steps the code up.
    """
    measured = {}

    def visit(band):
        measured[band] = measure(band)
        if not np.isfinite(measured[band]) or measured[band] <= 0:
            raise MeasureError(f"band {band} has frequency {measured[band]}")
        echo(f"band {band} runs at {measured[band] / 1e9:.4f} GHz")

    band = start
    visit(band)
    step = 1 if measured[band] > target else -1
    while 0 <= band + step <= 7:
        band += step
        visit(band)
        if (measured[band] > target) != (measured[band - step] > target):
            break

        # stop once no further band can lie nearer
        spacing = abs(measured[band] - measured[band - step])
        if abs(measured[band] - target) <= spacing / 2:
            break
    return nearest_band(measured, target), measured


# kick run deck

def kick_signs(kicks=KICKS):
    """Alternating kick signs, so a bias common to every kick leaves the fitted harmonics."""
    return np.where(np.arange(kicks) % 2 == 0, 1.0, -1.0)


def kick_plan(crossings, kicks=KICKS, spacing=KICK_SPACING, window=WINDOW_CROSSINGS):
    """Kick centres placed on the reference run's own cycles.

    Kick k falls (k + 1/2)/kicks of a cycle after crossing window + k spacing,
    so the phases step evenly through the cycle whatever the period.
    """
    crossings = np.asarray(crossings, dtype=float)
    first = window
    last = first + (kicks - 1) * spacing
    if last + spacing + 1 >= len(crossings):
        raise MeasureError(f"reference run holds {len(crossings)} crossings, {last + spacing + 2} needed")
    index = first + np.arange(kicks) * spacing
    fraction = (np.arange(kicks) + 0.5) / kicks
    return crossings[index] + fraction * (crossings[index + 1] - crossings[index])


def kick_pwl(times, charges, half_width=KICK_HALF_WIDTH):
    """Triangular current pulses of the given charges, as PWL pairs."""
    pairs = ["0 0"]
    for centre, charge in zip(times, charges):
        peak = charge / half_width
        pairs += [f"{centre - half_width:.9e} 0", f"{centre:.9e} {peak:.6e}", f"{centre + half_width:.9e} 0"]
    return " ".join(pairs)


def gate_lines(setup, equivalent=False):
    """Gate bias at the ladder code and the bias cell that feeds it.

    The whole cell takes its ladder bits from tank_deck. The equivalent takes
    the ladder's Thevenin equivalent and the quiet output stage from
    setup['ladder'], the setup of a vco_point.PointBench that has found both
    at the code.
    """
    vdd = setup["vdd"]
    code = setup["code"]
    if not equivalent:
        return [
            "* gate bias, filter engaged, and the bias cell that feeds it",
            "xladder ladder3 ladder2 ladder1 ladder0 bypass ib_gate vgate vboost vdd 0 gate_bias",
            "xbias ib_div2 ib_out ib_fb ib_gate vdd 0 bias",
        ]

    # refuse a missing equivalent rather than fall back to the whole cell
    ladder = setup.get("ladder") or {}
    if code not in ladder.get("equivalents", {}) or not ladder.get("quiet", {}).get(code):
        raise MeasureError(f"no ladder equivalent and quiet output stage at code {code}")
    if abs(float(ladder["vdd"]) - float(vdd)) > 1e-9:
        raise MeasureError(f"ladder equivalent found at {ladder['vdd']} V, deck at {vdd} V")
    # The bias cell's ib_gate joins the held iref net, as in the tuning points.
    # equivalent_lines drives the ladder bits itself.
    return [
        "* gate bias output stage, filter engaged, behind the ladder's equivalent",
        *vco_point.equivalent_lines(ladder, code),
        "",
        "* bias cell, ib_gate on the held iref",
        f"xbias ib_div2 ib_out ib_fb {ladder['nets']['iref']} vdd 0 bias",
    ]


def tank_deck(setup, band, vtune, control, extra=(), reltol=None, title="vco noise run", equivalent=False):
    """Core, coil, gate bias and bias cell with their loads, and a control section.

    setup holds the header, the netlist, the supply and the ladder code. The
    gate bias runs with its filter engaged, so the transient's operating point
    is the settled bias. With equivalent the gate bias is the ladder's
    equivalent and the quiet output stage (gate_lines).
    """
    vdd = setup["vdd"]
    lines = [
        f"* {title}",
        f".include {os.path.abspath(setup['header'])}",
        f".include {os.path.abspath(setup['netlist'])}",
        f".include {corner.COIL}",
        ".option method=trap rshunt=1e12" + (f" reltol={reltol}" if reltol else ""),
        "",
        "* supplies, tank and core measured apart",
        "vsup vdd 0 {vdd}",
        "vtank vdd ct 0",
        "vcore vdd vddcore 0",
        "xcoil outp outn ct coil",
        "xvco outp outn vtune band2 band1 band0 vgate vddcore 0 vco_core",
        "",
        *gate_lines(setup, equivalent),
        "",
        "* wire estimates at the core ports",
        "cwirep outp 0 20f",
        "cwiren outn 0 20f",
        "cwirect ct 0 10f",
        "cwiretune vtune 0 5f",
        "cwiregate vgate 0 5f",
        "",
        "* loop filter output, R3 and C3",
        f"vtunesrc tunesrc 0 {vtune}",
        "rtune tunesrc vtune 3k",
        "ctune vtune 0 1p",
        "",
        "* control bits through a 1 kohm source",
    ]
    if not equivalent:
        for k, bit in zip((3, 2, 1, 0), vco_lib.code_bits(setup["code"], 4)):
            lines += [f"vladder{k} ladsrc{k} 0 {bit * vdd}", f"rladder{k} ladsrc{k} ladder{k} 1k"]
    for k, bit in zip((2, 1, 0), vco_lib.code_bits(band, 3)):
        lines += [f"vband{k} bandsrc{k} 0 {bit * vdd}", f"rband{k} bandsrc{k} band{k} 1k"]
    lines += [
        "vbypass bypsrc 0 0",
        "rbypass bypsrc bypass 1k",
        "",
        "* divider, biased from the bias cell, and detector on the tank",
        "xdiv outp outn divip divin divqp divqn ib_div2 vdd 0 div2",
        "xpeak outp outn vpk vref vdd 0 peak_det",
        "",
        *vco_lib.NEXT_STAGE_LINES,
        "",
        "* bias inputs of the two output buffers",
        "xloadout ib_out ib_out 0 0 sg13_lv_nmos w=2u l=0.26u ng=1 m=1",
        "xloadfb ib_fb ib_fb 0 0 sg13_lv_nmos w=2u l=0.26u ng=1 m=1",
        "",
        *vco_point.reference_lines(vdd),
        *vco_point.boost_lines({"vdd": vdd}, setup["code"]),
        "",
        "* start the tank",
        "* The pulse sets the tank near the amplitude that the start-up code leaves",
        "* behind, which class C alone would not build up.",
        "ikick outn outp pulse(0 25m 20p 50p 50p 10p)",
        "",
    ]
    lines += list(extra) + [".control", *corner.CONTROL_LINES]
    return "\n".join(lines + list(control) + ["quit", ".endc", ".end", ""])


def kick_deck(setup, band, vtune, gates, step, stop, start, path, kicks=None, reltol=None):
    extra = [] if kicks is None else ["* charge kicks into outp", f"iisf 0 outp pwl({kick_pwl(*kicks)})", ""]
    control = [
        f"tran {step:.6e} {stop:.6e} {start:.6e} {step:.6e}",
        f"wrdata {path} v(outp) v(outn) v(xvco.{gates[0]}) v(xvco.{gates[1]}) i(vtank) i(vcore)",
    ]
    return tank_deck(setup, band, vtune, control, extra, reltol, "vco kick run", equivalent=True)


def read_wave(path):
    """Columns of a kick run's wrdata file, keyed by WAVE_COLUMNS plus 'time'."""
    return vco_lib.read_columns(path, WAVE_COLUMNS)


def wave_complete(path, stop):
    try:
        with open(path, "rb") as f:
            f.seek(max(0, os.path.getsize(path) - 400))
            last = f.read().decode(errors="replace").strip().splitlines()[-1]
        return float(last.split()[0]) >= stop * (1 - 1e-6)
    except (OSError, IndexError, ValueError):
        return False


def ladder_equivalent(workdir, header, netlist, vdd, code, echo=echo_default):
    """Setup of a vco_point.PointBench that holds the ladder's equivalent and quiet output stage at code."""
    bench = vco_point.PointBench(os.path.join(workdir, "ladder"), header, netlist, vdd, parallel=2,
                                 echo=lambda line: echo(line.removeprefix("vco: ")))
    bench.equivalents([code])
    return bench.setup


def kick_runs(workdir, setup, band, vtune, period, gates, echo=echo_default):
    """A reference run, then a run kicked on the reference's own cycles."""
    step = period / STEPS_PER_CYCLE
    start = (SETTLE_CYCLES - WINDOW_CROSSINGS - 1) * period
    stop = (SETTLE_CYCLES + KICKS * KICK_SPACING + 3) * period
    paths = {name: os.path.join(workdir, f"{name}.txt") for name in ("reference", "kicked")}

    def run(name, kicks, reltol):
        if os.path.exists(paths[name]):
            os.remove(paths[name])
        corner.run_deck(kick_deck(setup, band, vtune, gates, step, stop, start, paths[name], kicks, reltol),
                        workdir, name)
        return wave_complete(paths[name], stop)

    # rerun both at a tighter reltol if the varactor stops either
    # Both runs must share their options, because the measure is their difference.
    for reltol in (None, 1e-4):
        if not run("reference", None, reltol):
            echo("reference run stopped early")
            continue
        reference = read_wave(paths["reference"])
        held_reference(reference, period)
        crossings = vco_lib.rising_crossings(reference["time"], reference["outp"] - reference["outn"])
        times = kick_plan(crossings)
        charges = KICK_CHARGE * kick_signs()
        echo(f"reference run done, {len(crossings)} cycles")
        if run("kicked", (times, charges), reltol):
            echo(f"kicked run done, {KICKS} kicks of {KICK_CHARGE * 1e15:.0f} fC")
            return reference, read_wave(paths["kicked"]), times, charges
        echo("kicked run stopped early")
    raise MeasureError(f"kick runs did not finish at reltol 1e-4, see {workdir}")


def held_reference(wave, period, floor=None):
    """Refuse a reference run whose tank ends below the class-C floor."""
    floor = vco_lib.AMPLITUDE_FLOOR if floor is None else floor
    diff = wave["outp"] - wave["outn"]
    _, end = window_amplitudes(wave["time"], diff, wave["time"][0], wave["time"][-1], 4 * period)
    if end < floor:
        raise MeasureError(f"the reference run ends at {end:.2f} V, so the core does not hold class C "
                           "at this ladder code")


# ISF extraction

def matched_crossings(time_reference, value_reference, time_kicked, value_kicked):
    """Rising crossings of both runs, paired one to one."""
    for array in (value_reference, value_kicked):
        if not np.all(np.isfinite(array)):
            raise MeasureError("a run holds non-finite samples")
    reference = vco_lib.rising_crossings(time_reference, value_reference)
    kicked = vco_lib.rising_crossings(time_kicked, value_kicked)
    if len(reference) < 4 or len(kicked) < 4:
        raise MeasureError("too few crossings in a run")
    period = np.median(np.diff(reference))
    count = min(len(reference), len(kicked))
    if abs(len(reference) - len(kicked)) > 1 or np.any(np.abs(reference[:count] - kicked[:count]) > period / 4):
        raise MeasureError("the runs drifted apart by more than a quarter cycle")
    return reference[:count], kicked[:count]


def extract_isf(time_reference, value_reference, time_kicked, value_kicked, times, charges,
                window=WINDOW_CROSSINGS, half_width=KICK_HALF_WIDTH):
    """Phase sensitivity (rad/C) of each kick and its phase after the rising crossing.

    The kicked run got charges[k] at times[k]. Its phase lead over the
    reference is read in the last crossings before the next kick, and each
    kick's phase is taken from the reference run.
    """
    times = np.asarray(times, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if times.ndim != 1 or len(times) < 3 or np.any(np.diff(times) <= 0):
        raise MeasureError("kick times must rise")
    if charges.shape != times.shape or np.any(charges == 0) or not np.all(np.isfinite(charges)):
        raise MeasureError("every kick needs a nonzero charge")
    reference, kicked = matched_crossings(time_reference, value_reference, time_kicked, value_kicked)
    period = np.median(np.diff(reference))
    lead = (reference - kicked) * 2 * np.pi / period

    def window_lead(end):
        inside = np.nonzero(reference < end - half_width)[0]
        if len(inside) < window or reference[inside[-1]] < end - 1.5 * period:
            raise MeasureError(f"no settled crossings before {end:.4e} s")
        picked = inside[-window:]
        return lead[picked].mean(), lead[picked].max() - lead[picked].min()

    ends = list(times[1:]) + [reference[-1] + half_width + period / 2]
    before, spread_before = window_lead(times[0])
    phases, shifts, spreads = [], [], [spread_before]
    for centre, end in zip(times, ends):
        after, spread = window_lead(end)
        index = np.searchsorted(reference, centre) - 1
        if index < 0 or index + 1 >= len(reference):
            raise MeasureError(f"kick at {centre:.4e} s lies outside the crossings")
        phases.append(2 * np.pi * (centre - reference[index]) / (reference[index + 1] - reference[index]))
        shifts.append(after - before)
        spreads.append(spread)
        before = after
    shifts = np.array(shifts)
    return {
        "phase": np.array(phases),
        "sensitivity": shifts / charges,
        "shift": shifts,
        "period": period,
        "settle": max(spreads) / max(np.abs(shifts).max(), 1e-30),
    }


def fourier_fit(phase, value, harmonics=HARMONICS):
    """Complex coefficients c[-H..H] of a real periodic function, least squares."""
    phase = np.asarray(phase, dtype=float)
    value = np.asarray(value, dtype=float)
    if phase.shape != value.shape or phase.ndim != 1:
        raise MeasureError("phase and value differ in shape")
    if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(value))):
        raise MeasureError("ISF holds a missing point")
    if len(phase) < 2 * harmonics + 2:
        raise MeasureError(f"{len(phase)} points cannot fit {harmonics} harmonics")
    ordered = np.sort(np.mod(phase, 2 * np.pi))
    gap = np.max(np.diff(np.concatenate([ordered, [ordered[0] + 2 * np.pi]])))
    if gap > np.pi / harmonics:
        raise MeasureError(f"kick phases leave a gap of {gap:.2f} rad")
    n = np.arange(1, harmonics + 1)
    basis = np.hstack([np.ones((len(phase), 1)), np.cos(np.outer(phase, n)), np.sin(np.outer(phase, n))])
    solution, _, rank, _ = np.linalg.lstsq(basis, value, rcond=None)
    if rank < basis.shape[1]:
        raise MeasureError("kick phases do not cover the cycle")
    a, b = solution[1:harmonics + 1], solution[harmonics + 1:]
    positive = (a - 1j * b) / 2
    return np.concatenate([np.conj(positive[::-1]), [solution[0]], positive])


def series_value(coefficients, phase):
    harmonics = (len(coefficients) - 1) // 2
    n = np.arange(-harmonics, harmonics + 1)
    return np.real(np.exp(1j * np.outer(np.asarray(phase, dtype=float), n)) @ coefficients)


# device and coil noise

def parse_noise_log(text, points):
    """Drain current and noise densities of each bias point from ngspice output.

    Every point prints a marker, i(vd), then onoise_spectrum at the flicker
    frequency and at the carrier, in that order.
    """
    result = {"current": [], "low": [], "high": []}
    blocks = re.split(r"^noise point (\d+)\s*$", text, flags=re.M)
    found = {}
    for index in range(1, len(blocks) - 1, 2):
        found[int(blocks[index])] = blocks[index + 1]
    for point in range(points):
        if point not in found:
            raise MeasureError(f"noise point {point} missing from the log")
        body = found[point]
        current = re.findall(r"^i\(vd\)\s*=\s*([-+0-9.eE]+)", body, re.M)
        spectra = re.findall(r"^onoise_spectrum\s*=\s*([-+0-9.eE]+)", body, re.M)
        if len(current) != 1 or len(spectra) != 2:
            raise MeasureError(f"noise point {point} is incomplete")
        values = [float(current[0])] + [float(s) for s in spectra]
        if not np.all(np.isfinite(values)) or values[1] < 0 or values[2] < 0:
            raise MeasureError(f"noise point {point} has an invalid value")
        result["current"].append(-values[0])
        result["low"].append(values[1])
        result["high"].append(values[2])
    return {name: np.array(values) for name, values in result.items()}


def device_noise(workdir, header, device, drain, gate, carrier):
    """Quasi-static drain current and its noise at each bias point of the cycle.

    Each point holds the device at the drain and gate voltages of that instant
    and reads the short-circuit drain noise current through a 1 ohm CCVS.
    """
    lines = [
        "* pair device at the bias points of one cycle",
        f".include {os.path.abspath(header)}",
        "vd d 0 dc 0",
        "vg g 0 dc 0 ac 1",
        f"xm d g 0 0 {device['model']} {device['params']}",
        "hsense sense 0 vd 1",
        ".control",
        "set num_threads=1",
        "set sqrnoise",
    ]
    for point, (vd, vg) in enumerate(zip(drain, gate)):
        lines += [
            f"echo noise point {point}",
            f"alter vd dc = {vd:.6f}",
            f"alter vg dc = {vg:.6f}",
            "op",
            "print i(vd)",
            "destroy all",
            f"noise v(sense) vg lin 1 {FLICKER_HZ:.6e} {FLICKER_HZ:.6e}",
            "print onoise_spectrum",
            "destroy all",
            f"noise v(sense) vg lin 1 {carrier:.6e} {carrier:.6e}",
            "print onoise_spectrum",
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end", ""]
    return parse_noise_log(corner.run_deck("\n".join(lines), workdir, "device_noise"), len(drain))


def parse_coil_log(text, harmonics):
    values = {}
    for name in ("yre", "yim", "lre", "lim"):
        found = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)", text, re.M)
        if len(found) != 1:
            raise MeasureError(f"coil run gave no single {name}")
        values[name] = float(found[0])
    blocks = re.split(r"^harmonic (\d+)\s*$", text, flags=re.M)
    found = {int(blocks[index]): blocks[index + 1] for index in range(1, len(blocks) - 1, 2)}
    spectra = []
    for n in range(1, harmonics + 1):
        density = re.findall(r"^onoise_spectrum\s*=\s*([-+0-9.eE]+)", found.get(n, ""), re.M)
        if len(density) != 1 or not float(density[0]) >= 0:
            raise MeasureError(f"coil noise at harmonic {n} missing")
        spectra.append(float(density[0]))
    values["noise"] = np.array(spectra)
    return values


def coil_noise(workdir, header, carrier, harmonics=HARMONICS):
    """Loss conductance, inductance and noise current of one coil half."""
    low = 1e6
    lines = [
        "* coil half seen from outp",
        f".include {os.path.abspath(header)}",
        f".include {corner.COIL}",
        "vp p 0 dc 0 ac 1",
        "vn n 0 0",
        "vct ct 0 0",
        "xcoil p n ct coil",
        "hsense sense 0 vp 1",
        ".control",
        "set num_threads=1",
        "set sqrnoise",
        f"ac lin 1 {carrier:.6e} {carrier:.6e}",
        "let yre = -real(i(vp))",
        "let yim = -imag(i(vp))",
        "print yre yim",
        "destroy all",
        f"ac lin 1 {low:.6e} {low:.6e}",
        "let lre = real(-1/i(vp))",
        "let lim = imag(-1/i(vp))",
        "print lre lim",
        "destroy all",
    ]
    for n in range(1, harmonics + 1):
        lines += [
            f"echo harmonic {n}",
            f"noise v(sense) vp lin 1 {n * carrier:.6e} {n * carrier:.6e}",
            "print onoise_spectrum",
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end", ""]
    values = parse_coil_log(corner.run_deck("\n".join(lines), workdir, "coil_noise"), harmonics)
    return {
        "conductance": values["yre"],
        "inductance": values["lim"] / (2 * np.pi * low),
        "noise": values["noise"],
    }


def parse_noise_tables(text, names):
    """Noise density tables printed after an 'echo noise NAME' marker each."""
    tables = {}
    blocks = re.split(r"^noise (\w+)\s*$", text, flags=re.M)
    found = {blocks[index]: blocks[index + 1] for index in range(1, len(blocks) - 1, 2)}
    for name in names:
        rows = re.findall(r"^\d+\s+([-+0-9.eE]+)\s+([-+0-9.eEnaif]+)\s*$", found.get(name, ""), re.M)
        try:
            table = np.array(rows, dtype=float)
        except ValueError as error:
            raise MeasureError(f"noise table {name} is unreadable") from error
        if table.ndim != 2 or len(table) < 2 or not np.all(np.isfinite(table)) or np.any(table[:, 1] < 0):
            raise MeasureError(f"noise table {name} is missing or invalid")
        tables[name] = table
    return tables


def parse_op(text, names):
    values = {}
    for name in names:
        found = re.findall(rf"^v\({re.escape(name)}\)\s*=\s*([-+0-9.eE]+)", text, re.M)
        if len(found) != 1:
            raise MeasureError(f"operating point of {name} missing")
        values[name] = float(found[0])
    return values


def bias_nodes(varactors):
    """Node of each bias source that the bench senses and steps, by name."""
    nodes = {"gate": "vgate"}
    for index, group in enumerate(varactors):
        nodes[f"var{index}"] = f"xvco.{group['node']}"
    return nodes


def bias_noise(workdir, setup, band, vtune, gates, varactors):
    """Noise of the pair's gates and of each varactor group, common mode, at the DC point."""
    extra = [f"bgate cmgate 0 v=0.5*(v(xvco.{gates[0]})+v(xvco.{gates[1]}))"]
    control = ["set sqrnoise", "alter @vsup[acmag] = 1", "op"]
    nodes = bias_nodes(varactors)
    for name, node in nodes.items():
        control.append(f"print v({node})")
    for index, group in enumerate(varactors):
        sensed = " + ".join(f"v(xvco.{gate})" for gate in group["gates"])
        extra.append(f"bvar{index} cmvar{index} 0 v=({sensed})/{len(group['gates'])}")
    for name in nodes:
        control += [
            f"noise v(cm{name}) vsup dec 2 {BIAS_OFFSETS[0]:.6e} {BIAS_OFFSETS[-1]:.6e}",
            f"echo noise {name}",
            "setplot noise1",
            "print onoise_spectrum",
            "destroy all",
        ]
    deck = tank_deck(setup, band, vtune, control, extra, title="vco bias noise")
    text = corner.run_deck(deck, workdir, "bias_noise")
    tables = parse_noise_tables(text, list(nodes))
    op = parse_op(text, list(nodes.values()))
    result = {"op": {name: op[node] for name, node in nodes.items()}}
    result.update(tables)
    return result


def sense_runs(workdir, setup, band, op, varactors, cases, reltol=None):
    """Frequency of short runs with vgate and the varactor bias nodes held by sources.

    cases maps a name to the level of every bias node. Runs that stop early
    are left out of the result. The window holds enough cycles for a band
    as low as SENSE_LOW_HZ, which a band walk of a new core can meet.
    """
    nodes = bias_nodes(varactors)
    extra = [f"vforce{name} {node} 0 dc {op[name]:.6f}" for name, node in nodes.items()]
    step = 1 / (TARGET_HZ * SENSE_STEPS_PER_CYCLE)
    start = SENSE_SKIP / TARGET_HZ
    stop = start + (SENSE_CYCLES + 1.5) / SENSE_LOW_HZ
    paths = {case: os.path.join(workdir, f"sense_b{band}_{case}.txt") for case in cases}
    control = []
    for case, levels in cases.items():
        if os.path.exists(paths[case]):
            os.remove(paths[case])
        control += [f"alter vforce{name} dc = {levels[name]:.6f}" for name in nodes]
        control += [f"tran {step:.6e} {stop:.6e} {start:.6e} {step:.6e}",
                    f"wrdata {paths[case]} v(outp) v(outn)", "destroy all"]
    deck = tank_deck(setup, band, VTUNE_MID, control, extra, reltol, "vco bias sensitivity")
    corner.run_deck(deck, workdir, f"sense_b{band}")
    return {case: read_sense(paths[case], stop) for case in cases if wave_complete(paths[case], stop)}


def read_sense(path, stop):
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"sensitivity run {path} is unreadable") from error
    if data.shape[1] != 3 or not np.all(np.isfinite(data)) or data[-1, 0] < stop * (1 - 1e-6):
        raise MeasureError(f"sensitivity run {path} has shape {data.shape} or a missing value")
    time, diff = data[:, 0], data[:, 1] - data[:, 2]
    freq, _, last = vco_lib.frequency(time, diff, SENSE_CYCLES)

    # refuse a tank that is dying out
    # A code too weak for class C still rings for the few cycles of the window
    # after the start pulse, and its frequency would pass for a held one.
    first, end = window_amplitudes(time, diff, last - SENSE_CYCLES / freq, last, 2 / freq)
    if end < vco_lib.AMPLITUDE_FLOOR or end < DECAY_LIMIT * first:
        raise MeasureError(f"sensitivity run {path} falls from {first:.2f} to {end:.2f} V, "
                           "so the core does not hold class C")
    return freq


def window_amplitudes(time, diff, start, stop, span):
    """Peak amplitude over the first and the last span of [start, stop]."""
    head = (time >= start) & (time <= start + span)
    tail = (time >= stop - span) & (time <= stop)
    if np.count_nonzero(head) < 4 or np.count_nonzero(tail) < 4:
        raise MeasureError("too few samples to judge the amplitude")
    return tuple((diff[part].max() - diff[part].min()) / 2 for part in (head, tail))


def nominal_frequency(workdir, setup, band, op, varactors, tight=False, echo=echo_default):
    """Frequency of a band with its bias nodes held, and the reltol it needed."""
    # rerun at a tighter reltol if the varactor stops the run
    # The kit's NQS varactor (rfmode=1) now and then stops a transient with
    # "timestep too small" at the default reltol. Once a band has needed the
    # tighter setting, the next band starts with it.
    for reltol in ((1e-4,) if tight else (None, 1e-4)):
        freqs = sense_runs(workdir, setup, band, op, varactors, {"nominal": op}, reltol)
        if "nominal" in freqs:
            return freqs["nominal"], reltol
        echo(f"band {band} run stopped early" + (", rerun at reltol 1e-4" if reltol is None else ""))
    raise MeasureError(f"band {band} run did not finish at reltol 1e-4, see {workdir}")


def bias_gains(workdir, setup, band, op, varactors, nominal, echo=echo_default):
    """Frequency gain (Hz/V) of vgate and of each varactor bias node.

    nominal is the band's (frequency, reltol) with every node held at its
    operating point, so each step differs from it by the step alone.
    """
    steps = {name: dict(op, **{name: op[name] + SENSE_DELTA}) for name in bias_nodes(varactors)}
    freq, reltol = nominal
    freqs = sense_runs(workdir, setup, band, op, varactors, steps, reltol)
    gains = {name: (freqs[name] - freq) / SENSE_DELTA for name in freqs}

    # rerun a stopped step with its nominal at a tighter reltol
    # Each gain is a difference, so its two runs must share their options.
    stopped = {name: levels for name, levels in steps.items() if name not in freqs}
    if stopped:
        if reltol is not None:
            raise MeasureError(f"sensitivity runs {sorted(stopped)} did not finish at reltol 1e-4")
        echo(f"sensitivity runs {', '.join(stopped)} rerun at reltol 1e-4 with their nominal")
        stopped["nominal"] = op
        freqs = sense_runs(workdir, setup, band, op, varactors, stopped, 1e-4)
        if set(freqs) != set(stopped):
            raise MeasureError(f"sensitivity runs did not finish at reltol 1e-4, see {workdir}")
        gains.update({name: (freqs[name] - freqs["nominal"]) / SENSE_DELTA for name in stopped if name != "nominal"})
    return {name: gains[name] for name in steps}


def fm_density(gains, tables, offset):
    """One-sided phase density (rad^2/Hz) that bias-node noise leaves by frequency modulation."""
    offset = np.asarray(offset, dtype=float)
    total = np.zeros_like(offset)
    for name, gain in gains.items():
        table = tables[name]
        if np.any(offset < table[0, 0] * (1 - 1e-9)) or np.any(offset > table[-1, 0] * (1 + 1e-9)):
            raise MeasureError(f"offset outside the {name} noise table")
        density = np.exp(np.interp(np.log(offset), np.log(table[:, 0]), np.log(np.maximum(table[:, 1], 1e-300))))
        total = total + gain ** 2 * density / offset ** 2
    return total


# combination

def cyclostationary_terms(sensitivity, white, flicker):
    """White and flicker weights of one source sampled on a uniform phase grid.

    white is the one-sided density (A^2/Hz) and flicker the 1/f coefficient
    (A^2) at each point. The white weight is the cycle mean of s^2 S, and the
    flicker weight the square of the cycle mean of s sqrt(K).
    """
    sensitivity, white, flicker = (np.asarray(v, dtype=float) for v in (sensitivity, white, flicker))
    if not (sensitivity.shape == white.shape == flicker.shape) or sensitivity.ndim != 1:
        raise MeasureError("sensitivity and noise grids differ")
    if np.any(white < 0) or np.any(flicker < 0):
        raise MeasureError("negative noise density")
    if not (np.all(np.isfinite(sensitivity)) and np.all(np.isfinite(white)) and np.all(np.isfinite(flicker))):
        raise MeasureError("noise grid holds a missing point")
    return float(np.mean(sensitivity ** 2 * white)), float(np.mean(sensitivity * np.sqrt(flicker)) ** 2)


def stationary_term(coefficients, density):
    """White weight of a stationary source given at harmonics 1..H of the carrier.

    Noise near DC is left out, because these sources reach the tank through
    the coil or a capacitor.
    """
    harmonics = (len(coefficients) - 1) // 2
    density = np.asarray(density, dtype=float)
    if density.shape != (harmonics,) or np.any(density < 0) or not np.all(np.isfinite(density)):
        raise MeasureError(f"stationary density needs {harmonics} harmonics")
    positive = np.asarray(coefficients)[harmonics + 1:]
    return float(2 * np.sum(np.abs(positive) ** 2 * density))


def phase_noise_dbc(white, flicker, offset, extra=0.0):
    """Single-sideband L(f) in dBc/Hz from the summed weights and an extra phase density."""
    offset = np.asarray(offset, dtype=float)
    if white <= 0 or flicker < 0 or np.any(offset <= 0) or np.any(np.asarray(extra) < 0):
        raise MeasureError("phase noise needs a positive white weight and offset")
    return 10 * np.log10((white + flicker / offset) / (2 * (2 * np.pi * offset) ** 2) + np.asarray(extra) / 2)


# whole measurement

def bias_cycle(wave, crossings, kick, points=BIAS_POINTS):
    """Reference run over the last whole cycle before a kick, on a uniform grid."""
    index = np.searchsorted(crossings, kick) - 2
    if index < 0:
        raise MeasureError("no whole cycle before the kick")
    grid = crossings[index] + np.arange(points) / points * (crossings[index + 1] - crossings[index])
    return {name: np.interp(grid, wave["time"], wave[name]) for name in WAVE_COLUMNS}


def fundamental(values):
    values = np.asarray(values, dtype=float)
    phase = 2 * np.pi * np.arange(len(values)) / len(values)
    return 2 * np.mean(values * np.exp(-1j * phase))


def measure(workdir, header, netlist, vdd=None, band=None, code=None, echo=echo_default):
    """ISF, device noise and their combination at the corner of header.

    code is the class-C ladder code, by default the one of $SIGNOFF_CORNER.
    """
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    if vdd is None:
        vdd = corner.read_header(header, "vdd")
    if code is None:
        code = ladder_code(os.environ.get("SIGNOFF_CORNER"))
    setup = {"header": header, "netlist": netlist, "vdd": vdd, "code": code}
    temperature = corner.read_header(header, "temp") + 273.15
    devices = [pair_device(netlist, "outp"), pair_device(netlist, "outn")]
    gates = [device["gate"] for device in devices]
    varactors = varactor_bias(netlist)

    # Read the bias nodes' noise and operating point
    bias = bias_noise(workdir, setup, 4 if band is None else band, VTUNE_MID, gates, varactors)

    # Pick the band that holds the target
    nominal = {}

    def measure_band(trial):
        tight = any(reltol is not None for _, reltol in nominal.values())
        nominal[trial] = nominal_frequency(workdir, setup, trial, bias["op"], varactors, tight, echo)
        return nominal[trial][0]

    if band is None:
        band, _ = find_band(measure_band, echo=echo)
        if band != 4:
            bias = bias_noise(workdir, setup, band, VTUNE_MID, gates, varactors)
    else:
        measure_band(band)
    guess = nominal[band][0]
    echo(f"band {band} chosen at {guess / 1e9:.4f} GHz, ladder code {code}, vgate {bias['op']['gate']:.3f} V")

    # Step the bias nodes for their frequency gain
    gains = bias_gains(workdir, setup, band, bias["op"], varactors, nominal[band], echo)
    echo("frequency gain " + ", ".join(f"{name} {gain / 1e6:.1f} MHz/V" for name, gain in gains.items()))

    # Kick the tank on the reference run's cycles, the ladder as its equivalent
    setup["ladder"] = ladder_equivalent(workdir, header, netlist, vdd, code, echo)
    reference, kicked, times, charges = kick_runs(workdir, setup, band, VTUNE_MID, 1 / guess, gates, echo)
    isf = extract_isf(reference["time"], reference["outp"] - reference["outn"],
                      kicked["time"], kicked["outp"] - kicked["outn"], times, charges)
    carrier = 1 / isf["period"]
    coefficients = fourier_fit(isf["phase"], isf["sensitivity"])
    echo(f"ISF from {len(times)} kicks, settled within {100 * isf['settle']:.1f}% of the largest shift")

    # Sample the bias over one cycle in the middle of the run
    crossings = vco_lib.rising_crossings(reference["time"], reference["outp"] - reference["outn"])
    cycle = bias_cycle(reference, crossings, times[len(times) // 2])
    grid = 2 * np.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    asymmetry = np.max(np.abs(cycle["outn"] - np.roll(cycle["outp"], BIAS_POINTS // 2)))

    # Average the core power over the reference run
    current = vco_lib.window_mean(reference["time"], reference["itank"] + reference["icore"],
                                  crossings[0], crossings[-1])

    # Read the pair device's noise along the cycle
    noise = device_noise(workdir, header, devices[0], cycle["outp"], cycle["gate1"], carrier)
    white = noise["high"]
    flicker = np.maximum(noise["low"] - noise["high"], 0) * FLICKER_HZ
    echo(f"device noise at {BIAS_POINTS} bias points of the cycle")

    # Split the tank loss between the coil and the rest
    coil = coil_noise(workdir, header, carrier)
    v1 = fundamental(cycle["outp"])
    i1 = fundamental(noise["current"])
    tank = -np.real(i1 / v1)
    rest = tank - coil["conductance"]
    if rest < 0:
        echo(f"tank loss {tank * 1e3:.3f} mS below the coil's {coil['conductance'] * 1e3:.3f} mS, rest set to zero")
        rest = 0.0
    thermal = 4 * K_BOLTZMANN * temperature * rest

    # Combine the sources, both sides by symmetry
    sensitivity = series_value(coefficients, grid)
    pair_white, pair_flicker = cyclostationary_terms(sensitivity, white, flicker)
    coil_white = stationary_term(coefficients, coil["noise"])
    rest_white = stationary_term(coefficients, np.full(HARMONICS, thermal))
    white_sum = 2 * (pair_white + coil_white + rest_white)
    flicker_sum = 2 * pair_flicker
    fm = float(fm_density(gains, bias, OFFSET_HZ))
    fm_parts = {name: float(fm_density({name: gain}, bias, OFFSET_HZ)) for name, gain in gains.items()}

    amplitude_se = (cycle["outp"].max() - cycle["outp"].min()) / 2
    capacitance = 1 / ((2 * np.pi * carrier) ** 2 * coil["inductance"])
    charge_max = capacitance * amplitude_se
    isf_grid = sensitivity * charge_max
    diff = cycle["outp"] - cycle["outn"]
    return {
        "band": band,
        "vtune": VTUNE_MID,
        "freq": carrier,
        "amplitude": (diff.max() - diff.min()) / 2,
        "core_power": current * vdd,
        "isf_rms": float(np.sqrt(np.mean(isf_grid ** 2))),
        "isf_dc": float(np.real(coefficients[HARMONICS]) * charge_max),
        "charge_max": charge_max,
        "tank_conductance": tank,
        "coil_conductance": coil["conductance"],
        "white": white_sum,
        "flicker": flicker_sum,
        "white_parts": {"pair": 2 * pair_white, "coil": 2 * coil_white, "rest": 2 * rest_white},
        "flicker_corner": flicker_sum / white_sum,
        "fm_gains": gains,
        "pn_bias_parts_1mhz": {name: float(10 * np.log10(max(part, 1e-300) / 2)) for name, part in fm_parts.items()},
        "code": code,
        "vgate": bias["op"]["gate"],
        "bias_tables": {name: bias[name] for name in gains},
        "pn_isf_1mhz": float(phase_noise_dbc(white_sum, flicker_sum, OFFSET_HZ)),
        "pn_bias_1mhz": float(10 * np.log10(fm / 2)),
        "pn_1mhz": float(phase_noise_dbc(white_sum, flicker_sum, OFFSET_HZ, fm)),
        "asymmetry": asymmetry,
        "kick_phase": isf["phase"],
        "kick_sensitivity": isf["sensitivity"],
        "settle": isf["settle"],
    }


def phase_noise(workdir, header, netlist, band=None, echo=echo_default):
    """Free-running VCO phase noise of a corner, estimated from the ISF and device noise.

    The ISF part alone is white_1mhz_dbc + 20 log10(1 MHz / f)
    + 10 log10(1 + flicker_corner_hz / f). dbc(f) adds the bias-node part and
    gives the whole density at offsets of 1 kHz to 100 MHz, and l_1mhz_dbc is
    its value at 1 MHz.
    """
    result = measure(workdir, header, netlist, band=band, echo=echo)
    white, flicker = result["white"], result["flicker"]
    gains, tables = result["fm_gains"], result["bias_tables"]
    return {
        "l_1mhz_dbc": result["pn_1mhz"],
        "white_1mhz_dbc": float(phase_noise_dbc(white, 0.0, OFFSET_HZ)),
        "flicker_corner_hz": result["flicker_corner"],
        "measurement": result,
        "dbc": lambda offset: phase_noise_dbc(white, flicker, offset, fm_density(gains, tables, offset)),
    }
