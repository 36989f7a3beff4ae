"""The command line and the job's own refusals (no ngspice run: each case stops before the sweep)."""
from __future__ import annotations

import pytest

from usable_droop import cli
from usable_droop.job import run_job
from usable_droop.kit import KitError


def test_unknown_check_is_refused(tmp_path):
    with pytest.raises(ValueError, match="unknown or no checks"):
        run_job(["sky130_fd_sc_hd__lpflow_clkinvkapwr_1"], "tt", ["plain"], tmp_path, checks=("kit", "nocheck"))


def test_no_check_is_refused(tmp_path):
    with pytest.raises(ValueError, match="unknown or no checks"):
        run_job(["sky130_fd_sc_hd__lpflow_clkinvkapwr_1"], "tt", ["plain"], tmp_path, checks=())


def test_a_cell_missing_from_the_kit_stops_the_job_and_is_listed(tmp_path):
    with pytest.raises(KitError, match="sky130_fd_sc_hd__lpflow_nocell_1"):
        run_job(["sky130_fd_sc_hd__lpflow_nocell_1"], "tt", ["plain"], tmp_path)
    assert "sky130_fd_sc_hd__lpflow_nocell_1" in (tmp_path / "roster.json").read_text()


def test_a_garbled_slice_is_refused(tmp_path):
    with pytest.raises(SystemExit, match="not a slice"):
        cli.main(["run", "--slews", "4-9", "--out", str(tmp_path)])


def test_an_unknown_corner_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        cli.main(["run", "--corner", "nocorner", "--out", str(tmp_path)])
