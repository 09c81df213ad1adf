#!/usr/bin/env python3
"""Datasheet figures from a sign-off run: every row at each corner, its margin, bench and source.

Reads the spec/values.csv that `signoff run` leaves in build/signoff/NAME/ and
the rows of the configuration and its included limits, and prints a Markdown
table for doc/datasheet.md. With --plot it also draws the slow corner's margins
at nominal and doubled wire loads.
"""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

CORNERS = ("typical", "slow", "fast")
DOUBLED = "slow wire=2"

# Where each bench's figures come from
SOURCES = {
    "dco": "schematic",
    "divider": "schematic",
    "detector": "schematic, mismatch seeds",
    "dco_supply": "schematic, stand-in load",
    "loop": "schematic",
    "model": "model",
    "logic": "RTL around the model",
    "driver": "C driver, RTL around the model",
    "flow": "routed logic",
}


class FiguresError(RuntimeError):
    pass


def load_rows(config, root=".", own=True):
    """Rows of a configuration and of every file it includes, in order.

    Included paths count from the project's root, as signoff reads them, and
    their rows are the locked ones; the configuration's own rows are marked.
    """
    config = Path(config)
    try:
        settings = tomllib.loads(config.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise FiguresError(f"unreadable configuration {config}: {error}") from None
    rows = []
    includes = settings.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        rows += load_rows(Path(root) / name, root, own=False)
    for spec in settings.get("spec", []):
        if "min" not in spec and "max" not in spec:
            raise FiguresError(f"row {spec.get('name')} has no limit")
        rows.append(dict(spec, own=own))
    return rows


def load_values(path):
    """Values by row and place, from signoff's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise FiguresError(f"no values file {path}")
    values = {}
    with open(path, newline="") as stream:
        table = csv.reader(stream)
        header = next(table, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise FiguresError(f"{path}: unexpected header {header}")
        for number, line in enumerate(table, start=2):
            if len(line) != 5:
                raise FiguresError(f"{path}:{number}: {len(line)} fields")
            try:
                value = float(line[2])
            except ValueError:
                raise FiguresError(f"{path}:{number}: value {line[2]!r} is not a number") from None
            if not math.isfinite(value):
                raise FiguresError(f"{path}:{number}: value {line[2]!r} is not finite")
            values.setdefault(line[0], {})[line[1]] = value
    if not values:
        raise FiguresError(f"{path} holds no value")
    return values


def margin(row, value):
    """Distance to the limit in the row's unit, negative when missed."""
    if "max" in row and "min" in row:
        return min(row["max"] - value, value - row["min"])
    if "max" in row:
        return row["max"] - value
    return value - row["min"]


def worst(row, by_place):
    """Place and value of the least margin, over the places given."""
    if not by_place:
        raise FiguresError(f"row {row['name']} has no value")
    order = {corner: index for index, corner in enumerate(CORNERS)}
    place = min(by_place, key=lambda where: (margin(row, by_place[where]), order.get(where, len(order)), where))
    return place, by_place[place]


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts)


def number(value):
    return f"{value:.4g}" if value is not None else ""


def measured_at(row, values):
    """A row's values by place, and those at the binding corners."""
    measured = values.get(row["name"])
    if measured is None:
        raise FiguresError(f"row {row['name']} has no value in the run")
    return measured, {where: value for where, value in measured.items() if where in CORNERS}


def place_text(binding, place):
    """' at PLACE' where the corners differ, else nothing."""
    return f" at {place}" if len(set(binding.values())) > 1 else ""


def table(rows, values):
    """Markdown lines, one for each binding row, with its stretch twin's value at slow, wire 2."""
    twins = {row["figure"]: row for row in rows if row.get("stretch")}
    lines = ["| row | figure | limit | typical | slow | fast | slow, wire 2 | least margin | bench | source |",
             "|---" * 10 + "|"]
    for row in rows:
        if row.get("stretch"):
            continue
        measured, binding = measured_at(row, values)
        place, value = worst(row, binding)
        doubled = measured.get(DOUBLED)
        twin = twins.get(row["figure"])
        if doubled is None and twin is not None:
            doubled = values.get(twin["name"], {}).get(DOUBLED)
        bench = row["figure"].split(".", 1)[0]
        unit = f" {row['unit']}" if row.get("unit") else ""
        name = row["name"] + " (our own)" * row["own"]
        cells = [name, f"`{row['figure']}`", limit_text(row) + unit]
        cells += [number(binding.get(corner)) for corner in CORNERS] + [number(doubled)]
        cells += [f"{margin(row, value):.4g}{unit}{place_text(binding, place)}", bench, SOURCES.get(bench, "")]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def summary(rows, values):
    """Markdown lines for the README: each binding row's worst figure against its limit."""
    lines = ["| row | worst figure | limit | source |", "|---" * 4 + "|"]
    for row in rows:
        if row.get("stretch"):
            continue
        _, binding = measured_at(row, values)
        place, value = worst(row, binding)
        unit = f" {row['unit']}" if row.get("unit") else ""
        bench = row["figure"].split(".", 1)[0]
        lines.append(f"| {row['name']} | {number(value)}{unit}{place_text(binding, place)} "
                     f"| {limit_text(row)}{unit} | {SOURCES.get(bench, '')} |")
    return lines


def doubled_margins(rows, values):
    """Margin at slow as a share of the limit, at wire 1 and wire 2, for each stretch row."""
    found = []
    base = {row["figure"]: row for row in rows if not row.get("stretch")}
    for row in rows:
        if not row.get("stretch") or row["figure"] not in base:
            continue
        nominal = values.get(base[row["figure"]]["name"], {}).get("slow")
        doubled = values.get(row["name"], {}).get(DOUBLED)
        if nominal is None or doubled is None:
            raise FiguresError(f"row {row['name']} lacks its value at slow or at slow, wire 2")
        scale = abs(row.get("max", row.get("min")))
        if scale == 0:
            raise FiguresError(f"row {row['name']} has a zero limit, so no share")
        found.append((base[row["figure"]]["name"], 100 * margin(row, nominal) / scale,
                      100 * margin(row, doubled) / scale))
    return found


def plot(margins, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    names = [name for name, _, _ in margins]
    positions = range(len(names))
    figure, axes = plt.subplots(figsize=(7, 3.6), dpi=100)
    axes.barh([p + 0.2 for p in positions], [m for _, m, _ in margins], 0.4, label="wire 1")
    axes.barh([p - 0.2 for p in positions], [m for _, _, m in margins], 0.4, label="wire 2")
    axes.set_yticks(list(positions), names, fontsize=8)
    axes.invert_yaxis()
    axes.axvline(0, color="black", linewidth=0.8)
    axes.set_xlabel("margin at the slow corner, share of the limit (%)")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", help="signoff configuration, e.g. signoff/bbpll.toml")
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("--summary", action="store_true", help="the README's short table instead")
    parser.add_argument("--plot", help="PNG of the margins under doubled wire loads")
    parser.add_argument("--title", default="Margins at slow with nominal and doubled wire loads")
    args = parser.parse_args()

    rows = load_rows(args.config)
    values = load_values(args.values)
    print("\n".join(summary(rows, values) if args.summary else table(rows, values)))
    if args.plot:
        plot(doubled_margins(rows, values), args.plot, args.title)


if __name__ == "__main__":
    try:
        main()
    except FiguresError as error:
        print(f"datasheet figures: {error}", file=sys.stderr)
        sys.exit(1)
