"""Model bench: block simulations, fit and transistor check."""

import json
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from cruvel import depth, edges, model, raw, spice


ROOT = Path(__file__).resolve().parent.parent

TOP_CELL = ROOT / "circuits" / "cruvel.spice"

BENCHES = ROOT / "benches"

FIXTURE = BENCHES / "fixture.spice"

# Clock input: 1.2 V common mode, 100 mV on each side, as the bench fixture drives it
COMMON_MODE = 1.2

INPUT_AMPLITUDE = 0.1

PRE_BIAS = 1e-3

# Operating-point checks: within 10% of the intended laser current
CURRENT_TOLERANCE = 0.1

# Transistor transient: the tran bench's window
TRAN_START = 102e-9

TRAN_STOP = 118e-9

PERIODS = 4

# Transistor transient: largest time step
TRANSIENT_MAX_STEP = 5e-12

# Steering cells 0 to 3, one a DAC bit, in 2 mA units
CELL_UNITS = (1, 2, 4, 8)

# Aggregate cell: in the transient, each cell's switch current a unit must stay within 5% of the
# aggregate's high level of it, about 4 ps of skew at the edges. Beyond that the cells do not move
# together, and one tail and one main node no longer describe them.
CELL_TOLERANCE = 0.05

# Main-node capacitance: read at 200 MHz, as the tail's
MAIN_FREQUENCY = 200e6

# Coupling runs of the main-node deck
COUPLING_POINTS = 16

# Tail capacitance: read at 200 MHz, far above the coupling corner and below the poles
TAIL_FREQUENCY = 200e6

# Follower loads: read at 1 GHz, above the pole of nbias, which the sinks' gate-drain overlap ties to
# the followers' sources. Lower down, that tie makes the load read several times higher.
LOAD_FREQUENCY = 1e9

# Holding sources on the followers' sources: open until they are connected
OPEN_RESISTANCE = 1e12

CLOSED_RESISTANCE = 1e-3

# Main follower's holding source: through a choke for the main gate's share, so that the source holds
# its level but floats on the sink above a few kHz, as it does while the follower slews
SHORT_INDUCTANCE = 1e-15

CHOKE_INDUCTANCE = 1.0

# Depth-error record: 60 distances, 2000 periods each, 10 ps samples
DISTANCE_POINTS = 60

RECORD_PERIODS = 2000

DEPTH_SAMPLES = 400

NOISE_SEED = 1

# Noise band of the depth record: the clock's first harmonics, 100 MHz to 2.5 GHz
NOISE_BAND = (100e6, 2.5e9)

# Burst start: modelled until the coupling offset is a ten-thousandth of the gate swing
BURST_RESIDUE = 1e-4

# Burst low levels: the restart bench's windows, 50 and 100 ns after the first edge
BURST_WINDOWS = {"burst_low_50ns_ma": (51.2e-9, 52e-9), "burst_low_100ns_ma": (99.2e-9, 100e-9)}

# One term of the .noise summary
NOISE_TERM = re.compile(r"^\s*onoise_total[._](\S+)\s*=?\s*(\S+)\s*$")

# Block decks: the files that a deck under benches/ includes, its .param lines and its inner nets
DECK_INCLUDE = re.compile(r"^\.include\s+(header|cells|fixture)\.spice\s*$", re.IGNORECASE | re.MULTILINE)

DECK_PARAMETERS = re.compile(r"^\.param\s+(.*)$", re.IGNORECASE | re.MULTILINE)

DECK_NET = re.compile(r"\bxcore\.(x\w+)\.(\w+)\b")


class BenchError(RuntimeError):
    """A run that cannot give the model its parameters."""


@dataclass(frozen=True)
class Corner:
    """Corner of the run, from signoff's environment."""

    name: str
    vdd: float
    temperature: float
    folder: Path
    header: Path
    netlist: Path


def corner_from_environment(environment=os.environ):
    """Read the corner, the run folder and the header and netlist paths."""

    # Require every variable that signoff sets for a command bench.
    names = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not environment.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} not set")
    try:
        vdd = float(environment["SIGNOFF_VDD"])
        temperature = float(environment["SIGNOFF_TEMP"])
    except ValueError:
        raise BenchError("SIGNOFF_VDD and SIGNOFF_TEMP must be numbers") from None
    corner = Corner(
        name=environment["SIGNOFF_CORNER"],
        vdd=vdd,
        temperature=temperature,
        folder=Path(environment["SIGNOFF_DIR"]),
        header=Path(environment["SIGNOFF_HEADER"]),
        netlist=Path(environment["SIGNOFF_NETLIST"]),
    )
    for path in (corner.header, corner.netlist):
        if not path.is_file():
            raise BenchError(f"{path}: no such file")
    return corner


def top_cell():
    """The cruvel subcircuit without its includes, since the run's netlist brings the blocks."""

    # Cut the subcircuit out of the top cell's file.
    lines = TOP_CELL.read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt cruvel ")]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or not ends or ends[-1] < starts[0]:
        raise BenchError(f"{TOP_CELL}: no single .subckt cruvel ... .ends")
    return "\n".join(lines[starts[0] : ends[-1] + 1])


def code_sources(code):
    """Bit sources for a DAC code."""
    return "\n".join(f"Vb{bit} b{bit} 0 {'{vdd}' if code >> bit & 1 else 0}" for bit in (3, 2, 1, 0))


def deck_head(corner, title, code=model.FULL_SCALE_CODE):
    """Title, models, cells, fixture, supplies and code of a block deck."""
    return f"""* Cruvel model: {title}

.include {corner.header}
.include {corner.netlist}
.include {FIXTURE}

* supplies
Vdd vdd 0 {{vdd}}
Vld vld 0 {{vld}}
Vchip vld vldchip 0
Iref 0 iref 100u

* code
{code_sources(code)}
"""


# Core and bias with their ports driven by the bench: lp and ln at the limiter's levels,
# biasp and biasn at vmid plus and minus x, and a test current into out.
CORE_BLOCK = """
* limiter output levels
Vlp lp 0 dc {lp} ac 0.5
Vln ln 0 dc {ln} ac 0.5 180

* gate bias ports
Vx x 0 {x}
Bgp biasp 0 v = v(vmid) + v(x)
Bgn biasn 0 v = v(vmid) - v(x)

* test current into out
Iout 0 out dc 0 ac 0

XCORE lp ln lp ln biasp biasn nbias npre vdac master vcas b3 b2 b1 b0 out vdd vldchip 0 core
XBIAS iref vdac master vmid nbias npre nlim vcas vdd vldchip 0 bias
Xload out vld laser_load
"""


def out_response(name):
    """AC run of a test current into out, with the AC stimulus moved to Iout, written as NAME.raw."""
    return f"""
* current into out
alter @vlp[acmag] = 0
alter @vln[acmag] = 0
alter @iout[acmag] = 1
ac dec 40 10meg 20g
let laser = i(v.xload.vknee)
write {name}.raw laser
"""


