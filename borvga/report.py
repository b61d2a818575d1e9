import argparse
import csv
import glob
import json
import math
import os
import sys
import textwrap
import tomllib

from borvga.measure import MeasureError, linear_window, read_columns


def sweep_table(path, every=0.05, reach=0.50):
    """Gain every 50 mV over vc of -0.50 to +0.50 V, however far the sweep goes beyond."""
    rows = read_columns(path, 2)
    vc = [row[0] for row in rows]
    gain = [row[1] for row in rows]
    window = linear_window(vc, gain, tolerance_db=1.0)
    fit = window["slope"]
    intercept = window["intercept"]
    lines = ["| vc (V) | gain (dB) | from line (dB) |", "|---:|---:|---:|"]
    for v, g in zip(vc, gain):
        steps = v / every
        if abs(steps - round(steps)) > 1e-6 or abs(v) > reach + 1e-9:
            continue
        inside = window["low"] - 1e-9 <= v <= window["high"] + 1e-9
        error = f"{g - (fit * v + intercept):+.2f}" if inside else ""
        lines.append(f"| {v:+.2f} | {g:.2f} | {error} |")
    return "\n".join(lines)


def extracted_cells(run_folders):
    """Per run, the cells that signoff simulated from an extracted layout.

    signoff heads each extracted cell in a run's cells.spice with '* NAME, extracted by ...'.
    """
    runs = []
    for folder in run_folders:
        path = os.path.join(folder, "cells.spice")
        try:
            with open(path) as handle:
                lines = handle.read().splitlines()
        except OSError as error:
            raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
        runs.append({line[2:].split(",")[0] for line in lines
                     if line.startswith("* ") and ", extracted by " in line})
    return runs


def netlist_words(label, runs):
    """signoff's netlist label, with the cells that every run of the bench held extracted."""
    if not runs:
        return label
    held = set.intersection(*runs)
    if not held:
        return label
    return f"{', '.join(sorted(held))} extracted, the rest {label}"


def row_benches(config_path):
    """Each spec row's bench, from the configuration and the files that it includes."""
    benches = {}
    pending = [config_path]
    while pending:
        path = pending.pop()
        try:
            with open(path, "rb") as handle:
                config = tomllib.load(handle)
        except (OSError, ValueError) as error:
            raise MeasureError(f"{path}: cannot read ({error})") from None
        if "include" in config:
            pending.append(config["include"])
        for row in config.get("spec", []):
            benches[row["name"]] = row["figure"].split(".")[0]
    return benches


def results_table(report_path, values_path, spec_folder=None, config_path=None):
    """Table of every spec row: its tt figure and signoff's own words on its worst case."""
    try:
        with open(report_path) as handle:
            items = json.load(handle)["checks"]["spec"]["items"]
        with open(values_path, newline="") as handle:
            values = list(csv.DictReader(handle))
    except (OSError, KeyError, ValueError) as error:
        raise MeasureError(f"cannot read the signoff report: {error}") from None
    typical = {row["row"]: f'{float(row["value"]):.4g} {row["unit"]}'
               for row in values if row["where"] == "tt"}
    benches = row_benches(config_path) if config_path else {}
    held = {}
    for bench in set(benches.values()) if spec_folder else ():
        held[bench] = extracted_cells(sorted(glob.glob(os.path.join(spec_folder, bench, "*"))))
    source = {row["row"]: netlist_words(row["netlist"], held.get(benches.get(row["row"]), []))
              for row in values}
    lines = ["| Row | tt | Worst case, from signoff | Netlist | Status |", "|---|---:|---|---|---|"]
    # signoff's items on the pending list itself are no rows
    items = [item for item in items if not item["name"].startswith("pending/")]
    for item in items:
        name = item["name"]
        lines.append(f'| {name} | {typical.get(name, "")} | {item["text"]} | '
                     f'{source.get(name, "")} | {item["status"]} |')

    # STRETCH AND REPORTED ROWS
    judged = {item["name"] for item in items}
    for row in values:
        if row["row"] not in judged:
            lines.append(f'| {row["row"]} | | {float(row["value"]):.4g} {row["unit"]} at {row["where"]} | '
                         f'{source[row["row"]]} | stretch, gates nothing |')
    return "\n".join(lines)


# DATASHEET

DATASHEET_COLUMNS = (("schematic", "Schematic"), ("extracted", "Extracted core"), ("model", "Model"))
RUN_COLUMNS = ("schematic", "extracted")

# the model's own row for each locked row that it predicts
MODEL_ROWS = {
    "db_linear_range": "model_range",
    "db_linear_top": "model_top",
    "noise": "model_noise",
    "bandwidth": "model_bandwidth",
    "model_agreement": "model_agreement",
}


