"""Source stamp of a run: the commit it ran on, and whether the tree held changes"""

import subprocess
import sys
from pathlib import Path

from .waves import MeasureError

ROOT = Path(__file__).resolve().parents[1]
STAMP = "source.txt"

# Files that the results and record scripts write, which no figure depends on
OUTPUTS = ("README.md", "doc", "runs")


def git(*arguments, root=ROOT):
    done = subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasureError(f"git {' '.join(arguments)} failed: {done.stderr.strip()}")
    return done.stdout.strip()


def changed_sources(since=None, root=ROOT):
    """Paths that differ from a commit (HEAD by default) or are untracked, outside the generated outputs."""
    exclude = [f":(exclude){path}" for path in OUTPUTS]
    tracked = git("diff", "--name-only", since or "HEAD", "--", ".", *exclude, root=root).splitlines()
    untracked = git("ls-files", "--others", "--exclude-standard", "--", ".", *exclude, root=root).splitlines()
    return sorted(set(tracked + untracked))


def stamp(folder, root=ROOT):
    """Write the commit and the changed sources of the tree into a run folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    changed = changed_sources(root=root)
    lines = [f"commit {git('rev-parse', 'HEAD', root=root)}"] + [f"changed {path}" for path in changed]
    (folder / STAMP).write_text("\n".join(lines) + "\n")
    print(f"stamped {folder} at {lines[0].split()[1][:7]}" + (f" with {len(changed)} changed files" if changed else ""))


def commit_of(folder, root=ROOT):
    """The commit of a stamped run, refused when the run or the present tree differs from that commit's sources."""
    path = Path(folder) / STAMP
    if not path.is_file():
        raise MeasureError(f"{path} is missing, so the run's commit is unknown; run it through make")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("commit "):
        raise MeasureError(f"{path} does not start with the commit")
    commit = lines[0].split()[1]
    if len(lines) > 1:
        raise MeasureError(f"the run in {folder} had uncommitted changes ({', '.join(line.split()[1] for line in lines[1:])})")
    changed = changed_sources(commit, root=root)
    if changed:
        raise MeasureError(f"the sources changed since the run in {folder} at {commit[:7]} ({', '.join(changed)})")
    return git("rev-parse", "--short", commit, root=root)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: python3 -m meas.source RUN_FOLDER")
        sys.exit(2)
    try:
        stamp(sys.argv[1])
    except MeasureError as error:
        print(f"Error: {error}")
        sys.exit(1)
