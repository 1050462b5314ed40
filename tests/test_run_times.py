"""CI's time log read from run folders with known times."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import run_times  # noqa: E402


def make_run(root, bench, corner, seconds, log="run.log"):
    folder = root / bench / corner
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("*\n")
    (folder / log).write_text("x = 1\n")
    os.utime(folder / "cells.spice", (1000, 1000))
    os.utime(folder / log, (1000 + seconds, 1000 + seconds))


def test_each_run_from_netlist_to_log(tmp_path):
    make_run(tmp_path, "osc", "tt", 120)
    make_run(tmp_path, "osc", "ss", 300)
    make_run(tmp_path, "loop", "tt", 900, "command.log")
    make_run(tmp_path, "pump", "tt_sample_1", 40)
    make_run(tmp_path, "pump", "tt_sample_2", 60)
    times = run_times.bench_times(str(tmp_path))
    assert times["osc"] == {"ss": 300, "tt": 120}
    assert times["loop"]["tt"] == 900
    text = run_times.report(times)
    assert "bench osc: ss 300 s tt 120 s" in text
    assert "bench pump: 2 samples 100 s in all" in text
    assert text.splitlines()[-1].startswith("all runs: 1420 s")


def test_missing_log_or_folder_fails(tmp_path):
    folder = tmp_path / "osc" / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("*\n")
    with pytest.raises(ValueError):
        run_times.bench_times(str(tmp_path))
    with pytest.raises(ValueError):
        run_times.bench_times(str(tmp_path / "nothing"))
