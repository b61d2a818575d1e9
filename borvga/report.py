import argparse
import csv
import json
import sys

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


def results_table(report_path, values_path):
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
    source = {row["row"]: row["netlist"] for row in values}
    lines = ["| Row | tt | Worst case, from signoff | Netlist | Status |", "|---|---:|---|---|---|"]
    for item in items:
        name = item["name"]
        lines.append(f'| {name} | {typical.get(name, "")} | {item["text"]} | '
                     f'{source.get(name, "")} | {item["status"]} |')

    # STRETCH AND REPORTED ROWS
    judged = {item["name"] for item in items}
    for row in values:
        if row["row"] not in judged:
            lines.append(f'| {row["row"]} | | {float(row["value"]):.4g} {row["unit"]} at {row["where"]} | '
                         f'{row["netlist"]} | stretch, gates nothing |')
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="borvga.report")
    parser.add_argument("what", choices=["sweep", "results"])
    parser.add_argument("paths", nargs="+", help="sweep.dat, or report.json and values.csv")
    args = parser.parse_args(argv)
    if len(args.paths) != {"sweep": 1, "results": 2}[args.what]:
        parser.error(f"{args.what} takes {'one path' if args.what == 'sweep' else 'two paths'}")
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
