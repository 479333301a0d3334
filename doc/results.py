#!/usr/bin/env python3
"""Results tables of the datasheet and the README, from the spec/table.md that `signoff run` leaves.

usage: results.py RUN_COMMAND RST README CONFIG:TABLE [CONFIG:TABLE ...]
CONFIG is a configuration in signoff/, TABLE its run's spec/table.md. RST is written whole, and
the README's lines between its results markers are replaced.
"""
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
START = "<!-- results: written by doc/results.py -->"
END = "<!-- end of results -->"
COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]

# the netlist or model behind each figure, else behind each bench's figures
SOURCES = {
    "model.sweep_residual_mv": "model, parameters from block runs of the extracted amplifier",
    "model": "model against the transistor calibration (extracted amplifier)",
    "logic.failures": "sequencer RTL in the model",
    "logic.unknown_outputs": "synthesised sequencer netlist",
    "flow": "routed layout of the stock flow",
    "offset": "extracted amplifier",
    "noise": "extracted amplifier, other blocks schematic; an estimate from .noise",
}
DEFAULT_SOURCE = "extracted amplifier, other blocks schematic"


def source(figure):
    return SOURCES.get(figure, SOURCES.get(figure.split(".")[0], DEFAULT_SOURCE))


class ResultError(Exception):
    pass


def configuration_rows(path):
    """Each row's about text mapped to its name and bench, across the included files."""
    found, files = {}, [pathlib.Path(path)]
    while files:
        current = files.pop()
        try:
            data = tomllib.loads(current.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise ResultError(f"{current}: {error}") from None
        if "include" in data:
            files.append(ROOT / data["include"])
        for spec in data.get("spec", []):
            about = spec.get("about", spec["name"])
            if about in found:
                raise ResultError(f"two rows read {about!r}")
            found[about] = (spec["name"], spec["figure"], spec.get("stretch", False),
                            "min" in spec and "max" in spec)
    return found


def table_rows(text, label):
    lines = [line for line in text.splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise ResultError(f"{label}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header != COLUMNS:
        raise ResultError(f"{label}: unexpected columns {header}")
    found = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(COLUMNS):
            raise ResultError(f"{label}: unreadable row {line!r}")
        found.append(dict(zip(COLUMNS, cells)))
    return found


def entries(pairs):
    result = []
    for configuration, table in pairs:
        known = configuration_rows(configuration)
        path = pathlib.Path(table)
        if not path.is_file():
            raise ResultError(f"{table} is missing")
        for row in table_rows(path.read_text(), table):
            if row["Row"] not in known:
                raise ResultError(f"{table}: row {row['Row']!r} is not in {configuration}")
            name, figure, stretch, window = known[row["Row"]]
            unit = f" {row['Unit']}" if row["Unit"] else ""
            worst = f"{row['Least']} to {row['Greatest']}" if window else row["Worst"]
            result.append({"name": name, "about": row["Row"],
                           "limit": row["Limit"] + unit, "worst": worst + unit, "where": row["Where"],
                           "source": source(figure), "status": row["Status"]})
    if not result:
        raise ResultError("no rows")
    return result


def rst_table(rows):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 30 16 16 16 22", "",
             "   * - row", "     - limit", "     - worst", "     - where", "     - netlist or model"]
    for row in rows:
        lines += [f"   * - {row['name']}: {row['about']}", f"     - {row['limit']}", f"     - {row['worst']}",
                  f"     - {row['where']}", f"     - {row['source']}"]
    return "\n".join(lines) + "\n"


def markdown_table(rows):
    lines = ["| row | limit | worst | where | netlist or model |", "|---|---|---|---|---|"]
    lines += [f"| {row['name']}: {row['about']} | {row['limit']} | {row['worst']} | {row['where']} | "
              f"{row['source']} |" for row in rows]
    return "\n".join(lines) + "\n"


def replace_block(text, block):
    if text.count(START) != 1 or text.count(END) != 1 or text.index(START) > text.index(END):
        raise ResultError("the README's results markers are missing or out of order")
    head, rest = text.split(START)
    _, tail = rest.split(END)
    return f"{head}{START}\n{block}{END}{tail}"


def main(command, rst, readme, *pairs):
    split = []
    for pair in pairs:
        if ":" not in pair:
            raise ResultError(f"{pair}: give CONFIG:TABLE")
        split.append(tuple(pair.split(":", 1)))
    rows = entries(split)
    unmet = [row["name"] for row in rows if not row["status"].startswith("met") and "stretch" not in row["name"]]
    note = f"Figures of ``{command}``, the worst over corners, points and mismatch samples.\n"
    if unmet:
        note += f"Not met: {', '.join(unmet)}.\n"
    pathlib.Path(rst).write_text(note + "\n" + rst_table(rows))
    readme_path = pathlib.Path(readme)
    readme_path.write_text(replace_block(readme_path.read_text(), note.replace("``", "`") + "\n" + markdown_table(rows)))
    return 0


if __name__ == "__main__":
    if len(sys.argv) < 5:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main(*sys.argv[1:]))
    except ResultError as error:
        print(f"results: {error}", file=sys.stderr)
        sys.exit(1)
