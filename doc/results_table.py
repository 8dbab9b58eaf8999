#!/usr/bin/env python3
"""Results table for the README from a sign-off run's values."""

import csv
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORNERS = ["tt", "ss_cold", "ff_hot"]


def rows_of(configuration):
    """Every [[spec]] row of a configuration and the files it includes, in order."""
    path = ROOT / configuration
    data = tomllib.loads(path.read_text())
    rows = []
    if "include" in data:
        rows += rows_of(data["include"])
    rows += data.get("spec", [])
    return rows


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    unit = row.get("unit", "")
    if low is not None and high is not None:
        return f"{low:g} to {high:g} {unit}".strip()
    if low is not None:
        return f"≥ {low:g} {unit}".strip()
    return f"≤ {high:g} {unit}".strip()


def meets(row, value):
    if row.get("min") is not None and value < row["min"]:
        return False
    if row.get("max") is not None and value > row["max"]:
        return False
    return True


def closeness(row, value):
    """How far a value lies past its limits; larger is worse."""
    distances = []
    if row.get("min") is not None:
        distances.append(row["min"] - value)
    if row.get("max") is not None:
        distances.append(value - row["max"])
    return max(distances)


def printed_figure(run_folder, figure):
    """A figure printed as `name = number` in a run folder's logs, or None."""
    name = figure.split(".", 1)[1]
    for log in ("post.log", "run.log", "command.log"):
        path = run_folder / log
        if not path.exists():
            continue
        for line in path.read_text().splitlines():
            parts = line.split("=")
            if len(parts) == 2 and parts[0].strip() == name:
                try:
                    return float(parts[1])
                except ValueError:
                    continue
    return None


def main(configuration, values_file):
    rows = {row["name"]: row for row in rows_of(configuration)}
    figures = {}
    with open(values_file, newline="") as handle:
        for entry in csv.DictReader(handle):
            row = rows.get(entry["row"])
            if row is None:
                continue
            corner = entry["where"].split(",")[0].split()[0].split("_sample")[0]
            value = float(entry["value"])
            known = figures.get((entry["row"], corner))
            if known is None or closeness(row, value) > closeness(row, known[0]):
                figures[(entry["row"], corner)] = (value, entry["netlist"])

    print("| Row | Limit | tt | ss_cold | ff_hot | Status |")
    print("|---|---|---|---|---|---|")
    for row in rows_of(configuration):
        cells = []
        states = []
        corners = ["tt"] if row.get("samples") else row.get("corners", CORNERS)
        for corner in CORNERS:
            if corner not in corners:
                cells.append("")
                continue
            found = figures.get((row["name"], corner))
            if found is None and not row.get("samples"):
                bench = row["figure"].split(".")[0]
                run_folder = pathlib.Path(values_file).parent / bench / corner
                value = printed_figure(run_folder, row["figure"])
                if value is not None:
                    found = (value, "schematic")
            if found is None:
                cells.append("not run")
                states.append("pending")
                continue
            value, _ = found
            cells.append(f"{value:.4g}")
            states.append("met" if meets(row, value) else "missed")
        if row.get("stretch"):
            status = "stretch, " + ("not run" if "pending" in states else "reported")
        elif "pending" in states:
            status = "pending"
        elif "missed" in states:
            status = "missed"
        else:
            status = "met"
        statistic = f" ({row['statistic']} of {row['samples']})" if row.get("samples") else ""
        print(f"| {row['name']}{statistic} | {limit_text(row)} | " + " | ".join(cells) + f" | {status} |")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: results_table.py CONFIGURATION VALUES_CSV")
    main(*sys.argv[1:])
