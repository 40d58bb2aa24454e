#!/usr/bin/env python3
"""Regen's band as a command bench on the whole macro (benches/include/macro.spice), one corner a run.

band: band edges at 300 and 400 mVpp at codes 0, 8 and 15, then the least input at 79 GHz and at the band centre
of code 8, all by bisection on regen's envelope after the kick (the rule of tools/judge.py).
"""
import concurrent.futures
import os
import re
import subprocess
import sys
import threading
from pathlib import Path

import judge

ROOT = Path(__file__).resolve().parents[1]
MACRO = ROOT / "benches" / "include" / "macro.spice"

BAND_CODES = [0, 8, 15]
BAND_AMPLITUDES = [0.3, 0.4]
PROBE_GHZ = [79, 72, 86, 66, 92, 60, 100]
LOWEST_GHZ = 50
HIGHEST_GHZ = 110
EDGE_STEPS = 5
AMPLITUDE_TOP = 0.6
AMPLITUDE_STEPS = 5
END_NS = 2.5

POINT = """
.param fin={fin} ain={ain}
.include {macro}
.control
alterparam code = {code}
reset
tran 0.25p {end}n
let tank_d = v(xdut.tank_p) - v(xdut.tank_n)
meas tran early pp tank_d from={early_from}n to={early_to}n
meas tran late pp tank_d from={late_from}n to={end}n
print early late
.endc
.end
"""


class SweepError(Exception):
    pass


# ngspice runs at once; the bisections themselves run in threads that wait here
RUNS = threading.BoundedSemaphore(int(os.environ.get("SWEEP_WORKERS", "2")))


def divides(early, late):
    return judge.regenerates(early, late)


def simulate(folder, name, fin, ain, code):
    """True where the macro's regen divides at this input frequency (Hz), amplitude (Vpp from 50 ohm) and code."""
    window, span = judge.ENVELOPE_WINDOW * 1e9, judge.ENVELOPE_SPAN * 1e9
    text = POINT.format(fin=fin, ain=ain, code=code, macro=MACRO, end=END_NS, early_from=END_NS - span - window,
                        early_to=END_NS - span, late_from=END_NS - window)
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name}\n.include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n{text}")
    with RUNS:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    values = dict(re.findall(r"(?m)^(early|late)\s*=\s*(\S+)", output))
    if done.returncode or re.search(r"(?im)^\s*error|timestep too small", output) or len(values) != 2:
        raise SweepError(f"ngspice failed on {deck}")
    return divides(float(values["early"]), float(values["late"]))


def bisect(divides_at, inside, outside, steps):
    """(inside, outside) after narrowing the interval between a point that divides and one that does not."""
    for step in range(steps):
        middle = (inside + outside) / 2
        if divides_at(middle, step):
            inside = middle
        else:
            outside = middle
    return inside, outside


def inside_frequency(folder, ain, code):
    """The first probe frequency (Hz) that divides, nearest 79 GHz first, or None."""
    for probe in PROBE_GHZ:
        if simulate(folder, f"c{code}_a{ain * 1e3:g}_probe{probe}", probe * 1e9, ain, code):
            return probe * 1e9
    return None


def edge(folder, inside, outside, ain, code, name):
    """Band edge in Hz between a dividing frequency and one that does not, by bisection; None past the range."""
    if simulate(folder, f"{name}_outside", outside, ain, code):
        return None
    inside, outside = bisect(lambda fin, step: simulate(folder, f"{name}_{step}", fin, ain, code), inside, outside, EDGE_STEPS)
    return (inside + outside) / 2


def band(folder, pool, ain, code):
    """(lower, upper) band edges in Hz at one amplitude and code; a missing edge is None, no band at all raises."""
    inside = inside_frequency(folder, ain, code)
    if inside is None:
        raise SweepError(f"code {code} divides no probe frequency at {ain * 1e3:g} mVpp")
    tag = f"c{code}_a{ain * 1e3:g}"
    lower = pool.submit(edge, folder, inside, LOWEST_GHZ * 1e9, ain, code, f"{tag}_lower")
    upper = pool.submit(edge, folder, inside, HIGHEST_GHZ * 1e9, ain, code, f"{tag}_upper")
    return lower.result(), upper.result()


def least_input(folder, fin, code, tag):
    """Smallest dividing amplitude (Vpp) by bisection below AMPLITUDE_TOP, or None if the top does not divide."""
    if not simulate(folder, f"{tag}_top", fin, AMPLITUDE_TOP, code):
        return None
    inside, outside = bisect(lambda ain, step: simulate(folder, f"{tag}_{step}", fin, ain, code), AMPLITUDE_TOP, 0.0, AMPLITUDE_STEPS)
    return (inside + outside) / 2


def show(name, value, scale, unit):
    print(f"{name} = {value / scale:.4g}" if value is not None else f"regen_sweep: {name} lies outside the searched {unit} range")


def main(argv):
    folder = Path(os.environ["SIGNOFF_DIR"])
    codes = [int(word) for word in os.environ.get("SWEEP_CODES", "").split()] or BAND_CODES
    try:
        if argv != ["band"]:
            raise SweepError("usage: regen_sweep.py band")
        with concurrent.futures.ThreadPoolExecutor(32) as pool:
            jobs = {(code, ain): pool.submit(band, folder, pool, ain, code) for code in codes for ain in BAND_AMPLITUDES}
            at_79 = pool.submit(least_input, folder, 79e9, 8, "least_f79")
            centre = None
            for (code, ain), job in jobs.items():
                lower, upper = job.result()
                tag = f"c{code}_a{ain * 1e3:g}"
                show(f"lower_ghz_{tag}", lower, 1e9, "frequency")
                show(f"upper_ghz_{tag}", upper, 1e9, "frequency")
                if lower is not None and upper is not None:
                    print(f"centre_ghz_{tag} = {(lower + upper) / 2e9:.4g}")
                    if code == 8 and ain == 0.4:
                        centre = (lower + upper) / 2
            at_centre = pool.submit(least_input, folder, centre, 8, "least_centre") if centre else None
            show("least_mvpp_f79", at_79.result(), 1e-3, "amplitude")
            if at_centre is not None:
                show("least_mvpp_centre", at_centre.result(), 1e-3, "amplitude")
    except (SweepError, OSError, KeyError, subprocess.TimeoutExpired) as error:
        sys.exit(f"regen_sweep: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
