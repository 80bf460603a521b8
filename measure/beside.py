#!/usr/bin/env python3
"""Row figures of two sign-off runs side by side, from their spec/values.csv tables."""
import csv
import sys
from pathlib import Path

from records import RecordError

COLUMNS = ("row", "where", "value", "unit", "netlist")


def read_values(path):
    """{(row, where): (value, unit, netlist)} from a values.csv table."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no values table")
    with path.open(newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header is None or tuple(header) != COLUMNS:
            raise RecordError(f"{path}: header is not {','.join(COLUMNS)}")
        table = {}
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(COLUMNS):
                raise RecordError(f"{path}:{number}: {len(fields)} fields")
            row, where, value, unit, netlist = fields
            try:
                table[(row, where)] = (float(value), unit, netlist)
            except ValueError:
                raise RecordError(f"{path}:{number}: value {value!r} is not a number") from None
    if not table:
        raise RecordError(f"{path}: no figures")
    return table


def beside(first, second):
    """Lines of row, corner and both figures; every figure of either table must be in the other."""
    if set(first) != set(second):
        missing = sorted(set(first) ^ set(second))
        raise RecordError(f"the runs differ in their figures: {missing}")
    lines = []
    for key in sorted(first):
        (one, unit, _), (other, _, _) = first[key], second[key]
        lines.append(f"{key[0]:<14} {key[1]:<10} {one:>10.4g} {other:>10.4g}  {unit}")
    return lines


def main(argv):
    if len(argv) != 3:
        raise RecordError("usage: beside.py FIRST/values.csv SECOND/values.csv")
    for line in beside(read_values(argv[1]), read_values(argv[2])):
        print(line)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except RecordError as error:
        sys.exit(f"beside: {error}")