def spec_rows(config_path, locked=False):
    """Every spec row of a configuration, those of its included files first and marked locked."""
    try:
        with open(config_path, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{config_path}: cannot read ({error})") from None
    rows = spec_rows(config["include"], locked=True) if "include" in config else []
    for row in config.get("spec", []):
        if "name" not in row:
            raise MeasureError(f"{config_path}: a spec row without a name")
        # a count (failures, violations) has no unit
        rows.append(dict({"unit": ""}, **row, locked=locked))
    return rows


def is_model_row(row):
    return not row["locked"] and row["name"].startswith(("model_", "split_"))


def limit_words(row):
    unit = f' {row["unit"]}' if row["unit"] else ""
    if "min" in row and "max" in row:
        words = f'{row["min"]:g} to {row["max"]:g}{unit}'
    elif "min" in row:
        words = f'at least {row["min"]:g}{unit}'
    elif "max" in row:
        words = f'at most {row["max"]:g}{unit}'
    else:
        words = "reported"
    if row.get("statistic"):
        words = f'{row["statistic"]} of {row.get("samples", 0)} samples, {words}'
    elif row.get("samples"):
        words += f', each of {row["samples"]} samples'
    if row.get("corners"):
        words += f' at {" and ".join(row["corners"])}'
    if row.get("at"):
        words += ", " + ", ".join(f"{key} = {value:g}" for key, value in sorted(row["at"].items()))
    if row.get("stretch"):
        words += ", stretch"
    return words


SIM_STATUS = {"met": "pass", "missed": "fail", "measured": "pass"}


def read_sim_table(path, rows):
    """Verdicts and worst figures from the table that signoff sim leaves, whose rows go by their about text."""
    names = {row.get("about", ""): row["name"] for row in rows}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    if not lines or not lines[0].startswith("| Row | Limit | Worst |"):
        raise MeasureError(f"{path}: not signoff's table")
    verdicts, figures = {}, {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise MeasureError(f"{path}: expected 8 cells in {line!r}")
        if cells[0] not in names:
            raise MeasureError(f"{path}: no row of the configuration is about {cells[0]!r}")
        status = SIM_STATUS.get(cells[7].split()[0] if cells[7] else "")
        if status is None:
            raise MeasureError(f"{path}: unknown status {cells[7]!r}")
        try:
            figures[f"spec.{names[cells[0]]}"] = float(cells[2])
        except ValueError:
            raise MeasureError(f"{path}: not a number in {cells[2]!r}") from None
        verdicts[names[cells[0]]] = status
    return verdicts, figures


def read_run(folder, rows=None):
    """A run's figures per row, as (where, value) pairs, with signoff's verdicts and worst figures.

    A signoff run leaves report.json. A signoff sim run leaves only its table, which needs the
    configuration's rows to name its lines.
    """
    report_path = os.path.join(folder, "report.json")
    values_path = os.path.join(folder, "spec", "values.csv")
    if not os.path.exists(report_path) and rows is not None:
        verdicts, figures = read_sim_table(os.path.join(folder, "spec", "table.md"), rows)
    else:
        try:
            with open(report_path) as handle:
                report = json.load(handle)
            items = report["checks"]["spec"]["items"]
            figures = report["figures"]
            verdicts = {item["name"]: item["status"] for item in items}
        except (OSError, KeyError, TypeError, ValueError) as error:
            raise MeasureError(f"{report_path}: cannot read the signoff report ({error})") from None
    try:
        with open(values_path, newline="") as handle:
            table = list(csv.reader(handle))
    except OSError as error:
        raise MeasureError(f"{values_path}: cannot read ({error.strerror})") from None
    if not table or table[0] != ["row", "where", "value", "unit", "netlist"]:
        raise MeasureError(f"{values_path}: not signoff's values table")
    values = {}
    for number, fields in enumerate(table[1:], 2):
        if len(fields) != 5:
            raise MeasureError(f"{values_path}:{number}: expected 5 fields, found {len(fields)}")
        try:
            value = float(fields[2])
        except ValueError:
            raise MeasureError(f"{values_path}:{number}: not a number in {fields[2]!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{values_path}:{number}: value is not finite")
        values.setdefault(fields[0], []).append((fields[1], value))
    return {"values": values, "verdicts": verdicts, "figures": figures}


def worst_entry(row, entries):
    """The (where, value) nearest to failing the row's limit, or None for a row with no limit."""
    if "min" in row and "max" in row:
        return min(entries, key=lambda entry: min(entry[1] - row["min"], row["max"] - entry[1]))
    if "min" in row:
        return min(entries, key=lambda entry: entry[1])
    if "max" in row:
        return max(entries, key=lambda entry: entry[1])
    return entries[0] if len(entries) == 1 else None


def figure_words(row, run):
    name = row["name"]
    entries = run["values"].get(name)
    if not entries:
        return "not run"
    worst = worst_entry(row, entries)
    if worst is None:
        low = min(value for _, value in entries)
        high = max(value for _, value in entries)
        return f'{low:.4g} to {high:.4g} {row["unit"]} over {len(entries)} runs'
    where, value = worst

    # the worst picked here must be the figure that signoff judged
    judged = run["figures"].get(f"spec.{name}")
    if judged is not None and not math.isclose(judged, value, rel_tol=1e-4, abs_tol=1e-9):
        raise MeasureError(f"row {name}: signoff's figure is {judged:g}, its values give {value:g}")
    words = f'{value:.4g} {row["unit"]} at {where}'
    # a stretch row gates nothing, and signoff run gives it no verdict; the limit column says so
    verdict = None if row.get("stretch") else run["verdicts"].get(name)
    if verdict and verdict != "pass":
        words += f" ({verdict})"
    return words


def grid_table(header, body):
    """A reStructuredText grid table; header cells may hold several lines."""
    header_lines = [cell.split("\n") for cell in header]
    widths = [max(len(line) for line in lines) for lines in header_lines]
    for cells in body:
        widths = [max(width, len(cell)) for width, cell in zip(widths, cells)]

    def rule(mark):
        return "+" + "+".join(mark * (width + 2) for width in widths) + "+"

    def line(cells):
        return "|" + "|".join(f" {cell:<{width}} " for cell, width in zip(cells, widths)) + "|"

    lines = [rule("-")]
    for index in range(max(len(lines) for lines in header_lines)):
        lines.append(line([cell[index] if index < len(cell) else "" for cell in header_lines]))
    lines.append(rule("="))
    for cells in body:
        lines.append(line(cells))
        lines.append(rule("-"))
    return "\n".join(lines)


def model_words(row, by_name, run):
    """The model column: the model's own row for a locked row that it predicts, else its own figure."""
    if row["locked"]:
        if row["name"] not in MODEL_ROWS:
            return "not modelled"
        model_row = by_name.get(MODEL_ROWS[row["name"]])
        if model_row is None:
            raise MeasureError(f"row {row['name']}: the configuration has no row {MODEL_ROWS[row['name']]}")
    elif is_model_row(row):
        model_row = row
    else:
        return "not modelled"
    return figure_words(model_row, run) if run else "not run"


def datasheet_table(config_path, runs):
    """Every spec row with its limit and each run's worst figure; runs maps a column to (folder, label).

    The model runs as a bench of the extracted run, so the model column reads that run.
    """
    unknown = set(runs) - set(RUN_COLUMNS)
    if unknown:
        raise MeasureError(f"no datasheet run column {', '.join(sorted(unknown))}")
    rows = spec_rows(config_path)
    by_name = {row["name"]: row for row in rows}
    # the schematic column may come from signoff sim, the sign-off column only from signoff run
    read = {key: read_run(folder, rows if key == "schematic" else None) for key, (folder, _) in runs.items()}
    header = ["Row", "Limit"]
    for key, title in DATASHEET_COLUMNS:
        if key == "model":
            label = f"fitted in {runs['extracted'][1]}" if "extracted" in runs else "no run given"
        else:
            label = runs[key][1] if key in runs else "no run given"
        header.append("\n".join([title] + textwrap.wrap(label, 36)))
    body = []
    for row in rows:
        cells = [row["name"], limit_words(row)]
        for key in RUN_COLUMNS:
            if key in read and not is_model_row(row):
                cells.append(figure_words(row, read[key]))
            else:
                cells.append("not run")
        cells.append(model_words(row, by_name, read.get("extracted")))
        body.append(cells)
    return grid_table(header, body)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="borvga.report")
    parser.add_argument("what", choices=["sweep", "results", "datasheet"])
    parser.add_argument("paths", nargs="+",
                        help="sweep.dat; report.json and values.csv, optionally with the spec folder "
                             "and the configuration; or, for datasheet, the configuration")
    for key, title in DATASHEET_COLUMNS[:2]:
        parser.add_argument(f"--{key}", nargs=2, metavar=("FOLDER", "LABEL"),
                            help=f"signoff's folder of the run for the column {title!r}, and the run's name"
                                 + (", which also gives the model column" if key == "extracted" else ""))
    args = parser.parse_args(argv)
    counts = {"sweep": (1,), "results": (2, 4), "datasheet": (1,)}[args.what]
    if len(args.paths) not in counts:
        parser.error(f"{args.what} takes {' or '.join(str(count) for count in counts)} path(s)")
    runs = {key: tuple(getattr(args, key)) for key in RUN_COLUMNS if getattr(args, key)}
    if args.what == "datasheet" and not runs:
        parser.error("datasheet needs --schematic, --extracted or both")
    if args.what != "datasheet" and runs:
        parser.error("runs for the columns go with datasheet only")
    try:
        if args.what == "sweep":
            print(sweep_table(args.paths[0]))
        elif args.what == "results":
            print(results_table(*args.paths))
        else:
            print(datasheet_table(args.paths[0], runs))
    except MeasureError as error:
        print(f"borvga.report: {error}", file=sys.stderr)
        return 1
    return 0

if __name__ == "__main__":
    sys.exit(main())
