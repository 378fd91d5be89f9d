"""VCO operating points"""

import os
import re
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import corner
import vco_lib
from corner import MeasureError

# gate_bias split
GATE_CELL = "gate_bias"
LINK_NET = "vbuf"
OUTPUT_NETS = frozenset({"vbuf", "vgate", "vfilt", "vpre", "bypass", "bypassb", "vboost", "vdd", "vss"})
OUTPUT_PREFIXES = ("start", "shift")
READ_PORTS = frozenset({"iref", "ladder3", "ladder2", "ladder1", "ladder0"})
SUPPLY_NETS = frozenset({"vdd", "vss"})
GROUND_NETS = frozenset({"0", "gnd"})
LADDER_CELL = "gate_bias_ladder"
OUTPUT_CELL = "gate_bias_output"
SPLIT_FILE = "gate_split.spice"

# bench net of each gate_bias port
GATE_NETS = {"ladder3": "ladder3", "ladder2": "ladder2", "ladder1": "ladder1", "ladder0": "ladder0",
             "bypass": "bypass", "iref": "ibgate", "vgate": "vgate", "vboost": "vboost", "vdd": "vdd", "vss": "0"}

# output stage away from the start-up code
# The start level, its decode and its level shifters keep one level at every
# other code, whatever bypass does. A point's deck drops each output-stage
# device whose nets all keep their level, and holds the nets that it shares
# with the remaining devices at their operating-point levels.
QUIET_CELL = "gate_bias_output_c{code}"
STILL_PORTS = frozenset({"iref", "ladder3", "ladder2", "ladder1", "ladder0", "vboost", "vdd", "vss"})
STILL_TOLERANCE = 1e-3

# Thevenin sweep at vbuf, current into the node
# The buffer's output resistance changes with the current pushed into it, by
# a factor of three over +-2 uA in the second core's ladder, so the sweep stays
# within +-1 uA and only a sweep bent by a clipped buffer is refused.
TEST_CURRENTS = tuple(np.round(np.linspace(-1e-6, 1e-6, 9), 12))
BEND_LIMIT = 0.25

STARTUP_CODE = vco_lib.STARTUP_CODE

# point timing, 50 steps a cycle up to 3.8 GHz
STEP = 5e-12
SETTLE = 30e-9
STRESS_SETTLE = 40e-9
READ_DELAY = 2e-9
WINDOW = vco_lib.WINDOW
ENGAGE_EDGE = 50e-12
HOLD_LEAD = 20e-9
LONG_RUN = 100e-9
NEAR_FAILING = 2

# settle aids at a class-C code
# The tank itself settles within a few nanoseconds of the kick, but the mean
# levels of the pair's gates and of the varactor bias string take the swing's
# rectified charge and give it back through their own feeds, about 27 ns at
# the gates. Until AID_END the gates are servoed to vgate through a low-pass
# that does not see the swing, and the string is held at its operating point
# by capacitors behind switches, so the point reaches the state that a long
# run settles to before it is engaged.
CORE_CELL = "vco_core"
AID_END = 20e-9
AID_EDGE = 2e-9
AID_GATES = ("gate1", "gate2")
AID_STRING = ("vbiasc", "vbiasa", "vbiasb", "vbank")
AID_SERVO = 5e-4
AID_SENSE = (1e3, 1e-12)
AID_STORE = 1e-9

# kick across the tank
# The class-C kick sets the tank near the amplitude that the start-up code
# leaves behind, which class C alone would not build up. A start-up bench asks
# for a small charge instead.
KICK_SHAPE = (20e-12, 50e-12, 50e-12, 10e-12)
CLASSC_KICK = 1.5e-12
STARTUP_KICK = 30e-15

# pumped rail of the start-up code
# The rail runs only at the start-up code. A short point there holds vboost at
# the rail's own settled level, from a run of the rail alone at the corner,
# until its hold ends, and leaves it to the running pump after that. A start
# from a kick lets the rail settle from its operating point instead.
BOOST_CELL = "gate_boost"
T_REF = 8e-9
# The rail settles within about 300 ns at ss. The run stops 25 clock periods
# short of its first 600 ns, so the read window keeps its phase in the ripple.
BOOST_RUN = 400e-9
BOOST_READ = 100e-9
BOOST_STEP = 10e-12

# ngspice
PARALLEL = 4
RETRY_RELTOL = 1e-4
STOP_MESSAGE = "timestep too small"

# full-deck check
CHECK_BAND = 0
CHECK_VTUNE = 0.85
CHECK_PPM = 100
CHECK_AMPLITUDE = 0.02


# netlist split

def device_nets(tokens):
    """Nets of one element line of a subcircuit."""
    kind = tokens[0][0]
    words = [token for token in tokens[1:] if "=" not in token]
    if kind == "x":
        if len(words) < 2:
            raise MeasureError(f"{tokens[0]} names no nets")
        return words[:-1]
    if kind in "rclvid":
        if len(words) < 2:
            raise MeasureError(f"{tokens[0]} names fewer than two nets")
        return words[:2]
    if kind == "m":
        if len(words) < 5:
            raise MeasureError(f"{tokens[0]} names fewer than four nets")
        return words[:4]
    raise MeasureError(f"cannot tell the nets of {tokens[0]}")


