#!/usr/bin/env python3
"""Writes the crossing corners' results, as signoff sim left them, into a reStructuredText table."""
import csv
import pathlib
import sys
import tomllib

CORNERS = ("ss_hot", "ff_cold", "ss_passives_low", "ff_passives_high")


class TableError(Exception):
    pass


def read_limits(table_md):
    """Row name (from the 'about' text) to its limit text, from signoff's table.md."""
    limits = {}
    lines = [line for line in table_md.splitlines() if line.startswith("|")]
    if len(lines) < 2 or "Limit" not in lines[0]:
        raise TableError("table.md has no table of rows")
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) < 8:
            raise TableError(f"unreadable table line: {line!r}")
        limits[cells[0]] = (cells[1], cells[3])
    return limits


def read_values(values_csv):
    """(row, corner) to the list of values at that corner, and the netlist each came from."""
    values, netlists = {}, set()
    reader = csv.DictReader(values_csv.splitlines())
    if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
        raise TableError("values.csv lacks the columns row, where, value, netlist")
    for record in reader:
        corner = record["where"].split()[0]
        try:
            value = float(record["value"])
        except ValueError:
            raise TableError(f"unreadable value {record['value']!r} for {record['row']}") from None
        values.setdefault((record["row"], corner), []).append(value)
        netlists.add(record["netlist"])
    if not values:
        raise TableError("values.csv holds no value")
    return values, netlists


def worst(values, limit):
    """The value nearest its bound: the least against a lower bound, the greatest against an upper one."""
    if limit.startswith("at least") and "at most" not in limit:
        return min(values)
    if limit.startswith("at most"):
        return max(values)
    low = float(limit.split(",")[0].split()[-1])
    high = float(limit.split(",")[1].split()[-1])
    return min(values, key=lambda value: min(value - low, high - value))


def meets(value, limit):
    ok = True
    for part in limit.split(","):
        words = part.split()
        bound = float(words[-1])
        if words[:2] == ["at", "least"]:
            ok &= value >= bound
        elif words[:2] == ["at", "most"]:
            ok &= value <= bound
        else:
            raise TableError(f"unreadable limit {limit!r}")
    return ok


def table(rows, values, corners=CORNERS):
    """rows: (name, about, limit, unit) in order. Returns the list-table and the misses."""
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - row", "     - limit"]
    lines += [f"     - {corner}" for corner in corners]
    misses = []
    for name, about, limit, unit in rows:
        cells = []
        for corner in corners:
            found = values.get((name, corner))
            if not found:
                cells.append("not run")
                misses.append(f"{name} at {corner}: not run")
                continue
            value = worst(found, limit)
            text = f"{value:.4g}"
            if not meets(value, limit):
                text += " (missed)"
                misses.append(f"{name} at {corner}: {value:.4g} {unit}")
            cells.append(text)
        lines.append(f"   * - {name}")
        lines.append(f"     - {limit} {unit}".rstrip())
        lines += [f"     - {cell}" for cell in cells]
    return "\n".join(lines) + "\n", misses


def specs(config_texts):
    """Every row of the configurations, in order: (name, about, unit, stretch)."""
    found = []
    for text in config_texts:
        for spec in tomllib.loads(text).get("spec", []):
            found.append((spec["name"], spec.get("about", ""), spec.get("unit", ""), bool(spec.get("stretch"))))
    return found


def corner_table(config_texts, corners=CORNERS):
    """The crossing corners as the configurations define them."""
    found = {}
    for text in config_texts:
        for corner in tomllib.loads(text).get("corner", []):
            found[corner["name"]] = corner
    missing = [name for name in corners if name not in found]
    if missing:
        raise TableError(f"no definition of the corners {', '.join(missing)}")
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - corner", "     - process", "     - vdd",
             "     - temperature", "     - resistors and capacitors", "     - cathode"]
    for name in corners:
        corner = found[name]
        lines += [f"   * - {name}", f"     - {corner['process']}", f"     - {corner['vdd']} V",
                  f"     - {corner['temp']} C", f"     - {corner.get('res', 'typical')}",
                  f"     - {corner.get('params', {}).get('vcath', '')} V"]
    return "\n".join(lines) + "\n"


def main(folder, config_texts, output, command, netlists_text):
    folder = pathlib.Path(folder)
    values, _ = read_values((folder / "values.csv").read_text())
    limits = read_limits((folder / "table.md").read_text())
    rows = []
    for name, about, unit, stretch in specs(config_texts):
        if stretch or not any((name, corner) in values for corner in CORNERS):
            continue
        if about not in limits:
            raise TableError(f"no limit in table.md for {name} ({about})")
        rows.append((name, about, limits[about][0], unit))
    if not rows:
        raise TableError("no row was run at a crossing")
    text, misses = table(rows, values)
    head = ("Crossings\n=========\n\n"
            f"Generated by benches/crossings_table.py from ``{command}``, with {netlists_text}. Rows "
            "that have mismatch samples ran two, the others nominal devices. Each cell is the worst value "
            "of the row at that corner over the row's points and samples.\n\n"
            + corner_table(config_texts) + "\n")
    if misses:
        tail = "\nMissed at a crossing:\n\n" + "".join(f"- {miss}\n" for miss in misses)
    else:
        tail = "\nEvery row shown is met at every crossing.\n"
    pathlib.Path(output).write_text(head + text + tail)
    print(f"{len(rows)} rows, {len(misses)} missed")
    return 1 if misses else 0


if __name__ == "__main__":
    if len(sys.argv) < 6:
        print("usage: crossings_table.py RUN_FOLDER OUTPUT COMMAND NETLISTS CONFIG...", file=sys.stderr)
        sys.exit(2)
    texts = [pathlib.Path(path).read_text() for path in sys.argv[5:]]
    sys.exit(main(sys.argv[1], texts, sys.argv[2], sys.argv[3], sys.argv[4]))
