"""Overstress check of 1.8 V devices."""

import argparse
import re
import sys
from dataclasses import dataclass
from itertools import combinations
from pathlib import Path

import numpy

from cruvel import raw
from cruvel.edges import worst
from cruvel.notation import spice_number


KIT_PREFIX = "sky130_fd_pr__"

LOW_VOLTAGE_MARK = "_01v8"

DEFAULT_LIMIT = 1.98

FIGURE = "stress_worst_v"

# ngspice's default reltol and vntol: a node voltage is only converged to within
# RELTOL * |V| + VNTOL, so a device on a 1.98 V rail reads a little over 1.98 V.
RELTOL = 1e-3

VNTOL = 1e-6

GROUNDS = ("0", "gnd")

TERMINALS = ("d", "g", "s", "b")

INCLUDE_DEPTH = 20

HIERARCHY_DEPTH = 50

INLINE_COMMENT = re.compile(r"(\s\$(\s.*)?$)|;.*$")

SPACED_EQUALS = re.compile(r"\s*=\s*")


class StressError(ValueError):
    """A deck or raw file the overstress check cannot use."""


@dataclass(frozen=True)
class Instance:
    """One X or M line: its name, nodes and model."""

    name: str
    nodes: tuple
    model: str
    source: str


@dataclass(frozen=True)
class Subcircuit:
    """One .subckt block."""

    name: str
    ports: tuple
    instances: tuple


@dataclass(frozen=True)
class Netlist:
    """Top-level instances, subcircuit definitions and global nodes."""

    instances: tuple
    subcircuits: dict
    global_nodes: frozenset


@dataclass(frozen=True)
class Device:
    """One flattened kit device with the flat names of its four terminals."""

    name: str
    model: str
    terminals: tuple


@dataclass(frozen=True)
class DeviceStress:
    """The largest voltage between two terminals of one device."""

    device: Device
    voltage: float
    pair: tuple
    time: float


def read_netlist(deck):
    """Read a top-level deck and the files it includes into a netlist."""

    # Read the deck's logical lines, includes expanded, the title line dropped.
    lines = _logical_lines(Path(deck), top=True, depth=0)

    # Sort the lines into top-level instances and subcircuits.
    top = []
    subcircuits = {}
    global_nodes = set()
    current = None
    for line, source in lines:
        words = _split_words(line)
        keyword = words[0].lower()

        # Open a subcircuit: name, ports, then parameters.
        if keyword == ".subckt":
            if current is not None:
                raise StressError(f"{source}: nested .subckt is not supported")
            if len(words) < 2:
                raise StressError(f"{source}: .subckt without a name")
            ports = []
            for word in words[2:]:
                if "=" in word or word.lower() == "params:":
                    break
                ports.append(word.lower())
            current = {"name": words[1].lower(), "ports": tuple(ports), "instances": [], "source": source}
            continue

        # Close a subcircuit and keep it, unless it is a kit model's own wrapper.
        # Keep the first of two definitions, because ngspice ignores a redefinition.
        if keyword == ".ends":
            if current is None:
                raise StressError(f"{source}: .ends without .subckt")
            name = current["name"]
            if not name.startswith(KIT_PREFIX) and name not in subcircuits:
                subcircuits[name] = Subcircuit(name, current["ports"], tuple(current["instances"]))
            current = None
            continue

        # Collect global nodes.
        if keyword == ".global":
            global_nodes.update(word.lower() for word in words[1:])
            continue

        # Keep X and M instances outside the kit's own blocks; other lines do not shape the hierarchy.
        inside_kit = current is not None and current["name"].startswith(KIT_PREFIX)
        if keyword[0] in ("x", "m") and not inside_kit:
            instance = _read_instance(words, source)
            (current["instances"] if current is not None else top).append(instance)

    # Require every block closed and something to check.
    if current is not None:
        raise StressError(f"{current['source']}: .subckt {current['name']!r} has no .ends")
    if not top:
        raise StressError(f"{deck}: the deck has no X instance")
    return Netlist(tuple(top), subcircuits, frozenset(global_nodes))


def flatten(netlist):
    """List the kit devices of the hierarchy with their flat terminal node names."""
    devices = []
    _flatten(netlist, netlist.instances, "", {}, devices, ())
    return devices