def cell_lines(text, cell):
    """Ports and element lines of one subcircuit of a netlist."""
    ports = None
    lines = []
    for line in vco_lib.logical_lines(text):
        tokens = line.lower().split()
        if ports is None:
            if tokens[0] == ".subckt" and len(tokens) > 1 and tokens[1] == cell:
                ports = [token for token in tokens[2:] if "=" not in token]
            continue
        if tokens[0] == ".ends":
            return ports, lines
        if tokens[0] == ".subckt":
            raise MeasureError(f"subcircuit {tokens[1]} opens inside {cell}")
        lines.append(line)
    if ports is None:
        raise MeasureError(f"netlist lacks subcircuit {cell}")
    raise MeasureError(f"subcircuit {cell} has no .ends")


def output_net(net, output_nets=OUTPUT_NETS):
    return net in output_nets or net.startswith(OUTPUT_PREFIXES)


def on_output_side(used, output_nets=OUTPUT_NETS):
    """A device of the output stage touches an output net other than a supply, and otherwise only read ports."""
    if not all(output_net(net, output_nets) or net in READ_PORTS for net in used):
        return False
    return any(output_net(net, output_nets) and net not in SUPPLY_NETS for net in used)


def split_cell(text, cell=GATE_CELL, link=LINK_NET, output_nets=OUTPUT_NETS):
    """Ladder and output stage of gate_bias, split at the buffer output by nets.

    A device on output nets (output_nets or a name with an output prefix),
    reading at most the ladder bits and iref besides, belongs to the output
    stage, every other device to the ladder. Both halves get link as an extra
    port.
    """
    ports, lines = cell_lines(text, cell)
    if link in ports:
        raise MeasureError(f"{link} is a port of {cell}, not an inner net")
    sides = {"ladder": [], "output": []}
    nets = {"ladder": set(), "output": set()}
    shared = []
    for line in lines:
        tokens = line.lower().split()
        if tokens[0].startswith("."):
            shared.append(line)
            continue
        used = set(device_nets(tokens)) - GROUND_NETS
        side = "output" if on_output_side(used, output_nets) else "ladder"
        sides[side].append(line)
        nets[side] |= used
    for side in sides:
        if link not in nets[side]:
            raise MeasureError(f"no device of the {cell} {side} touches {link}")
    crossing = (nets["ladder"] & nets["output"]) - set(ports) - {link}
    if crossing:
        raise MeasureError(f"nets {', '.join(sorted(crossing))} join the {cell} ladder and output stage")
    split = {"ports": ports}
    for side in sides:
        split[f"{side}_ports"] = [port for port in ports if port in nets[side]] + [link]
        split[side] = shared + sides[side]
    return split


def split_text(split):
    """The two halves as subcircuits."""
    lines = ["* gate_bias split at the buffer output"]
    for side, name in (("ladder", LADDER_CELL), ("output", OUTPUT_CELL)):
        lines += [f".subckt {name} {' '.join(split[f'{side}_ports'])}", *split[side], f".ends {name}", ""]
    return "\n".join(lines)


def parse_levels(text, instance, source):
    """Net voltages of one instance from the text of a 'print all' listing of an operating point."""
    levels = {}
    pattern = re.compile(rf"\s*{instance}\.([a-z0-9_]+)\s*=\s*(\S+)\s*$", re.I)
    for line in text.splitlines():
        match = pattern.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{source}: {match.group(1)} reads {match.group(2)!r}") from None
        if not np.isfinite(value):
            raise MeasureError(f"{source}: {match.group(1)} is {value}")
        levels[match.group(1).lower()] = value
    return levels


