"""Spread of one row's figure over a set of corners, from signoff's values.csv tables"""

import argparse
import csv
import os
import sys


class SpreadError(Exception):
    """A values table that is missing, lacks a case or holds one twice."""


def row_values(paths, row, cases):
    """The row's value at each named case, in the order given, gathered over several tables."""
    found = {}
    for path in paths:
        if not os.path.isfile(path):
            raise SpreadError(f"values table {path} is missing")
        with open(path, newline="") as stream:
            for entry in csv.DictReader(stream):
                if entry.get("row") != row or entry.get("where") not in cases:
                    continue
                if entry["where"] in found:
                    raise SpreadError(f"{row} appears twice at {entry['where']}")
                found[entry["where"]] = float(entry["value"])
    missing = [case for case in cases if case not in found]
    if missing:
        raise SpreadError(f"{row} has no value at {', '.join(missing)}")
    return [(case, found[case]) for case in cases]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m figduo.spread")
    parser.add_argument("--values", nargs="+", required=True, help="values.csv tables of the runs")
    parser.add_argument("--row", required=True)
    parser.add_argument("--cases", required=True, help="corners, with commas between them")
    parser.add_argument("--budget", type=float, help="spread budget, reported beside the figure")
    arguments = parser.parse_args(argv)
    try:
        values = row_values(arguments.values, arguments.row, arguments.cases.split(","))
    except (SpreadError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Print each case, then the spread
    for case, value in values:
        print(f"  {arguments.row} at {case}: {value:.3f}", file=sys.stderr, flush=True)
    low = min(values, key=lambda item: item[1])
    high = max(values, key=lambda item: item[1])
    print(f"{arguments.row}_spread = {high[1] - low[1]:.6g}", flush=True)
    print(f"  from {low[1]:.3f} at {low[0]} to {high[1]:.3f} at {high[0]}", file=sys.stderr, flush=True)
    if arguments.budget is not None:
        verdict = "within" if high[1] - low[1] <= arguments.budget else "above"
        print(f"  {verdict} the {arguments.budget:g} budget", file=sys.stderr, flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
