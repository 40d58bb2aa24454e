#!/usr/bin/env python3
"""Write doc/regen_families.md from the loop runs that make regen-families leaves, one corner per device family."""
import math
import re
import sys
import tomllib
from pathlib import Path

REFERENCE = "tt"
CODE = 8
LOW_CODE, HIGH_CODE = 0, 15
HBT_LIMIT_PCT = 15
FAMILIES = {"hbt": "HBTs", "res": "resistors", "cap": "capacitors", "mos": "MOS"}
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def read_corners(config):
    """[(corner, {family: setting})] in the configuration's order, with only the families moved off typical."""
    corners = []
    for corner in tomllib.loads(Path(config).read_text()).get("corner", []):
        moved = {key: corner[key] for key in ("hbt", "res", "cap") if key in corner}
        if corner.get("process", "tt") != "tt":
            moved["mos"] = corner["process"]
        corners.append((corner["name"], moved))
    if REFERENCE not in dict(corners):
        raise ValueError(f"{config} has no corner {REFERENCE}")
    if dict(corners)[REFERENCE]:
        raise ValueError(f"corner {REFERENCE} moves a family off typical")
    return corners


def label(moved):
    return ", ".join(f"{FAMILIES[key]} {setting}" for key, setting in moved.items()) or "none (typical)"


def read_log(path):
    """{figure: value} from one run's command.log. A failure line, any other line or a value that is not finite fails."""
    figures = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise ValueError(f"{path}: unexpected line: {line.strip()}")
        try:
            value = float(match[2])
        except ValueError:
            raise ValueError(f"{path}: {match[1]} is not a number: {match[2]}") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}: {match[1]} is {match[2]}")
        figures[match[1]] = value
    if not figures:
        raise ValueError(f"{path} holds no figures")
    return figures


def summary(figures):
    """(peak H, resonance GHz, loaded Q) at CODE and the peak-H ratio of LOW_CODE over HIGH_CODE."""
    try:
        peak, centre, quality = (figures[f"{name}_c{CODE}"] for name in ("peak_gain", "resonance_ghz", "loaded_q"))
        low, high = figures[f"peak_gain_c{LOW_CODE}"], figures[f"peak_gain_c{HIGH_CODE}"]
    except KeyError as missing:
        raise ValueError(f"figure {missing} was not measured") from None
    if min(peak, high) <= 0:
        raise ValueError("a peak loop gain is not positive")
    return peak, centre, quality, low / high


def read_runs(folder, corners):
    """{corner: summary} for every corner; a corner with no run fails."""
    found = {}
    for name, _ in corners:
        log = Path(folder, "spec", "loop", name, "command.log")
        if not log.is_file():
            raise ValueError(f"corner {name} has no run in {folder}")
        try:
            found[name] = summary(read_log(log))
        except ValueError as error:
            raise ValueError(f"corner {name}: {error}") from None
    return found


def deviation_pct(found, name):
    return 100 * (found[name][0] / found[REFERENCE][0] - 1)


def worst(found, names):
    """(corner, deviation in %) of the corner whose peak H at CODE lies furthest from the reference."""
    name = max(names, key=lambda name: abs(deviation_pct(found, name)))
    return name, deviation_pct(found, name)


def table(corners, found):
    rows = [f"| Corner | Family moved | Peak H, code {CODE} | Ratio to {REFERENCE} | Resonance, code {CODE} (GHz) | "
            f"Loaded Q, code {CODE} | Peak H, code {LOW_CODE} / code {HIGH_CODE} |", "|---|---|---|---|---|---|---|"]
    for name, moved in corners:
        peak, centre, quality, fall = found[name]
        rows.append(f"| {name} | {label(moved)} | {peak:.2f} | {peak / found[REFERENCE][0]:.3f} ({deviation_pct(found, name):+.1f} %) | "
                    f"{centre:.2f} | {quality:.2f} | {fall:.3f} |")
    return "\n".join(rows)


def budget(corners, found):
    hbt = [name for name, moved in corners if list(moved) == ["hbt"]]
    if not hbt:
        raise ValueError("no corner moves the HBTs alone")
    name, deviation = worst(found, hbt)
    measured = " and ".join(f"{deviation_pct(found, each):+.1f} % ({each})" for each in hbt)
    status = "met" if abs(deviation) <= HBT_LIMIT_PCT else "missed"
    return (f"| Budget | Target | Measured | Worst | Status |\n|---|---|---|---|---|\n"
            f"| Peak H at code {CODE}, HBTs alone at wcs and at bcs | within ±{HBT_LIMIT_PCT} % of {REFERENCE} | "
            f"{measured} | {name} | {status} |")


def others(corners, found):
    rest = [name for name, moved in corners if moved and "hbt" not in moved]
    if not rest:
        return ""
    name, deviation = worst(found, rest)
    shift = max(abs(found[each][1] / found[REFERENCE][1] - 1) for each in rest)
    return (f"With the HBTs typical, the largest move of peak H at code {CODE} is {deviation:+.1f} % ({name}), and no "
            f"such corner moves the resonance at code {CODE} by more than {100 * shift:.1f} %.\n\n")


def write(corners, found, run, markdown):
    Path(markdown).write_text(
        "# Regen loop gain by device family\n\n"
        "These figures show which device family sets the spread of regen's loop gain over process. H is the loop\n"
        "gain from the tuned port round to the tuned port with the quad held switched, measured by Tian's method on\n"
        "the macro bench (tools/regen_sweep.py loop). Every corner is at 27 °C and 3.3 V and moves one family's model\n"
        "corner, with the others typical. regen and div2_fast are simulated from their extracted netlists\n"
        "(capacitance only) and the other blocks from their schematics. The bench sets each of the 16 codes itself,\n"
        "so the code table does not enter, and every corner takes the typical corner's bias hint.\n\n"
        f"Generated by tools/families_report.py from make regen-families (signoff sim on sweeps/families.toml, bench\n"
        f"loop, at {run}).\n\n"
        + budget(corners, found) + "\n\n## Peak loop gain by family\n\n"
        + others(corners, found) + table(corners, found) + "\n")


def main(argv):
    if len(argv) != 4:
        sys.exit("usage: families_report.py CONFIG RUN_FOLDER TABLE.md RUN")
    config, folder, markdown, run = argv
    try:
        corners = read_corners(config)
        write(corners, read_runs(folder, corners), run, markdown)
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"families_report: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
