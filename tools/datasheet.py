#!/usr/bin/env python3
"""Electrical characteristics table of the datasheet."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ff_cold")
SOURCES = {
    "vco": "schematic",
    "divider": "schematic",
    "gate": "schematic",
    "duty": "schematic",
    "pump": "extracted pump",
    "pump_cell": "extracted pump",
    "spur": "extracted pump",
    "loop": "extracted pump, transistor run",
    "proportional": "extracted pump and model",
    "model": "model",
    "noise": "estimate, schematic and model",
    "logic": "logic simulation",
    "flow": "routed layout",
}


# The loop bench's lock rows come from its settling run, the others from its transistor run
FIGURE_SOURCES = {
    "loop.settled_error_ps": "extracted pump, settling run with the oscillator and divider stand-in",
    "loop.step_error_pct": "extracted pump and model, both runs",
    "loop.loop_gain_error_pct": "extracted pump and model, both runs",
}


def source_of(row):
    bench = row["figure"].split(".")[0]
    return FIGURE_SOURCES.get(row["figure"], SOURCES.get(bench, bench))


class DatasheetError(ValueError):
    """Raised when the run's values do not cover the rows."""


def read_rows(configs):
    """Specification and project rows of the configurations, in file order."""
    rows = []
    for path in configs:
        text = tomllib.loads(Path(path).read_text())
        for include in ([text["include"]] if isinstance(text.get("include"), str) else text.get("include", [])):
            rows += read_rows([Path(path).parents[1] / include])
        rows += text.get("spec", [])
    return rows


def read_values(paths):
    """Values by row and place from signoff's values.csv files."""
    values = {}
    for path in paths:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise DatasheetError(f"{path}: not a values table")
            for line in reader:
                try:
                    value = float(line["value"])
                except (TypeError, ValueError):
                    raise DatasheetError(f"{path}: row {line.get('row')!r} has value {line.get('value')!r}") from None
                values.setdefault(line["row"], {})[line["where"]] = value
    return values


def read_pending(path):
    """Row names with a pending entry."""
    names = set()
    for line in Path(path).read_text().splitlines():
        key = line.split(maxsplit=1)[0] if line.strip() else ""
        if key.count(":") == 2 and key.split(":")[1] == "spec":
            names.add(key.split(":")[2])
    return names


def number(value):
    """A figure with four significant digits at most."""
    return f"{value:.4g}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {number(row['min'])}")
    if "max" in row:
        parts.append(f"≤ {number(row['max'])}")
    return " and ".join(parts)


def corner_cell(found, corner):
    """Worst-case text of one corner: the corner itself, its temperature ends or its samples."""
    own = [(where, value) for where, value in found.items() if where == corner or where.startswith(corner + " ")]
    if not own:
        return "–"
    if len(own) == 1:
        return number(own[0][1])
    samples = [value for where, value in own if " sample " in where]
    if samples:
        return f"{number(min(samples))} to {number(max(samples))} ({len(samples)} samples)"
    return " / ".join(f"{number(value)} ({where.split('temp=')[-1]} °C)" for where, value in sorted(own))


def status(row, found, pending):
    if not found:
        return "not measured"
    inside = all(row.get("min", -float("inf")) <= value <= row.get("max", float("inf")) for value in found.values())
    if inside:
        return "met"
    if row.get("stretch"):
        return "missed (stretch)"
    return "missed (pending)" if row["name"] in pending else "missed"


def table(rows, values, pending):
    """The characteristics as an RST list-table."""
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 18 30 10 12 12 12 8 14 10", "",
             "   * - Row", "     - Parameter", "     - Limit", *[f"     - {corner}" for corner in CORNERS],
             "     - Unit", "     - Source", "     - Status"]
    for row in rows:
        found = values.get(row["name"], {})
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        lines += [f"   * - {name}", f"     - {row['about']}", f"     - {limit_text(row)}",
                  *[f"     - {corner_cell(found, corner)}" for corner in CORNERS],
                  f"     - {row.get('unit', '')}", f"     - {source_of(row)}",
                  f"     - {status(row, found, pending)}"]
    return lines


def worst(row, found):
    """The value farthest beyond or nearest to the row's limits, and where it was found."""
    def margin(value):
        margins = []
        if "min" in row:
            margins.append(value - row["min"])
        if "max" in row:
            margins.append(row["max"] - value)
        return min(margins) if margins else 0.0
    where, value = min(found.items(), key=lambda item: margin(item[1]))
    return where, value


def markdown(rows, values, pending, locked):
    """The results as a Markdown table for the README."""
    lines = ["| Row | Worst (where) | tt, ss_hot, ff_cold | Limit | Source | Status |", "|---|---|---|---|---|---|"]
    for row in rows:
        found = values.get(row["name"], {})
        name = row["name"]
        if row.get("stretch"):
            name += " (stretch)"
        if row["name"] not in locked:
            name += " (project)"
        unit = f" {row['unit']}" if row.get("unit") else ""
        if found:
            where, value = worst(row, found)
            worst_text = f"{number(value)}{unit} ({where})"
            corners = ", ".join(corner_cell(found, corner) for corner in CORNERS)
        else:
            worst_text, corners = "not measured", "–"
        lines.append(f"| {name} | {worst_text} | {corners} | {limit_text(row)}{unit} | "
                     f"{source_of(row)} | {status(row, found, pending)} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="the whole run that made the values, e.g. 'CI of commit abc1234'")
    parser.add_argument("--values", nargs="+", required=True, help="signoff's spec/values.csv files")
    parser.add_argument("--config", nargs="+", default=["signoff/pll.toml", "signoff/pump.toml"])
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--out", required=True)
    parser.add_argument("--format", choices=("rst", "md"), default="rst")
    parser.add_argument("--locked", nargs="+", default=["signoff/pll.limits.toml", "signoff/pump.limits.toml"],
                        help="the locked limits, whose rows are the specification's")
    options = parser.parse_args(argv)

    rows = read_rows(options.config)
    values = read_values(options.values)
    missing = [row["name"] for row in rows if row["name"] not in values and not row.get("stretch")]
    print(f"# {len(rows)} rows, {len(values)} with values, {len(missing)} without: {', '.join(missing) or 'none'}")
    pending = read_pending(options.pending)
    if options.format == "md":
        locked = {row["name"] for row in read_rows(options.locked)}
        lines = [f"<!-- Generated by tools/datasheet.py from the values of {options.run}. -->", ""]
        lines += markdown(rows, values, pending, locked)
    else:
        lines = [f".. Generated by tools/datasheet.py from the values of {options.run}; do not edit by hand.", ""]
        lines += table(rows, values, pending)
    Path(options.out).write_text("\n".join(lines) + "\n")
    print(f"# wrote {options.out}")


if __name__ == "__main__":
    try:
        main()
    except (DatasheetError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