def check(plot, devices):
    """Return the stress of each 1.8 V device, failing on a node absent from the plot."""

    # Require a real transient plot.
    if plot.complex or plot.names[0] != "time":
        raise StressError(f"{plot.path}: plot {plot.plotname!r} is not a transient run")
    zero = numpy.zeros(plot.points)

    # Find the largest voltage between any two terminals of each 1.8 V device.
    results = []
    for device in devices:
        if LOW_VOLTAGE_MARK not in device.model:
            continue
        voltages = [zero if node is None else _node_voltage(plot, node, device) for node in device.terminals]
        best = None
        for first, second in combinations(range(len(TERMINALS)), 2):
            difference = numpy.abs(voltages[first] - voltages[second])
            index = int(numpy.argmax(difference))
            if best is None or difference[index] > best[0]:
                best = (float(difference[index]), (TERMINALS[first], TERMINALS[second]), float(plot.axis[index]))
        results.append(DeviceStress(device, best[0], best[1], best[2]))

    # Refuse a deck with no 1.8 V device: the check would have nothing to judge.
    if not results:
        raise StressError("no 1.8 V device (model with _01v8) in the deck")
    return results


def over_threshold(limit):
    """Voltage above which a device is over the limit, beyond the simulator's tolerance."""
    return limit * (1 + RELTOL) + VNTOL


def worst_stress(results):
    """Return the most stressed device."""
    _, index = worst([result.voltage for result in results])
    return results[index]


def run(raw_path, deck, limit, out=None, err=None, figure=FIGURE, report=False):
    """Run the check and print its figure; return the exit status.

    With report, the figure NAME_margin_mv is printed too, the room between the worst voltage and
    the limit with the solver's tolerance, and an overstressed device leaves the exit status at 0,
    so that a row judges it.
    """

    # Print to the process's streams unless told otherwise.
    out = out or sys.stdout
    err = err or sys.stderr

    # Read both inputs and check the devices.
    try:
        devices = flatten(read_netlist(deck))
        plot = raw.read(raw_path)
        results = check(plot, devices)
    except (StressError, raw.RawError) as error:
        print(f"Error: stress: {error}", file=err)
        return 2

    # Print the worst device and the figure.
    over = [result for result in results if result.voltage > over_threshold(limit)]
    top = worst_stress(results)
    print(
        f"stress: {len(results)} devices of 1.8 V checked against {limit:g} V"
        f" (over above {over_threshold(limit):.6g} V, the solver's tolerance)",
        file=err,
    )
    print(
        f"stress: worst device {top.device.name} ({top.device.model}),"
        f" {top.pair[0]}-{top.pair[1]} {top.voltage:.4f} V at {top.time:.6g} s",
        file=err,
    )
    print(f"{figure} = {top.voltage:.6g}", file=out)
    if report:
        print(f"{figure.removesuffix('_v')}_margin_mv = {1e3 * (over_threshold(limit) - top.voltage):.6g}", file=out)

    # Fail when any device is over the limit, naming each one.
    if over:
        for result in over:
            print(
                f"stress: over {limit:g} V: {result.device.name} ({result.device.model}),"
                f" {result.pair[0]}-{result.pair[1]} {result.voltage:.4f} V at {result.time:.6g} s",
                file=err,
            )
        if report:
            print(f"stress: {len(over)} devices of 1.8 V over {limit:g} V, left to the row on the figure", file=err)
            return 0
        print(f"Error: stress: {len(over)} devices of 1.8 V over {limit:g} V", file=err)
        return 1
    return 0


def main(arguments=None):
    """Command line: python3 -m cruvel.stress RAW DECK [--limit VOLTS]."""

    # Read the arguments.
    parser = argparse.ArgumentParser(prog="python3 -m cruvel.stress", description="Overstress check of 1.8 V devices.")
    parser.add_argument("raw", help="ngspice transient raw file")
    parser.add_argument("deck", help="top-level deck that was simulated")
    parser.add_argument("--limit", type=spice_number, default=DEFAULT_LIMIT, help="volts (default 1.98)")
    options = parser.parse_args(arguments)
    return run(options.raw, options.deck, options.limit)


def _logical_lines(path, top, depth):
    """Return (line, source) pairs with continuations joined and comments, control blocks and includes handled."""

    # Read the file.
    if depth > INCLUDE_DEPTH:
        raise StressError(f"{path}: includes nest deeper than {INCLUDE_DEPTH}")
    try:
        text = path.read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise StressError(f"{path}: cannot read: {error}") from None

    # Join continuation lines, skipping comments and blank lines between them.
    joined = []
    for number, physical in enumerate(text.splitlines(), start=1):
        if top and number == 1:
            continue
        stripped = physical.strip()
        if not stripped or stripped.startswith("*"):
            continue
        stripped = INLINE_COMMENT.sub("", stripped).strip()
        if stripped.startswith("+"):
            if not joined:
                raise StressError(f"{path}:{number}: continuation line with nothing to continue")
            joined[-1][0] = joined[-1][0] + " " + stripped[1:].strip()
            continue
        if stripped:
            joined.append([stripped, f"{path}:{number}"])

    # Drop control blocks, stop at .end and expand includes.
    lines = []
    in_control = False
    for line, source in joined:
        keyword = line.split()[0].lower()
        if keyword == ".control":
            in_control = True
            continue
        if keyword == ".endc":
            in_control = False
            continue
        if in_control:
            continue
        if keyword == ".end":
            break
        if keyword in (".include", ".inc"):
            name = line.split(None, 1)[1].strip() if len(line.split()) > 1 else ""
            name = name.strip("'\"")
            if not name:
                raise StressError(f"{source}: .include without a file")
            included = Path(name) if Path(name).is_absolute() else path.parent / name
            if not included.is_file():
                raise StressError(f"{source}: included file {included} does not exist")
            lines.extend(_logical_lines(included, top=False, depth=depth + 1))
            continue
        lines.append((line, source))
    return lines


