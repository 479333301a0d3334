"""Reads what the benches leave in their signoff run folders: data tables, printed figures and cell lists."""
import math
import pathlib
import re

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|-?inf)\s*$", re.IGNORECASE)


class BenchDataError(Exception):
    pass


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise BenchDataError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise BenchDataError(f"{where}: {text!r} is not finite")
    return value


def read_table(path):
    """Columns of a table written by wrdata with wr_vecnames and wr_singlescale: one header line of names, then numbers."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchDataError(f"{path}: no such data file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise BenchDataError(f"{path}: empty")
    names = lines[0]
    if len(set(names)) != len(names):
        raise BenchDataError(f"{path}: repeated column name in {names}")
    for name in names:
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
            raise BenchDataError(f"{path}: header holds {name!r}, not a vector name")
    if len(lines) < 2:
        raise BenchDataError(f"{path}: no data below the header")
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise BenchDataError(f"{path}:{number}: {len(fields)} fields where the header names {len(names)}")
        for name, field in zip(names, fields):
            columns[name].append(_number(field, f"{path}:{number}"))
    return columns


def read_figures(path):
    """Figures printed as 'name = number' in a run log; a log that reports an error is refused."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchDataError(f"{path}: no such run log")
    figures = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if line.lstrip().startswith("Error:"):
            raise BenchDataError(f"{path}:{number}: the run reported {line.strip()!r}")
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = _number(match.group(2), f"{path}:{number}")
    if not figures:
        raise BenchDataError(f"{path}: no figure printed")
    return figures


def figure(figures, name, source=""):
    if name not in figures:
        raise BenchDataError(f"{source or 'run log'}: {name} not printed")
    return figures[name]


def run_name(corner, sample=None, **at):
    """Folder name that signoff gives a run: the corner, each point parameter in name order, then the sample."""
    parts = [corner]
    for key in sorted(at):
        parts += [key, str(at[key])]
    if sample is not None:
        parts += ["sample", str(sample)]
    return "_".join(parts)


def run_folder(spec, bench, corner, sample=None, **at):
    """A point given on the command line is named with a decimal point (vdim_mv_10.0), one from a row without."""
    names = {run_name(corner, sample, **at), run_name(corner, sample, **{key: float(value) for key, value in at.items()})}
    folders = [pathlib.Path(spec) / bench / name for name in sorted(names)]
    found = [folder for folder in folders if folder.is_dir()]
    if not found:
        raise BenchDataError(f"{folders[0]}: no such run folder")
    if len(found) > 1:
        raise BenchDataError(f"{found[0]} and {found[1]}: two run folders for one point")
    return found[0]


def netlists(cells_spice):
    """Cell names of a run's cells.spice, split into those extracted from layout and those from schematics."""
    path = pathlib.Path(cells_spice)
    if not path.is_file():
        raise BenchDataError(f"{path}: no such cell netlist")
    extracted, schematic = [], []
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\*\s+(warlume_\w+)(, extracted by \w+)?\s*", line)
        if match:
            (extracted if match.group(2) else schematic).append(match.group(1))
    if not extracted and not schematic:
        raise BenchDataError(f"{path}: names no cell")
    return extracted, schematic


def netlist_text(extracted, schematic):
    parts = []
    if extracted:
        parts.append(", ".join(extracted) + " extracted from layout")
    if schematic:
        parts.append(", ".join(schematic) + " from schematics")
    return " and ".join(parts)


def farthest(points):
    """The (value, where...) point whose value lies farthest from zero; the first of equals."""
    if not points:
        raise BenchDataError("no value to choose from")
    return max(points, key=lambda point: abs(point[0]))


def least(points):
    if not points:
        raise BenchDataError("no value to choose from")
    return min(points, key=lambda point: point[0])


def margin_phase(phase):
    """Loop phase counted from -180 degrees, as the phase margin is: a loop that starts near 180 is moved down."""
    return [value - 360 for value in phase] if phase[0] > 90 else list(phase)


def signed_codes(wave):
    """Signed trim code at the pins (code5 the sign, code4 to code0 the magnitude), against half of done's last level."""
    for name in ("done", "code5", "code4", "code3", "code2", "code1", "code0"):
        if name not in wave:
            raise BenchDataError(f"waveform has no {name}")
    high = wave["done"][-1]
    if high < 1.0:
        raise BenchDataError(f"done ends at {high:g} V, so the calibration never finished")
    threshold = high / 2
    codes = []
    for index in range(len(wave["done"])):
        magnitude = sum(weight * (wave[f"code{bit}"][index] > threshold)
                        for bit, weight in zip((4, 3, 2, 1, 0), (16, 8, 4, 2, 1)))
        codes.append(-magnitude if wave["code5"][index] > threshold else magnitude)
    return codes


def require(table, names, source):
    for name in names:
        if name not in table:
            raise BenchDataError(f"{source}: no column {name}")