def state_alters(levels, swing, on):
    """Alter lines that set the gates and limiter outputs to the on or the off state."""
    sign, high, low = (1, "limiter_high_v", "limiter_low_v") if on else (-1, "limiter_low_v", "limiter_high_v")
    return [f"alter vx dc = {sign * swing}", f"alter vlp dc = {levels[high]}", f"alter vln dc = {levels[low]}"]


def on_state(levels, swing):
    """Core and bias in the on state: limiter outputs at full input, gates at vmid plus and minus the swing."""
    return CORE_BLOCK.format(lp=levels["limiter_high_v"], ln=levels["limiter_low_v"], x=swing)


def subcircuit(lines, cell):
    """Ports and body of one subcircuit of a netlist split into lower-case words per line."""
    heads = [index for index, words in enumerate(lines) if words[:2] == [".subckt", cell]]
    if len(heads) != 1:
        raise BenchError(f"the netlist holds no single {cell} subcircuit")
    body = []
    for words in lines[heads[0] + 1 :]:
        if words[:1] == [".ends"]:
            break
        body.append(words)
    return lines[heads[0]][2:], body


def inner_node(netlist, instance, net):
    """A net inside one of the core's instances, named as the run's netlist names it.

    The schematic keeps each instance a subcircuit (xcore.xfp.source); the extraction flattens
    the core and joins instance and net with an underscore (xcore.xfp_source).
    """

    # Cut the core out of the netlist.
    lines = [line.split() for line in netlist.lower().splitlines()]
    _, body = subcircuit(lines, "core")
    instance, net = instance.lower(), net.lower()

    # Look for the flattened net, then for the instance and the net in its own subcircuit.
    if any(f"{instance}_{net}" in words for words in body):
        return f"xcore.{instance}_{net}"
    cells = [[word for word in words if "=" not in word][-1] for words in body if words[:1] == [instance]]
    if len(cells) == 1:
        heads = [index for index, words in enumerate(lines) if words[:2] == [".subckt", cells[0]]]
        for index in heads:
            for words in lines[index + 1 :]:
                if words[:1] == [".ends"]:
                    break
                if net in words[1:]:
                    return f"xcore.{instance}.{net}"
    raise BenchError(f"the core's netlist has no net {net} in {instance}")


def core_net(netlist, net):
    """A net of the core itself, which the schematic and the extraction name alike (xcore.tail0)."""
    lines = [line.split() for line in netlist.lower().splitlines()]
    ports, body = subcircuit(lines, "core")
    net = net.lower()
    if net in ports or not any(net in words[1:] for words in body):
        raise BenchError(f"the core's netlist has no inner net {net}")
    return f"xcore.{net}"


def cell_nets(netlist):
    """Tail and main node of each steering cell, 0 to 3, named as the run's netlist names them."""
    cells = range(len(CELL_UNITS))
    return [core_net(netlist, f"tail{cell}") for cell in cells], [inner_node(netlist, "xsw", f"main{cell}") for cell in cells]


def cell_average(values, units=CELL_UNITS):
    """The aggregate cell's value: the cells' values weighted by their units, sum u_N x_N / sum u_N."""
    values = [numpy.asarray(value) for value in values]
    if len(values) != len(units) or any(value.shape != values[0].shape for value in values):
        raise BenchError(f"the aggregate cell needs {len(units)} cells' values on one grid, not {len(values)}")
    return sum(unit * value for unit, value in zip(units, values)) / sum(units)


def cell_spread(values, units=CELL_UNITS):
    """Largest distance of one cell's value from the aggregate cell's, over every sample."""
    mean = cell_average(values, units)
    return float(max(numpy.max(numpy.abs(numpy.asarray(value) - mean)) for value in values))


def spread_text(values, scale, unit):
    """Cells' values for the log, with their spread in percent of their mean."""
    values = numpy.asarray(values, dtype=float)
    spread = 100 * (values.max() - values.min()) / abs(values.mean())
    return f"cells 0 to 3 {', '.join(f'{value * scale:.4g}' for value in values)} {unit} (spread {spread:.2f}%)"


def summed_capacitance(frequency, voltages, at, owner, units=CELL_UNITS):
    """Capacitance of the cells' nodes together, from an AC run of one ampere a unit into each cell's node.

    C = sum Im(u_N / v_N) / (2 pi f) at one frequency. Returns C and each cell's capacitance per
    unit, Im(1 / v_N) / (2 pi f), which are equal when the cells are in proportion.
    """
    frequency = numpy.asarray(frequency, dtype=float)
    voltages = [numpy.asarray(voltage, dtype=complex) for voltage in voltages]
    if len(voltages) != len(units) or frequency.ndim != 1 or frequency.size < 2 or any(voltage.shape != frequency.shape for voltage in voltages):
        raise BenchError(f"{owner}: the capacitance needs {len(units)} cells' responses on the sweep")
    if not frequency[0] <= at <= frequency[-1]:
        raise BenchError(f"{owner}: the sweep does not reach {at:.3g} Hz")
    per_unit = numpy.array([numpy.interp(at, frequency, (1 / voltage).imag) / (2 * math.pi * at) for voltage in voltages])
    if not numpy.all(numpy.isfinite(per_unit) & (per_unit > 0)):
        raise BenchError(f"{owner}: a cell's node is not a capacitance at {at:.3g} Hz")
    return float(numpy.dot(units, per_unit)), per_unit


def block_deck(corner, name, parameters, netlist):
    """A deck from benches/ for this run: its includes on the run's files, its .param values set.

    Every name on the deck's .param lines must be given and every given name must be on them.
    Inner nets are written as the schematic names them (xcore.xsw.main0) and renamed as the run's
    netlist names them (inner_node).
    """
    path = BENCHES / f"{name}.sp"
    text = path.read_text()

    # Point the includes at the run's header, netlist and the fixture.
    targets = {"header": corner.header, "cells": corner.netlist, "fixture": FIXTURE}
    included = set()

    def include(match):
        included.add(match[1].lower())
        return f".include {targets[match[1].lower()]}"

    text = DECK_INCLUDE.sub(include, text)
    if included != set(targets):
        raise BenchError(f"{path}: includes {', '.join(sorted(included)) or 'nothing'}, not header, cells and fixture")

    # Set the parameters.
    given = {key.lower(): value for key, value in parameters.items()}
    found = set()

    def assign(match):
        words = []
        for item in match[1].split():
            key, equals, _ = item.partition("=")
            if not equals or key.lower() not in given:
                raise BenchError(f"{path}: the bench sets no parameter {key}")
            found.add(key.lower())
            words.append(f"{key}={given[key.lower()]:.10g}")
        return ".param " + " ".join(words)

    text = DECK_PARAMETERS.sub(assign, text)
    missing = sorted(set(given) - found)
    if missing:
        raise BenchError(f"{path}: no .param line holds {', '.join(missing)}")

    # Name the inner nets.
    return DECK_NET.sub(lambda match: inner_node(netlist, match[1], match[2]), text)


