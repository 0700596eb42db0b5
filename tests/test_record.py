"""Recording long runs and stamping them with their source"""

import subprocess
from pathlib import Path

import pytest

from meas.record import record
from meas.source import commit_of, stamp
from meas.waves import MeasureError

CELLS = """* The cells of bench calib
* comparator, extracted by Magic
.subckt comparator VDD VSS
.ends
* sky130_fd_sc_hd__inv_1
.subckt sky130_fd_sc_hd__inv_1 A Y
.ends
* csa
.subckt csa VDD VSS
.ends
"""


@pytest.fixture
def project(tmp_path):
    """A small git tree with one committed source and a README that results may rewrite."""
    root = tmp_path / "project"
    root.mkdir()
    (root / "bench.sp").write_text("deck\n")
    (root / "README.md").write_text("results\n")
    for command in (["init", "-q"], ["add", "."], ["-c", "user.name=ci", "-c", "user.email=ci@localhost", "commit", "-q", "-m", "first"]):
        subprocess.run(["git", *command], cwd=root, check=True, capture_output=True)
    return root


def finished_run(folder, root):
    spec = folder / "spec"
    (spec / "calib" / "tt_sample_1").mkdir(parents=True)
    (spec / "calib" / "tt_sample_1" / "cells.spice").write_text(CELLS)
    (spec / "table.md").write_text("| Row | Worst |\n|---|---|\n| offset_cal | 0.19 |\n")
    (spec / "values.csv").write_text("row,where,value,unit,netlist\noffset_cal,tt sample 1,0.19,fC,schematic\n")
    stamp(folder, root)
    return spec


def test_record_copies_the_tables_and_names_the_netlists(tmp_path, project):
    finished_run(tmp_path / "run", project)
    record(tmp_path / "run", tmp_path / "runs" / "mc", "make mc CORNER=tt", project)
    readme = (tmp_path / "runs" / "mc" / "README.md").read_text()
    assert "make mc CORNER=tt" in readme and "offset_cal" in readme
    assert "comparator extracted from its layout; csa schematic." in readme
    assert "sky130_fd_sc_hd" not in readme
    assert (tmp_path / "runs" / "mc" / "values.csv").read_text().startswith("row,where")


def test_record_collects_figures_from_ngspice_where_no_post_step_ran(tmp_path, project):
    spec = finished_run(tmp_path / "run", project)
    (spec / "calib" / "tt_sample_1" / "post.log").write_text("offset_cal_fc = 0.19\n")
    (spec / "calib" / "tt_sample_1" / "run.log").write_text("offset_cal_fc = 0.5\n")
    (spec / "supply_dip" / "tt_leak_10n").mkdir(parents=True)
    (spec / "supply_dip" / "tt_leak_10n" / "run.log").write_text(
        "No. of Data Rows : 20270\nvcsa_end            =  6.525829e-01 from=  1.7e-03 to=  1.79e-03\nshift_end_mv = 10.2452\n")
    record(tmp_path / "run", tmp_path / "runs" / "dip", "make supply-dip", project)
    rows = (tmp_path / "runs" / "dip" / "figures.csv").read_text().splitlines()
    assert rows[1:] == ["calib,tt_sample_1,offset_cal_fc,0.19", "supply_dip,tt_leak_10n,shift_end_mv,10.2452"]


def test_record_refuses_an_unfinished_run(tmp_path, project):
    (tmp_path / "run" / "spec").mkdir(parents=True)
    with pytest.raises(MeasureError, match="did not finish"):
        record(tmp_path / "run", tmp_path / "runs" / "mc", "make mc", project)


def test_record_lists_runs_that_gave_no_value(tmp_path, project):
    spec = finished_run(tmp_path / "run", project)
    (spec / "calib" / "tt_sample_6").mkdir(parents=True)
    (spec / "calib" / "tt_sample_6" / "post.log").write_text("Error: HIT does not rise during the ramp\n")
    record(tmp_path / "run", tmp_path / "runs" / "mc", "make mc CORNER=tt", project)
    readme = (tmp_path / "runs" / "mc" / "README.md").read_text()
    assert "tt_sample_6" in readme and "HIT does not rise" in readme


def test_stamp_names_the_commit_of_the_run(tmp_path, project):
    stamp(tmp_path / "run", project)
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=project, capture_output=True, text=True).stdout.strip()
    assert commit_of(tmp_path / "run", project) == head


def test_stamp_allows_changes_to_the_generated_documents(tmp_path, project):
    stamp(tmp_path / "run", project)
    (project / "README.md").write_text("new results\n")
    assert commit_of(tmp_path / "run", project)


@pytest.mark.parametrize("when", ["before", "after"])
def test_stamp_refuses_a_source_change(tmp_path, project, when):
    if when == "before":
        (project / "bench.sp").write_text("changed deck\n")
    stamp(tmp_path / "run", project)
    if when == "after":
        (project / "extra.py").write_text("new source\n")
    with pytest.raises(MeasureError, match="bench.sp" if when == "before" else "extra.py"):
        commit_of(tmp_path / "run", project)


def test_an_unstamped_run_is_refused(tmp_path, project):
    (tmp_path / "run").mkdir()
    with pytest.raises(MeasureError, match="missing"):
        commit_of(tmp_path / "run", project)


def test_record_refuses_a_run_without_cell_files(tmp_path, project):
    spec = finished_run(tmp_path / "run", project)
    (spec / "calib" / "tt_sample_1" / "cells.spice").unlink()
    with pytest.raises(MeasureError, match="cells.spice"):
        record(tmp_path / "run", tmp_path / "runs" / "mc", "make mc CORNER=tt", project)


@pytest.mark.parametrize("options, samples, seed, command", [
    ([], "--samples 20", None, "make mc CORNER=tt"),
    (["SEED=7"], "--samples 20", "--seed 7", "make mc CORNER=tt SEED=7"),
    (["SEED=3", "SAMPLES=5"], "--samples 5", "--seed 3", "make mc CORNER=tt SEED=3 SAMPLES=5"),
])
def test_mc_passes_its_seed_and_names_it_in_the_record(options, samples, seed, command):
    root = Path(__file__).resolve().parents[1]
    done = subprocess.run(["make", "-n", "mc", "CORNER=tt", *options], cwd=root,
                          capture_output=True, text=True, check=True)
    lines = done.stdout.splitlines()
    simulation = next(line for line in lines if line.startswith("signoff sim"))
    recording = next(line for line in lines if "meas.record" in line)
    print(simulation)
    assert samples in simulation
    assert (seed in simulation) if seed else ("--seed" not in simulation)
    assert recording.endswith(f'runs/calib-20-seeds-tt "{command}"')
