"""The README's results table generator: rows mapped to their bench, units, and broken inputs."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import results_table  # noqa: E402

CONFIG = '''[[spec]]
name = "pm"
figure = "model.pm_deg"
min = 55
unit = "deg"
about = "Phase margin"

[[spec]]
name = "spe"
figure = "spe.spe_ps"
max = 25
unit = "ps"
about = "Static phase error"

[[spec]]
name = "range_low"
figure = "osc.fmin_ghz"
max = 4.9
unit = "GHz"
about = "Lowest frequency"
'''
HEAD = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def setup(tmp_path, body, config=CONFIG):
    (tmp_path / "c.toml").write_text(config)
    (tmp_path / "table.md").write_text(body)
    return str(tmp_path), [str(tmp_path / "c.toml")]


def test_rows_take_their_source_and_units(tmp_path):
    run, cfg = setup(tmp_path, HEAD + "| Static phase error | at most 25 | 45.7 | ps | fs | 2 | 45.7 | missed |\n"
                     "| Phase margin | at least 55 | 57.5 | deg | ss | 57.5 | 60 | met |\n"
                     "| Lowest frequency | at most 4.9 | 4.67 | GHz | ff | 4.67 | 4.8 | met |\n")
    lines = results_table.table(run, cfg).splitlines()
    assert lines[2] == "| Static phase error | at most 25 ps | 45.7 ps | fs | schematic, pump extracted | missed |"
    assert lines[3] == "| Phase margin | at least 55 deg | 57.5 deg | ss | model | met |"
    assert lines[4] == "| Lowest frequency | at most 4.9 GHz | 4.67 GHz | ff | schematic | met |"


def test_unmeasured_row_has_no_worst(tmp_path):
    run, cfg = setup(tmp_path, HEAD + "| Phase margin | at least 55 |  | deg |  |  |  | not measured |\n")
    assert results_table.table(run, cfg).splitlines()[2] == "| Phase margin | at least 55 deg |  |  | model | not measured |"


@pytest.mark.parametrize("body", ["", HEAD, "| Row | Limit |\n|---|---|\n| a | b |\n",
                                  HEAD + "| Phase margin | at least 55 | 57 |\n",
                                  HEAD + "| Unknown row | at least 1 | 1 |  | tt | 1 | 1 | met |\n"])
def test_missing_or_garbled_table_fails(tmp_path, body):
    run, cfg = setup(tmp_path, body)
    with pytest.raises(ValueError):
        results_table.table(run, cfg)


def test_missing_run_fails(tmp_path):
    with pytest.raises(OSError):
        results_table.table(str(tmp_path / "none"), [])