def switch_probe(netlist):
    """Drain current of each cell's main lvt switch in the transient, one saved vector a cell, cells 0 to 3.

    Cell N's switch is the lvt device with its gate on gp between main node N and tail N. The
    extraction renumbers devices and may swap drain and source, so each is found by its terminals.
    ngspice reports a kit device's id positive from the higher of its two channel terminals to the
    lower, whichever one the netlist names drain, so a swapped device needs no sign.
    """
    mains = cell_nets(netlist)[1]
    lines = [line.split() for line in netlist.lower().splitlines()]

    def switches(body, gate, drain, source):
        found = []
        for words in body:
            if len(words) > 5 and words[0].startswith("x") and words[5].endswith("nfet_01v8_lvt") and words[2] == gate and {words[1], words[3]} == {drain, source}:
                found.append((words[0], words[5]))
        return found

    # Look in the flattened core, or in the steering cell through its ports.
    _, core = subcircuit(lines, "core")
    if mains[0].startswith("xcore.xsw."):
        instances = [words for words in core if words[:1] == ["xsw"]]
        if len(instances) != 1:
            raise BenchError("the core holds no single steering instance xsw")
        cell_ports, body = subcircuit(lines, [word for word in instances[0] if "=" not in word][-1])
        nets = dict(zip(instances[0][1 : 1 + len(cell_ports)], cell_ports))
        tails = [f"tail{cell}" for cell in range(len(CELL_UNITS))]
        if any(net not in nets for net in ["gp", *tails]):
            raise BenchError("the steering cell is not on gp and each cell's tail")
        terminals = [(nets["gp"], main.removeprefix("xcore.xsw."), nets[tail]) for main, tail in zip(mains, tails)]
        path = "xdut.xcore.xsw"
    else:
        body = core
        terminals = [("gp", main.removeprefix("xcore."), f"tail{cell}") for cell, main in enumerate(mains)]
        path = "xdut.xcore"

    # Take exactly one switch a cell.
    probes = []
    for cell, (gate, drain, source) in enumerate(terminals):
        found = switches(body, gate, drain, source)
        if len(found) != 1:
            raise BenchError(f"the netlist holds {len(found)} lvt switches on gp between main node {cell} and tail {cell}, not one")
        device, model_name = found[0]
        probes.append(f"@m.{path}.{device}.m{model_name}[id]")
    return probes


def limiter_deck(corner):
    """Limiter AC at balance and its levels at full input, loaded by the core."""
    return (
        deck_head(corner, "limiter")
        + top_cell()
        + f"""

* balanced inputs through 50 ohm, differential AC of 1 V
Vp sp 0 dc {COMMON_MODE} ac 0.5
Vn sn 0 dc {COMMON_MODE} ac 0.5 180
Rp sp inp 50
Rn sn inn 50
Xdut inp inn b3 b2 b1 b0 iref out vdd vldchip 0 cruvel
Xload out vld laser_load

.control
* balance
op
let limiter_p_v = v(xdut.lp)
let limiter_n_v = v(xdut.ln)
let laser_balance_a = i(v.xload.vknee)
print limiter_p_v limiter_n_v laser_balance_a

* response
ac dec 40 10meg 20g
let limiter = v(xdut.lp) - v(xdut.ln)
write limiter.raw limiter

* full input
alter vp dc = {COMMON_MODE + INPUT_AMPLITUDE}
alter vn dc = {COMMON_MODE - INPUT_AMPLITUDE}
op
let limiter_high_v = v(xdut.lp)
let limiter_low_v = v(xdut.ln)
print limiter_high_v limiter_low_v
.endc
.end
"""
    )


def cell_lines(template, nets):
    """One line a cell from a template with {cell}, {net} and {unit}."""
    return "\n".join(template.format(cell=cell, net=net, unit=unit) for cell, (net, unit) in enumerate(zip(nets, CELL_UNITS)))


def core_deck(corner, levels, tails):
    """Core AC at balance, the output pole at balance, the steering transfer and the tails' capacitance."""
    block = CORE_BLOCK.format(lp=levels["limiter_p_v"], ln=levels["limiter_n_v"], x=0)
    return (
        deck_head(corner, "core at balance")
        + block
        + f"""
* test currents into the tails
{cell_lines("Itail{cell} 0 {net} dc 0 ac 0", tails)}

.control
* balance
op
let laser_balance_a = i(v.xload.vknee)
let vmid_v = v(vmid)
let out_balance_v = v(out)
print laser_balance_a vmid_v out_balance_v

* input to gates and laser
ac dec 40 100k 20g
let gate = v(xcore.gp) - v(xcore.gn)
let laser = i(v.xload.vknee)
write core.raw gate laser
"""
        + out_response("out_balance")
        + """
* steering transfer, x is half the gate difference
dc vx -0.45 0.45 0.005
let laser = i(v.xload.vknee)
"""
        + cell_lines("let tail{cell} = v({net})", tails)
        + f"""
write steering.raw laser {" ".join(f"tail{cell}" for cell in range(len(tails)))}

* tail admittance at code 0, where only the keepers flow and each tail is its capacitance
* One ampere a unit into each tail, so that cells in proportion move together.
alter vb3 dc = 0
alter vb2 dc = 0
alter vb1 dc = 0
alter vb0 dc = 0
op
alter @iout[acmag] = 0
{cell_lines("alter @itail{cell}[acmag] = {unit}", tails)}
ac dec 40 10meg 20g
{cell_lines("let tail{cell} = v({net})", tails)}
write tail.raw {" ".join(f"tail{cell}" for cell in range(len(tails)))}
.endc
.end
"""
    )


def state_deck(corner, levels, swing, tails):
    """On and off states: levels and output poles."""
    return (
        deck_head(corner, "core in the on and off states")
        + on_state(levels, swing)
        + """
.control
* on state
op
let laser_on_a = i(v.xload.vknee)
let out_on_v = v(out)
let gate_p_on_v = v(xcore.gp)
let gate_n_on_v = v(xcore.gn)
print laser_on_a out_on_v gate_p_on_v gate_n_on_v
"""
        + cell_lines("let tail_on_{cell}_v = v({net})", tails)
        + f"""
print {" ".join(f"tail_on_{cell}_v" for cell in range(len(tails)))}
"""
        + out_response("out_on")
        + "\n* off state\n"
        + "\n".join(state_alters(levels, swing, on=False))
        + """
op
let laser_off_a = i(v.xload.vknee)
let out_off_v = v(out)
print laser_off_a out_off_v
"""
        + out_response("out_off")
        + """.endc
.end
"""
    )


