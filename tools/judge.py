#!/usr/bin/env python3
"""Division figures from a transient of the macro: regen's envelope, the output's ratio, swing and duty cycle.

Each argument is FILE:FIN_HZ:SUFFIX. With --least CANDIDATE first, the file CANDIDATE holds the smallest input
(mVpp) that a search found, and it is printed as min_input_mvpp only if the one run at it divides by 16.

 FILE is ngspice wrdata output (one time column, then the tank's and the
output's differential voltages). Figures are printed as '<name>SUFFIX = value' for the sign-off command.
"""
import math
import os
import re
import sys
from pathlib import Path

ENVELOPE_RULE = Path(__file__).resolve().parents[1] / "benches" / "include" / "envelope.spice"
COUNT_WINDOW = 1.2e-9


def envelope_rule(path=ENVELOPE_RULE):
    """The envelope rule's numbers from the .csparam lines that the decks include too."""
    rule = {}
    for line in Path(path).read_text().splitlines():
        if line.startswith(".csparam"):
            found = re.fullmatch(r"\.csparam\s+(envelope_\w+)\s*=\s*(\S+)", line.strip())
            if not found:
                raise ValueError(f"{path}: cannot read {line!r}")
            rule[found[1]] = float(found[2])
    wanted = {"envelope_hold", "envelope_floor", "envelope_grow", "envelope_window", "envelope_span"}
    if set(rule) != wanted:
        raise ValueError(f"{path}: want {', '.join(sorted(wanted))}")
    return rule


RULE = envelope_rule()
HOLD_RATIO = RULE["envelope_hold"]
MIN_TANK_VPP = RULE["envelope_floor"]
GROW_RATIO = RULE["envelope_grow"]
ENVELOPE_WINDOW = RULE["envelope_window"]
ENVELOPE_SPAN = RULE["envelope_span"]


class BadInput(Exception):
    pass


def read(path):
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words or not words[0][0].isdigit() and words[0][0] not in "+-.":
            if rows:
                raise BadInput(f"{path}:{number}: text after the data")
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BadInput(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
        if len(values) != 3 or not all(map(math.isfinite, values)):
            raise BadInput(f"{path}:{number}: want time, tank and output")
        if rows and values[0] <= rows[-1][0]:
            raise BadInput(f"{path}:{number}: time does not increase")
        rows.append(values)
    if len(rows) < 100:
        raise BadInput(f"{path}: only {len(rows)} samples")
    return rows


def peak_to_peak(rows, column, start, stop):
    values = [row[column] for row in rows if start <= row[0] <= stop]
    if len(values) < 10:
        raise BadInput(f"fewer than 10 samples between {start:.3g} and {stop:.3g} s")
    return max(values) - min(values)


def crossings(rows, column, start, stop):
    """Times of the rising and falling zero crossings, interpolated, within the window."""
    rising, falling = [], []
    for before, after in zip(rows, rows[1:]):
        if not start <= after[0] <= stop:
            continue
        low, high = before[column], after[column]
        if (low < 0) != (high < 0):
            time = before[0] + (after[0] - before[0]) * low / (low - high)
            (rising if high > low else falling).append(time)
    return rising, falling


def regenerates(early, late):
    return late >= HOLD_RATIO * early and late >= MIN_TANK_VPP or late >= GROW_RATIO * early > 0


def envelope(rows):
    end = rows[-1][0]
    early = peak_to_peak(rows, 1, end - ENVELOPE_SPAN - ENVELOPE_WINDOW, end - ENVELOPE_SPAN)
    late = peak_to_peak(rows, 1, end - ENVELOPE_WINDOW, end)
    return early, late


def division(rows, fin):
    """Ratio, swing (V) and duty cycle (%) of the output over the last COUNT_WINDOW, or None with no steady output."""
    end = rows[-1][0]
    rising, falling = crossings(rows, 2, end - COUNT_WINDOW, end)
    if len(rising) < 3:
        return None
    periods = len(rising) - 1
    period = (rising[-1] - rising[0]) / periods
    highs = []
    for first, second in zip(rising, rising[1:]):
        fall = [time for time in falling if first < time < second]
        if len(fall) != 1:
            return None
        highs.append(fall[0] - first)
    swing = peak_to_peak(rows, 2, rising[0], rising[-1])
    return fin * period, swing, 100 * sum(highs) / (periods * period)


def judge(path, fin):
    rows = read(path)
    early, late = envelope(rows)
    holds = regenerates(early, late)
    found = division(rows, fin)
    figures = {"tank_early_mvpp": 1e3 * early, "tank_late_mvpp": 1e3 * late, "envelope_growth": late / early if early else 0.0}
    if found is None:
        figures.update(ratio=0.0, counted_ratio=0.0)
    elif not holds:
        # the dividers run free, so their swing and duty cycle say nothing of the macro's output
        figures.update(ratio=0.0, counted_ratio=found[0])
    else:
        ratio, swing, duty = found
        figures.update(ratio=ratio, counted_ratio=ratio, swing_mvpp=1e3 * swing, duty_pct=duty)
    return figures


RATIO = 16
RATIO_TOLERANCE = 0.01


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    candidate = None
    if argv[:1] == ["--least"]:
        try:
            candidate = float((folder / argv[1]).read_text().split()[-1])
        except (IndexError, OSError, ValueError) as error:
            sys.exit(f"judge: no candidate input: {error}")
        argv = argv[2:]
        if len(argv) != 1:
            sys.exit("judge: --least takes one run")
    if not argv:
        sys.exit("usage: judge.py [--least CANDIDATE] FILE:FIN_HZ:SUFFIX ...")
    for spec in argv:
        try:
            name, fin, suffix = spec.split(":")
            figures = judge(folder / name, float(fin))
        except (ValueError, OSError, BadInput) as error:
            sys.exit(f"judge: {spec}: {error}")
        for key, value in figures.items():
            print(f"{key}{suffix} = {value:.6g}")
        if candidate is not None:
            if abs(figures["ratio"] - RATIO) <= RATIO_TOLERANCE:
                print(f"min_input_mvpp = {candidate:.6g}")
            else:
                print(f"judge: the macro does not divide by {RATIO} at {candidate:.6g} mVpp", file=sys.stderr)


if __name__ == "__main__":
    main(sys.argv[1:])