def read_levels(path, instance="xgate"):
    """Net voltages of one instance from a 'print all' listing file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing {path}")
    levels = parse_levels(path.read_text(errors="replace"), instance, path)
    if not levels:
        raise MeasureError(f"{path} lists no net of {instance}")
    return levels


def quiet_cell(split, code, levels, tolerance=STILL_TOLERANCE):
    """Output stage at code without the devices that keep still, as subcircuit text.

    levels holds the inner nets' operating points with bypass high and with
    bypass low. A start-path net (one with an output prefix) that moves by no
    more than tolerance between them keeps still. The filter's own nets never
    do, since their charge moves in a transient whatever their operating
    point. A device whose nets all keep still, or are ports that stay put at a
    class-C code, is dropped. A still net that a remaining device touches is
    held at its level with bypass high.
    """
    if code == STARTUP_CODE:
        raise MeasureError("the start path runs at the start-up code, so its devices stay")
    high, low = levels
    ports = split["output_ports"]
    inner = set()
    devices = []
    shared = []
    for line in split["output"]:
        tokens = line.lower().split()
        if tokens[0].startswith("."):
            shared.append(line)
            continue
        used = set(device_nets(tokens)) - GROUND_NETS
        inner |= {net for net in used - set(ports) if net.startswith(OUTPUT_PREFIXES)}
        devices.append((line, used))
    missing = sorted(net for net in inner if net not in high or net not in low)
    if missing:
        raise MeasureError(f"no operating point for {', '.join(missing)}")
    still = {net for net in inner if abs(high[net] - low[net]) <= tolerance}
    kept = [(line, used) for line, used in devices if not used <= still | STILL_PORTS]
    held = sorted(set().union(*(used for _, used in kept)) & still)
    lines = [f".subckt {QUIET_CELL.format(code=code)} {' '.join(ports)}", *shared, *(line for line, _ in kept)]
    lines += [f"vstill_{net} {net} vss {high[net]:.6g}" for net in held]
    lines += [f".ends {QUIET_CELL.format(code=code)}", ""]
    return "\n".join(lines), len(devices) - len(kept), held


def quiet_op_deck(setup, code, bypass, listing):
    """Operating point of the output stage alone at code, behind the ladder's equivalent."""
    vdd = setup["vdd"]
    lines = [
        f"* gate_bias output stage at code {code}, bypass {'high' if bypass else 'low'}",
        f".include {setup['header']}",
        f".include {setup['netlist']}",
        f".include {setup['split_path']}",
        ".option rshunt=1e12",
        "",
        f"vsup vdd 0 {vdd:g}",
        *equivalent_lines(setup, code, quiet=False),
        f"vbypass bypasssrc 0 {vdd if bypass else 0:g}",
        "rbypass bypasssrc bypass 1k",
        "* the rail is off away from the start-up code",
        f"vboostsrc vboost 0 {vdd:g}",
        "cwiregate vgate 0 5f",
        "",
        ".control",
        *corner.CONTROL_LINES,
        "op",
        f"print all > {listing}",
        f"echo vco: code {code} operating point written",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def bench_nets(split):
    """Bench net of each gate_bias port, and of the link."""
    unknown = [port for port in split["ports"] if port not in GATE_NETS]
    if unknown:
        raise MeasureError(f"{GATE_CELL} has ports {', '.join(unknown)} that the bench does not drive")
    nets = {port: GATE_NETS[port] for port in split["ports"]}
    nets[LINK_NET] = LINK_NET
    return nets


def instance(name, ports, nets, cell):
    return f"{name} {' '.join(nets[port] for port in ports)} {cell}"


# Thevenin equivalent of the ladder

def thevenin(currents, volts):
    """(Vth, Rth) of a line through a sweep of current into a node."""
    currents = np.asarray(currents, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if currents.shape != volts.shape or currents.ndim != 1 or currents.size < 3:
        raise MeasureError("a Thevenin sweep needs three or more points")
    if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(volts))):
        raise MeasureError("Thevenin sweep holds non-finite values")
    if np.any(np.diff(currents) <= 0) or not currents[0] < 0 < currents[-1]:
        raise MeasureError("Thevenin sweep must rise through zero current")
    slope, offset = np.polyfit(currents, volts, 1)
    if slope <= 0:
        raise MeasureError(f"Thevenin resistance {slope:.4g} ohm is not positive")

    # refuse a bent sweep, which no resistor stands for
    residual = np.max(np.abs(volts - (offset + slope * currents)))
    if residual > BEND_LIMIT * slope * (currents[-1] - currents[0]):
        raise MeasureError(f"Thevenin sweep bends by {residual * 1e3:.3f} mV")
    return float(np.interp(0.0, currents, volts)), float(slope)


