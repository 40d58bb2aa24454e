#!/usr/bin/env python3
"""Middle rule of the trim search: each candidate rule's worst band centre error in the model over tank shifts of up
to one bank step either way, at every corner of a trim run.

usage: middle_rule.py RUNS TABLE OUT
RUNS holds the trim bench's runs (signoff sim --out), TABLE the bank's frequency per code (tools/bank_table.py), OUT
the Markdown report.
"""
import concurrent.futures
import math
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["rtl/trim_search.sv", "model/hatrex_model.sv", "benches/trim/shift_tb.sv"]
CORNERS = ["typical", "slow_cold", "slow_hot", "fast_cold"]
CODES = 16
NOMINAL = 8
VCO_GHZ = 79.0
SHIFTS = [tenth / 10 for tenth in range(-10, 11)]
RULES = {
    "lower": "the lower middle code of an even run",
    "upper": "the upper middle code of an even run",
    "frequency": "the code nearest the run's middle in frequency",
}
# the rule that rtl/trim_search.sv carries
PRODUCT_RULE = "upper"
WORKERS = 4


class RuleError(Exception):
    pass


class BankOrder(RuleError):
    """The bank's frequency does not rise with the code."""


# parameter file

def read_parameters(path):
    """The model's parameter file as settle_ns, the loop table's f/2 grid (GHz), |H| on it by code, and K by
    (mVpp, GHz)."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RuleError(f"{path}: {error.strerror}") from None
    settle_ns = None
    grid, loop, gain = [], {code: [] for code in range(CODES)}, {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise RuleError(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
        if not all(map(math.isfinite, values)):
            raise RuleError(f"{path}:{number}: not a finite number")
        if words[0] == "settle_ns" and len(values) == 1:
            settle_ns = values[0]
        elif words[0] == "loop" and len(values) == 3 and values[1] in range(CODES) and values[2] >= 0:
            ghz, code, magnitude = values[0], int(values[1]), values[2]
            points = loop[code]
            if code == 0:
                if grid and ghz <= grid[-1]:
                    raise RuleError(f"{path}:{number}: the loop frequencies must rise")
                grid.append(ghz)
            elif len(points) >= len(grid) or ghz != grid[len(points)]:
                raise RuleError(f"{path}:{number}: code {code} is off code 0's frequency grid")
            points.append(magnitude)
        elif words[0] == "gain" and len(values) == 3 and values[2] >= 0:
            gain[(values[0], values[1])] = values[2]
        else:
            raise RuleError(f"{path}:{number}: unknown line: {line.strip()[:60]}")
    if settle_ns is None:
        raise RuleError(f"{path}: no settle_ns")
    if len(grid) < 3 or any(len(points) != len(grid) for points in loop.values()):
        raise RuleError(f"{path}: want the loop table on one grid of three or more points at all {CODES} codes")
    if not gain:
        raise RuleError(f"{path}: no conversion gain")
    return {"settle_ns": settle_ns, "grid": grid, "loop": loop, "gain": gain}


def write_parameters(parameters, title):
    lines = [f"# {title}", f"settle_ns {parameters['settle_ns']:.6g}"]
    for code in range(CODES):
        lines += [f"loop {ghz:.6g} {code} {value:.6g}" for ghz, value in zip(parameters["grid"], parameters["loop"][code])]
    lines += [f"gain {mvpp:g} {ghz:g} {k:.6g}" for (mvpp, ghz), k in sorted(parameters["gain"].items())]
    return "\n".join(lines) + "\n"


def interpolate(grid, values, x):
    """Linear between the points, held at the ends."""
    if x <= grid[0]:
        return values[0]
    if x >= grid[-1]:
        return values[-1]
    high = next(index for index, point in enumerate(grid) if point >= x)
    low = high - 1
    return values[low] + (x - grid[low]) / (grid[high] - grid[low]) * (values[high] - values[low])


# bank

def peak_ghz(grid, values):
    """Frequency of the peak of |H| on the grid, refined by a parabola through the three points around it."""
    index = max(range(len(values)), key=values.__getitem__)
    if index in (0, len(values) - 1):
        raise RuleError(f"the loop gain peaks at the end of its grid ({grid[index]:g} GHz)")
    x0, x1, x2 = grid[index - 1:index + 2]
    y0, y1, y2 = values[index - 1:index + 2]
    # vertex of the parabola through three points
    numerator = (x1 - x0) ** 2 * (y1 - y2) - (x1 - x2) ** 2 * (y1 - y0)
    denominator = (x1 - x0) * (y1 - y2) - (x1 - x2) * (y1 - y0)
    return x1 - numerator / (2 * denominator) if denominator else x1


def bank_ghz(parameters):
    """Input frequency (GHz) of the tank's resonance at each code, twice the peak of |H| at f/2."""
    frequencies = [2 * peak_ghz(parameters["grid"], parameters["loop"][code]) for code in range(CODES)]
    if any(high <= low for low, high in zip(frequencies, frequencies[1:])):
        raise BankOrder("the bank's frequency does not rise with the code: "
                        + ", ".join(f"{ghz:.2f}" for ghz in frequencies))
    return frequencies


