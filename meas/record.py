"""Record a long run's results under runs/"""

import csv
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
    revision = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip() or "unknown"
    when = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    (target / "README.md").write_text(
        f"# {target.name}\n\n"
        f"Recorded by `{command}` at commit {revision}, {when}, with `meas/record.py`, which copied the files beside this one "
        f"from `{source}/spec`. The netlists were: {', '.join(netlists)}.\n\n" + (spec / "table.md").read_text())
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
