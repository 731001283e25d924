# Results table for the README and the datasheet

import argparse
import sys
import tomllib
from pathlib import Path

BEGIN = "<!-- results table: written by doc/results_table.py from a sign-off run -->"
END = "<!-- end of results table -->"

# Where each bench's figures come from
SOURCES = {
    "pump": "extracted core",
    "reenable": "extracted core",
    "recovery": "extracted core",
    "core_dc": "extracted core",
    "loop": "extracted core",
    "noise": "extracted core, estimate",
    "cosim": "extracted core, logic in Icarus",
    "model": "model, against the extracted core",
    "doubler": "schematic",
    "detector": "schematic",
    "pgcomp": "schematic",
    "pgcomp_sag": "schematic",
    "pgcomp_trip": "schematic",
    "logic": "RTL with the model, Icarus",
    "reset": "RTL, Icarus",
    "flow": "routed logic, OpenROAD",
}


class TableError(RuntimeError):
    pass


def rows_by_about(config):
    """Map each row's words to the bench of its figure, over the configuration and what it includes."""
    data = tomllib.loads(config.read_text())
    specs = list(data.get("spec", []))
    include = data.get("include")
    if include:
        specs += tomllib.loads((config.parent.parent / include).read_text()).get("spec", [])
    benches = {}
    for spec in specs:
        bench = spec["figure"].split(".")[0]
        if bench not in SOURCES:
            raise TableError(f"row {spec['name']} reads bench {bench}, which has no source")
        benches[spec["about"]] = bench
    return benches


def read_table(path):
    if not path.is_file():
        raise TableError(f"no spec table at {path}")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    header = [cell.strip() for cell in lines[0].strip("|").split("|")] if lines else []
    if header[:8] != ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]:
        raise TableError(f"{path} does not have the columns of a spec table")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != 8:
            raise TableError(f"{path}: cannot read the line {line!r}")
        rows.append(dict(zip(header, cells)))
    if not rows:
        raise TableError(f"{path} has no rows")
    return rows


def status(row):
    text = row["Status"]
    if "not measured" in text:
        return "not measured"
    word = "met" if text.startswith("met") else "missed"
    return f"{word} (stretch)" if "stretch" in text else word


def render(rows, benches, run):
    lines = [
        "| Row | Limit | Worst | Unit | Where | Range | Status | From | Run |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        if row["Row"] not in benches:
            raise TableError(f"the row {row['Row']!r} is in no configuration")
        source = SOURCES[benches[row["Row"]]]
        spread = f"{row['Least']} to {row['Greatest']}" if row["Least"] else ""
        lines.append(f"| {row['Row']} | {row['Limit']} | {row['Worst']} | {row['Unit']} | {row['Where']} "
                     f"| {spread} | {status(row)} | {source} | {run} |")
    return "\n".join(lines)


def replace_block(path, table):
    text = path.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise TableError(f"{path} needs one pair of results-table markers")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    path.write_text(f"{head}{BEGIN}\n{table}\n{END}{tail}")
    print(f"results_table: wrote {len(table.splitlines()) - 2} rows into {path}")


def main():
    parser = argparse.ArgumentParser(description="Write the results table of a sign-off run into documents")
    parser.add_argument("--config", type=Path, default=Path("signoff/jars.toml"))
    parser.add_argument("--table", type=Path, default=Path("build/signoff/jars/spec/table.md"))
    parser.add_argument("--run", required=True, help="the run's name, as the run record calls it")
    parser.add_argument("documents", nargs="+", type=Path)
    args = parser.parse_args()
    try:
        table = render(read_table(args.table), rows_by_about(args.config), args.run)
        for document in args.documents:
            replace_block(document, table)
    except (TableError, KeyError, OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"results_table: {error}")


if __name__ == "__main__":
    main()
