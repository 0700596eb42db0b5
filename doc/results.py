"""Results tables of README.md and doc/datasheet.md from the last sign-off runs

Rewrites the part of each file between the results markers with the tables that `signoff run`
left in build/signoff/CONFIG/spec/table.md, and names the commit that they came from.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from meas.source import commit_of  # noqa: E402
from meas.waves import MeasureError  # noqa: E402

BEGIN, END = "<!-- results begin -->", "<!-- results end -->"
CONFIGS = {
    "argrim": "Whole channel (`signoff/argrim.toml`): schematic netlists of every leaf cell, with the comparator core extracted from its layout",
    "comparator": "Comparator core (`signoff/comparator.toml`): extracted from its layout",
}


def section():
    runs = {name: ROOT / "build" / "signoff" / name for name in CONFIGS}
    commits = {name: commit_of(folder) for name, folder in runs.items()}
    if len(set(commits.values())) != 1:
        raise MeasureError(f"the sign-off runs come from different commits: {commits}")
    revision = next(iter(commits.values()))
    parts = [BEGIN, f"These tables were written by `doc/results.py` from the `signoff run` of each configuration at commit {revision}."]
    for name, title in CONFIGS.items():
        table = runs[name] / "spec" / "table.md"
        if not table.is_file():
            raise MeasureError(f"{table} is missing; run make signoff first")
        parts += ["", f"{title}.", "", table.read_text().strip()]
    return "\n".join(parts + [END])


def main():
    try:
        text = section()
    except MeasureError as error:
        raise SystemExit(f"Error: {error}") from None
    for path in (ROOT / "README.md", ROOT / "doc" / "datasheet.md"):
        body = path.read_text()
        if BEGIN not in body or END not in body:
            raise SystemExit(f"Error: {path} has no results markers")
        head, rest = body.split(BEGIN, 1)
        path.write_text(head + text + rest.split(END, 1)[1])
        print(f"results written to {path.relative_to(ROOT)}")


if __name__ == "__main__":
    sys.exit(main())
