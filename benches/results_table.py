#!/usr/bin/env python3
"""The README's results table, generated from one signoff run's spec/table.md and the configurations.

Usage: results_table.py RUN_DIR CONFIG... (RUN_DIR is build/signoff/pll/spec; CONFIG the .toml files
whose [[spec]] rows the run judged). Prints a Markdown table with the row, its limit, the worst value
with its unit, where it was found, what it was measured on and signoff's state. "from" follows the
row's bench: bench model is the behavioural loop on parameters measured from the blocks, the logic's
benches run pll_ctrl (around the model, or alone in Icarus), every other bench the blocks' netlists,
with the pump's extraction in the benches that hold the pump.
"""
import os
import sys
import tomllib

FROM = {"model": "model", "logic": "logic around the model", "reset": "logic (Icarus)",
        "bringup": "C code around the model", "flow": "logic's layout",
        "pump": "pump extracted", "spe": "schematic, pump extracted", "hold": "schematic, pump extracted",
        "loop": "schematic, pump extracted"}


def spec_rows(configs):
    """{about: bench} over the [[spec]] rows of the configurations and the files they include."""
    rows, seen = {}, set()

    def read(path):
        if path in seen:
            return
        seen.add(path)
        with open(path, "rb") as f:
            data = tomllib.load(f)
        for inc in ([data["include"]] if isinstance(data.get("include"), str) else data.get("include", [])):
            read(inc)
        for row in data.get("spec", []):
            if "about" not in row or "figure" not in row:
                raise ValueError(f"{path}: row {row.get('name', '?')} has no about or figure")
            rows[row["about"]] = row["figure"].split(".")[0]

    for c in configs:
        read(c)
    return rows


def parse_table(path):
    """signoff's table.md as a list of dicts keyed by its header."""
    with open(path) as f:
        lines = [ln.rstrip("\n") for ln in f if ln.startswith("|")]
    if len(lines) < 3:
        raise ValueError(f"{path}: no table in it")
    head = [c.strip() for c in lines[0].strip("|").split("|")]
    need = {"Row", "Limit", "Worst", "Unit", "Where", "Status"}
    if not need <= set(head):
        raise ValueError(f"{path}: header {head} lacks {sorted(need - set(head))}")
    out = []
    for ln in lines[2:]:
        cells = [c.strip() for c in ln.strip("|").split("|")]
        if len(cells) != len(head):
            raise ValueError(f"{path}: a row with {len(cells)} cells, not {len(head)}: {ln}")
        out.append(dict(zip(head, cells)))
    return out


def table(run_dir, configs):
    benches = spec_rows(configs)
    lines = ["| row | limit | worst | where | from | state |", "|---|---|---|---|---|---|"]
    for r in parse_table(os.path.join(run_dir, "table.md")):
        if r["Row"] not in benches:
            raise ValueError(f"row '{r['Row']}' of the run is in no configuration given")
        worst = f"{r['Worst']} {r['Unit']}".strip() if r["Worst"] else ""
        limit = f"{r['Limit']} {r['Unit']}".strip()
        source = FROM.get(benches[r["Row"]], "schematic")
        lines.append(f"| {r['Row']} | {limit} | {worst} | {r['Where']} | {source} | {r['Status']} |")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    try:
        print(table(sys.argv[1], sys.argv[2:]))
    except (OSError, ValueError) as exc:
        sys.exit(f"results_table: {exc}")
