"""KLayout marker report check."""

import argparse
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter
from pathlib import Path


# KLayout run of one deck: a few seconds on the core
DECK_TIMEOUT = 600


class ReportError(ValueError):
    """A marker report the check cannot use."""


class DeckError(RuntimeError):
    """A rule deck that did not run to its end."""


def netlist_cell(path):
    """Name of the one subcircuit in a SPICE netlist, the cell whose layout is checked."""
    path = Path(path)
    if not path.is_file():
        raise DeckError(f"{path}: no such netlist")
    names = [line.split()[1] for line in path.read_text().splitlines() if line.lower().startswith(".subckt ") and len(line.split()) > 1]
    if len(names) != 1:
        raise DeckError(f"{path}: {len(names)} subcircuits, not one, so the cell to check is not known")
    return names[0]


def run_deck(deck, layout, report, cell=None, program="klayout", timeout=DECK_TIMEOUT):
    """Run a KLayout rule deck in batch mode on a layout's cell (default its top cell), writing a fresh marker report."""

    # Check the inputs and clear the old report, so a report from an earlier run is never read.
    deck, layout, report = (Path(name).resolve() for name in (deck, layout, report))
    for path in (deck, layout):
        if not path.is_file():
            raise DeckError(f"{path}: no such file")
    report.unlink(missing_ok=True)

    # Pass absolute paths: KLayout resolves a relative report against the layout's folder.
    command = [program, "-b", "-r", str(deck), "-rd", f"input={layout}", "-rd", f"report={report}"]
    if cell:
        command += ["-rd", f"cell={cell}"]
    try:
        completed = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise DeckError(f"{program} is not installed") from None
    except subprocess.TimeoutExpired:
        raise DeckError(f"{deck.name} did not finish in {timeout} s") from None
    if completed.returncode != 0:
        lines = (completed.stderr + completed.stdout).strip().splitlines()
        raise DeckError(f"{deck.name} exited with status {completed.returncode}: {lines[0] if lines else 'no message'}")
    if not report.is_file():
        raise DeckError(f"{deck.name} wrote no report {report}")


def count(path):
    """Return the number of items in each category of a KLayout report database."""

    # Read the XML.
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such report")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise ReportError(f"{path}: not a marker report: {error}") from error
    if root.tag != "report-database":
        raise ReportError(f"{path}: the root element is {root.tag!r}, not 'report-database'")

    # Count the declared categories, then the items in each.
    declared = {name.text for name in root.findall("./categories/category/name")}
    items = root.find("items")
    if items is None:
        raise ReportError(f"{path}: the report has no items section")
    counts = Counter({name: 0 for name in declared})
    for item in items.findall("item"):
        category = item.findtext("category")
        if category is None:
            raise ReportError(f"{path}: an item has no category")
        name = category.strip("'")
        if name not in declared:
            raise ReportError(f"{path}: an item names the undeclared category {name!r}")
        counts[name] += 1
    return counts


def check(path, rules, present, out=None):
    """Print the counts; return 0 when no rule has a marker and every present category has shapes."""

    out = out or sys.stdout
    counts = count(path)
    failed = False

    # Every rule must be declared and free of markers.
    for rule in rules:
        if rule not in counts:
            raise ReportError(f"{path}: the report has no category {rule!r}, so the rule did not run")
        print(f"{rule}: {counts[rule]} markers", file=out)
        failed |= counts[rule] > 0

    # Every present category must hold shapes, or the layers checked were empty.
    for name in present:
        if counts.get(name, 0) == 0:
            raise ReportError(f"{path}: no shape in {name!r}, so there was nothing to check")
        print(f"{name}: {counts[name]} shapes", file=out)
    return 1 if failed else 0


def main(arguments=None):
    """Command line: python3 -m cruvel.markers REPORT --rule NAME [--present NAME] [--deck DRC --layout GDS] [--figure NAME]."""

    parser = argparse.ArgumentParser(prog="python3 -m cruvel.markers", description="Fail on markers of a KLayout report.")
    parser.add_argument("report")
    parser.add_argument("--rule", action="append", required=True, help="category that must have no marker")
    parser.add_argument("--present", action="append", default=[], help="category that must hold shapes")
    parser.add_argument("--deck", help="KLayout rule deck to run first, writing the report")
    parser.add_argument("--layout", help="layout that the deck checks")
    parser.add_argument("--netlist", help="check the layout's cell that this netlist's one subcircuit names (default its top cell)")
    parser.add_argument(
        "--figure",
        help="print the marker count as NAME = COUNT for signoff and exit 0 whatever the count; the counts go to stderr",
    )
    options = parser.parse_args(arguments)
    if (options.deck is None) != (options.layout is None):
        parser.error("--deck and --layout go together")
    if options.netlist and not options.deck:
        parser.error("--netlist needs --deck")

    # Run the deck, then read its report; a deck that fails or an unusable report is exit status 2.
    out = sys.stderr if options.figure else sys.stdout
    try:
        if options.deck:
            cell = netlist_cell(options.netlist) if options.netlist else None
            print(f"markers: running {options.deck} on {options.layout}, cell {cell or 'at the top'}", file=out, flush=True)
            run_deck(options.deck, options.layout, options.report, cell)
        status = check(options.report, options.rule, options.present, out=out)
    except (ReportError, DeckError) as error:
        print(f"Error: markers: {error}", file=sys.stderr)
        return 2

    # Leave the judgement to signoff's row when a figure is asked for.
    if options.figure:
        total = sum(count(options.report)[rule] for rule in options.rule)
        print(f"{options.figure} = {total}", flush=True)
        return 0
    if status:
        print(f"Error: markers: {options.report} has markers", file=sys.stderr)
    return status


if __name__ == "__main__":
    sys.exit(main())
