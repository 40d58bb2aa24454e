#!/usr/bin/env python3
"""Agree bench at one corner: regen's closed-loop band edges at 400 mVpp on the transistors, bisected at the code
that trim/codes.spice holds for the corner, against the model's edges from the trim bench's characterisation.
The bisection starts within MARGIN_HZ of the model's edges and widens only where an edge lies outside that."""
import concurrent.futures
import os
import subprocess
import sys
from pathlib import Path

import regen_sweep
import trim

LOWEST_HZ = 30e9
HIGHEST_HZ = 120e9
INSIDE_HZ = 79e9
WIDTH_HZ = 0.6e9
MARGIN_HZ = 1.2e9
AGREE_VPP = 0.4


class OutOfRange(regen_sweep.SweepError):
    pass


def steps_for(inside, outside, width=WIDTH_HZ):
    """Fewest halvings that leave the interval from inside to outside narrower than width."""
    if not width > 0:
        raise ValueError(f"the resolution must be positive, not {width}")
    span = abs(outside - inside)
    steps = 0
    while span / 2 ** steps >= width:
        steps += 1
    return steps


def edge(divides_at, inside, outside, width=WIDTH_HZ):
    """Band edge between inside (taken to divide) and outside (taken not to), as the middle of the final interval.

    Either end is simulated only if the bisection never moved it, which saves a run on each side of a band that lies
    well inside the range. divides_at(frequency, label) runs one point.
    """
    steps = steps_for(inside, outside, width)
    last_inside, last_outside = regen_sweep.bisect(divides_at, inside, outside, steps)
    if last_outside == outside and divides_at(outside, "outside"):
        raise OutOfRange(f"regen still divides at {outside / 1e9:g} GHz, so the edge lies beyond the searched range")
    if last_inside == inside and not divides_at(inside, "inside"):
        raise regen_sweep.NoBand(f"regen does not divide at {inside / 1e9:g} GHz, where the search starts")
    return (last_inside + last_outside) / 2


def edge_near(divides_at, guess, inside, limit, margin=MARGIN_HZ, width=WIDTH_HZ):
    """Band edge between inside (taken to divide) and limit, searched first between guess - margin and guess + margin.

    Where the bracket's inner end does not divide, the edge lies inward and the search goes on between inside and that
    end; where its outer end divides, between that end and limit. A bracket end clipped to inside or limit is not
    widened past it.
    """
    toward = 1 if limit > inside else -1
    near_inside = guess - toward * margin
    near_outside = guess + toward * margin
    if (near_inside - inside) * toward <= 0:
        near_inside = inside
    if (limit - near_outside) * toward <= 0:
        near_outside = limit
    if (near_outside - near_inside) * toward <= 0:
        return edge(divides_at, inside, limit, width)

    def widened(fin, label):
        return divides_at(fin, f"wide{label}")

    try:
        return edge(divides_at, near_inside, near_outside, width)
    except OutOfRange:
        if near_outside == limit:
            raise
        return edge(widened, near_outside, limit, width)
    except regen_sweep.NoBand:
        if near_inside == inside:
            raise
        return edge(widened, inside, near_inside, width)


def transistor_band(folder, code, ain_vpp, guesses=None, inside=INSIDE_HZ, lowest=LOWEST_HZ, highest=HIGHEST_HZ,
                    width=WIDTH_HZ):
    """(lower_hz, upper_hz) of regen's band at one code and input amplitude, both edges searched at once; with
    guesses (lower_hz, upper_hz), each search starts near its guess."""
    folder = Path(folder)
    tag = f"c{code}_a{ain_vpp * 1e3:g}"

    def search(side, limit, guess):
        def divides_at(fin, label):
            return regen_sweep.simulate(folder, f"{tag}_{side}_{label}", fin, ain_vpp, code)
        if guess is None:
            return edge(divides_at, inside, limit, width)
        return edge_near(divides_at, guess, inside, limit, width=width)

    lower_guess, upper_guess = guesses or (None, None)
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        lower = pool.submit(search, "lower", lowest, lower_guess)
        upper = pool.submit(search, "upper", highest, upper_guess)
        return lower.result(), upper.result()


def edge_error_pct(model, transistor):
    """Largest distance of a model edge from the transistors' edge, in % of the transistors' edge."""
    if len(model) != 2 or len(transistor) != 2 or not all(edge > 0 for edge in (*model, *transistor)):
        raise ValueError(f"want two positive edges each, not {model} and {transistor}")
    return max(100 * abs(ours - theirs) / theirs for ours, theirs in zip(model, transistor))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        code = trim.table_code(trim.CODES_TABLE.read_text(), int(float(os.environ["SIGNOFF_CORNER_INDEX"])))
        # the model's conversion gain at the agreement's own amplitude, where the trim bench's grid holds it too
        parameter_file, _, _ = trim.characterise(folder, os.environ.get("SIGNOFF_CORNER", ""), amplitudes=[AGREE_VPP])
        model = trim.model_band(folder, parameter_file, code, AGREE_VPP * 1e3)
        transistor = [edge / 1e9 for edge in transistor_band(folder, code, AGREE_VPP, [edge * 1e9 for edge in model])]
        error = edge_error_pct(model, transistor)
    except (trim.TrimError, regen_sweep.SweepError, OSError, KeyError, ValueError, subprocess.TimeoutExpired) as failure:
        sys.exit(f"agree: {failure}")
    print(f"code = {code}")
    print(f"model_lower_ghz = {model[0]:.4g}")
    print(f"model_upper_ghz = {model[1]:.4g}")
    print(f"transistor_lower_ghz = {transistor[0]:.4g}")
    print(f"transistor_upper_ghz = {transistor[1]:.4g}")
    print(f"edge_error_pct = {error:.3g}")


if __name__ == "__main__":
    main()
