#!/usr/bin/env python3
"""Writes doc/datasheet.md from its template and one signoff run (make datasheet)."""
import argparse
import csv
import json
import os
import re
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from results_table import FROM, parse_table  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# The analog level's ports, in the order of its .subckt line
PINS = [
    (["vdd"], "supply", "1.8 V supply", "chip"),
    (["vss"], "ground", "ground and substrate", "chip"),
    (["en"], "in", "enables the bias cell, the pump and the oscillator's tail", "pll_ctrl"),
    (["hold"], "in", "holds the PFD in reset while high", "pll_ctrl"),
    (["preset"], "in", "connects vctrl and the filter's C1 node to vpre", "pll_ctrl"),
    (["presetb"], "in", "inverse of preset", "pll_ctrl"),
    (["psel0", "psel1"], "in", "vpre select: 0.85 V at 00 or 11, 0.45 V with psel0 alone, "
     "1.25 V with psel1 alone", "pll_ctrl"),
    (["b0", "b1", "b2", "b3"], "in", "oscillator band, b0 least significant; a set bit adds capacitance, "
     "so code 15 is the lowest band", "pll_ctrl"),
    (["ref"], "in", "156.25 MHz reference", "chip"),
    (["clk"], "out", "ref / 2 (78.125 MHz) from refdiv2, the logic's clock", "pll_ctrl"),
    (["fb"], "out", "feedback at the PFD, 156.25 MHz", "testbenches only"),
    (["fb4"], "out", "fb / 4 (39.0625 MHz), counted by the band search and the lock detector", "pll_ctrl"),
    (["clkp", "clkn"], "out", "5.0 GHz differential CML output", "chip"),
    (["vctrl"], "analog", "control voltage", "testbenches only"),
    (["tankp", "tankn"], "analog", "oscillator tank", "off-chip coil, probed by the testbenches"),
]

# pll_ctrl's ports, in the order of its module header
CTRL_PORTS = [
    ("clk", "in", 1, "logic clock from the analog level's clk"),
    ("rst_n", "in", 1, "reset, asserted asynchronously and released synchronously in each clock domain"),
    ("fb4", "in", 1, "feedback divided by 128, from the analog level"),
    ("sel", "in", 1, "bus select"),
    ("we", "in", 1, "write enable"),
    ("addr", "in", 4, "register address"),
    ("wdata", "in", 16, "write data"),
    ("rdata", "out", 16, "read data, the register at addr while sel is high, else 0"),
    ("en", "out", 1, "to the analog level's pin of that name"),
    ("hold", "out", 1, "to the analog level's pin of that name"),
    ("preset", "out", 1, "to the analog level's pin of that name"),
    ("presetb", "out", 1, "to the analog level's pin of that name"),
    ("psel0", "out", 1, "to the analog level's pin of that name"),
    ("psel1", "out", 1, "to the analog level's pin of that name"),
    ("b0", "out", 1, "to the analog level's pin of that name"),
    ("b1", "out", 1, "to the analog level's pin of that name"),
    ("b2", "out", 1, "to the analog level's pin of that name"),
    ("b3", "out", 1, "to the analog level's pin of that name"),
]

BLOCKS = {"bias": "bias cell", "pfd": "phase-frequency detector", "cp": "charge pump", "lf": "loop filter",
          "vco": "oscillator core", "varactor": "varactor", "capbank": "capacitor bank",
          "div2cml": "CML divide-by-two", "cml2cmos": "CML to CMOS converter", "div2tspc": "TSPC divide-by-two",
          "div8": "divide-by-eight", "refdiv2": "reference divide-by-two", "cmlbuf": "output buffer"}


# ---- configuration ---------------------------------------------------------------------------------

def read_toml(path):
    with open(path, "rb") as stream:
        return tomllib.load(stream)


def config_files(path, root):
    """The configuration and every file it includes, each once."""
    found = []

    def visit(name):
        full = os.path.join(root, name)
        if full in [one for one, _ in found]:
            return
        data = read_toml(full)
        found.append((full, data))
        included = data.get("include", [])
        for one in [included] if isinstance(included, str) else included:
            visit(one)

    visit(path)
    return found


def config_rows(path, root):
    """The [[spec]] rows of one configuration: name, about, bench, unit, stretch, and own (in the file itself)."""
    rows = []
    for index, (full, data) in enumerate(config_files(path, root)):
        for row in data.get("spec", []):
            if not {"name", "about", "figure"} <= set(row):
                raise ValueError(f"{full}: row {row.get('name', '?')} has no name, about or figure")
            rows.append({"name": row["name"], "about": row["about"], "bench": row["figure"].split(".")[0],
                         "unit": row.get("unit", ""), "stretch": bool(row.get("stretch", False)),
                         "own": index == 0})
    names = [row["name"] for row in rows]
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: a row name given twice")
    return rows


