"""Step study of the edge benches."""

import argparse
import fnmatch
import math
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from cruvel.notation import spice_number


CONFIG = "signoff/cruvel.toml"

CORNERS = ("ss_cold", "ff_hot")

# signoff runs one ngspice at a time for one bench at one corner
WORKERS = 2

TREE = ("benches", "circuits", "cruvel", "signoff")

LAYOUT = Path("build/layout")

STUDY = Path("build/step-study")


@dataclass(frozen=True)
class Bench:
    """A bench of the configuration and the file that holds its largest time step."""

    name: str
    step_file: str


# longest first, since the runs are shared between two workers
BENCHES = (
    Bench("dac", "benches/dac.sp"),
    Bench("restart", "benches/restart.sp"),
    Bench("codes", "benches/codes.sp"),
    Bench("tran", "benches/tran.sp"),
    Bench("model", "cruvel/characterise.py"),
    Bench("headroom", "benches/headroom.sp"),
)

# largest step, one line a file
STEP_LINES = {
    ".sp": re.compile(r"^(set max_step = )(\S+)$", re.MULTILINE),
    ".py": re.compile(r"^(TRANSIENT_MAX_STEP = )(\S+)$", re.MULTILINE),
}

# Settled levels are compared between two runs at this reltol, set in the copies' [spice] options:
# the default of 1e-3 lets a level of 31 mA move by about 31 uA, as much as its tolerance.
TIGHT_RELTOL = "1e-4"

SPICE_OPTIONS = 'options = "method=gear"'

TIGHT_OPTIONS = f'options = "method=gear reltol={TIGHT_RELTOL}"'

# depth: 0.5 ps of pulse centre as distance, c * 0.5 ps / 2
DEPTH_TOLERANCE_MM = 0.075

# Tolerance kinds: (bench, figure, kind), first match wins, shell patterns
KINDS = (
    ("codes", "*_delay_ps_*", "delay"),
    ("codes", "centre_ps_*", "delay"),
    ("codes", "overshoot_pct_*", "overshoot"),
    ("codes", "min_ma_*", "minimum"),
    ("codes", "min_spread_ma", "minimum"),
    ("codes", "depth_offset_mm_*", "depth"),
    ("*", "*fall_tail*_ps", "edge"),
    ("*", "*dcd*_ps", "duty"),
    ("dac", "dcd_ps_*", "duty"),
    ("*", "*delay*_ps", "delay"),
    ("*", "*centre*_ps", "delay"),
    ("*", "*rise*_ps", "edge"),
    ("*", "*fall*_ps", "edge"),
    ("*", "*overshoot*_pct", "overshoot"),
    ("*", "*min_ma", "minimum"),
    ("*", "*minimum*_ma", "minimum"),
    ("tran", "swing_ma", "settled"),
    ("tran", "core_ma", "settled"),
    ("tran", "gate_swing_v", "settled"),
    ("tran", "*_settled_*", "settled"),
    ("tran", "*_drop_on_v", "settled"),
    ("tran", "laser_mean_a", "settled"),
    ("dac", "peak_ma_*", "peak"),
    ("dac", "high_ma_*", "settled"),
    ("dac", "low_ma_*", "settled"),
    ("restart", "swing_ma", "settled"),
    ("restart", "*low_ma", "settled"),
    ("restart", "*ns_ma", "settled"),
    ("restart", "laser_mean_a", "settled"),
    ("headroom", "laser_mean_a", "settled"),
)

# What each kind allows, for the table's legend
LEGEND = {
    "edge": "1% of the figure",
    "delay": "0.5 ps",
    "duty": "1 ps",
    "overshoot": "0.1 percentage points",
    "peak": "0.1% of its settled level",
    "minimum": "10 uA",
    "depth": f"{DEPTH_TOLERANCE_MM} mm, the depth of 0.5 ps of pulse centre",
    "settled": f"0.1% of the figure, both runs at reltol {TIGHT_RELTOL}",
}