def fractional_ghz(frequencies, code):
    """Resonance at a fractional code, linear in 1/f² (the bank's capacitance) and carried past the ends by the
    end step."""
    low = min(max(math.floor(code), 0), CODES - 2)
    before, after = frequencies[low] ** -2, frequencies[low + 1] ** -2
    capacitance = before + (code - low) * (after - before)
    if capacitance <= 0:
        raise RuleError(f"the bank has no resonance at code {code:g}")
    return capacitance ** -0.5


def shifted(parameters, steps):
    """A copy whose tank sits `steps` bank steps higher: each code's loop gain takes the resonance of code + steps,
    as a fixed capacitance of that many bank units taken off the tank would give."""
    frequencies = bank_ghz(parameters)
    grid = parameters["grid"]
    loop = {}
    for code in range(CODES):
        scale = fractional_ghz(frequencies, code + steps) / frequencies[code]
        loop[code] = [interpolate(grid, parameters["loop"][code], ghz / scale) for ghz in grid]
    return {**parameters, "loop": loop}


# table of the bank's frequency per code

def read_table(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RuleError(f"{path}: {error.strerror}") from None
    rows = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if len(words) != 2 or not re.fullmatch(r"\d+", words[0]):
            raise RuleError(f"{path}:{number}: want a code and a frequency in GHz")
        try:
            ghz = float(words[1])
        except ValueError:
            raise RuleError(f"{path}:{number}: not a number: {words[1]}") from None
        code = int(words[0])
        if code >= CODES or code in rows or not math.isfinite(ghz) or ghz <= 0:
            raise RuleError(f"{path}:{number}: bad entry")
        rows[code] = ghz
    if sorted(rows) != list(range(CODES)):
        raise RuleError(f"{path}: want codes 0 to {CODES - 1}, found {len(rows)}")
    table = [rows[code] for code in range(CODES)]
    if any(high <= low for low, high in zip(table, table[1:])):
        raise RuleError(f"{path}: the frequencies must rise with the code")
    return table


# rules

def longest_run(pass_map):
    """(first, last) of the longest run of passing codes, the lowest on a tie, or None."""
    best, length, found = 0, 0, None
    for code, passed in enumerate(pass_map):
        length = length + 1 if passed else 0
        if length > best:
            best, found = length, (code - length + 1, code)
    return found


def pick(pass_map, rule, table=None):
    """The code that a rule takes from a pass map (code 0 first). An even run touching an end of the code range takes
    the middle code nearer that end under every rule, and the upper one for all 16; the rules differ only on a run
    touching neither end."""
    if len(pass_map) != CODES:
        raise RuleError(f"a pass map has {CODES} codes, not {len(pass_map)}")
    run = longest_run(pass_map)
    if run is None:
        return NOMINAL
    first, last = run
    lower = (first + last) // 2
    upper = (first + last + 1) // 2
    if last == CODES - 1:
        return upper
    if first == 0:
        return lower
    if rule == "lower":
        return lower
    if rule == "upper":
        return upper
    if rule == "frequency":
        if table is None or len(table) != CODES:
            raise RuleError("the frequency rule needs the bank's frequency at all 16 codes")
        middle = (table[first] + table[last]) / 2
        return min(range(first, last + 1), key=lambda code: (abs(table[code] - middle), code))
    raise RuleError(f"no rule named {rule}")


# search on the model

def parse_search(text):
    """The pass map, the searched code and the band centre at 400 mVpp of every code from a shift_tb log."""
    maps = re.findall(r"(?m)^# pass map, code 15 first: ([01]{16})$", text)
    codes = re.findall(r"(?m)^code = (\d+)$", text)
    bands = re.findall(r"(?m)^# code (\d+) at 400 mVpp: (\S+) to (\S+) GHz$", text)
    if len(maps) != 1 or len(codes) != 1:
        raise RuleError("the search log holds no single pass map and code")
    if [int(code) for code, _, _ in bands] != list(range(CODES)):
        raise RuleError("the search log lacks a band at 400 mVpp for some code")
    centres = []
    for code, lower, upper in bands:
        try:
            lower, upper = float(lower), float(upper)
        except ValueError:
            raise RuleError(f"the search log's band of code {code} is not a number") from None
        # the model prints 0 to 0 for a code that does not divide at any frequency
        centres.append((lower + upper) / 2 if upper > lower else None)
    return [bit == "1" for bit in reversed(maps[0])], int(codes[0]), centres


def search(parameter_file):
    """One search on the model: its pass map, code and band centres (parse_search)."""
    parameter_file = Path(parameter_file)
    binary = parameter_file.with_suffix(".vvp")
    done = subprocess.run(["iverilog", "-g2012", "-s", "shift_tb", "-o", str(binary),
                           f'-Pshift_tb.MODEL_FILE="{parameter_file}"', *[str(ROOT / source) for source in SOURCES]],
                          capture_output=True, text=True, timeout=300)
    if done.returncode:
        raise RuleError(f"iverilog failed: {done.stderr.strip()[:400]}")
    done = subprocess.run(["vvp", "-n", str(binary)], cwd=parameter_file.parent, capture_output=True, text=True,
                          timeout=600)
    log = parameter_file.with_suffix(".log")
    log.write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"(?im)^\s*(fatal|error)\b", done.stdout + done.stderr):
        raise RuleError(f"the search failed on {parameter_file}, see {log}")
    return parse_search(done.stdout)