def follower_deck(corner, levels, swing, main_source, dummy_source, mains):
    """Each follower's sink current and load as its gate starts to fall.

    The main gate falls from the on state and the dummy gate from the off state. The follower's
    source is held at its own level while its input drops to the limiter's low level, so M1 is off
    and the holding source takes the sink's current, and then an AC volt on that source gives the
    load's admittance and the gate's response. With the main follower's source held through a choke,
    so that it floats on the sink in AC, AC currents into the main nodes, one ampere a unit of each
    cell, give the share of their swing that reaches gp.
    """
    cells = range(len(mains))
    lines = [
        deck_head(corner, "follower sinks and loads"),
        on_state(levels, swing),
        "* holding sources on the followers' sources, open until connected",
        f"Rholdp {main_source} holdl {OPEN_RESISTANCE:g}",
        f"Lholdp holdl holdp {SHORT_INDUCTANCE:g}",
        "Vholdp holdp 0 dc 0 ac 0",
        f"Rholdn {dummy_source} holdn {OPEN_RESISTANCE:g}",
        "Vholdn holdn 0 dc 0 ac 0",
        "",
        "* test currents into the main nodes",
        *(f"Imain{cell} 0 {main} dc 0 ac 0" for cell, main in enumerate(mains)),
        "",
        ".control",
    ]
    sides = (("main", "p", main_source, "gp", True, "vlp"), ("dummy", "n", dummy_source, "gn", False, "vln"))
    for side, suffix, source, gate, on, driver in sides:
        lines += [f"* {side} follower", *state_alters(levels, swing, on), "op", f"let source_{side}_v = v({source})", f"print source_{side}_v"]
        lines += [f"alter vhold{suffix} dc = source_{side}_v", f"alter rhold{suffix} = {CLOSED_RESISTANCE:g}", f"alter {driver} dc = {levels['limiter_low_v']}"]
        lines += ["op", f"let sink_{side}_a = -i(vhold{suffix})", f"print sink_{side}_a"]
        lines += ["alter @vlp[acmag] = 0", "alter @vln[acmag] = 0", f"alter @vhold{suffix}[acmag] = 1", "ac dec 40 10meg 20g"]
        lines += [f"let load = -i(vhold{suffix})", f"let gate = v(xcore.{gate})", f"write follower_{side}.raw load gate"]
        lines += [f"alter @vhold{suffix}[acmag] = 0"]
        if on:
            lines += [f"alter lholdp = {CHOKE_INDUCTANCE:g}", *(f"alter @imain{cell}[acmag] = {unit}" for cell, unit in zip(cells, CELL_UNITS)), "ac dec 40 10meg 20g", f"let gate = v(xcore.{gate})"]
            lines += [*(f"let main{cell} = v({main})" for cell, main in enumerate(mains)), f"write follower_miller.raw gate {' '.join(f'main{cell}' for cell in cells)}"]
            lines += [*(f"alter @imain{cell}[acmag] = 0" for cell in cells), f"alter lholdp = {SHORT_INDUCTANCE:g}"]
        lines += [f"alter rhold{suffix} = {OPEN_RESISTANCE:g}", ""]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _on_sweep(frequency, responses, at, missing, owner):
    """The sweep and its complex responses as arrays, checked to cover the frequency at."""
    frequency = numpy.asarray(frequency, dtype=float)
    responses = [numpy.asarray(response, dtype=complex) for response in responses]
    if frequency.ndim != 1 or frequency.size < 2 or any(response.shape != frequency.shape for response in responses):
        raise BenchError(missing)
    if not frequency[0] <= at <= frequency[-1]:
        raise BenchError(f"{owner} sweep does not reach {at:.3g} Hz")
    return (frequency, *responses)


def gate_load(frequency, admittance, gate, at=LOAD_FREQUENCY):
    """Load of a follower's sink referred to the switch gate: Im(Y) / (2 pi f) / |v_gate| at one frequency (F).

    Y is the admittance into the follower's source per volt on it, with M1 off, and v_gate the
    gate's response to that volt, the coupling capacitor's share of it.
    """
    frequency, admittance, gate = _on_sweep(
        frequency, (admittance, gate), at, "a follower's load needs its admittance and gate response on the sweep", "the follower's"
    )
    susceptance = numpy.interp(at, frequency, admittance.imag)
    share = numpy.interp(at, frequency, numpy.abs(gate))
    if not (numpy.isfinite(susceptance) and numpy.isfinite(share) and susceptance > 0 and 0 < share <= 1):
        raise BenchError(f"the follower's source is not a capacitance at {at:.3g} Hz with its gate following")
    return float(susceptance / (2 * math.pi * at) / share)


def gate_share(frequency, gate, main, at=LOAD_FREQUENCY):
    """Share of the main node's swing on the main gate, |v_gate / v_main| at one frequency."""
    frequency, gate, main = _on_sweep(
        frequency, (gate, main), at, "the main gate's share needs the gate's and the main node's responses on the sweep", "the main node's"
    )
    share = float(numpy.interp(at, frequency, numpy.abs(gate)) / numpy.interp(at, frequency, numpy.abs(main)))
    if not (math.isfinite(share) and 0 <= share < 1):
        raise BenchError(f"the main gate follows {share:.3g} of the main node at {at:.3g} Hz, not a share under one")
    return share


def dac_deck(corner, levels, swing):
    """Laser current of every code in the on and off states, each from its own operating point."""
    lines = [deck_head(corner, "DAC levels"), on_state(levels, swing), ".control"]
    for code in range(16):
        lines.append(f"* code {code}")
        for bit in (3, 2, 1, 0):
            lines.append(f"alter vb{bit} dc = {corner.vdd if code >> bit & 1 else 0}")
        for state, on in (("on", True), ("off", False)):
            lines += state_alters(levels, swing, on)
            lines += ["op", f"let laser_{state}_{code}_a = i(v.xload.vknee)", f"print laser_{state}_{code}_a"]
        lines.append("")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def noise_deck(corner, levels, swing):
    """Laser current noise in the on state."""
    return (
        deck_head(corner, "laser current noise in the on state")
        + on_state(levels, swing)
        + """
* laser current as a voltage on sense, 1 V per ampere, noiseless
Hsense sense 0 v.xload.vknee 1

* Sparse, because KLU breaks .noise
.options sparse

.control
op
let laser_on_a = i(v.xload.vknee)
print laser_on_a
noise v(sense) vlp dec 20 1meg 10g 1
setplot noise1
write noise.raw onoise_spectrum
setplot noise2
print all
let noise_total_a = onoise_total
print noise_total_a
.endc
.end
"""
    )


def transient_deck(corner, probes, nodes=()):
    """Whole circuit at full scale, the model's transistor reference, with the laser, the switch currents and some nodes."""
    saved = " ".join(["i(v.xload.vknee)", *probes, *(f"v({node})" for node in nodes)])
    return (
        deck_head(corner, "transistor transient at full scale")
        + top_cell()
        + f"""

* driver and load
Xclk inp inn clock_drive start=2n
Xdut inp inn b3 b2 b1 b0 iref out vdd vldchip 0 cruvel
Xload out vld laser_load

.control
save {saved}
tran {TRANSIENT_MAX_STEP * 1e12:g}p {TRAN_STOP * 1e9:g}n 0 {TRANSIENT_MAX_STEP * 1e12:g}p
write transient.raw {saved}
.endc
.end
"""
    )


