"""Ngspice runs of the model's block decks."""

import re
import subprocess
from pathlib import Path


VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")

# Log lines that void a run, after signoff's own list, plus a vector that was never made and
# the fallback to a transient operating point, which ngspice takes silently when the real one fails.
ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
    r"Unable to open input file|Transient op started|is not available or has zero length|could not find a valid modelname",
    re.IGNORECASE,
)


class SimulationError(RuntimeError):
    """A block simulation that failed or printed less than it must."""


def run(deck_path, expected=(), timeout=1800):
    """Run ngspice on a deck in its own folder; return the values it printed as a dict.

    Fails when ngspice exits non-zero, when its log holds an error line, or when a name in
    expected was not printed. The log is kept beside the deck.
    """

    # Run ngspice in batch mode in the deck's folder.
    deck_path = Path(deck_path)
    log_path = deck_path.with_suffix(".log")
    try:
        completed = subprocess.run(
            ["ngspice", "-b", deck_path.name],
            cwd=deck_path.parent,
            capture_output=True,
            text=True,
            timeout=timeout,
        )
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck_path.name}: ngspice did not finish in {timeout} s") from None
    log = completed.stdout + completed.stderr
    log_path.write_text(log)

    # Refuse an error in the log or a non-zero exit.
    errors = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if completed.returncode != 0 or errors:
        shown = "; ".join(errors[:3]) or f"exit status {completed.returncode}"
        raise SimulationError(f"{deck_path.name} failed ({shown}), see {log_path}")

    # Collect printed values and require the expected ones.
    values = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if match:
            values[match[1].lower()] = float(match[2])
    missing = [name for name in expected if name.lower() not in values]
    if missing:
        raise SimulationError(f"{deck_path.name} printed no {', '.join(missing)}, see {log_path}")
    return values
