"""KLayout marker report check."""

import argparse
import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter
from pathlib import Path


class ReportError(ValueError):
    """A marker report the check cannot use."""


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
    """Command line: python3 -m cruvel.markers REPORT --rule NAME [--present NAME]."""

    parser = argparse.ArgumentParser(prog="python3 -m cruvel.markers", description="Fail on markers of a KLayout report.")
    parser.add_argument("report")
    parser.add_argument("--rule", action="append", required=True, help="category that must have no marker")
    parser.add_argument("--present", action="append", default=[], help="category that must hold shapes")
    options = parser.parse_args(arguments)

    # Map an unusable report to exit status 2.
    try:
        status = check(options.report, options.rule, options.present)
    except ReportError as error:
        print(f"Error: markers: {error}", file=sys.stderr)
        return 2
    if status:
        print(f"Error: markers: {options.report} has markers", file=sys.stderr)
    return status


if __name__ == "__main__":
    sys.exit(main())
