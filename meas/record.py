"""Record a long run's results under runs/"""

import csv
import re
import shutil
import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

from .waves import MeasureError


def record(source, target, command):
    source, target = Path(source), Path(target)
    spec = source / "spec"
    for name in ("table.md", "values.csv"):
        if not (spec / name).is_file():
            raise MeasureError(f"{spec / name} is missing; the run did not finish")
    with open(spec / "values.csv") as stream:
        netlists = sorted({row["netlist"] for row in csv.DictReader(stream)})
    target.mkdir(parents=True, exist_ok=True)
    for name in ("table.md", "values.csv"):
        shutil.copy(spec / name, target / name)
    figures = []
    for log in sorted(spec.glob("*/*/post.log")) + sorted(spec.glob("*/*/command.log")):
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
    revision = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip() or "unknown"
    when = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    (target / "README.md").write_text(
        f"# {target.name}\n\n"
        f"Recorded by `{command}` at commit {revision}, {when}, with `meas/record.py`, which copied the tables beside this one "
        f"from `{source}/spec` and collected every run's printed figures into `figures.csv`. The netlists were: {', '.join(netlists)}.\n\n" + (spec / "table.md").read_text()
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