def vector(plot, name):
    """A vector by its name, as written or as ngspice renames a derived voltage or current."""
    for key in (name, f"v({name})", f"i({name})"):
        if key.lower() in plot.vectors:
            return plot.vectors[key.lower()]
    return plot.vector(name)


def on_grid(frequency, plot, name):
    """A complex response interpolated onto another sweep, in log frequency."""
    decades = numpy.log10(plot.axis.real)
    values = vector(plot, name)
    target = numpy.log10(frequency)
    if target[0] < decades[0] - 1e-9 or target[-1] > decades[-1] + 1e-9:
        raise BenchError(f"{plot.path}: the sweep does not cover {frequency[0]:.3g} Hz to {frequency[-1]:.3g} Hz")
    return numpy.interp(target, decades, values.real) + 1j * numpy.interp(target, decades, values.imag)


def check_current(name, value, target):
    """Fail a run whose laser current is more than 10% from its intended value."""
    progress(f"{name}: laser {value * 1e3:.3f} mA, intended {target * 1e3:.3f} mA")
    if not abs(value - target) <= CURRENT_TOLERANCE * target:
        raise BenchError(f"{name}: laser current {value * 1e3:.3f} mA is more than 10% from {target * 1e3:.3f} mA")


def simulate(corner, name, text, expected=()):
    """Write a deck into the run folder and run it."""
    path = corner.folder / f"{name}.sp"
    path.write_text(text)
    progress(f"{name}: running ngspice")
    return spice.run(path, expected)


def progress(message):
    """Report a step of the bench."""
    print(f"model: {message}", flush=True)


def characterise(corner):
    """Run the block simulations and build the model of the corner."""
    full_scale = model.FULL_SCALE_CODE * model.STEP

    # Run the limiter, loaded by the core, at balance and at full input.
    levels = simulate(corner, "limiter", limiter_deck(corner), ["limiter_p_v", "limiter_n_v", "laser_balance_a", "limiter_high_v", "limiter_low_v"])
    check_current("limiter at balance", levels["laser_balance_a"], PRE_BIAS + full_scale / 2)
    limiter_plot = raw.read(corner.folder / "limiter.raw")
    frequency = limiter_plot.axis.real
    limiter_response = vector(limiter_plot, "limiter")
    limiter_gain = float(numpy.abs(numpy.interp(model.FIT_REFERENCE, frequency, numpy.abs(limiter_response))))
    limiter_swing = levels["limiter_high_v"] - levels["limiter_low_v"]
    if limiter_swing <= 0:
        raise BenchError(f"limiter: full input gives {limiter_swing:.3f} V differential, not a positive swing")

    # Name the steering cells' tails and main nodes.
    netlist = corner.netlist.read_text()
    tails, mains = cell_nets(netlist)
    cells = range(len(CELL_UNITS))

    # Run the core at balance for its gates, coupling, output pole, steering transfer and tails.
    balance = simulate(corner, "core", core_deck(corner, levels, tails), ["laser_balance_a", "vmid_v", "out_balance_v"])
    check_current("core at balance", balance["laser_balance_a"], PRE_BIAS + full_scale / 2)
    core_plot = raw.read(corner.folder / "core.raw")
    gate_response = vector(core_plot, "gate")
    follower_gain = float(numpy.interp(model.FIT_REFERENCE, core_plot.axis.real, numpy.abs(gate_response)))
    corner_frequency = model.coupling_corner(core_plot.axis.real, gate_response)
    input_response = limiter_response * on_grid(frequency, core_plot, "gate")
    input_pole = model.equivalent_pole(frequency, input_response)
    input_frequency, input_q = model.second_order_fit(frequency, input_response)
    out_plot = raw.read(corner.folder / "out_balance.raw")
    output_pole_balance = model.equivalent_pole(out_plot.axis.real, vector(out_plot, "laser"))
    steering_plot = raw.read(corner.folder / "steering.raw")
    steering_gate = 2 * steering_plot.axis.real
    steering_current = vector(steering_plot, "laser").real
    span = steering_current[-1] - steering_current[0]
    if not span > 0:
        raise BenchError("steering: the laser current does not rise with the gate difference")
    steering_share = (steering_current - steering_current[0]) / span
    cell_tails = [vector(steering_plot, f"tail{cell}").real for cell in cells]
    steering_tail = cell_average(cell_tails)
    tail_plot = raw.read(corner.folder / "tail.raw")
    tail_capacitance, tail_per_unit = summed_capacitance(tail_plot.axis.real, [vector(tail_plot, f"tail{cell}") for cell in cells], TAIL_FREQUENCY, "tails")
    progress(f"limiter gain {limiter_gain:.3f}, swing {limiter_swing:.3f} V, follower gain {follower_gain:.3f}")
    progress(f"input response: {input_frequency / 1e6:.0f} MHz with Q {input_q:.3f}, 3 dB at {input_pole / 1e6:.0f} MHz")
    progress(f"output pole at balance {output_pole_balance / 1e6:.0f} MHz, coupling corner {corner_frequency / 1e6:.2f} MHz")
    progress(f"tail capacitance {tail_capacitance * 1e12:.3f} pF, gates at {balance['vmid_v']:.4f} V")
    progress(f"tails: {spread_text(tail_per_unit, 1e15, 'fF a unit')}, within {1e3 * cell_spread(cell_tails):.2f} mV of their mean through the steering sweep")

    # Run the on and off states at the gate levels that the limiter's swing gives.
    swing = follower_gain * limiter_swing / 2
    states = simulate(corner, "states", state_deck(corner, levels, swing, tails), ["laser_on_a", "out_on_v", "gate_p_on_v", "gate_n_on_v", "laser_off_a", "out_off_v"])
    progress(f"on state: gates {states['gate_p_on_v']:.3f} V and {states['gate_n_on_v']:.3f} V, out {states['out_on_v']:.3f} V")
    check_current("on state", states["laser_on_a"], PRE_BIAS + full_scale)
    on_plot = raw.read(corner.folder / "out_on.raw")
    output_pole_on = model.equivalent_pole(on_plot.axis.real, vector(on_plot, "laser"))
    off_plot = raw.read(corner.folder / "out_off.raw")
    output_pole_off = model.equivalent_pole(off_plot.axis.real, vector(off_plot, "laser"))
    progress(f"output pole {output_pole_off / 1e6:.0f} MHz with the laser off, {output_pole_on / 1e6:.0f} MHz with it on")

    # Hold the main nodes in the off state for the cascodes' curve, the nodes' capacitance and their coupling to out.
    parameters = {"limiter_high": levels["limiter_high_v"], "limiter_low": levels["limiter_low_v"], "gate_swing": swing}
    points = range(1, COUPLING_POINTS + 1)
    names = ["main_off_v", "out_off_v", "laser_off_a"] + [f"main_off_{cell}_v" for cell in cells] + [f"{quantity}_{index}" for index in points for quantity in ("coupling_level", "coupling", "main_held")]
    held = simulate(corner, "main_node", block_deck(corner, "main_node", parameters, netlist), names)
    check_current("main node, off state", held["laser_off_a"], PRE_BIAS)
    main = main_stage(corner, held, states["laser_on_a"])

    # Run each follower as its gate starts to fall, for its sink current and its load.
    sources = [inner_node(netlist, instance, "source") for instance in ("xfp", "xfn")]
    names = [f"{quantity}_{side}_{unit}" for side in ("main", "dummy") for quantity, unit in (("source", "v"), ("sink", "a"))]
    followers = simulate(corner, "followers", follower_deck(corner, levels, swing, *sources, mains), names)
    sinks, loads = {}, {}
    for side in ("main", "dummy"):
        sinks[side] = followers[f"sink_{side}_a"]
        if not sinks[side] > 0:
            raise BenchError(f"followers: the {side} sink draws {sinks[side] * 1e3:.3f} mA with M1 off, not a positive current")
        plot = raw.read(corner.folder / f"follower_{side}.raw")
        loads[side] = gate_load(plot.axis.real, vector(plot, "load"), vector(plot, "gate"))
        progress(f"{side} follower: source at {followers[f'source_{side}_v']:.3f} V, sink {sinks[side] * 1e3:.3f} mA, load {loads[side] * 1e12:.3f} pF at the gate, slew {sinks[side] / loads[side] / 1e9:.2f} V/ns")

    plot = raw.read(corner.folder / "follower_miller.raw")
    responses = [vector(plot, f"main{cell}") for cell in cells]
    main["main_gate_share"] = gate_share(plot.axis.real, vector(plot, "gate"), cell_average(responses))
    shares = [gate_share(plot.axis.real, vector(plot, "gate"), response) for response in responses]
    progress(f"main gate: {main['main_gate_share']:.3f} of the main nodes' swing with M1 off, {spread_text(shares, 1, 'against each cell')}")

    # Read the DAC levels of every code.
    names = [f"laser_{state}_{code}_a" for code in range(16) for state in ("on", "off")]
    dac = simulate(corner, "dac", dac_deck(corner, levels, swing), names)
    code_on = numpy.array([dac[f"laser_on_{code}_a"] for code in range(16)])
    code_off = numpy.array([dac[f"laser_off_{code}_a"] for code in range(16)])
    for code in range(16):
        check_current(f"code {code} on", code_on[code], PRE_BIAS + code * model.STEP)
        check_current(f"code {code} off", code_off[code], PRE_BIAS)

    # Estimate the noise in the on state.
    noise = simulate(corner, "noise", noise_deck(corner, levels, swing), ["laser_on_a", "noise_total_a"])
    check_current("noise run", noise["laser_on_a"], PRE_BIAS + full_scale)
    negative = negative_noise(corner.folder / "noise.log")
    if negative:
        raise BenchError(f"noise: negative output noise from {', '.join(negative[:3])}, so .noise reads low")
    noise_plot = raw.read(corner.folder / "noise.raw")
    noise_density = vector(noise_plot, "onoise_spectrum").real

    return model.Model(
        limiter_gain=limiter_gain,
        limiter_swing=limiter_swing,
        input_frequency=input_frequency,
        input_q=input_q,
        follower_gain=follower_gain,
        steering_gate=steering_gate,
        steering_share=steering_share,
        steering_tail=steering_tail,
        gate_bias=balance["vmid_v"],
        tail_capacitance=tail_capacitance,
        output_pole_off=output_pole_off,
        output_pole_on=output_pole_on,
        output_pole_balance=output_pole_balance,
        code_on=code_on,
        code_off=code_off,
        noise_frequency=noise_plot.axis.real,
        noise_density=noise_density,
        coupling_corner=corner_frequency,
        sink_main=sinks["main"],
        sink_dummy=sinks["dummy"],
        load_main=loads["main"],
        load_dummy=loads["dummy"],
        **main,
    )


