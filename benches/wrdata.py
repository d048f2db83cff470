import math
import os
import re

import numpy


class RecordError(Exception):
    pass


# columns of an ngspice wrdata file written with wr_singlescale and
# wr_vecnames; any gap, text or non-finite value is refused
def read_columns(path, names, least_rows):
    if not os.path.isfile(path):
        raise RecordError(f"no data file {path}")
    with open(path) as handle:
        lines = handle.read().split("\n")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise RecordError(f"{path} has no column {' '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(header):
            raise RecordError(f"{path} line {number} has {len(fields)} fields, not {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise RecordError(f"{path} line {number} is not numeric")
    if len(rows) < least_rows:
        raise RecordError(f"{path} holds {len(rows)} rows")
    table = numpy.array(rows)
    if not numpy.all(numpy.isfinite(table)):
        raise RecordError(f"{path} holds a value that is not finite")
    return {name: table[:, header.index(name)] for name in names}


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# a file of 'name = number' lines, as a deck's echo writes them; a line of
# any other form, a name given twice, a value that is not finite or an
# empty file is refused
def read_values(path):
    if not os.path.isfile(path):
        raise RecordError(f"no file {path}")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip():
                continue
            match = re.fullmatch(rf"\s*(\S+)\s*=\s*({NUMBER})\s*", line)
            if not match:
                raise RecordError(f"{path} line {number} is not 'name = number': {line.strip()}")
            name, value = match[1], float(match[2])
            if name in values:
                raise RecordError(f"{path} gives {name} twice")
            if not math.isfinite(value):
                raise RecordError(f"{path} gives {name} as {value}")
            values[name] = value
    if not values:
        raise RecordError(f"{path} is empty")
    return values