def error_ghz(centres, code):
    """Signed offset of a code's band centre at 400 mVpp from 79 GHz; a code that does not divide there at all counts
    as infinitely far."""
    return math.inf if centres[code] is None else centres[code] - VCO_GHZ


def shift_study(parameter_file, folder, table=None, rules=tuple(RULES), shifts=SHIFTS, workers=WORKERS):
    """For each shift: the pass map, the searched code, and each rule's code and signed centre error (GHz)."""
    parameters = read_parameters(parameter_file)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    files = []
    for steps in shifts:
        path = folder / f"shift_{round(steps * 10):+d}.par"
        path.write_text(write_parameters(shifted(parameters, steps), f"{parameter_file} shifted by {steps:+.1f} bank steps"))
        files.append(path)
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        searched = list(pool.map(search, files))
    results = []
    for steps, (pass_map, code, centres) in zip(shifts, searched):
        picks = {rule: pick(pass_map, rule, table) for rule in rules}
        results.append({"steps": steps, "pass_map": pass_map, "code": code,
                        "picks": picks, "errors": {rule: error_ghz(centres, picks[rule]) for rule in rules},
                        "searched_error": error_ghz(centres, code)})
    return results


def worst(results, rule):
    """The result whose error under a rule is largest in magnitude, the first on a tie."""
    if not results:
        raise RuleError("no shifts to judge")
    return max(results, key=lambda result: abs(result["errors"][rule]))


def searched_worst(results):
    """Largest |centre error| over the shifts at the code that the search itself picked."""
    if not results:
        raise RuleError("no shifts to judge")
    return max(abs(result["searched_error"]) for result in results)


def check_product_rule(results, corner):
    """The search in the RTL must pick what the product rule picks, at every shift."""
    for result in results:
        if result["code"] != result["picks"][PRODUCT_RULE]:
            raise RuleError(f"{corner}, shift {result['steps']:+.1f}: the search picked code {result['code']}, "
                            f"the {PRODUCT_RULE} rule {result['picks'][PRODUCT_RULE]}")


def choose(studies, rules=RULES):
    """The rule with the least worst |error| over the corners, to 0.01 GHz. A tie goes to the rule with the least
    worst error at the next-worst corner, and so on, because a corner whose run is never bounded gives every rule
    the same worst error. A full tie goes to the simpler rule, as RULES runs from the least logic to the most."""
    if not studies:
        raise RuleError("no corners to judge")

    def corner_worsts(rule):
        return sorted((round(abs(worst(results, rule)["errors"][rule]), 2) for results in studies.values()),
                      reverse=True)

    return min(rules, key=corner_worsts)


# report

def run_text(pass_map):
    run = longest_run(pass_map)
    if run is None:
        return "none"
    return f"{run[0]} to {run[1]}"