def _split_words(line):
    """Split a line into words, keeping braces and quotes whole and name=value together."""

    # Close up spaces around equals signs.
    line = SPACED_EQUALS.sub("=", line)

    # Split at spaces outside braces and quotes.
    words = []
    word = ""
    depth = 0
    quote = None
    for character in line:
        if quote:
            quote = None if character == quote else quote
        elif character in "'\"":
            quote = character
        elif character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
        elif character.isspace() and depth == 0:
            if word:
                words.append(word)
            word = ""
            continue
        word += character
    if word:
        words.append(word)
    return words


def _read_instance(words, source):
    """Read an X or M line: nodes up to the model, the last word that is not a parameter."""

    # Drop the parameters: name=value words and everything after params:.
    plain = []
    for word in words[1:]:
        if word.lower() == "params:":
            break
        if "=" not in word:
            plain.append(word.lower())

    # Take the model from the end for X, and after four nodes for M.
    name = words[0].lower()
    if name.startswith("m"):
        if len(plain) < 5:
            raise StressError(f"{source}: device {name!r} needs four nodes and a model")
        return Instance(name, tuple(plain[:4]), plain[4], source)
    if len(plain) < 1:
        raise StressError(f"{source}: instance {name!r} has no subcircuit name")
    return Instance(name, tuple(plain[:-1]), plain[-1], source)


def _flatten(netlist, instances, prefix, nets, devices, stack):
    """Walk instances under prefix, mapping local nodes to flat ones."""

    # Refuse a hierarchy that never ends.
    if len(stack) > HIERARCHY_DEPTH:
        raise StressError(f"the hierarchy is deeper than {HIERARCHY_DEPTH}: {' > '.join(stack)}")

    for instance in instances:

        # Name the instance and its nodes in the flat hierarchy.
        flat_name = prefix + instance.name
        flat_nodes = tuple(_flat_node(netlist, node, prefix, nets) for node in instance.nodes)

        # Keep a kit device with its first four nodes.
        if instance.model.startswith(KIT_PREFIX):
            if len(flat_nodes) < len(TERMINALS) and LOW_VOLTAGE_MARK in instance.model:
                raise StressError(f"{instance.source}: device {instance.name!r} has fewer than four nodes")
            devices.append(Device(flat_name, instance.model, flat_nodes[: len(TERMINALS)]))
            continue

        # Skip an M device of a model outside the kit.
        if instance.name.startswith("m"):
            continue

        # Descend into a subcircuit, its ports mapped to the parent's nets.
        subcircuit = netlist.subcircuits.get(instance.model)
        if subcircuit is None:
            raise StressError(f"{instance.source}: instance {instance.name!r} uses undefined subcircuit {instance.model!r}")
        if len(subcircuit.ports) != len(flat_nodes):
            raise StressError(
                f"{instance.source}: instance {instance.name!r} has {len(flat_nodes)} nodes"
                f" but {subcircuit.name!r} has {len(subcircuit.ports)} ports"
            )
        child_nets = dict(zip(subcircuit.ports, flat_nodes))
        _flatten(netlist, subcircuit.instances, flat_name + ".", child_nets, devices, stack + (subcircuit.name,))


def _flat_node(netlist, node, prefix, nets):
    """Flat name of a local node, or None for ground."""

    # Map ground, ports, global nodes and then internal nodes.
    if node in GROUNDS:
        return None
    if node in nets:
        return nets[node]
    if node in netlist.global_nodes:
        return node
    return prefix + node


def _node_voltage(plot, node, device):
    """Voltage of a flat node, failing when the plot lacks it."""
    name = f"v({node})"
    if name not in plot.vectors:
        raise StressError(f"{plot.path}: no vector {name!r}, needed for device {device.name} ({device.model})")
    return plot.vectors[name]


if __name__ == "__main__":
    sys.exit(main())