def read_sweep(path, currents=TEST_CURRENTS):
    """Current, vbuf and iref columns of the Thevenin sweep."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing {path}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"unreadable {path}: {error}") from error
    if data.shape != (len(currents), 3):
        raise MeasureError(f"{path} has shape {data.shape}, ({len(currents)}, 3) needed")
    if not np.allclose(data[:, 0], currents, rtol=0, atol=1e-12):
        raise MeasureError(f"{path} does not sweep the test currents")
    return data[:, 0], data[:, 1], data[:, 2]


def read_equivalent(path, currents=TEST_CURRENTS):
    """{'vth', 'rth', 'viref'} from a Thevenin sweep file."""
    swept, vbuf, iref = read_sweep(path, currents)
    vth, rth = thevenin(swept, vbuf)
    return {"vth": vth, "rth": rth, "viref": float(np.interp(0.0, swept, iref))}


# decks

def control_lines(saved, analysis, wave, tag, stop=None):
    return [
        ".control",
        *corner.CONTROL_LINES,
        "save " + " ".join(saved),
        *([stop] if stop else []),
        analysis,
        f"wrdata {wave} " + " ".join(saved),
        f"echo vco: {tag} written",
        "quit",
        ".endc",
        ".end",
        "",
    ]


def bit_lines(name, bits, vdd):
    """Sources behind 1 kohm for the bits of a bus, most significant first."""
    lines = []
    for k, bit in zip(reversed(range(len(bits))), bits):
        lines += [f"v{name}{k} {name}src{k} 0 {bit * vdd:g}", f"r{name}{k} {name}src{k} {name}{k} 1k"]
    return lines


def sweep_deck(setup, code, wave):
    """DC deck that drives the ladder alone and sweeps a test current into vbuf."""
    nets = setup["nets"]
    currents = TEST_CURRENTS
    step = currents[1] - currents[0]
    lines = [
        f"* gate_bias ladder at code {code}, Thevenin sweep at {LINK_NET}",
        f".include {setup['header']}",
        f".include {setup['netlist']}",
        f".include {setup['split_path']}",
        "",
        f"vsup vdd 0 {setup['vdd']:g}",
        "xbias ibdiv vdd vdd ibgate vdd 0 bias",
        "xdiv vdd vdd divip divin divqp divqn ibdiv vdd 0 div2",
        instance("xladder", setup["split"]["ladder_ports"], nets, LADDER_CELL),
        f"itest 0 {LINK_NET} dc 0",
        "",
        *bit_lines("ladder", vco_lib.code_bits(code, 4), setup["vdd"]),
        "",
    ]
    analysis = f"dc itest {currents[0]:.6e} {currents[-1]:.6e} {step:.6e}"
    return "\n".join(lines + control_lines([f"v({LINK_NET})", "v(ibgate)"], analysis, wave, f"code {code} sweep"))


@dataclass(frozen=True)
class Point:
    """One band, vtune and ladder code, simulated as its own transient."""

    band: int
    vtune: float
    code: int
    settle: float = SETTLE
    ends: tuple = ()
    kick: float = CLASSC_KICK
    failing: int | None = None
    full_deck: bool = False
    label: str = ""

    @property
    def name(self):
        name = f"c{self.code}_b{self.band}_v{round(self.vtune * 1000):d}_s{round(self.settle * 1e9):d}"
        name += "_full" if self.full_deck else ""
        return name + (f"_{self.label}" if self.label else "")

    def windows(self):
        """Read windows and stop time. A code within NEAR_FAILING of the failing code runs to LONG_RUN."""
        if self.settle <= HOLD_LEAD:
            raise MeasureError(f"{self.name}: the settle must outlast the {HOLD_LEAD * 1e9:g} ns after the hold")
        if self.code != STARTUP_CODE and self.settle < AID_END + AID_EDGE:
            raise MeasureError(f"{self.name}: the settle must outlast the aids, {(AID_END + AID_EDGE) * 1e9:g} ns")
        opens = self.settle + ENGAGE_EDGE + READ_DELAY
        ends = sorted(self.ends) if self.ends else [opens + WINDOW]
        if self.failing is not None and abs(self.code - self.failing) <= NEAR_FAILING and ends[-1] < LONG_RUN:
            ends.append(LONG_RUN)
        if ends[0] - WINDOW < opens - 1e-15:
            raise MeasureError(f"{self.name}: a window opens before the filter is engaged")
        return [(end - WINDOW, end) for end in ends], ends[-1]


def reference_lines(vdd):
    """Reference clock from a 50 ohm source, squared by a kit buffer onto ref_clk."""
    return [
        "* reference clock from a 50 ohm source, squared by a kit buffer",
        f"vrefsrc refsrc 0 pulse(0 {vdd:g} {T_REF / 2:.4e} 50p 50p {T_REF / 2 - 50e-12:.4e} {T_REF:.4e})",
        "rrefsrc refsrc refin 50",
        "xrefbuf ref_clk refin vdd 0 sg13g2_buf_4",
    ]


def boost_lines(setup, code, hold_until=None):
    """The pumped rail, enabled at the start-up code, optionally held at its settled level until hold_until."""
    vdd = setup["vdd"]
    enabled = code == STARTUP_CODE
    lines = [
        f"* pumped rail, {'enabled' if enabled else 'off'} at code {code}",
        f"vboosten boostensrc 0 {vdd if enabled else 0:g}",
        "rboosten boostensrc boost_en 1k",
        f"xboost ref_clk boost_en vboost vdd 0 {BOOST_CELL}",
        "cwireboost vboost 0 5f",
    ]
    if enabled and hold_until:
        if setup.get("boost_level") is None:
            raise MeasureError("the rail's settled level is not known, run PointBench.boost_level first")
        lines += [
            "* rail held at its own settled level while the point settles",
            f"vboosthold boosthold 0 {setup['boost_level']:.6g}",
            "sboost boosthold vboost boostctl 0 swboost",
            f"vboostctl boostctl 0 pwl(0 1 {hold_until:.6e} 1 {hold_until + ENGAGE_EDGE:.6e} 0)",
            ".model swboost sw vt=0.5 vh=0.1 ron=10 roff=1e12",
        ]
    return lines


def boost_deck(setup, wave):
    """The rail alone with the whole gate bias at the start-up code, from its operating point."""
    nets = setup["nets"]
    lines = [
        "* pumped rail settling at the start-up code",
        f".include {setup['header']}",
        f".include {setup['netlist']}",
        ".option method=trap rshunt=1e12",
        "",
        f"vsup vdd 0 {setup['vdd']:g}",
        "xbias ibdiv vdd vdd ibgate vdd 0 bias",
        "xdiv vdd vdd divip divin divqp divqn ibdiv vdd 0 div2",
        instance("xgate", setup["split"]["ports"], nets, GATE_CELL),
        *bit_lines("ladder", vco_lib.code_bits(STARTUP_CODE, 4), setup["vdd"]),
        f"vbypass bypass 0 {setup['vdd']:g}",
        "cwiregate vgate 0 5f",
        "",
        *reference_lines(setup["vdd"]),
        *boost_lines(setup, STARTUP_CODE),
        "",
    ]
    analysis = f"tran {BOOST_STEP:g} {BOOST_RUN:.6e} 0 {BOOST_STEP:g}"
    return "\n".join(lines + control_lines(["v(vboost)", "v(vgate)"], analysis, wave, "rail"))


def read_boost(path, stop=BOOST_RUN, span=BOOST_READ):
    """Mean vboost and vgate over the last span of the rail run."""
    # Drop the repeated time points that wrdata prints at the clock's breakpoints
    table = vco_lib.read_columns(str(path), ["v(vboost)", "v(vgate)"])
    keep = np.concatenate(([True], np.diff(table["time"]) > 0))
    if np.any(np.diff(table["time"]) < 0):
        raise MeasureError(f"{path} has a time column that falls")
    table = {name: values[keep] for name, values in table.items()}
    time = table["time"]
    if time[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"{path} ends at {time[-1]:.4e} s, before {stop:.4e} s")
    inside = time >= stop - span
    if np.count_nonzero(inside) < 10:
        raise MeasureError(f"{path} holds too few points in its last {span * 1e9:g} ns")
    levels = {}
    for name in ("vboost", "vgate"):
        wave = table[f"v({name})"][inside]
        if not np.all(np.isfinite(wave)):
            raise MeasureError(f"{path}: {name} is not finite")
        levels[name] = float(np.trapezoid(wave, time[inside]) / (time[inside][-1] - time[inside][0]))
    return levels


def equivalent_lines(setup, code, quiet=True):
    """The ladder as its Thevenin equivalent at code, driving the output stage, with the ladder bits.

    Away from the start-up code the output stage is the one without its still
    devices, once the bench has found them.
    """
    equivalent = setup["equivalents"][code]
    quiet_path = setup.get("quiet", {}).get(code) if quiet else None
    cell = QUIET_CELL.format(code=code) if quiet_path else OUTPUT_CELL
    return [
        f"* ladder as its Thevenin equivalent at code {code}",
        *([f".include {quiet_path}"] if quiet_path else []),
        f"viref ibgate 0 {equivalent['viref']:.9g}",
        f"vthev thev 0 {equivalent['vth']:.9g}",
        f"rthev thev {LINK_NET} {equivalent['rth']:.9g}",
        instance("xgate", setup["split"]["output_ports"], setup["nets"], cell),
        "* the output stage decodes the start-up code from the ladder bits itself",
        *bit_lines("ladder", vco_lib.code_bits(code, 4), setup["vdd"]),
    ]


def core_nets(text, cell=CORE_CELL):
    """Every net of the core's own devices, ports included."""
    ports, lines = cell_lines(text, cell)
    nets = set(ports)
    for line in lines:
        tokens = line.lower().split()
        if not tokens[0].startswith("."):
            nets |= set(device_nets(tokens))
    return nets