def report(studies, chosen, source, table_path):
    rules = list(RULES)
    lines = [
        "# Middle rule of the trim search",
        "",
        f"Generated by tools/middle_rule.py (make middle-rule) from the trim bench's parameter files in {source}, "
        "with the bank's frequency per code from "
        f"{table_path}. Every figure is from the model.",
        "",
        "Each corner's loop table is shifted by -1 to +1 bank step in tenths of a step, and the search runs on the "
        "model at 79 GHz and 300 mVpp at every shift. Each rule then picks a code from the search's pass map, and the "
        "error is the offset of that code's band centre at 400 mVpp from 79 GHz. A shift of one step moves every "
        "code's resonance to that of the next code up, as taking one unit of the bank's capacitance off the tank "
        "would. The rules differ only on a run that touches neither end of the code range. The rules are:",
        "",
        "| Rule | Code taken from a run touching neither end |",
        "|---|---|",
        *[f"| {rule} | {RULES[rule].capitalize()} |" for rule in rules],
        "",
        "## Worst error over the shifts",
        "",
        "Each cell gives the worst signed error at a corner, the shift (in steps) at which it occurs, the code that "
        "the rule picked there and the run of passing codes. The last line is the worst over the corners.",
        "",
        "| Corner | " + " | ".join(f"{rule} (GHz)" for rule in rules) + " |",
        "|---|" + "---|" * len(rules),
    ]
    for corner, results in studies.items():
        cells = []
        for rule in rules:
            found = worst(results, rule)
            cells.append(f"{found['errors'][rule]:+.2f} at {found['steps']:+.1f}, code {found['picks'][rule]}, "
                         f"run {run_text(found['pass_map'])}")
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    worst_by_rule = {rule: max(abs(worst(results, rule)["errors"][rule]) for results in studies.values())
                     for rule in rules}
    lines.append("| all | " + " | ".join(f"{worst_by_rule[rule]:.2f}" for rule in rules) + " |")
    tied = [rule for rule in rules if rule != chosen and round(worst_by_rule[rule], 2) == round(worst_by_rule[chosen], 2)]
    tie = (f" The {' and '.join(tied)} rule{'s tie' if len(tied) > 1 else ' ties'} with it to 0.01 GHz, and a tie goes "
           "to the least worst error at the next-worst corner, then to the rule with the least logic, which the table "
           "lists first." if tied else "")
    lines += [
        "",
        f"The least worst error over the corners is that of the {chosen} rule, {worst_by_rule[chosen]:.2f} GHz.{tie} "
        f"rtl/trim_search.sv carries the {PRODUCT_RULE} rule, and its search picked that rule's code at every shift.",
        "",
        "## Runs at each shift",
        "",
        "The run of passing codes at each shift, and where the rules part, each rule's code and error (GHz).",
        "",
        "| Shift (steps) | " + " | ".join(studies) + " |",
        "|---|" + "---|" * len(studies),
    ]
    for index, steps in enumerate(SHIFTS):
        cells = []
        for results in studies.values():
            result = results[index]
            picks = result["picks"]
            if len(set(picks.values())) == 1:
                rule = rules[0]
                cells.append(f"{run_text(result['pass_map'])}: {picks[rule]}, {result['errors'][rule]:+.2f}")
            else:
                cells.append(f"{run_text(result['pass_map'])}: "
                             + ", ".join(f"{rule} {picks[rule]} {result['errors'][rule]:+.2f}" for rule in rules))
        lines.append(f"| {steps:+.1f} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def parameter_file(runs, corner):
    files = sorted(Path(runs).glob(f"spec/trim/{corner}/model.par"))
    if len(files) != 1:
        raise RuleError(f"{runs}: want one trim run at {corner} with a model.par, found {len(files)}")
    return files[0]


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__.strip().splitlines()[2])
    runs, table_path, out = sys.argv[1:]
    try:
        table = read_table(table_path)
        studies = {}
        with tempfile.TemporaryDirectory() as work:
            for corner in CORNERS:
                results = shift_study(parameter_file(runs, corner), Path(work) / corner, table)
                check_product_rule(results, corner)
                studies[corner] = results
        chosen = choose(studies)
    except (RuleError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"middle_rule: {error}")
    Path(out).write_text(report(studies, chosen, runs, table_path))
    print(f"chosen rule: {chosen}")


if __name__ == "__main__":
    main()
