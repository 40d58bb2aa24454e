#!/usr/bin/env python3
"""Figures of the logic bench from the Icarus logs: failures, summed over the trim search bench's parts, and
unknown_outputs from the reset test. A log that stops early, prints a figure twice or garbled, or holds a $fatal
is an error."""

import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")
# Icarus' $fatal and $error, and vvp's own run-time errors
ERROR = re.compile(r"^\s*(FATAL|ERROR|VVP error|internal error)", re.IGNORECASE)


class BadLog(Exception):
    pass


def read_figure(text, name, source):
    """The count that a log prints once as 'name = N'."""
    values = []
    for line in text.splitlines():
        if ERROR.match(line):
            raise BadLog(f"{source}: {line.strip()}")
        match = FIGURE.match(line)
        if match and match.group(1) == name:
            values.append(match.group(2))
    if not values:
        raise BadLog(f"{source} prints no {name}")
    if len(values) > 1:
        raise BadLog(f"{source} prints {name} {len(values)} times")
    if not re.fullmatch(r"\d+", values[0]):
        raise BadLog(f"{source}: {name} reads '{values[0]}'")
    return int(values[0])


def read_log(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise BadLog(f"cannot read {path}: {error.strerror}") from error


def figures(bench_logs, reset_log):
    if not bench_logs:
        raise BadLog("no log of the trim search bench")
    failures = sum(read_figure(read_log(path), "failures", path) for path in bench_logs)
    unknown = read_figure(read_log(reset_log), "unknown_outputs", reset_log)
    return {"failures": failures, "unknown_outputs": unknown}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench_logs", nargs="*", help="logs of the trim search bench, one for each part")
    parser.add_argument("--reset", required=True, help="log of the reset test")
    arguments = parser.parse_args()

    # the logs' own lines go to stderr, so that only the figures read as figures
    for path in [*arguments.bench_logs, arguments.reset]:
        if Path(path).is_file():
            for line in read_log(path).splitlines():
                if not FIGURE.match(line):
                    print(line, file=sys.stderr)

    try:
        values = figures(arguments.bench_logs, arguments.reset)
    except BadLog as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
