"""Record a long run's results under runs/"""

import csv
import re
import shutil
import sys
from datetime import datetime, timezone
from pathlib import Path

from .source import ROOT, commit_of
from .waves import MeasureError

CELL_TITLE = re.compile(r"^\* (\w+)(, extracted by Magic)?$")


def netlists(spec):
    """Each cell that the runs simulated, as schematic or extracted, from the cell files beside the decks."""
    kinds = {}
    for path in sorted(spec.glob("*/*/cells.spice")):
        for line in path.read_text(errors="replace").splitlines():
            match = CELL_TITLE.match(line.strip())
            if match and not match[1].startswith("sky130_"):
                kinds.setdefault(match[1], "extracted from its layout" if match[2] else "schematic")
    if not kinds:
        raise MeasureError(f"no cells.spice under {spec} names a cell, so the netlists of the run are unknown")
    return kinds


def record(source, target, command, root=ROOT):
    source, target = Path(source), Path(target)
    spec = source / "spec"
    for name in ("table.md", "values.csv"):
        if not (spec / name).is_file():
            raise MeasureError(f"{spec / name} is missing; the run did not finish")
    revision = commit_of(source, root)
    cells = netlists(spec)
    described = "; ".join(f"{name} {kind}" for name, kind in sorted(cells.items()))
    target.mkdir(parents=True, exist_ok=True)
    for name in ("table.md", "values.csv"):
        shutil.copy(spec / name, target / name)
    figures = []
    # A bench without a post step prints its figures into ngspice's own log
    logs = sorted(spec.glob("*/*/post.log")) + sorted(spec.glob("*/*/command.log"))
    logs += [log for log in sorted(spec.glob("*/*/run.log")) if not (log.parent / "post.log").is_file()]
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            if (match := re.fullmatch(r"(\w+) = (\S+)", line.strip())):
                figures.append((log.parent.parent.name, log.parent.name, match[1], match[2]))
    with open(target / "figures.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["bench", "run", "figure", "value"])
        writer.writerows(figures)
    failures = []
    for log in sorted(spec.glob("*/*/*.log")):
        errors = [line.strip() for line in log.read_text(errors="replace").splitlines() if line.startswith("Error")]
        if errors:
            failures.append(f"- `{log.parent.parent.name}` at `{log.parent.name}`: {errors[0]}")
    when = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    (target / "README.md").write_text(
        f"# {target.name}\n\n"
        f"Recorded by `{command}` at commit {revision}, {when}, with `meas/record.py`, which copied the tables beside this one "
        f"from `{source}/spec` and collected every run's printed figures into `figures.csv`. The cells were simulated as: {described}.\n\n" + (spec / "table.md").read_text()
        + ("\nRuns that gave no value:\n\n" + "\n".join(failures) + "\n" if failures else ""))
    print(f"recorded {source} in {target}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print("usage: python3 -m meas.record RUN_FOLDER RECORD_FOLDER COMMAND")
        sys.exit(2)
    try:
        record(*sys.argv[1:])
    except MeasureError as error:
        print(f"Error: {error}")
        sys.exit(1)
