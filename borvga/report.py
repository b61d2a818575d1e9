import argparse
import csv
import glob
import json
import os
import sys
import tomllib

from borvga.measure import MeasureError, linear_window, read_columns


def sweep_table(path, every=0.05):
    rows = read_columns(path, 2)
    vc = [row[0] for row in rows]
    gain = [row[1] for row in rows]
    window = linear_window(vc, gain, tolerance_db=1.0)
    fit = window["slope"]
    intercept = window["intercept"]
    lines = ["| vc (V) | gain (dB) | from line (dB) |", "|---:|---:|---:|"]
    for v, g in zip(vc, gain):
        steps = v / every
        if abs(steps - round(steps)) > 1e-6:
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="borvga.report")
    parser.add_argument("what", choices=["sweep", "results"])
    parser.add_argument("paths", nargs="+",
                        help="sweep.dat, or report.json and values.csv, optionally with the spec folder and the configuration")
    args = parser.parse_args(argv)
    if len(args.paths) not in {"sweep": (1,), "results": (2, 4)}[args.what]:
        parser.error(f"{args.what} takes {'one path' if args.what == 'sweep' else 'two or four paths'}")
    try:
        if args.what == "sweep":
            print(sweep_table(args.paths[0]))
        else:
            print(results_table(*args.paths))
    except MeasureError as error:
        print(f"borvga.report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
