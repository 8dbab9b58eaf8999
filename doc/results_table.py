#!/usr/bin/env python3
"""Results table from a sign-off run"""

import argparse
import csv
import json
import math
import pathlib
import re
import sys
import tomllib

CORNERS = ["tt", "ss_cold", "ff_hot"]
TABLE_HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
STATUS = re.compile(r"(met|missed|measured|not measured)( on the schematic)?( \(stretch\))?")
NETLISTS = {"schematic": "schematic", "layout": "extracted layout", "configured": "configured netlist"}
VERDICTS = {"PASS", "OPEN", "PARTIAL", "FAIL"}
# A figure of the drawn layout, such as an area, is taken at no corner and holds at every one
DRAWN = re.compile(r"the bounding box of \S+")
EVERY_CORNER = "every corner"
CHECK_STATES = {"pass", "fail", "error", "open", "n/a"}
ITEM_STATES = {"pass", "fail", "error"}


class Unreadable(Exception):
    pass


def progress(text):
    print(f"results_table: {text}", file=sys.stderr, flush=True)


def read_configuration(path):
    try:
        return tomllib.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise Unreadable(f"cannot read the configuration {path}: {error}") from None


def configured_rows(path):
    """Name, about, samples and statistic of each [[spec]] row, the included file's first, as signoff orders them."""
    data = read_configuration(path)
    rows = []
    included = data.get("include", [])

    # Read included files first, from the project's root as signoff does
    for other in [included] if isinstance(included, str) else included:
        rows += configured_rows(pathlib.Path(other))

    for entry in data.get("spec", []):
        if not isinstance(entry.get("name"), str):
            raise Unreadable(f"{path}: a [[spec]] row has no name")
        rows.append({
            "name": entry["name"],
            "about": entry.get("about") or entry["name"],
            "samples": entry.get("samples", 0),
            "statistic": entry.get("statistic", "worst"),
        })
    return rows


def split_cells(line):
    # signoff escapes a bar inside a row's words as \|
    if not (line.startswith("| ") and line.endswith(" |")):
        return None
    return [cell.replace(r"\|", "|") for cell in re.split(r" \| ", line[2:-2])]


def read_table(path):
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise Unreadable(f"cannot read {path}: {error}") from None
    if len(lines) < 2 or lines[0] != TABLE_HEADER or lines[1] != "|---" * 8 + "|":
        raise Unreadable(f"{path} does not begin with signoff's table header")
    entries = []
    for number, line in enumerate(lines[2:], start=3):
        cells = split_cells(line)
        if cells is None or len(cells) != 8:
            raise Unreadable(f"{path}, line {number}: not a row of eight cells: {line!r}")
        about, limit, _, unit, _, _, _, status = cells
        found = STATUS.fullmatch(status)
        if not found:
            raise Unreadable(f"{path}, line {number}: unknown status {status!r}")
        entries.append({
            "about": about,
            "limit": limit,
            "unit": unit,
            "status": status,
            "measured": found[1] != "not measured",
            "stretch": bool(found[3]),
        })
    if not entries:
        raise Unreadable(f"{path} holds no row")
    return entries