def main_stage(corner, held, laser_on):
    """The main nodes' parameters from their deck as one aggregate node: the held sweep, the off-state capacitance and the coupling to out."""
    cells = range(len(CELL_UNITS))

    # Read the held sweep and check that it spans the laser's on and off states.
    sweep = raw.read(corner.folder / "main_sweep.raw")
    voltage = sweep.axis.real
    node = vector(sweep, "node").real
    laser = vector(sweep, "laser").real
    if voltage.size < 8 or numpy.any(numpy.diff(voltage) <= 0):
        raise BenchError("main node: the held sweep does not rise in 8 or more steps")
    if not (laser[0] > laser_on and voltage[-1] > held["main_off_v"]):
        raise BenchError(f"main node: the held sweep gives {laser[0] * 1e3:.3f} mA at {voltage[0]:.2f} V and ends at {voltage[-1]:.3f} V, short of the on state or the off level")

    # Take the capacitance of the free nodes at MAIN_FREQUENCY.
    plot = raw.read(corner.folder / "main_node.raw")
    capacitance, per_unit = summed_capacitance(plot.axis.real, [vector(plot, f"main{cell}") for cell in cells], MAIN_FREQUENCY, "main nodes")
    offs = [held[f"main_off_{cell}_v"] for cell in cells]
    progress(f"main nodes: {spread_text(per_unit, 1e15, 'fF a unit')}, off levels within {1e3 * cell_spread(offs):.2f} mV of their mean")

    # Put the coupling on the sweep's levels.
    points = range(1, COUPLING_POINTS + 1)
    levels = numpy.array([held[f"coupling_level_{index}"] for index in points])
    coupling = numpy.array([held[f"coupling_{index}"] for index in points])
    loaded = numpy.array([held[f"main_held_{index}"] for index in points])
    if numpy.any(numpy.diff(levels) <= 0):
        raise BenchError("main node: the coupling runs' levels do not rise")

    # Report the swing, the capacitance across it and the charge that the coupling moves.
    on_level = float(numpy.interp(laser_on, laser[::-1], voltage[::-1]))
    swing = (levels >= on_level) & (levels <= held["main_off_v"])
    grid = numpy.linspace(on_level, held["main_off_v"], 200)
    charge = numpy.trapezoid(numpy.interp(grid, levels, coupling), grid)
    progress(f"main node: {on_level:.3f} V on, {held['main_off_v']:.3f} V off, {capacitance * 1e12:.3f} pF off")
    if numpy.any(swing):
        progress(f"main node held across the swing: {loaded[swing].min() * 1e12:.3f} to {loaded[swing].max() * 1e12:.3f} pF, coupling to out {coupling[swing].min() * 1e15:+.1f} to {coupling[swing].max() * 1e15:+.1f} fF")
    progress(f"main node: the coupling to out moves {charge * 1e15:+.1f} fC over the swing")
    return {
        "main_voltage": voltage,
        "main_current": node,
        "main_laser": laser,
        "main_coupling": numpy.interp(voltage, levels, coupling),
        "main_capacitance": capacitance,
    }