# minimum: 10 uA in the figure's unit
MINIMUM_TOLERANCE = {"_ma": 0.01, "_ua": 10.0, "_a": 1e-5}

# figures as signoff prints them after each run: "tran ss_cold: name=value, ..., and 37 more"
SUMMARY_ITEM = re.compile(r"([A-Za-z_]\w*)=(\S+?)(?:,|$| and )")

SUMMARY_REST = re.compile(r" and (\d+) more$")

# figures as a bench prints them: "name = number" at the start of a line
LOG_FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)")

# signoff's summary rounds to five digits
SUMMARY_DIGITS = 1e-4


class StudyError(RuntimeError):
    """A run or a reading the study cannot use."""


@dataclass(frozen=True)
class Variant:
    """One copy of the tree: the step as committed or halved, the default or the tight reltol."""

    name: str
    halved: bool
    tight: bool


VARIANTS = (
    Variant("step", False, False),
    Variant("half", True, False),
    Variant("step_tight", False, True),
    Variant("half_tight", True, True),
)


def kind_of(bench, figure):
    """The tolerance kind of a figure, or None when it is not judged."""
    for bench_pattern, figure_pattern, kind in KINDS:
        if fnmatch.fnmatchcase(bench, bench_pattern) and fnmatch.fnmatchcase(figure, figure_pattern):
            return kind
    return None


def needs_tight(bench):
    """Whether the bench has settled levels, which the tight pair of runs judges."""
    return any(kind == "settled" and fnmatch.fnmatchcase(bench, pattern) for pattern, _, kind in KINDS)


def tolerance(kind, figure, value, figures, index=0):
    """Largest change that a figure of a kind may show, in the figure's unit."""
    unit_name = re.sub(r"_\d+$", "", figure)
    if kind in ("edge", "settled"):
        return (0.01 if kind == "edge" else 0.001) * abs(value)
    if kind in ("delay", "duty"):
        if not unit_name.endswith("_ps"):
            raise StudyError(f"{figure}: a {kind} figure must be in ps")
        return 0.5 if kind == "delay" else 1.0
    if kind == "overshoot":
        if not unit_name.endswith("_pct"):
            raise StudyError(f"{figure}: an overshoot figure must be in %")
        return 0.1
    if kind == "depth":
        if not unit_name.endswith("_mm"):
            raise StudyError(f"{figure}: a depth figure must be in mm")
        return DEPTH_TOLERANCE_MM
    if kind == "peak":
        level = figure.replace("peak", "high", 1)
        if level not in figures or len(figures[level]) <= index:
            raise StudyError(f"{figure}: its settled level {level} was not printed")
        return 0.001 * abs(figures[level][index])
    if kind == "minimum":
        for suffix, amount in MINIMUM_TOLERANCE.items():
            if unit_name.endswith(suffix):
                return amount
        raise StudyError(f"{figure}: a minimum must be in A, mA or uA")
    raise StudyError(f"{figure}: unknown kind {kind}")


def step_line(text, path):
    """The largest step written in a bench's file, as the matched line's parts."""
    pattern = STEP_LINES.get(Path(path).suffix)
    if pattern is None:
        raise StudyError(f"{path}: no step line is known for this kind of file")
    matches = list(pattern.finditer(text))
    if len(matches) != 1:
        raise StudyError(f"{path}: {len(matches)} lines like {pattern.pattern!r}, exactly one expected")
    return matches[0]


def halve_step(text, path):
    """The file's text with its largest step halved, and the step before and after, in seconds."""
    match = step_line(text, path)
    step = spice_number(match[2])
    half = step / 2
    written = f"{half * 1e12:g}p" if Path(path).suffix == ".sp" else f"{half:g}"
    return text[: match.start(2)] + written + text[match.end(2) :], step, half