def read_values(path):
    try:
        with open(path, newline="") as handle:
            table = list(csv.reader(handle))
    except OSError as error:
        raise Unreadable(f"cannot read {path}: {error}") from None
    if not table or table[0] != VALUES_HEADER:
        raise Unreadable(f"{path} does not begin with signoff's header {','.join(VALUES_HEADER)}")
    values = {}
    for number, fields in enumerate(table[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise Unreadable(f"{path}, line {number}: {len(fields)} fields, not {len(VALUES_HEADER)}")
        name, where, text, _, netlist = fields
        try:
            value = float(text)
        except ValueError:
            raise Unreadable(f"{path}, line {number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise Unreadable(f"{path}, line {number}: {text!r} is not a finite number")
        if netlist not in NETLISTS:
            raise Unreadable(f"{path}, line {number}: unknown netlist {netlist!r}")
        corner, _, statistic = where.partition(", ")
        if DRAWN.fullmatch(corner):
            corner = EVERY_CORNER
        else:
            corner = corner.split()[0] if corner.split() else ""
        if corner not in CORNERS + [EVERY_CORNER]:
            raise Unreadable(f"{path}, line {number}: corner {corner!r} has no column in the table")
        values.setdefault(name, []).append({"corner": corner, "value": value, "netlist": netlist, "statistic": statistic})
    return values


def read_report(path, name):
    try:
        report = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise Unreadable(f"cannot read {path}: {error}") from None
    if not isinstance(report, dict) or report.get("verdict") not in VERDICTS:
        raise Unreadable(f"{path} has no verdict that signoff writes")
    if report.get("name") != name:
        raise Unreadable(f"{path} is a run of {report.get('name')!r}, not of {name!r}")
    spec = report.get("checks", {}).get("spec")
    if not isinstance(spec, dict):
        raise Unreadable(f"{path} holds no spec check: the run left it out")
    if spec.get("status") not in CHECK_STATES:
        raise Unreadable(f"{path}: unknown status {spec.get('status')!r} of the spec check")
    items = {}
    for item in spec.get("items", []):
        if not isinstance(item, dict) or item.get("status") not in ITEM_STATES or "name" not in item:
            raise Unreadable(f"{path}: spec item {item!r} has no status that signoff writes")
        items[item["name"]] = item
    figures = report.get("figures", {})
    if not isinstance(figures, dict):
        raise Unreadable(f"{path}: its figures are not a table")
    return {"verdict": report["verdict"], "version": report.get("version", "unknown"), "items": items, "figures": figures}


def matched_rows(entries, rows, path):
    """Pair each line of table.md with its configured row, in order, by the row's words."""
    paired, start = [], 0
    for entry in entries:
        for index in range(start, len(rows)):
            if rows[index]["about"] == entry["about"]:
                paired.append((rows[index], entry))
                start = index + 1
                break
        else:
            raise Unreadable(f"{path}: the row {entry['about']!r} is no row of the configuration, or out of its order")
    return paired


def limit_text(limit, unit, about):
    low = re.fullmatch(r"at least (\S+)", limit)
    high = re.fullmatch(r"at most (\S+)", limit)
    both = re.fullmatch(r"at least (\S+), at most (\S+)", limit)
    if both:
        text = f"{both[1]} to {both[2]}"
    elif low:
        text = f"≥ {low[1]}"
    elif high:
        text = f"≤ {high[1]}"
    elif limit == "no limit":
        return limit
    else:
        raise Unreadable(f"the row {about!r} has a limit that is not signoff's wording: {limit!r}")
    return f"{text} {unit}".strip()


def corner_cells(found):
    """One cell a corner: the values taken there, a layout's figure in every one, else a dash."""
    cells = []
    for corner in CORNERS:
        at = [one for one in found if one["corner"] in (corner, EVERY_CORNER)]
        cells.append(corner_text(at) if at else "–")
    return cells


def corner_text(found):
    numbers = sorted(dict.fromkeys(entry["value"] for entry in found))
    if len(numbers) == 1:
        return f"{numbers[0]:.5g}"
    return f"{numbers[0]:.5g} to {numbers[-1]:.5g}"


def decided(row, entry, report, found, path):
    """The row's status as signoff wrote it, and how the run took it where there is a report."""
    status = entry["status"]
    if report is None or entry["stretch"]:
        return status
    item = report["items"].get(row["name"])
    if item is None:
        raise Unreadable(f"{path}: no spec item for the row {row['name']}")
    if found:
        worst = [report["figures"].get(f"spec.{row['name']}{suffix}") for suffix in ("", ".schematic")]
        if not any(figure in [one["value"] for one in found] for figure in worst if figure is not None):
            raise Unreadable(f"{path}: its figure of {row['name']} is none of the values in values.csv, so they are not of one run")
    if "pending" in item:
        return f"{status}, pending"
    if item["status"] != "pass":
        return f"{status}, {item['status']}"
    return status


def results_table(configuration, folder, description, with_report=True):
    # Read the run's tables and report
    rows = configured_rows(configuration)
    progress(f"{len(rows)} rows in {configuration}")
    table_path, values_path, report_path = folder / "spec" / "table.md", folder / "spec" / "values.csv", folder / "report.json"
    entries = read_table(table_path)
    values = read_values(values_path)
    progress(f"{len(entries)} rows in {table_path}, values of {len(values)} in {values_path}")
    report = read_report(report_path, read_configuration(configuration).get("name", configuration.stem)) if with_report else None
    if report:
        progress(f"verdict {report['verdict']} in {report_path}")

    # Pair the run's rows with the configuration's
    paired = matched_rows(entries, rows, table_path)
    named = {row["name"] for row, _ in paired}
    if report and (unlisted := [row["name"] for row in rows if row["name"] not in named]):
        raise Unreadable(f"{table_path} lacks the rows {', '.join(unlisted)}, which a whole run lists")
    if stray := sorted(set(values) - named):
        raise Unreadable(f"{values_path} has values of {', '.join(stray)}, which {table_path} does not list")

    # Name the run, then print one line a row
    if report:
        source = f"Figures from {description}, as signoff {report['version']} judged them (verdict {report['verdict']})."
    else:
        source = f"Figures from {description}, printed by `signoff sim`, which is not a sign-off."
    lines = [source, "", "| Row | Limit | tt | ss_cold | ff_hot | Status | Netlist |", "|---|---|---|---|---|---|---|"]
    for row, entry in paired:
        found = values.get(row["name"], [])
        if entry["measured"] != bool(found):
            raise Unreadable(f"{table_path} calls {row['name']} {entry['status']!r}, and {values_path} has {len(found)} values of it")

        # Label mismatch rows by their statistic
        label = row["name"]
        statistics = {one["statistic"] for one in found if one["statistic"]}
        if len(statistics) > 1:
            raise Unreadable(f"{values_path}: {row['name']} has values of several statistics: {', '.join(sorted(statistics))}")
        if statistics:
            label += f" ({statistics.pop()})"
        elif row["samples"]:
            label += f" ({row['statistic']} of {row['samples']} samples)"

        # Format each corner and the netlists
        if found:
            cells = corner_cells(found)
            netlist = ", ".join(dict.fromkeys(NETLISTS[one["netlist"]] for one in found))
        else:
            cells = ["no value"] * len(CORNERS)
            netlist = "none"

        status = decided(row, entry, report, found, report_path)
        limit = limit_text(entry["limit"], entry["unit"], entry["about"])
        lines.append(f"| {label} | {limit} | " + " | ".join(cells) + f" | {status} | {netlist} |")
    lines += ["", "A dash marks a corner at which the run did not simulate the row."]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Print the results table of the README and the datasheet from a signoff run's own tables.")
    parser.add_argument("configuration", type=pathlib.Path, help="the configuration that the run judged, e.g. signoff/mertia.toml")
    parser.add_argument("folder", type=pathlib.Path, help="the run's folder, e.g. build/signoff/mertia")
    parser.add_argument("description", help="the run, in words, e.g. 'the CI run of commit 439cb1b'")
    parser.add_argument("--sim", action="store_true", help="the folder is from signoff sim, which writes no report.json")
    args = parser.parse_args()
    if not args.description.strip():
        parser.error("the run's description is empty")
    try:
        print(results_table(args.configuration, args.folder, args.description.strip(), not args.sim))
    except Unreadable as error:
        sys.exit(f"results_table: {error}")


if __name__ == "__main__":
    main()