def negative_noise(log_path):
    """Devices whose integrated output noise in the .noise summary is negative or NaN.

    The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, which would pull the total low.
    """
    found = []
    for line in log_path.read_text().splitlines():
        match = NOISE_TERM.match(line)
        if match:
            try:
                if not float(match[2]) >= 0:
                    found.append(match[1])
            except ValueError:
                found.append(match[1])
    return found


def transistor_edges(corner):
    """Edges of the laser current and of the main switches' summed current in the whole circuit's transient.

    Returns the laser's edges, the summed switch current's edges and, to show how closely the
    cells move together, each cell's switch edges per unit and the largest distance of a cell's
    main node, tail and switch current per unit from the aggregate cell's over the measured periods.
    """
    netlist = corner.netlist.read_text()
    probes = switch_probe(netlist)
    tails, mains = cell_nets(netlist)
    nodes = [f"xdut.{net}" for net in tails + mains]
    simulate(corner, "transient", transient_deck(corner, probes, nodes))
    plot = raw.read(corner.folder / "transient.raw")
    time = plot.axis.real
    laser = edges.measure(time, vector(plot, "i(v.xload.vknee)").real, TRAN_START, model.PERIOD, PERIODS)

    # Sum the cells' switch currents.
    currents = [vector(plot, name).real for name in probes]
    switched = edges.measure(time, sum(currents), TRAN_START, model.PERIOD, PERIODS)

    # Compare each cell with the aggregate.
    window = (time >= TRAN_START) & (time <= TRAN_STOP)
    per_unit = [current / unit for current, unit in zip(currents, CELL_UNITS)]
    cells = {
        "edges": [edges.measure(time, current, TRAN_START, model.PERIOD, PERIODS) for current in per_unit],
        "main_v": cell_spread([vector(plot, net).real[window] for net in nodes[len(tails) :]]),
        "tail_v": cell_spread([vector(plot, net).real[window] for net in nodes[: len(tails)]]),
        "switch": cell_spread([current[window] for current in per_unit]) / (switched.periods[0].high / sum(CELL_UNITS)),
    }
    if not cells["switch"] <= CELL_TOLERANCE:
        raise BenchError(f"transient: a cell's switch current a unit strays {100 * cells['switch']:.1f}% of its high level from the aggregate's, over {100 * CELL_TOLERANCE:g}%, so the cells do not move together")
    return laser, switched, cells


def figure(name, value):
    """Print a figure for signoff."""
    print(f"{name} = {value:.6g}", flush=True)


def depth_record(driver, current):
    """Cyclic depth error of the modelled full-scale current, with the .noise estimate as seeded noise."""

    # Take the last modelled period on a coarser grid.
    stride = model.SAMPLES_PER_PERIOD // DEPTH_SAMPLES
    period = current[-model.SAMPLES_PER_PERIOD - 1 : -1 : stride]

    # Demodulate at distances across the range.
    density = model.noise_in_band(driver.noise_frequency, driver.noise_density, *NOISE_BAND)
    sweep = depth.cyclic_error(depth_grid(), period, model.CLOCK_FREQUENCY, depth_distances(), density, RECORD_PERIODS, NOISE_SEED)
    return density, sweep


def burst_record(driver, density):
    """Depth error of a record that begins as the clock restarts from rest at full scale.

    The code is held through the rest, so the laser rests at the balance level, and the record
    takes the same distances, length, noise and seed as the settled one. Its reference is the
    record of the burst's own last period, which carries the coupling's droop that the settled
    model leaves out. Calibration on settled records removes only the reference's offset, so
    the burst record's error is taken about that offset. Returns the burst's periods, the rest
    level, the low levels in the restart bench's windows, the offset shift (m), the error and
    the reference's cyclic error (% of the range).
    """

    # Model the burst until the coupling offset has gone, and past the last window.
    last_window = max(stop for _, stop in BURST_WINDOWS.values())
    periods = max(model.settling_periods(driver.coupling_corner, BURST_RESIDUE), math.ceil(last_window / model.PERIOD))
    if periods > RECORD_PERIODS:
        raise BenchError(f"a burst of {periods} periods is longer than the depth record of {RECORD_PERIODS}")
    progress(f"burst: {periods} periods to a residue of {BURST_RESIDUE:g} at a coupling corner of {driver.coupling_corner / 1e6:.2f} MHz")
    rest, time, current = model.burst_current(driver, periods)

    # Read the low levels in the restart bench's windows.
    lows = {name: float(numpy.mean(current[(time >= start) & (time <= stop)])) for name, (start, stop) in BURST_WINDOWS.items()}

    # Demodulate the record from its first edge, and its last period repeated.
    stride = model.SAMPLES_PER_PERIOD // DEPTH_SAMPLES
    rows = current.reshape(periods, model.SAMPLES_PER_PERIOD)[:, ::stride]
    grid, distances = depth_grid(), depth_distances()
    sweep = depth.burst_error(grid, rows, numpy.full(DEPTH_SAMPLES, rest), model.CLOCK_FREQUENCY, distances, density, RECORD_PERIODS, NOISE_SEED)
    reference = depth.cyclic_error(grid, rows[-1], model.CLOCK_FREQUENCY, distances, density, RECORD_PERIODS, NOISE_SEED)

    # Take the errors about the reference's offset.
    shift = (sweep.offset - reference.offset + sweep.range / 2) % sweep.range - sweep.range / 2
    error_pct = 100 * float(numpy.max(numpy.abs(sweep.errors + shift))) / sweep.range
    return periods, rest, lows, shift, error_pct, reference.error_pct


def depth_grid():
    """Time grid of one period of the depth record."""
    return numpy.arange(DEPTH_SAMPLES) * (model.PERIOD / DEPTH_SAMPLES)


def depth_distances():
    """Target distances across the unambiguous range."""
    return numpy.arange(DISTANCE_POINTS) / DISTANCE_POINTS * depth.unambiguous_range(model.CLOCK_FREQUENCY)