def corners(path, root):
    for _, data in config_files(path, root):
        if data.get("corner"):
            return data["corner"]
    raise ValueError(f"{path}: no [[corner]] in it or its includes")


# ---- one configuration's run -----------------------------------------------------------------------

def read_values(path):
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        head = next(reader, None)
        if head != ["row", "where", "value", "unit", "netlist"]:
            raise ValueError(f"{path}: header {head} is not signoff's")
        values = {}
        for line in reader:
            if len(line) != 5:
                raise ValueError(f"{path}: a line with {len(line)} fields: {line}")
            try:
                number = float(line[2])
            except ValueError:
                raise ValueError(f"{path}: {line[2]!r} is not a number") from None
            values.setdefault(line[0], []).append((number, line[1], line[4]))
    return values


def run_rows(config, run_dir, root):
    """Every row of the configuration with its result in the run; a row with no value is not measured."""
    name = os.path.splitext(os.path.basename(config))[0]
    spec = os.path.join(run_dir, name, "spec")
    table = {row["Row"].replace("\\|", "|"): row for row in parse_table(os.path.join(spec, "table.md"))}
    values = read_values(os.path.join(spec, "values.csv"))
    rows = config_rows(config, root)

    known = {row["about"] for row in rows}
    for about in table:
        if about not in known:
            raise ValueError(f"{spec}/table.md: row '{about}' is in no row of {config}")
    for row_name in values:
        if row_name not in {row["name"] for row in rows}:
            raise ValueError(f"{spec}/values.csv: row {row_name} is in no row of {config}")

    for row in rows:
        found = table.get(row["about"])
        measured = values.get(row["name"], [])
        row["config"] = name
        row["source"] = FROM.get(row["bench"], "schematic")
        row["values"] = measured
        if found is None or not found["Worst"]:
            if measured:
                raise ValueError(f"{spec}: row {row['name']} has values but no worst in table.md")
            row.update(limit=found["Limit"] if found else "", worst="", where="", status="not measured")
            continue
        if found["Unit"] != row["unit"]:
            raise ValueError(f"{spec}/table.md: row {row['name']} in {found['Unit']!r}, its configuration says "
                             f"{row['unit']!r}")
        if not any(f"{value:.5g}" == found["Worst"] and where == found["Where"] for value, where, _ in measured):
            raise ValueError(f"{spec}: worst {found['Worst']} at {found['Where']!r} of row {row['name']} is not "
                             "among its values")
        row.update(limit=found["Limit"], worst=found["Worst"], where=found["Where"],
                   status=found["Status"].replace(" (stretch)", ""))
    return rows


def report_of(run_dir, name):
    with open(os.path.join(run_dir, name, "report.json")) as stream:
        report = json.load(stream)
    if report.get("verdict") not in ("PASS", "OPEN", "FAIL", "PARTIAL"):
        raise ValueError(f"{run_dir}/{name}/report.json: no verdict")
    return report


def drawn_area(run_dir, cell):
    """A drawn cell's area from the LVS check of its own configuration's run."""
    lvs = report_of(run_dir, cell).get("checks", {}).get("lvs", {})
    if lvs.get("status") != "pass":
        raise ValueError(f"{run_dir}/{cell}/report.json: its LVS check did not pass")
    try:
        return float(lvs["figures"][f"{cell}.area_um2"]["value"])
    except (KeyError, TypeError, ValueError):
        raise ValueError(f"{run_dir}/{cell}/report.json: no figure {cell}.area_um2 in its LVS check") from None


def printed_figures(path, names):
    """The figures a command bench printed ("name = number") in its run log."""
    with open(path) as stream:
        figures = dict(re.findall(r"(?m)^(\w+) = (-?[\d.]+(?:[eE][-+]?\d+)?)\s*$", stream.read()))
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return {name: float(figures[name]) for name in names}


# ---- area estimate from a subcircuit ---------------------------------------------------------------

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
MOS = re.compile(r"sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?")
MIM = re.compile(r"sky130_fd_pr__cap_mim_m[34]_[12]")
RESISTOR = re.compile(r"sky130_fd_pr__res_(x?high_po|generic_po)\w*")


def subcircuits(path):
    """{name: [instance lines as words]} of every .subckt in a SPICE file."""
    with open(path) as stream:
        text = stream.read()
    lines = []
    for raw in text.splitlines():
        if raw.lstrip().startswith("*"):
            continue
        line = re.split(r"[;$]", raw, maxsplit=1)[0].strip()
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"{path}: a continuation with nothing before it")
            lines[-1] += " " + line[1:]
        elif line:
            lines.append(line)

    found, current = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = found.setdefault(words[1].lower(), [])
        elif keyword == ".ends":
            current = None
        elif current is None:
            raise ValueError(f"{path}: a line outside any subcircuit: {line}")
        else:
            current.append(words)
    if current is not None:
        raise ValueError(f"{path}: a .subckt with no .ends")
    if not found:
        raise ValueError(f"{path}: no subcircuit in it")
    return found


