"""Merge the fingers of an extracted netlist."""

import argparse
import sys
from collections import OrderedDict
from pathlib import Path

from cruvel.notation import spice_number


KIT_PREFIX = "sky130_fd_pr__"

MOS_MARK = "fet_"

SIZES = ("w", "ad", "as", "pd", "ps")


class MergeError(ValueError):
    """A netlist line the merge cannot read."""


def _parameters(words, line_number):
    """Parse name=value words into a dict of floats."""

    parameters = {}
    for word in words:
        name, equals, value = word.partition("=")
        if not equals:
            raise MergeError(f"line {line_number}: {word!r} is not name=value")
        try:
            parameters[name.lower()] = spice_number(value)
        except ValueError as error:
            raise MergeError(f"line {line_number}: {error}") from error
    return parameters


def merge(lines):
    """Return the lines with parallel MOS fingers merged into one device each and shorted dummies dropped."""

    groups = OrderedDict()
    output = []
    merged_at = None
    fingers = 0
    dummies = 0
    subcircuits = 0
    for line_number, line in enumerate(lines, 1):
        words = line.split()
        if line.startswith("+"):
            raise MergeError(f"line {line_number}: continuation lines are not read")

        # Merged devices all go where the first finger stood, so a second subcircuit would receive the first's.
        if words and words[0].lower() == ".subckt":
            subcircuits += 1
            if subcircuits > 1:
                raise MergeError(f"line {line_number}: a second .subckt; the merge reads one flat subcircuit")

        # Pass every line but a kit MOS device through.
        if not words or words[0][0] not in "xX" or len(words) < 6 or not (
            words[5].startswith(KIT_PREFIX) and MOS_MARK in words[5]
        ):
            output.append(line)
            if words and words[0].lower() == ".ends" and merged_at is None:
                raise MergeError(f"line {line_number}: .ends before any device")
            continue
        if merged_at is None:
            merged_at = len(output)

        # Read the finger.
        drain, gate, source, body, model = words[1:6]
        parameters = _parameters(words[6:], line_number)
        missing = [name for name in ("l",) + SIZES if name not in parameters]
        if missing:
            raise MergeError(f"line {line_number}: {words[0]} lacks {', '.join(missing)}")
        fingers += 1

        # Drop dummies whose terminals are all one net.
        if drain == gate == source == body:
            dummies += 1
            continue

        # Group fingers by model, gate, body, channel and finger width, whichever way round drain and source lie.
        key = (model, gate, body, frozenset((drain, source)), parameters["l"], parameters["w"])
        if key not in groups:
            groups[key] = {"nodes": (drain, gate, source, body), "nf": 0, **{name: 0.0 for name in SIZES}}
        group = groups[key]
        swapped = drain != group["nodes"][0]
        group["nf"] += int(parameters.get("nf", 1))
        group["w"] += parameters["w"]
        group["ad"] += parameters["as" if swapped else "ad"]
        group["as"] += parameters["ad" if swapped else "as"]
        group["pd"] += parameters["ps" if swapped else "pd"]
        group["ps"] += parameters["pd" if swapped else "ps"]

    if merged_at is None:
        raise MergeError("the netlist has no kit MOS device")

    # Write one line for each group where the first finger stood.
    devices = []
    for index, ((model, _, _, _, length, _), group) in enumerate(groups.items()):
        drain, gate, source, body = group["nodes"]
        devices.append(
            f"XM{index} {drain} {gate} {source} {body} {model} w={group['w']:.6g} l={length:.6g} nf={group['nf']}"
            f" ad={group['ad']:.6g} as={group['as']:.6g} pd={group['pd']:.6g} ps={group['ps']:.6g}\n"
        )
    return output[:merged_at] + devices + output[merged_at:], fingers, dummies, len(devices)


def main(arguments=None):
    """Command line: python3 -m cruvel.merge EXTRACTED MERGED."""

    parser = argparse.ArgumentParser(prog="python3 -m cruvel.merge", description="Merge the fingers of an extracted netlist.")
    parser.add_argument("extracted", type=Path)
    parser.add_argument("merged", type=Path)
    options = parser.parse_args(arguments)

    # Read, merge and write, mapping an unusable netlist to exit status 2.
    try:
        if not options.extracted.is_file():
            raise MergeError(f"{options.extracted}: no such netlist")
        lines = options.extracted.read_text().splitlines(keepends=True)
        merged, fingers, dummies, devices = merge(lines)
    except MergeError as error:
        print(f"Error: merge: {error}", file=sys.stderr)
        return 2
    options.merged.write_text(
        f"* {options.extracted.name} with parallel fingers merged by cruvel.merge (generated)\n" + "".join(merged)
    )
    print(f"merge: {fingers} fingers into {devices} devices, {dummies} shorted dummies dropped, wrote {options.merged}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