def main():
    """Command line: python3 -m cruvel.characterise, under signoff; return the exit status."""
    try:
        corner = corner_from_environment()
        progress(f"corner {corner.name}, {corner.vdd} V, {corner.temperature} C, in {corner.folder}")
        driver = characterise(corner)
        measured, switch_measured, cells = transistor_edges(corner)
        time, switched = model.switch_current(driver)
        current = model.output_current(driver, time, switched)
        modelled = model.measure_edges(time, current)
        switch_edges = model.measure_edges(time, switched)
        balance_only = model.measure_edges(time, model.output_current(driver, time, switched, poles=(driver.output_pole_balance,) * 2))
        on_state_only = model.measure_edges(time, model.output_current(driver, time, switched, poles=(driver.output_pole_on,) * 2))
        density, sweep = depth_record(driver, current)
        burst_periods, rest, lows, shift, burst_pct, coupled_pct = burst_record(driver, density)
        errors = model.dac_errors(driver.code_on, driver.code_off)
    except (BenchError, spice.SimulationError, raw.RawError, model.ModelError, edges.EdgeError, depth.DepthError) as error:
        print(f"Error: model: {error}", file=sys.stderr)
        return 1

    # Report the codes and the edges.
    for code in range(16):
        progress(f"code {code}: on {driver.code_on[code] * 1e3:.4f} mA, off {driver.code_off[code] * 1e3:.4f} mA, error {errors[code]:+.2f}%")
    rise, fall = measured.rise[0], measured.fall[0]
    for name, result in (("as built", modelled), ("balance-only pole", balance_only), ("on-state pole", on_state_only), ("transistors", measured)):
        progress(f"{name}: rise {result.rise[0] * 1e12:.1f} ps ({100 * (result.rise[0] - rise) / rise:+.1f}%), fall {result.fall[0] * 1e12:.1f} ps ({100 * (result.fall[0] - fall) / fall:+.1f}%)")
    switch_rise = switch_measured.rise[0]
    for name, result in (("model", switch_edges), ("transistors", switch_measured)):
        progress(f"switch current, {name}: rise {result.rise[0] * 1e12:.1f} ps, fall {result.fall[0] * 1e12:.1f} ps, high {result.periods[0].high * 1e3:.3f} mA")
    for cell, result in enumerate(cells["edges"]):
        progress(f"cell {cell} switch, transistors: rise {result.rise[0] * 1e12:.1f} ps, fall {result.fall[0] * 1e12:.1f} ps, high {result.periods[0].high * 1e3:.3f} mA a unit")
    progress(f"cells against their aggregate: main nodes within {cells['main_v'] * 1e3:.2f} mV, tails within {cells['tail_v'] * 1e3:.2f} mV, switch current a unit within {100 * cells['switch']:.2f}% of its high level")
    progress(f"depth: noise {density * 1e12:.1f} pA per root Hz, cyclic error {sweep.error_pct:.3f}% of {sweep.range:.4f} m")
    progress(
        f"burst start: rest {rest * 1e3:.3f} mA, low level {lows['burst_low_50ns_ma'] * 1e3:.3f} mA at 50 ns and"
        f" {lows['burst_low_100ns_ma'] * 1e3:.3f} mA at 100 ns, offset {shift * 1e3:+.3f} mm from the settled record's,"
        f" error {burst_pct:.3f}% about the settled offset; settled with the coupling's droop {coupled_pct:.3f}%"
    )

    # Keep a record of the run for the datasheet plots.
    record = {
        "corner": corner.name,
        "model": driver.to_record(),
        "modelled_period": {"time": (time[-model.SAMPLES_PER_PERIOD - 1 :] - time[-model.SAMPLES_PER_PERIOD - 1]).tolist(), "current": current[-model.SAMPLES_PER_PERIOD - 1 :].tolist()},
        "depth": {"distances": sweep.distances.tolist(), "errors": sweep.errors.tolist(), "error_pct": sweep.error_pct, "noise_density": density},
        "burst": {"periods": burst_periods, "rest": rest, "offset_shift": shift, "error_pct": burst_pct, "coupled_error_pct": coupled_pct, **{name: level * 1e3 for name, level in lows.items()}},
    }
    (corner.folder / "model.json").write_text(json.dumps(record))

    # Print the figures.
    figure("rise_error_pct", 100 * abs(modelled.rise[0] - rise) / rise)
    figure("rise_error_balance_pct", 100 * abs(balance_only.rise[0] - rise) / rise)
    figure("rise_error_onstate_pct", 100 * abs(on_state_only.rise[0] - rise) / rise)
    figure("rise_model_ps", modelled.rise[0] * 1e12)
    figure("rise_transistor_ps", rise * 1e12)
    figure("rise_linear_ps", model.linear_rise(driver) * 1e12)
    figure("fall_error_pct", 100 * abs(modelled.fall[0] - fall) / fall)
    figure("fall_model_ps", modelled.fall[0] * 1e12)
    figure("fall_transistor_ps", fall * 1e12)
    figure("switch_rise_error_pct", 100 * abs(switch_edges.rise[0] - switch_rise) / switch_rise)
    figure("switch_rise_model_ps", switch_edges.rise[0] * 1e12)
    figure("switch_rise_transistor_ps", switch_rise * 1e12)
    figure("switch_fall_transistor_ps", switch_measured.fall[0] * 1e12)
    figure("cell_rise_spread_ps", numpy.ptp([result.rise[0] for result in cells["edges"]]) * 1e12)
    figure("cell_fall_spread_ps", numpy.ptp([result.fall[0] for result in cells["edges"]]) * 1e12)
    figure("cell_main_spread_mv", cells["main_v"] * 1e3)
    figure("cell_tail_spread_mv", cells["tail_v"] * 1e3)
    figure("cell_switch_spread_pct", 100 * cells["switch"])
    figure("input_bandwidth_mhz", driver.input_bandwidth / 1e6)
    figure("input_frequency_mhz", driver.input_frequency / 1e6)
    figure("input_q", driver.input_q)
    figure("output_pole_off_mhz", driver.output_pole_off / 1e6)
    figure("output_pole_on_mhz", driver.output_pole_on / 1e6)
    figure("output_pole_balance_mhz", driver.output_pole_balance / 1e6)
    figure("coupling_corner_mhz", driver.coupling_corner / 1e6)
    figure("sink_main_ma", driver.sink_main * 1e3)
    figure("sink_dummy_ma", driver.sink_dummy * 1e3)
    figure("load_main_pf", driver.load_main * 1e12)
    figure("load_dummy_pf", driver.load_dummy * 1e12)
    figure("switch_fall_model_ps", switch_edges.fall[0] * 1e12)
    figure("main_capacitance_pf", driver.main_capacitance * 1e12)
    figure("tail_capacitance_pf", driver.tail_capacitance * 1e12)
    figure("pre_bias_ma", driver.pre_bias * 1e3)
    figure("dac_error_max_pct", float(numpy.max(numpy.abs(errors))))
    figure("noise_density_pa", density * 1e12)
    figure("depth_error_pct", sweep.error_pct)
    figure("depth_error_burst_pct", burst_pct)
    figure("depth_error_coupled_pct", coupled_pct)
    figure("burst_offset_mm", shift * 1e3)
    for name, level in lows.items():
        figure(name, level * 1e3)
    return 0


if __name__ == "__main__":
    sys.exit(main())
