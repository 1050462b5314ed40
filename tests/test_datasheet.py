"""The datasheet's generator on a signoff run of known rows, and its area estimate on a known subcircuit."""
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "datasheet")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import datasheet  # noqa: E402

NAME = "test run"


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(os.path.join(CASE, "run"), folder)
    return folder


def fields(run):
    return datasheet.fields(str(run), NAME, ROOT)


def line_of(table, name):
    found = [line for line in table.splitlines() if f" | {name} | " in line]
    assert len(found) == 1, table
    return found[0]


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def generate(run, tmp_path, root=ROOT):
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "datasheet.py"), "--run-dir", str(run),
                           "--run-name", NAME, "--root", str(root), "--out", str(tmp_path / "datasheet.md")],
                          capture_output=True, text=True)


# ---- rows ---------------------------------------------------------------------------------------------

def test_rows_take_limit_worst_corner_and_source(run):
    values = fields(run)
    spec = values["spec_rows"]
    assert line_of(spec, "range_low") == ("| Lowest frequency reached, any band, control 0.4 to 1.3 V | range_low | "
                                          "at most 4.9 GHz | 4.6659 GHz | ff | schematic | met on the schematic |")
    assert line_of(spec, "pump_mismatch_mc").endswith(
        "| at most 2 % | 1.2045 % | tt sample 10 | pump extracted | met on the schematic |")
    assert line_of(spec, "duty_cycle").endswith(
        "| at least 48, at most 52 % | 50.001 % | fs | schematic | met on the schematic |")
    assert line_of(spec, "static_phase_error").endswith(
        "| at most 25 ps | 12.667 ps | sf | schematic, pump extracted | met on the schematic |")
    assert line_of(spec, "jitter").endswith("| at most 1.5 ps | 0.2462 ps | ss | model | met on the schematic |")
    assert line_of(spec, "flow_hold").endswith("| at least 0 ns | 0.0953 ns | tt | logic's layout | met |")
    assert line_of(spec, "cp: pump_mismatch").endswith("| at most 2 % | 0.62307 % | fs | pump extracted | met |")
    assert values["power"] == "26.96 mW"
    assert values["verdicts"] == "SIGNOFF OPEN on signoff/pll.toml and SIGNOFF PASS on signoff/cp.toml"


def test_stretch_and_own_rows_stand_apart(run):
    values = fields(run)
    assert line_of(values["stretch_rows"], "static_phase_error_10ps").endswith(
        "| at most 10 ps | 12.667 ps | sf | schematic, pump extracted | missed on the schematic |")
    assert " | static_phase_error_10ps | " not in values["spec_rows"]
    assert " | power_20mw | " in values["stretch_rows"]
    assert line_of(values["own_rows"], "hold_drift").endswith("| at most 5 mV | 0.00048037 mV | ss | "
                                                              "schematic, pump extracted | met on the schematic |")
    assert " | hold_drift | " not in values["spec_rows"]


def test_row_without_value_is_not_measured(run):
    spec = fields(run)["spec_rows"]
    assert line_of(spec, "bringup").endswith("| at most 0 | not measured |  | C code around the model | not measured |")

    # a row the run left out of its table entirely is still listed
    table = run / "pll" / "spec" / "table.md"
    table.write_text("".join(line for line in table.read_text().splitlines(True) if "Phase margin" not in line))
    values = run / "pll" / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True) if "phase_margin" not in line))
    spec = fields(run)["spec_rows"]
    assert line_of(spec, "phase_margin").endswith("|  | not measured |  | model | not measured |")


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_is_the_tables_in_either_order(run, reverse):
    samples = ["pump_mismatch_mc,tt sample 10,1.2045,%,schematic\n", "pump_mismatch_mc,tt sample 3,0.5,%,schematic\n"]
    edit(run / "pll" / "spec" / "values.csv", samples[0], "".join(samples[::-1] if reverse else samples))
    assert "| 1.2045 % | tt sample 10 |" in line_of(fields(run)["spec_rows"], "pump_mismatch_mc")


def test_garbled_or_inconsistent_run_fails(run, tmp_path):
    table = run / "pll" / "spec" / "table.md"
    original = table.read_text()

    edit(table, "| 4.6659 | GHz | ff | 4.6659 |", "| 4.6659 | GHz | ff |")
    with pytest.raises(ValueError, match="cells"):
        fields(run)
    assert generate(run, tmp_path).returncode != 0

    # a worst that no value of values.csv gives
    table.write_text(original.replace("| 4.6659 | GHz | ff |", "| 9.3318 | GHz | ff |"))
    with pytest.raises(ValueError, match="range_low"):
        fields(run)

    # the right worst at the wrong corner
    table.write_text(original.replace("| 4.6659 | GHz | ff |", "| 4.6659 | GHz | ss |"))
    with pytest.raises(ValueError, match="range_low"):
        fields(run)

    table.write_text(original)
    edit(run / "pll" / "spec" / "values.csv", "range_low,ff,4.6659", "range_low,ff,four")
    with pytest.raises(ValueError, match="not a number"):
        fields(run)