def read_summary(output, bench, corner):
    """Figures that signoff shows for one run, and how many more it counted without showing."""

    # Find the run's line.
    prefix = f"{bench} {corner}: "
    lines = [line for line in output.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise StudyError(f"signoff printed {len(lines)} lines for {bench} at {corner}, one expected")
    text = lines[0][len(prefix) :]

    # Split off the count of figures not shown.
    rest = SUMMARY_REST.search(text)
    hidden = int(rest[1]) if rest else 0
    shown = {}
    for name, value in SUMMARY_ITEM.findall(text):
        try:
            shown[name] = tuple(float(part) for part in value.split(".."))
        except ValueError:
            raise StudyError(f"{bench} at {corner}: signoff printed {name}={value}, not a number") from None
    if not shown:
        raise StudyError(f"{bench} at {corner}: signoff gave no figures: {text}")
    return shown, hidden


def read_logs(paths):
    """Every figure that a run's logs print, each with its values in order."""
    figures = {}
    for path in paths:
        for line in path.read_text(errors="replace").splitlines():
            match = LOG_FIGURE.match(line)
            if match:
                figures.setdefault(match[1], []).append(float(match[2]))
    return figures


def check_reading(figures, shown, hidden, where):
    """Fail when the logs' figures are not the ones signoff counted and showed."""
    if len(figures) != len(shown) + hidden:
        raise StudyError(
            f"{where}: the logs hold {len(figures)} figures, signoff counted {len(shown) + hidden}"
        )
    for name, values in shown.items():
        if name not in figures:
            raise StudyError(f"{where}: signoff shows {name}, which the logs do not hold")
        read = (min(figures[name]), max(figures[name])) if len(values) == 2 else (figures[name][-1],)
        for mine, theirs in zip(read, values):
            if not math.isclose(mine, theirs, rel_tol=SUMMARY_DIGITS, abs_tol=1e-300):
                raise StudyError(f"{where}: {name} reads {mine:g} in the logs, signoff shows {theirs:g}")


def run_folder(copy, bench, corner):
    """signoff's folder of one run in a copy."""
    return copy / "build" / "signoff" / f"{bench}_{corner}"


def run_logs(folder, bench, corner):
    """The logs that hold a run's figures: the deck's and its post script's, or the command's."""
    logs = folder / "spec" / bench / corner
    command = logs / "command.log"
    if command.exists():
        return [command]
    paths = [logs / "run.log"] + ([logs / "post.log"] if (logs / "post.log").exists() else [])
    if not paths[0].exists():
        raise StudyError(f"{logs}: no run.log or command.log")
    return paths


def make_copy(root, variant, benches):
    """A copy of the tree under build/step-study with the variant's step and reltol."""
    copy = STUDY / variant.name
    shutil.rmtree(copy, ignore_errors=True)
    copy.mkdir(parents=True)
    for part in TREE:
        shutil.copytree(root / part, copy / part)
    if (root / LAYOUT).is_dir():
        shutil.copytree(root / LAYOUT, copy / LAYOUT)

    # Halve each bench's step.
    steps = {}
    for bench in benches:
        path = copy / bench.step_file
        text = path.read_text()
        halved, step, half = halve_step(text, bench.step_file)
        if variant.halved:
            path.write_text(halved)
        steps[bench.name] = half if variant.halved else step

    # Tighten reltol.
    if variant.tight:
        config = copy / CONFIG
        text = config.read_text()
        if text.count(SPICE_OPTIONS) != 1:
            raise StudyError(f"{config}: expected exactly one line {SPICE_OPTIONS}")
        config.write_text(text.replace(SPICE_OPTIONS, TIGHT_OPTIONS))
    return copy.resolve(), steps


def simulate(copy, bench, corner, schematic):
    """Run one bench at one corner in a copy; return signoff's output and the wall time."""
    folder = run_folder(copy, bench, corner)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "--out", str(folder.relative_to(copy))]
    if schematic:
        command.append("--schematic")
    began = time.monotonic()
    result = subprocess.run(command, cwd=copy, capture_output=True, text=True)
    elapsed = time.monotonic() - began
    output = result.stdout + result.stderr
    (copy / f"{bench}_{corner}.log").write_text(output)
    return output, elapsed


