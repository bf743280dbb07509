# ==============================================================================
# test_run_times.py                 wall time of run folders
# ==============================================================================
import os

from plurell import run_times


def test_span_of_a_run_folder(tmp_path):
    run = tmp_path / "spec" / "loop" / "tt"
    run.mkdir(parents=True)
    (run / "cells.spice").write_text("")
    (run / "command.log").write_text("")
    os.utime(run / "cells.spice", (100.0, 100.0))
    os.utime(run / "command.log", (160.0, 160.0))
    assert run_times.run_folders(tmp_path) == [run]
    assert run_times.span_s(run) == 60.0


def test_no_run_folder_is_an_error(tmp_path, capsys):
    assert run_times.main([str(tmp_path)]) == 1


def test_fault_runs_are_named_by_their_fault(tmp_path, capsys):
    for run in (tmp_path / "spec" / "ladder" / "tt",
                tmp_path / "faults" / "band_cell_short" / "run" / "spec" / "ladder" / "tt"):
        run.mkdir(parents=True)
        (run / "command.log").write_text("")
    assert run_times.main([str(tmp_path)]) == 0
    rows = [line.split() for line in capsys.readouterr().out.splitlines()]
    assert rows[1:3] == [["spec", "ladder", "tt", "0"], ["faults/band_cell_short", "ladder", "tt", "0"]]
    assert rows[4:] == [["spec", "0"], ["faults/band_cell_short", "0"]]