def hold_release(code, engage):
    """End of the vbuf hold, once the settle aids are off at a class-C code."""
    if code == STARTUP_CODE:
        return engage - HOLD_LEAD
    return AID_END + AID_EDGE


def aid_lines(nets, instance="xvco"):
    """Gate servo and string hold of the core instance, both released at AID_END."""
    missing = [net for net in AID_GATES + AID_STRING if net not in nets]
    if missing:
        raise MeasureError(f"{CORE_CELL} has no net {', '.join(missing)} for the settle aids")
    resistance, capacitance = AID_SENSE
    lines = [
        "* settle aids, released before the engage",
        f"vaidctl aidctl 0 pwl(0 1 {AID_END:.6e} 1 {AID_END + AID_EDGE:.6e} 0)",
        ".model swaid sw vt=0.5 vh=0.1 ron=1k roff=1e12",
    ]
    for net in AID_STRING:
        lines += [f"said{net} aidstore{net} {instance}.{net} aidctl 0 swaid",
                  f"caid{net} aidstore{net} 0 {AID_STORE:g}"]
    for net in AID_GATES:
        lines += [f"eaid{net} aidsense{net} 0 {instance}.{net} 0 1",
                  f"raid{net} aidsense{net} aidlow{net} {resistance:g}",
                  f"caid{net} aidlow{net} 0 {capacitance:g}",
                  f"baid{net} {instance}.{net} 0 i = v(aidctl) * {AID_SERVO:g} * (v(aidlow{net}) - v(vgate))"]
    return lines