def figures_of(copy, bench, corner, output):
    """The figures of one run, read from signoff's output and checked against what it showed."""
    where = f"{copy.name}/{bench} at {corner}"
    shown, hidden = read_summary(output, bench, corner)
    figures = read_logs(run_logs(run_folder(copy, bench, corner), bench, corner))
    check_reading(figures, shown, hidden, where)
    return figures


def compare(bench, corner, coarse, fine, coarse_tight, fine_tight):
    """Rows of the table for one bench at one corner, and the names not judged."""
    rows, unjudged = [], []
    for name in sorted(set(coarse) | set(fine)):
        kind = kind_of(bench, name)
        if kind is None:
            unjudged.append(name)
            continue
        first, second = (coarse_tight, fine_tight) if kind == "settled" else (coarse, fine)
        if name not in first or name not in second:
            rows.append((bench, corner, name, kind, None, None, None, None, "missing"))
            continue
        if len(first[name]) != len(second[name]):
            rows.append((bench, corner, name, kind, None, None, None, None, "printed a different number of times"))
            continue

        # Take the value that moved most against its tolerance.
        worst = None
        for index, (before, after) in enumerate(zip(first[name], second[name])):
            allowed = tolerance(kind, name, before, first, index)
            change = after - before
            if worst is None or abs(change) / allowed > abs(worst[2]) / worst[3]:
                worst = (before, after, change, allowed)
        before, after, change, allowed = worst
        verdict = "ok" if abs(change) <= allowed else "moved"
        rows.append((bench, corner, name, kind, before, after, change, allowed, verdict))
    return rows, unjudged


