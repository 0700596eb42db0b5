"""Results tables of README.md and doc/datasheet.md from the last sign-off runs

Rewrites the part of each file between the results markers with the tables that `signoff run`
left in build/signoff/CONFIG/spec/table.md, and the noise table of README.md from the noise
bench's block totals, and names the commit that they came from.
"""

import re

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from meas.source import commit_of  # noqa: E402
from meas.waves import MeasureError  # noqa: E402

BEGIN, END = "<!-- results begin -->", "<!-- results end -->"
NOISE_BEGIN, NOISE_END = "<!-- noise begin -->", "<!-- noise end -->"
CORNERS = ("tt", "ss_cold", "ff_hot")

# Lines of the plan's noise table, e- rms at tt, ss_cold and ff_hot
NOISE_LINES = {
    "detector": ("detector leakage, 3 nA shot", (134, 142, 126)),
    "krummenacher": ("krummenacher", (141, 149, 132)),
    "csa": ("csa", (118, 104, 138)),
    "bias": ("bias and references", (25, 21, 30)),
    "front_end": ("front end without the shaper", (229, 232, 231)),
    "shaper_hp": ("shaper_hp", (45, 43, 48)),
    "shaper_int": ("shaper_int", (54, 52, 55)),
    "comparator_pkd": ("comparator and peak detector", (20, 20, 21)),
    "enc": ("total (ENC)", (240, 242, 243)),
}
FIGURE = re.compile(r"^(\w+) = (\S+)$")
CONFIGS = {
    "argrim": "Whole channel (`signoff/argrim.toml`): schematic netlists of every leaf cell, with the comparator core extracted from its layout",
    "argrim_crossings": "Whole channel at slow transistors, 1.7 V and 70 C and at fast transistors, 1.9 V and 0 C (`signoff/argrim_crossings.toml`): netlists as for the whole channel",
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


def noise_figures(corner):
    """The figures that the noise bench printed at one corner of the last sign-off run."""
    log = ROOT / "build" / "signoff" / "argrim" / "spec" / "noise" / corner / "post.log"
    if not log.is_file():
        raise MeasureError(f"{log} is missing; run make signoff first")
    figures = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match[1]] = float(match[2])
    needed = [f"{block}_e" for block in ("detector", "krummenacher", "csa", "bias", "front_end", "shaper_hp", "shaper_int", "comparator", "peak_detector")]
    missing = [name for name in needed + ["enc_e"] if name not in figures]
    if missing:
        raise MeasureError(f"{log} lacks {', '.join(missing)}")
    figures["comparator_pkd_e"] = (figures["comparator_e"] ** 2 + figures["peak_detector_e"] ** 2) ** 0.5
    return figures


def noise_section():
    revision = commit_of(ROOT / "build" / "signoff" / "argrim")
    measured = {corner: noise_figures(corner) for corner in CORNERS}
    rows = [
        NOISE_BEGIN,
        f"Written by `doc/results.py` from the noise bench of the `signoff run` at commit {revision} (schematic netlists, comparator core extracted), in e- rms at the input, each beside its line of the plan.",
        "",
        "| Block | tt | line | ss_cold | line | ff_hot | line |",
        "|---|---|---|---|---|---|---|",
    ]
    for block, (title, lines) in NOISE_LINES.items():
        cells = []
        for corner, line in zip(CORNERS, lines):
            cells += [f"{measured[corner][f'{block}_e']:.0f}", str(line)]
        rows.append(f"| {title} | " + " | ".join(cells) + " |")
    return "\n".join(rows + [NOISE_END])


def replace(path, begin, end, text):
    body = path.read_text()
    if begin not in body or end not in body:
        raise SystemExit(f"Error: {path} has no {begin} and {end} markers")
    head, rest = body.split(begin, 1)
    path.write_text(head + text + rest.split(end, 1)[1])
    print(f"{begin} section written to {path.relative_to(ROOT)}")


def main():
    try:
        text = section()
        noise = noise_section()
    except MeasureError as error:
        raise SystemExit(f"Error: {error}") from None
    for path in (ROOT / "README.md", ROOT / "doc" / "datasheet.md"):
        replace(path, BEGIN, END, text)
    replace(ROOT / "README.md", NOISE_BEGIN, NOISE_END, noise)


if __name__ == "__main__":
    sys.exit(main())
