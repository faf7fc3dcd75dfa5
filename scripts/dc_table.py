#!/usr/bin/env python3
"""Prints the dc bench's conversions as a table."""

import re
import sys

FRAME = re.compile(r"^frame (\d+) input_mv (\S+) ideal (\d+) code (\S+)$")
ERROR = re.compile(r"^error_lsb = (\S+)$")
FRAMES = 8


def parse(lines):
    """Rows of (frame, input in mV, ideal code, code, error in LSB) from a dc run log."""
    rows = []
    pending = None
    for line in lines:
        line = line.strip()
        match = FRAME.match(line)
        if match:
            if pending is not None:
                raise ValueError(f"frame {pending[0]} has no error_lsb line")
            frame, input_mv, ideal, code = match.groups()
            pending = (int(frame), float(input_mv), int(ideal), int(float(code)))
            continue
        match = ERROR.match(line)
        if match:
            if pending is None:
                raise ValueError("error_lsb line without its frame line")
            error = float(match.group(1))
            if error != abs(pending[3] - pending[2]):
                raise ValueError(f"frame {pending[0]}: error_lsb {error} does not match its codes")
            rows.append(pending + (error,))
            pending = None
    if pending is not None:
        raise ValueError(f"frame {pending[0]} has no error_lsb line")
    if [row[0] for row in rows] != list(range(1, FRAMES + 1)):
        raise ValueError(f"expected frames 1 to {FRAMES}, found {[row[0] for row in rows]}")
    return rows


def table(rows):
    lines = ["| frame | input (mV) | ideal code | code | error (LSB) |", "|---|---|---|---|---|"]
    for frame, input_mv, ideal, code, error in rows:
        lines.append(f"| {frame} | {input_mv:.2f} | {ideal} | {code} | {error:g} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: dc_table.py RUN_LOG")
    try:
        with open(argv[1]) as handle:
            rows = parse(handle)
    except (OSError, ValueError) as problem:
        sys.exit(f"dc_table: {problem}")
    print(table(rows))


if __name__ == "__main__":
    main(sys.argv)