def commit(root):
    """The commit that the study runs on, marked when the tree has changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True, check=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root, capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "unknown (not a git tree)"
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def number(value):
    """A figure for the table."""
    return "" if value is None else f"{value:.6g}"


def table(rows, steps):
    """The study's table in Markdown."""
    lines = [
        "| Bench | Corner | Figure | Kind | At the step | At half the step | Change | Tolerance | Result |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for bench, corner, name, kind, before, after, change, allowed, verdict in rows:
        step, half = steps[bench]
        lines.append(
            f"| {bench} ({step * 1e12:g} / {half * 1e12:g} ps) | {corner} | {name} | {kind} | {number(before)} |"
            f" {number(after)} | {number(change)} | {number(allowed)} | {verdict} |"
        )
    return "\n".join(lines)


def progress(message):
    """Report a step of the study."""
    print(f"step study: {message}", flush=True)


def parse_arguments(arguments):
    """Command line: python3 -m cruvel.step_study [--bench NAME ...] [--corner NAME ...] [--schematic]."""
    parser = argparse.ArgumentParser(prog="python3 -m cruvel.step_study", description="Halve each edge bench's largest step and compare.")
    parser.add_argument("--root", type=Path, default=Path("."), help="tree to copy (default the project's root)")
    parser.add_argument("--bench", action="append", help="only this bench (repeat for more); the study is then incomplete")
    parser.add_argument("--corner", action="append", help=f"only this corner (default {', '.join(CORNERS)})")
    parser.add_argument("--schematic", action="store_true", help="simulate the schematic core instead of the extraction")
    return parser.parse_args(arguments)


def main(arguments=None):
    """Run the study; return 0 when every judged figure holds its tolerance and every bench ran."""
    options = parse_arguments(arguments)
    began = time.monotonic()
    root = options.root.resolve()
    corners = tuple(options.corner or CORNERS)
    revision = commit(root)
    complete = options.bench is None and options.corner is None

    # Pick the benches that exist.
    benches, absent = [], []
    for bench in BENCHES:
        if options.bench and bench.name not in options.bench:
            continue
        if (root / bench.step_file).exists():
            benches.append(bench)
        else:
            absent.append(bench.name)
            progress(f"{bench.name}: {bench.step_file} does not exist, so the bench is not run")
    if options.bench:
        unknown = set(options.bench) - {bench.name for bench in BENCHES}
        if unknown:
            progress(f"Error: no bench named {', '.join(sorted(unknown))}")
            return 2

    # Make the copies.
    progress(f"commit {revision}, tree {root}, corners {', '.join(corners)}" + (", schematic core" if options.schematic else ", extracted core"))
    progress(f"settled levels from runs at reltol {TIGHT_RELTOL} ({TIGHT_OPTIONS} in the copies' {CONFIG}), other figures at the configuration's reltol")
    try:
        copies, steps = {}, {}
        for variant in VARIANTS:
            copies[variant.name], variant_steps = make_copy(root, variant, benches)
            for name, step in variant_steps.items():
                steps.setdefault(name, [None, None])[variant.halved] = step
    except (OSError, StudyError) as error:
        progress(f"Error: {error}")
        return 1

    # Run every bench at every corner in the copies it needs, two at a time.
    jobs = []
    for bench in benches:
        for corner in corners:
            for variant in VARIANTS:
                if variant.tight and not needs_tight(bench.name):
                    continue
                jobs.append((bench.name, corner, variant.name))

    def work(job):
        bench, corner, variant = job
        output, elapsed = simulate(copies[variant], bench, corner, options.schematic)
        progress(f"{bench} at {corner}, {variant}: {elapsed:.0f} s")
        return job, output, elapsed

    progress(f"{len(jobs)} runs, {WORKERS} at a time")
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(work, jobs))

    # Read each run's figures.
    figures, failures = {}, []
    for (bench, corner, variant), output, _ in results:
        try:
            figures[bench, corner, variant] = figures_of(copies[variant], bench, corner, output)
        except (OSError, StudyError) as error:
            failures.append(f"{bench} at {corner}, {variant}: {error}")

    # Compare the step and half the step.
    rows, unjudged = [], {}
    for bench in benches:
        for corner in corners:
            runs = [figures.get((bench.name, corner, variant.name)) for variant in VARIANTS]
            if runs[0] is None or runs[1] is None or (needs_tight(bench.name) and None in runs[2:]):
                continue
            try:
                bench_rows, names = compare(bench.name, corner, runs[0], runs[1], runs[2] or {}, runs[3] or {})
            except StudyError as error:
                failures.append(f"{bench.name} at {corner}: {error}")
                continue
            rows += bench_rows
            unjudged.setdefault(bench.name, set()).update(names)

    # Print the table, the figures not judged and the verdict.
    report = [f"Step study on commit {revision}, {', '.join(corners)}, "
              + ("schematic core" if options.schematic else "extracted core"), ""]
    report += [table(rows, {name: tuple(pair) for name, pair in steps.items()}), ""]
    report += ["Tolerances: " + "; ".join(f"{kind}, {allowed}" for kind, allowed in LEGEND.items()), ""]
    for bench, names in unjudged.items():
        report.append(f"Not judged in {bench}: {', '.join(sorted(names))}")
    text = "\n".join(report) + "\n"
    (STUDY / "table.md").write_text(text)
    print(text)

    moved = [row for row in rows if row[8] != "ok"]
    for row in moved:
        progress(f"{row[0]} at {row[1]}: {row[2]} {row[8]}")
    for failure in failures:
        progress(f"Error: {failure}")
    for name in absent:
        progress(f"{name} was not run, so the study is incomplete")
    if not complete:
        progress("only some benches or corners were run, so the study is incomplete")
    progress(f"wall time {time.monotonic() - began:.0f} s, table in {STUDY / 'table.md'}")
    passed = not moved and not failures and not absent and complete
    progress("PASS" if passed else "FAIL")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
