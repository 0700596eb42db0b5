"""Recording long runs"""

import pytest

from meas.record import record
from meas.waves import MeasureError


def test_record_copies_the_tables(tmp_path):
    spec = tmp_path / "run" / "spec"
    spec.mkdir(parents=True)
    (spec / "table.md").write_text("| Row | Worst |\n|---|---|\n| offset_cal | 0.19 |\n")
    (spec / "values.csv").write_text("row,where,value,unit,netlist\noffset_cal,tt sample 1,0.19,fC,schematic\n")
    record(tmp_path / "run", tmp_path / "runs" / "mc", "make mc CORNER=tt")
    readme = (tmp_path / "runs" / "mc" / "README.md").read_text()
    assert "make mc CORNER=tt" in readme and "schematic" in readme and "offset_cal" in readme
    assert (tmp_path / "runs" / "mc" / "values.csv").read_text().startswith("row,where")


def test_record_refuses_an_unfinished_run(tmp_path):
    (tmp_path / "run" / "spec").mkdir(parents=True)
    with pytest.raises(MeasureError, match="did not finish"):
        record(tmp_path / "run", tmp_path / "runs" / "mc", "make mc")


def test_record_lists_runs_that_gave_no_value(tmp_path):
    spec = tmp_path / "run" / "spec"
    (spec / "calib" / "tt_sample_6").mkdir(parents=True)
    (spec / "calib" / "tt_sample_6" / "post.log").write_text("Error: HIT does not rise during the ramp\n")
    (spec / "table.md").write_text("| Row |\n|---|\n")
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n")
    record(tmp_path / "run", tmp_path / "runs" / "mc", "make mc CORNER=tt")
    readme = (tmp_path / "runs" / "mc" / "README.md").read_text()
    assert "tt_sample_6" in readme and "HIT does not rise" in readme