def plain_number(text, where):
    if not NUMBER.fullmatch(text):
        raise ValueError(f"{where}: {text!r} is not a plain number")
    return float(text)


def device_area(subckts, cell, parents=()):
    """Sum of the drawn device areas in um2: MOS gates with their diffusions, MIM plates, poly resistor bodies."""
    if cell not in subckts:
        raise ValueError(f"no subcircuit {cell}")
    if cell in parents:
        raise ValueError(f"subcircuit {cell} instantiates itself")
    total = 0.0
    for words in subckts[cell]:
        where = f"{cell}: {words[0]}"
        kind = words[0][0].lower()

        # wire loads are the schematic's estimate of routing, not devices
        if kind == "c" and words[0].lower().startswith("ccw"):
            continue
        if kind != "x":
            raise ValueError(f"{where}: an element the estimate can't size")

        params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        model = [word for word in words[1:] if "=" not in word][-1].lower()
        if model in subckts:
            if "m" in params or "mult" in params:
                raise ValueError(f"{where}: a multiplier on the project's own subcircuit")
            total += device_area(subckts, model, (*parents, cell))
            continue

        def size(key):
            if key not in params:
                raise ValueError(f"{where}: {model} has no {key}")
            return plain_number(params[key], where)

        # m and mult are one multiplier given twice for the kit's mismatch, never a product
        count = plain_number(params.get("mult", params.get("m", "1")), where)
        if MOS.fullmatch(model):
            total += count * (size("w") * size("l") + size("ad") + size("as"))
        elif MIM.fullmatch(model) or RESISTOR.fullmatch(model):
            total += count * size("w") * size("l")
        else:
            raise ValueError(f"{where}: {model} is neither a kit device the estimate sizes nor a subcircuit here")
    return total


def block_area(path, cell):
    return device_area(subcircuits(path), cell)


# ---- pins ------------------------------------------------------------------------------------------

def subckt_ports(path, cell):
    with open(path) as stream:
        for line in stream:
            words = line.split()
            if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
                return words[2:]
    raise ValueError(f"{path}: no .subckt {cell}")


def module_ports(path, module):
    with open(path) as stream:
        text = stream.read()
    header = re.search(rf"module\s+{module}\s*\((.*?)\);", text, re.S)
    if not header:
        raise ValueError(f"{path}: no module {module}")
    ports = []
    for direction, msb, name in re.findall(r"(input|output)\s+logic\s*(?:\[(\d+):0\])?\s*(\w+)", header.group(1)):
        ports.append((name, "out" if direction == "output" else "in", int(msb or 0) + 1))
    return ports


def pin_tables(root):
    ports = subckt_ports(os.path.join(root, "blocks", "pll.spice"), "pll")
    listed = [name for names, *_ in PINS for name in names]
    if listed != ports:
        raise ValueError(f"pll's ports are {' '.join(ports)}, the pin table has {' '.join(listed)}")
    analog = ["| pin | direction | meaning | connects to |", "|---|---|---|---|"]
    for names, direction, meaning, connection in PINS:
        label = ", ".join(names) if len(names) < 3 else f"{names[-1]}..{names[0]}"
        analog.append(f"| {label} | {direction} | {meaning} | {connection} |")

    ports = module_ports(os.path.join(root, "rtl", "pll_ctrl.sv"), "pll_ctrl")
    listed = [(name, direction, width) for name, direction, width, _ in CTRL_PORTS]
    if listed != ports:
        raise ValueError(f"pll_ctrl's ports are {ports}, the port table has {listed}")
    logic = ["| port | direction | width | meaning |", "|---|---|---|---|"]
    for name, direction, width, meaning in CTRL_PORTS:
        logic.append(f"| {name} | {direction} | {width} | {meaning} |")
    return "\n".join(analog), "\n".join(logic)


# ---- tables ----------------------------------------------------------------------------------------

def with_unit(number, unit):
    return f"{number} {unit}".strip() if number else ""


def row_table(rows):
    lines = ["| row | name | limit | worst | corner | from | status |", "|---|---|---|---|---|---|---|"]
    for row in rows:
        worst = with_unit(row["worst"], row["unit"]) or "not measured"
        label = row["name"] if row["config"] == "pll" else f"{row['config']}: {row['name']}"
        lines.append(f"| {row['about']} | {label} | {with_unit(row['limit'], row['unit'])} | {worst} | "
                     f"{row['where']} | {row['source']} | {row['status']} |")
    return "\n".join(lines)


