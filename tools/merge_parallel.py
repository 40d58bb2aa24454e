#!/usr/bin/env python3
"""Writes an extracted netlist with its parallel MOS fingers as one instance each: merge_parallel.py IN OUT

Magic extracts every gate finger of a drawn MOS as its own instance. Fingers in one subcircuit that share all four
nets (drain and source in either order), the model and every parameter but m are written once, with m the sum of
their multipliers, which the kit's MOS subcircuits pass to the model as mult. Nothing else changes: other devices, the wiring capacitances
and every net stay as extracted, so the circuit is the same and only the simulator's device count falls. A finger
whose parameters differ in anything (a lumped source area, say) stays on its own line.
"""
import re
import sys
from pathlib import Path

MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}


class BadNetlist(Exception):
    pass


def lines_of(text):
    """The netlist's lines with continuations joined."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise BadNetlist(f"line {number}: a continuation with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def multiplier(value, line):
    try:
        count = int(value)
    except ValueError:
        raise BadNetlist(f"m={value} is not a whole number: {line}") from None
    if count < 1:
        raise BadNetlist(f"m={value} is below 1: {line}")
    return count


def merge(text):
    """(merged netlist text, fingers in, instances out)."""
    lines = lines_of(text)
    if not any(re.match(r"(?i)\.subckt\s", line) for line in lines):
        raise BadNetlist("no .subckt in the netlist")
    if not any(re.match(r"(?i)\.ends\b", line) for line in lines):
        raise BadNetlist("no .ends in the netlist")
    out, groups = [], {}
    fingers, cell = 0, None
    for line in lines:
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt":
            cell = words[1].lower() if len(words) > 1 else ""
        model = next((word.lower() for word in words[1:] if "=" not in word and word.lower() in MOS), None)
        if not words or words[0][:1] not in "xX" or model is None:
            out.append(line)
            continue
        if len(words) < 6 or words[5].lower() != model:
            raise BadNetlist(f"a MOS instance without four nets before its model: {line}")
        nets, params = words[1:5], words[6:]
        count = 1
        others = []
        for param in params:
            if "=" not in param:
                raise BadNetlist(f"a MOS parameter without a value: {line}")
            name, value = param.split("=", 1)
            if name.lower() == "m":
                count *= multiplier(value, line)
            else:
                others.append(f"{name.lower()}={value}")
        drain, gate, source, bulk = (net.lower() for net in nets)
        key = (cell, model, gate, bulk, tuple(sorted((drain, source))), tuple(others))
        if key not in groups:
            groups[key] = [len(out), 0, words[:6] + [word for word in params if not word.lower().startswith("m=")]]
            out.append(None)
        groups[key][1] += count
        fingers += 1
    for position, count, words in groups.values():
        out[position] = " ".join(words) + (f" m={count}" if count > 1 else "")
    return "\n".join(out) + "\n", fingers, len(groups)


def main(argv):
    if len(argv) != 2:
        print("usage: merge_parallel.py IN OUT", file=sys.stderr)
        return 2
    source, target = Path(argv[0]), Path(argv[1])
    try:
        text, fingers, instances = merge(source.read_text())
    except (OSError, BadNetlist) as error:
        print(f"merge_parallel: {source}: {error}", file=sys.stderr)
        return 1
    header = f"* {source.name} with parallel MOS fingers merged by tools/merge_parallel.py ({fingers} fingers, {instances} instances)\n"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(header + text)
    print(f"merge_parallel: {fingers} MOS fingers written as {instances} instances in {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