def kick_line(charge):
    delay, rise, fall, width = KICK_SHAPE
    peak = charge / (0.5 * rise + width + 0.5 * fall)
    return f"ikick outn outp pulse(0 {peak:.6g} {delay:g} {rise:g} {fall:g} {width:g})"


def deck_head(setup, title, reltol=None):
    """Title, includes, supplies, tank cells and bias cell of a point deck."""
    lines = [
        f"* {title}",
        f".include {setup['header']}",
        f".include {setup['netlist']}",
        f".include {vco_lib.COIL}",
        f".include {setup['split_path']}",
        "* A 1 Tohm shunt on every node gives the start string a DC path while it is off.",
        "* Without it the operating point failed in gmin and source stepping (ff, code 2).",
        ".option method=trap rshunt=1e12" + (f" reltol={reltol:g}" if reltol else ""),
        "",
        "* supplies, tank and core measured apart",
        f"vsup vdd 0 {setup['vdd']:g}",
        "vtank vdd ct 0",
        "vcore vdd vddcore 0",
        "xcoil outp outn ct coil",
    ]
    lines += [f"{name} {cellnets} {cell}" for name, cell, cellnets in vco_lib.TANK_CELLS]
    return lines + [
        "",
        "* bias cell, its unused outputs tied to vdd",
        "xbias ibdiv vdd vdd ibgate vdd 0 bias",
    ]


PORT_WIRE_LINES = (
    "* wire estimates at the ports",
    "cwirep outp 0 20f",
    "cwiren outn 0 20f",
    "cwirect ct 0 10f",
    "cwiregate vgate 0 5f",
    "cwireref ibgate 0 5f",
    "cwirediv ibdiv 0 5f",
)


def vbuf_hold_lines(level, node, release):
    """vbuf held at level through a switch that opens at release."""
    return [
        "* vbuf held at its own level while the tank settles",
        f"vhold hold 0 {level:.9g}",
        f"shold hold {node} holdctl 0 swhold",
        f"vholdctl holdctl 0 pwl(0 1 {release:.6e} 1 {release + ENGAGE_EDGE:.6e} 0)",
        ".model swhold sw vt=0.5 vh=0.1 ron=10 roff=1e12",
    ]


def point_deck(setup, point, wave, reltol=None):
    """Transient deck of one point, from its operating point at its final code."""
    vdd = setup["vdd"]
    nets = setup["nets"]
    windows, stop = point.windows()
    engage = point.settle
    lines = deck_head(setup, f"vco point {point.name}", reltol)
    if point.full_deck:
        lines += [
            "",
            "* gate bias, whole",
            instance("xgate", setup["split"]["ports"], nets, GATE_CELL),
            *bit_lines("ladder", vco_lib.code_bits(point.code, 4), vdd),
        ]
    else:
        lines += ["", *equivalent_lines(setup, point.code)]
    # Hold vbuf at the ladder's own level until HOLD_LEAD before the engage,
    # or until the settle aids are off at a class-C code. Released while the
    # aids still ran, the whole cell's buffer carried the gate feeds' current
    # unlike its equivalent, and the full-deck check read 99 ppm apart at ff.
    # After the kick the pair's gate feeds recharge through the ladder's output
    # resistance, which took 100 to 200 ns where that was 20 kohm. Through the
    # switch they settle with the time constant of the feeds alone, and the point
    # ends in the same state because the held level is the ladder's output at
    # zero current.
    hold = f"{'xgate.' if point.full_deck else ''}{LINK_NET}"
    release = hold_release(point.code, engage)
    lines += [
        "",
        *vbuf_hold_lines(setup["equivalents"][point.code]["vth"], hold, release),
        "",
        *reference_lines(vdd),
        *boost_lines(setup, point.code, release),
    ]
    if point.code != STARTUP_CODE:
        lines += ["", *aid_lines(setup["core_nets"])]
    lines += [
        "",
        *PORT_WIRE_LINES,
        "",
        "* vtune at the core pin",
        f"vtunesrc vtune 0 {point.vtune:g}",
        "",
        "* band bits, and the filter bypass released before the window",
        *bit_lines("band", vco_lib.code_bits(point.band, 3), vdd),
        f"vbypass bypasssrc 0 pwl(0 {vdd:g} {engage:.6e} {vdd:g} {engage + ENGAGE_EDGE:.6e} 0)",
        "rbypass bypasssrc bypass 1k",
        "",
        *vco_lib.NEXT_STAGE_LINES,
        "",
        "* kick the tank",
        kick_line(point.kick),
        "",
    ]
    saved = ["v(outp)", "v(outn)", "v(vtune)", "v(vgate)", "i(vtank)", "i(vcore)"]
    saved += [f"v({node})" for node in setup["nodes"] if f"v({node})" not in saved]
    analysis = f"tran {STEP:g} {stop:.6e} {windows[0][0] - 1e-9:.6e} {STEP:g}"
    return "\n".join(lines + control_lines(saved, analysis, wave, point.name))


