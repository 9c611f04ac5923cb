"""Amplifier rows of a sign-off run as a reStructuredText table"""

import argparse
import csv
import math
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "receive_path.toml"
VALUES = ROOT / "build" / "signoff" / "receive_path" / "spec" / "values.csv"
OUT = ROOT / "doc" / "amplifier_signoff_table.rst"
CELL = "wideband_amp"


class TableError(ValueError):
    """A values file or configuration that cannot be read into the table."""


def rows_of(config):
    """[[spec]] rows of the configuration and every file it includes, in order, for the amplifier."""
    found, seen = [], set()

    def read(path):
        if path in seen:
            return
        seen.add(path)
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"{path}: {error}") from None
        include = data.get("include")
        for name in [include] if isinstance(include, str) else include or []:
            read(ROOT / name)
        found.extend(row for row in data.get("spec", []) if row.get("cell") == CELL)

    read(pathlib.Path(config))
    if not found:
        raise TableError(f"{config} holds no [[spec]] row of {CELL}")
    return found


def corners_of(config):
    data = tomllib.loads(pathlib.Path(config).read_text())
    included = tomllib.loads((ROOT / data["include"]).read_text())
    return [corner["name"] for corner in included["corner"]]


def read_values(path):
    """{(row, where): [values]} from signoff's values.csv; refuses a missing file, header or number."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"{path} does not exist: run signoff first")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise TableError(f"{path}: header {reader.fieldnames} is not row,where,value,unit,netlist")
        values = {}
        for number, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}, line {number}: '{record['value']}' is no number") from None
            if not math.isfinite(value):
                raise TableError(f"{path}, line {number}: {value} is not finite")
            values.setdefault((record["row"], record["where"]), []).append((value, record["netlist"]))
    return values


def worst(row, numbers):
    """The value furthest towards the row's failing side: the least for a min row, the greatest for a max row,
    and for a row with both, the one furthest outside or nearest to a limit."""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return min(numbers, key=lambda value: min(value - low, high - value))
    if low is not None:
        return min(numbers)
    if high is not None:
        return max(numbers)
    raise TableError(f"row {row['name']} has neither min nor max")


def meets(row, value):
    low, high = row.get("min"), row.get("max")
    return (low is None or value >= low) and (high is None or value <= high)


def limit_text(row):
    parts = []
    if row.get("min") is not None:
        parts.append(f"≥ {row['min']:g}")
    if row.get("max") is not None:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def cell_text(row, entries):
    numbers = [value for value, _ in entries]
    value = worst(row, numbers)
    text = f"{value:.4g}"
    if len(numbers) > 1:
        text += f" (worst of {len(numbers)})"
    return text if meets(row, value) else f"**{text}**"


def table(config, values, run):
    corners = corners_of(config)
    lines = [".. Written by doc/signoff_table.py from signoff's values.csv; do not edit.", "",
             f".. list-table:: Amplifier rows on the schematic, {run}", "   :header-rows: 1", "",
             "   * - row", "     - limit", *(f"     - {corner}" for corner in corners)]
    for row in rows_of(config):
        name = row["name"]
        lines += [f"   * - {name}" + (" (stretch)" if row.get("stretch") else ""), f"     - {limit_text(row)}"]
        for corner in corners:
            entries = [entry for (found, where), listed in values.items() if found == name
                       and (where == corner or where.startswith(f"{corner} sample ")) for entry in listed]
            lines.append(f"     - {cell_text(row, entries) if entries else 'not run'}")
    if not any(name == row["name"] for row in rows_of(config) for name, _ in values):
        raise TableError("the values file holds none of the amplifier's rows")
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="the run that made the figures, as it is to be named")
    parser.add_argument("--values", default=VALUES)
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--out", default=OUT)
    options = parser.parse_args(arguments)
    try:
        text = table(options.config, read_values(options.values), options.run)
    except TableError as error:
        print(f"signoff_table: {error}", file=sys.stderr)
        return 2
    pathlib.Path(options.out).write_text(text)
    print(f"signoff_table: {options.out} written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
