import csv
import dataclasses
import math
import sys
import tomllib
from pathlib import Path

COLUMNS = ["row", "where", "value", "unit", "netlist"]


class RowsError(Exception):
    pass


@dataclasses.dataclass
class Row:
    name: str
    low: float | None
    high: float | None
    unit: str
    stretch: bool

    @property
    def limit(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        if self.high is not None:
            return f"at most {self.high:g}"
        if self.low is not None:
            return f"at least {self.low:g}"
        return "no limit"

    def margin(self, value):
        return min([sign * (value - bar) for sign, bar in ((1, self.low), (-1, self.high)) if bar is not None], default=0)


@dataclasses.dataclass
class Value:
    number: float
    where: str
    unit: str
    netlist: str


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def resolve(name, including):
    # signoff reads includes from the project root, so try there before the including file's folder
    path = Path(name)
    if path.is_absolute() or path.exists():
        return path
    return including.parent / path


def read_config(path):
    rows = [*read_rows(Path(path), [])]
    names = [row.name for row in rows]
    if twice := sorted({name for name in names if names.count(name) > 1}):
        raise RowsError(f"{path}: more than one [[spec]] row is named {', '.join(twice)}")
    if not rows:
        raise RowsError(f"{path}: no [[spec]] rows")
    return rows


def read_rows(path, sources):
    if path.resolve() in sources:
        return []
    sources.append(path.resolve())
    try:
        config = tomllib.loads(path.read_text())
    except OSError as error:
        raise RowsError(f"cannot read the configuration {path}: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise RowsError(f"{path} is not valid TOML: {error}") from None

    # included rows, the locked limits first
    included = config.get("include", [])
    if isinstance(included, str):
        included = [included]
    if not isinstance(included, list) or not all(isinstance(name, str) for name in included):
        raise RowsError(f"{path}: include must be a file name or a list of them")
    locked, others = [], []
    for name in included:
        known = len(sources)
        found = read_rows(resolve(name, path), sources)
        (locked if any(source.name.endswith(".limits.toml") for source in sources[known:]) else others).extend(found)

    # own rows
    entries = config.get("spec", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise RowsError(f"{path}: spec must be written as [[spec]] tables")
    own = [make_row(entry, path) for entry in entries]
    return locked + others + own


def make_row(entry, path):
    name = entry.get("name")
    if not isinstance(name, str) or not name:
        raise RowsError(f"{path}: a [[spec]] row has no name")
    low, high = entry.get("min"), entry.get("max")
    for word, bar in (("min", low), ("max", high)):
        if bar is not None and not (is_number(bar) and math.isfinite(bar)):
            raise RowsError(f"{path}: {word} of row {name} is not a number")
    stretch = entry.get("stretch", False)
    if not isinstance(stretch, bool):
        raise RowsError(f"{path}: stretch of row {name} must be true or false")
    if low is None and high is None and not stretch:
        raise RowsError(f"{path}: row {name} has neither min nor max")
    if low is not None and high is not None and low > high:
        raise RowsError(f"{path}: row {name} has min above max")
    unit = entry.get("unit", "")
    if not isinstance(unit, str):
        raise RowsError(f"{path}: unit of row {name} is not text")
    return Row(name, low, high, unit, stretch)


def read_values(path, rows):
    units = {row.name: row.unit for row in rows}
    values = {}
    try:
        with open(path, newline="") as stream:
            lines = list(enumerate(csv.reader(stream, strict=True), 1))
    except OSError as error:
        raise RowsError(f"cannot read {path}: {error.strerror}") from None
    except (csv.Error, UnicodeDecodeError) as error:
        raise RowsError(f"{path} is not a readable csv file: {error}") from None
    if not lines or lines[0][1] != COLUMNS:
        raise RowsError(f"{path}: the first line must be {','.join(COLUMNS)}")

    for number, fields in lines[1:]:
        at = f"{path}, line {number}"
        if len(fields) != len(COLUMNS):
            raise RowsError(f"{at}: garbled, {len(fields)} fields where {len(COLUMNS)} are expected")
        name, where, text, unit, netlist = fields
        if not name or not where or not netlist:
            raise RowsError(f"{at}: garbled, the row, where or netlist is empty")
        if name not in units:
            raise RowsError(f"{at}: row {name} is not in the configuration")
        if unit != units[name]:
            raise RowsError(f"{at}: row {name} is in {unit or 'no unit'}, and the configuration gives {units[name] or 'no unit'}")
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise RowsError(f"{at}: the value {text!r} of row {name} is not a number")
        values.setdefault(name, []).append(Value(value, where, unit, netlist))
    return values


def worst(row, values):
    return min(values, key=lambda value: row.margin(value.number))


def cells(row, values, netlist=None):
    if not values:
        return ["not run", ""]
    found = worst(row, values)
    where = found.where if netlist in (None, found.netlist) else f"{found.where} ({found.netlist} netlist)"
    return [f"{found.number:.5g}", where]


def table(rows, schematic, extracted):
    lines = ["| Row | Limit | Unit | Schematic | Where | Extracted | Where | Extracted meets |", "|---" * 8 + "|"]
    for row in rows:
        name = row.name + " (stretch)" * row.stretch
        meets = "not run"
        if row.name in extracted:
            meets = "yes" if row.margin(worst(row, extracted[row.name]).number) >= 0 else "no"
        # an extracted row that signoff held on the schematic says so
        line = [name, row.limit, row.unit, *cells(row, schematic.get(row.name)),
                *cells(row, extracted.get(row.name), "layout"), meets]
        lines.append("| " + " | ".join(cell.replace("|", r"\|") for cell in line) + " |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 4:
        print(f"usage: {Path(argv[0]).name} SCHEMATIC_CSV EXTRACTED_CSV CONFIG", file=sys.stderr)
        return 2
    try:
        rows = read_config(argv[3])
        schematic = read_values(argv[1], rows)
        extracted = read_values(argv[2], rows)
    except RowsError as error:
        print(f"lna_rows.py: {error}", file=sys.stderr)
        return 1
    print(table(rows, schematic, extracted))

    # binding rows that neither run measured
    unmeasured = [row.name for row in rows if not row.stretch and row.name not in schematic and row.name not in extracted]
    if unmeasured:
        print(f"lna_rows.py: no value in either file for {', '.join(unmeasured)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