# runs

@dataclass
class Job:
    name: str
    folder: Path
    deck: Path
    wave: Path
    log: Path
    stop: float = 0.0
    cpu: float = 0.0


def write_job(folder, name, text, stop=0.0, stem="point"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    job = Job(name, folder, folder / f"{stem}.spice", folder / f"{stem}.txt", folder / f"{stem}.log", stop)
    if job.wave.exists():
        job.wave.unlink()
    job.deck.write_text(text.replace("@WAVE@", str(job.wave)))
    return job


def simulate(jobs, parallel=PARALLEL, echo=print):
    """Run jobs, each in its own folder, at most parallel at once, and count each one's CPU seconds."""
    waiting = list(jobs)
    running = {}
    while waiting or running:
        while waiting and len(running) < parallel:
            job = waiting.pop(0)
            process, log = corner.start_ngspice(job.deck, job.folder, job.log.name)
            running[process.pid] = (job, process, log)
        for pid in list(running):
            # Reap the process here, so that its own CPU time is known
            finished, status, usage = os.wait4(pid, os.WNOHANG)
            if finished == 0:
                continue
            job, process, log = running.pop(pid)
            process.returncode = os.waitstatus_to_exitcode(status)
            log.close()
            job.cpu = usage.ru_utime + usage.ru_stime
            echo(f"vco: {job.name} ended with {process.returncode} after {job.cpu:.1f} CPU-s")
        time.sleep(0.2)
    return jobs


def stop_reason(job):
    """Why a transient stopped short, or None when it reached its stop."""
    try:
        log = job.log.read_text(errors="replace")
    except OSError:
        return "no log"
    if STOP_MESSAGE in log.lower():
        return "timestep too small"
    if not vco_lib.wave_complete(str(job.wave), job.stop):
        return "wave short of its stop"
    return None


class PointBench:
    """The corner's files, the gate_bias split and the ladder equivalents of one bench run."""

    def __init__(self, workdir, header, netlist, vdd, parallel=PARALLEL, echo=print):
        self.workdir = Path(workdir).resolve()
        self.workdir.mkdir(parents=True, exist_ok=True)
        text = Path(netlist).read_text()
        split = split_cell(text)
        split_path = self.workdir / SPLIT_FILE
        split_path.write_text(split_text(split))
        devices = vco_lib.tank_devices(text)
        nets = core_nets(text)
        self.setup = {"header": Path(header).resolve(), "netlist": Path(netlist).resolve(), "vdd": float(vdd),
                      "split": split, "split_path": split_path, "nets": bench_nets(split), "devices": devices,
                      "nodes": vco_lib.device_nodes(devices), "equivalents": {}, "quiet": {}, "core_nets": nets,
                      "boost_level": None}
        self.parallel = parallel
        self.echo = echo
        self.cpu = 0.0
        self.simulated = 0.0

    def equivalents(self, codes):
        """Thevenin equivalent of the ladder at each code, from its own DC sweep."""
        known = self.setup["equivalents"]
        jobs = []
        for code in sorted(set(codes) - set(known)):
            jobs.append(write_job(self.workdir / f"ladder_c{code}", f"ladder code {code}",
                                  sweep_deck(self.setup, code, "@WAVE@"), stem="sweep"))
        simulate(jobs, self.parallel, self.echo)
        for code, job in zip(sorted(set(codes) - set(known)), jobs):
            self.cpu += job.cpu
            known[code] = read_equivalent(job.wave)
            self.echo(f"vco: ladder at code {code}: {known[code]['vth']:.4f} V behind "
                      f"{known[code]['rth'] / 1e3:.2f} kohm, iref at {known[code]['viref']:.4f} V")
        self.quiet_cells(codes)
        return {code: known[code] for code in codes}

    def quiet_cells(self, codes):
        """Output stage without its still devices at each class-C code, from two operating points."""
        known = self.setup["quiet"]
        new = sorted(set(codes) - set(known) - {STARTUP_CODE})
        jobs = []
        for code in new:
            for bypass in (1, 0):
                folder = self.workdir / f"output_c{code}"
                jobs.append(write_job(folder, f"output code {code} bypass {bypass}",
                                      quiet_op_deck(self.setup, code, bypass, "@WAVE@"), stem=f"op_bypass{bypass}"))
        simulate(jobs, self.parallel, self.echo)
        for index, code in enumerate(new):
            high, low = jobs[2 * index], jobs[2 * index + 1]
            self.cpu += high.cpu + low.cpu
            text, dropped, held = quiet_cell(self.setup["split"], code,
                                             (read_levels(high.wave), read_levels(low.wave)))
            path = self.workdir / f"output_c{code}" / "quiet.spice"
            path.write_text(f"* gate_bias output stage at code {code} without its still devices\n" + text)
            known[code] = path
            self.echo(f"vco: output stage at code {code}: {dropped} still devices dropped, "
                      f"{', '.join(held) if held else 'no net'} held")

    def boost_level(self):
        """Settled vboost at the start-up code, from a run of the rail and the whole gate bias."""
        if self.setup["boost_level"] is None:
            job = write_job(self.workdir / "rail", "rail", boost_deck(self.setup, "@WAVE@"), BOOST_RUN, "rail")
            simulate([job], 1, self.echo)
            self.cpu += job.cpu
            levels = read_boost(job.wave)
            self.setup["boost_level"] = levels["vboost"]
            self.echo(f"vco: rail settles at {levels['vboost']:.4f} V, start level {levels['vgate']:.4f} V")
        return self.setup["boost_level"]

    def run(self, points):
        """Simulate and measure points, each in its own folder, and return one result a point."""
        points = list(points)
        self.equivalents([point.code for point in points])
        if any(point.code == STARTUP_CODE for point in points):
            self.boost_level()
        by_name = {point.name: point for point in points}
        if len(by_name) != len(points):
            raise MeasureError("two points share a name")

        # first runs, longest first
        order = sorted(points, key=lambda point: (not point.full_deck, -point.windows()[1]))
        jobs = [self.write(point) for point in order]
        simulate(jobs, self.parallel, self.echo)
        done = {job.name: job for job in jobs}

        # rerun a point that stopped, once, at the tighter reltol
        retries = []
        for job in jobs:
            reason = stop_reason(job)
            if reason:
                self.echo(f"vco: {job.name} stopped ({reason}), runs again at reltol {RETRY_RELTOL:g}")
                retries.append(self.write(by_name[job.name], RETRY_RELTOL))
        simulate(retries, self.parallel, self.echo)
        failed = []
        for job in retries:
            job.cpu += done[job.name].cpu
            done[job.name] = job
            reason = stop_reason(job)
            if reason:
                failed.append(f"{job.name} ({reason}, see {job.log})")
        for job in done.values():
            self.cpu += job.cpu
            self.simulated += job.stop
        if failed:
            raise MeasureError("points stopped at both reltols: " + ", ".join(failed))
        retried = {job.name for job in retries}
        return [dict(self.measure(point, done[point.name]), reltol=RETRY_RELTOL if point.name in retried else None)
                for point in points]

    def write(self, point, reltol=None):
        folder = self.workdir / point.name
        _, stop = point.windows()
        stem = "retry" if reltol else "point"
        return write_job(folder, point.name, point_deck(self.setup, point, "@WAVE@", reltol), stop, stem)

    def measure(self, point, job):
        """Frequency, amplitude, hold state and stress of each window, and of the point as a whole."""
        windows, _ = point.windows()
        reads = vco_lib.measure_windows(str(job.wave), windows, self.setup["vdd"], self.setup["devices"])
        result = dict(reads[-1])
        result.update(band=point.band, vtune=point.vtune, code=point.code, name=point.name, windows=reads,
                      held=all(read["held"] for read in reads), cpu=job.cpu, stop_time=job.stop,
                      stress=worst_of(read["stress"] for read in reads),
                      bulk=worst_of(read["bulk"] for read in reads))
        if not result["held"]:
            result["state"] = next(read["state"] for read in reads if not read["held"])
        return result


def worst_of(stresses):
    worst = {}
    for stress in stresses:
        for oxide, entry in stress.items():
            if oxide not in worst or entry[0] > worst[oxide][0]:
                worst[oxide] = entry
    return worst


# full-deck check

def check_point(code):
    return Point(CHECK_BAND, CHECK_VTUNE, code, full_deck=True)


def compare_full_deck(full, equivalent, ppm_limit=CHECK_PPM, amplitude_limit=CHECK_AMPLITUDE):
    """Frequency (ppm) and amplitude (fraction) of the equivalent against the full deck, checked."""
    for label, result in (("full deck", full), ("equivalent", equivalent)):
        if not result["held"]:
            raise MeasureError(f"full-deck check: the {label} point is {result['state']}")
    ppm = 1e6 * (equivalent["freq"] / full["freq"] - 1)
    amplitude = equivalent["amplitude"] / full["amplitude"] - 1
    if not (abs(ppm) <= ppm_limit and abs(amplitude) <= amplitude_limit):
        raise MeasureError(f"ladder equivalent is {ppm:.0f} ppm and {100 * amplitude:.2f}% off the full deck, "
                           f"limits {ppm_limit} ppm and {100 * amplitude_limit:g}%")
    return ppm, amplitude