@pytest.mark.parametrize("missing", ["pll/spec/table.md", "pll/spec/values.csv", "cp/spec/table.md", "pll/report.json",
                                     "cp/report.json", "pll/spec/flow/tt/command.log"])
def test_missing_file_fails(run, tmp_path, missing):
    os.remove(run / missing)
    with pytest.raises(OSError):
        fields(run)
    result = generate(run, tmp_path)
    assert result.returncode != 0
    assert "datasheet:" in result.stderr
    assert not (tmp_path / "datasheet.md").exists()


def test_areas_from_lvs_and_flow(run):
    areas = fields(run)["areas"]
    assert line_of(areas, "55,558").startswith("| cp (charge pump) | 55,558 | its layout's outline")
    assert line_of(areas, "53,814").startswith("| pll_ctrl (control logic) | 53,814 |")
    assert "2,635 cells take 18,898 µm²" in areas
    assert "\n| coil | | off-chip |\n" in areas

    flow = run / "pll" / "spec" / "flow" / "tt" / "command.log"
    edit(flow, "core_area_um2 = 53814\n", "")
    with pytest.raises(ValueError, match="core_area_um2"):
        fields(run)


def test_failed_lvs_gives_no_area(run):
    edit(run / "cp" / "report.json", '"status": "pass",\n   "figures": {\n    "cp.area_um2"',
         '"status": "fail",\n   "figures": {\n    "cp.area_um2"')
    with pytest.raises(ValueError, match="LVS"):
        fields(run)


# ---- area estimate ------------------------------------------------------------------------------------

def test_area_known_answer():
    path = os.path.join(CASE, "area.spice")
    assert datasheet.block_area(path, "unit") == pytest.approx(0.73, rel=1e-9)
    assert datasheet.block_area(path, "known") == pytest.approx(127.94, rel=1e-9)


@pytest.mark.parametrize("old, new, words", [
    ("ad=0.58 as=0.58 pd=4.58", "as=0.58 pd=4.58", "no ad"),
    ("w=10 l=5 m=2", "w=10u l=5 m=2", "plain number"),
    ("sky130_fd_pr__res_high_po", "sky130_fd_pr__diode_pw2nd_05v5", "neither"),
    ("Ccw_y y vss 10f", "Rload y vss 1k", "can't size"),
    ("XU2 vdd vss a y unit", "XU2 vdd vss a y unit m=2", "multiplier"),
    (".ends known", "", "no .ends"),
])
def test_area_garbled_subcircuit_fails(tmp_path, old, new, words):
    path = tmp_path / "area.spice"
    shutil.copy(os.path.join(CASE, "area.spice"), path)
    edit(path, old, new)
    with pytest.raises(ValueError, match=words):
        datasheet.block_area(str(path), "known")


def test_area_of_missing_block_fails(run, tmp_path):
    with pytest.raises(OSError):
        datasheet.block_area(str(tmp_path / "none.spice"), "none")

    # the generator stops on a block it can't estimate
    root = tmp_path / "project"
    for folder in ("signoff", "blocks", "rtl"):
        shutil.copytree(os.path.join(ROOT, folder), root / folder)
    edit(root / "blocks" / "lf.spice", "XR vctrl n1 vss sky130_fd_pr__res_high_po w=2 l=58.2",
         "XR vctrl n1 vss sky130_fd_pr__res_high_po w=2")
    result = generate(run, tmp_path, root)
    assert result.returncode != 0
    assert "no l" in result.stderr


# ---- pins and template --------------------------------------------------------------------------------

def test_pin_tables_follow_netlist_and_rtl(tmp_path):
    pins, ports = datasheet.pin_tables(ROOT)
    assert "| b3..b0 | in |" in pins
    assert "| addr | in | 4 |" in ports
    root = tmp_path / "project"
    for folder in ("blocks", "rtl"):
        shutil.copytree(os.path.join(ROOT, folder), root / folder)
    edit(root / "blocks" / "pll.spice", "clkp clkn vctrl", "clkn clkp vctrl")
    with pytest.raises(ValueError, match="pll's ports"):
        datasheet.pin_tables(str(root))


def test_template_fields_placed_exactly():
    assert datasheet.render("a {{x}} b {{y}}", {"x": 1, "y": "2"}) == "a 1 b 2"
    with pytest.raises(ValueError, match="z"):
        datasheet.render("{{x}} {{y}} {{z}}", {"x": 1, "y": 2})
    with pytest.raises(ValueError, match="never places y"):
        datasheet.render("{{x}}", {"x": 1, "y": 2})


def test_whole_datasheet_names_its_run(run, tmp_path):
    result = generate(run, tmp_path)
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "datasheet.md").read_text()
    assert f"the {NAME}, read from {run}.\n" in text
    assert "{{" not in text
    empty = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "datasheet.py"), "--run-dir", str(run),
                            "--run-name", " ", "--out", str(tmp_path / "empty.md")], capture_output=True, text=True)
    assert empty.returncode != 0