def corner_table(entries):
    lines = ["| corner | process | vdd | temperature | resistors and capacitors |", "|---|---|---|---|---|"]
    for corner in entries:
        passives = corner.get("res", "typical") if corner.get("res") == corner.get("cap") else \
            f"res {corner.get('res', 'typical')}, cap {corner.get('cap', 'typical')}"
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} V | {corner['temp']} °C | "
                     f"{passives} |")
    return "\n".join(lines)


def area_table(config, run_dir, root):
    library = read_toml(os.path.join(root, config))
    cells = library["library"]["cells"]
    drawn = {entry["name"] for entry in library.get("cell", []) if entry.get("layout")}
    flow = printed_figures(os.path.join(run_dir, "pll", "spec", "flow", "tt", "command.log"),
                           ["core_area_um2", "cell_area_um2", "cells"])

    lines = ["| block | area (µm²) | from |", "|---|---|---|"]
    total, ratios = flow["core_area_um2"], []
    for cell in cells:
        path = os.path.join(root, "blocks", f"{cell}.spice")
        if cell in drawn:
            area = drawn_area(run_dir, cell)
            ratios.append((cell, area / block_area(path, cell)))
            source = f"its layout's outline, from the LVS check of the {cell} run ({cell}.area_um2)"
        else:
            area = block_area(path, cell)
            source = "estimate"
        total += area
        lines.append(f"| {cell} ({BLOCKS.get(cell, cell)}) | {area:,.0f} | {source} |")
    lines.append(f"| pll_ctrl (control logic) | {flow['core_area_um2']:,.0f} | core of bench flow's routed layout, "
                 f"whose {flow['cells']:,.0f} cells take {flow['cell_area_um2']:,.0f} µm² |")
    lines.append("| coil | | off-chip |")
    lines.append(f"| total | {total:,.0f} | sum of the above, so an estimate |")
    return "\n".join(lines), ratios


# ---- the datasheet ---------------------------------------------------------------------------------

def fields(run_dir, run_name, root, pll_config="signoff/pll.toml", cp_config="signoff/cp.toml"):
    pll = run_rows(os.path.join(root, pll_config), run_dir, root)
    cp = run_rows(os.path.join(root, cp_config), run_dir, root)
    verdicts = {name: report_of(run_dir, name)["verdict"] for name in ("pll", "cp")}

    power = [f"{value:.4g} {row['unit']}" for row in pll if row["name"] == "power"
             for value, where, _ in row["values"] if where == "tt"]
    areas, ratios = area_table(pll_config, run_dir, root)
    pins, ports = pin_tables(root)
    drawn = ", ".join(f"the drawn {cell} takes {ratio:.1f} times its own device sum" for cell, ratio in ratios)

    return {
        "run": run_name,
        "run_dir": run_dir,
        "verdicts": f"SIGNOFF {verdicts['pll']} on {pll_config} and SIGNOFF {verdicts['cp']} on {cp_config}",
        "power": power[0] if power else "not measured",
        "corners": corner_table(corners(os.path.join(root, pll_config), root)),
        "spec_rows": row_table([row for row in pll if not row["own"] and not row["stretch"]]
                               + [row for row in cp if not row["stretch"]]),
        "own_rows": row_table([row for row in pll if row["own"] and not row["stretch"]]),
        "stretch_rows": row_table([row for row in pll + cp if row["stretch"]]),
        "areas": areas,
        "drawn_ratio": drawn or "no block is drawn yet",
        "pins": pins,
        "ctrl_ports": ports,
    }


def render(template, values):
    used = set()

    def fill(match):
        if match.group(1) not in values:
            raise ValueError(f"the template asks for {match.group(1)}, which the generator doesn't make")
        used.add(match.group(1))
        return str(values[match.group(1)])

    text = re.sub(r"\{\{(\w+)\}\}", fill, template)
    if set(values) - used:
        raise ValueError(f"the template never places {', '.join(sorted(set(values) - used))}")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run-dir", default="build/signoff", help="signoff's output folder of the run")
    parser.add_argument("--run-name", required=True, help="the run, as the datasheet names it")
    parser.add_argument("--template", default=os.path.join(ROOT, "doc", "datasheet.in.md"))
    parser.add_argument("--root", default=ROOT, help="the project whose configurations, blocks and logic are read")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "datasheet.md"))
    args = parser.parse_args(argv)
    try:
        if not args.run_name.strip():
            raise ValueError("name the run (RUN_NAME)")
        with open(args.template) as stream:
            text = render(stream.read(), fields(args.run_dir, args.run_name, args.root))
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"datasheet: {error}")
    with open(args.out, "w") as stream:
        stream.write(text)
    print(f"datasheet: wrote {args.out} from {args.run_dir} ({args.run_name})")


if __name__ == "__main__":
    main()
