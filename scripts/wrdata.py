"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames."""

import os
import sys

import numpy as np


class MeasureError(Exception):
    """A measurement input that is missing, garbled or out of range."""


def read(path):
    """Columns of a wrdata file by name; a name given twice in a row is a complex vector."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as stream:
        header = stream.readline().split()
        if not header or header[0] not in ("time", "frequency", "v-sweep", "i-sweep", "temp-sweep"):
            raise MeasureError(f"{path}: the first line is not a wrdata header (set wr_vecnames)")
        try:
            table = np.loadtxt(stream, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path}: unreadable number ({error})") from None
    if table.size == 0:
        raise MeasureError(f"{path}: no data rows")
    if table.shape[1] != len(header):
        raise MeasureError(f"{path}: {table.shape[1]} columns under {len(header)} names")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")

    columns, index = {}, 0
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1] == name:
            columns[name] = table[:, index] + 1j * table[:, index + 1]
            index += 2
        else:
            columns[name] = table[:, index]
            index += 1
    return columns


def column(columns, name, path=""):
    if name not in columns:
        raise MeasureError(f"{path}: no column {name} (has {', '.join(columns)})")
    return columns[name]


def report(figures):
    """Print figures as 'name = value' lines, the form the benches are judged by."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main(measure):
    """Run a measurement, turning a bad input into a clear message and exit status 2."""
    try:
        measure()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)
