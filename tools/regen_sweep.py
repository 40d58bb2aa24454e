#!/usr/bin/env python3
"""Regen's band as a command bench on the whole macro (benches/include/macro.spice), one corner a run.

edges: band edges at 300 and 400 mVpp at codes 0, 8 and 15, then the least input at 79 GHz and at the band centre
of code 8, all by bisection on regen's envelope after the kick (the rule of tools/judge.py).
loop: regen's loop gain from the tuned port round to the tuned port at every code, by Tian's method with the loop
cut at the RF pair's bases and the quad held switched by a DC current into its bases. Its peak gives the tank's
resonance and loaded Q, and its value at 39.5 GHz the loop gain that sets the band.
"""
import concurrent.futures
import os
import re
import subprocess
import sys
import threading
from pathlib import Path

import judge
import stability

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
# Band edges reach 110 GHz, so the points keep 0.25 ps steps where the fixed-frequency benches take 0.5 ps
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


LOOP_GHZ = 39.5
LOOP_CODES = range(16)
RF_PAIR = {"xq1": ("tank_p", "base_p"), "xq2": ("tank_n", "base_n")}

# Tian's injections at the RF pair's bases, the quad held switched, one pair of .ac runs a code
LOOP = """
.param fin=79e9 ain=0
.include {macro}
ihold_p 0 xdut.xregen.qbp dc {hold}
ihold_n 0 xdut.xregen.qbn dc {minus_hold}
.param u=1
vinj_p xdut.xregen.base_p xdut.tank_p dc 0 ac {{u}}
vinj_n xdut.xregen.base_n xdut.tank_n dc 0 ac {{-u}}
iinj_p 0 xdut.xregen.base_p dc 0 ac {{1-u}}
iinj_n 0 xdut.xregen.base_n dc 0 ac {{u-1}}
.control
set wr_singlescale
foreach code {codes}
  alterparam code = $code
  foreach u 1 0
    alterparam u = $u
    reset
    ac lin 241 20e9 60e9
    let vdiff = (v(xdut.xregen.base_p) - v(xdut.xregen.base_n))/2
    let idiff = (i(vinj_p) - i(vinj_n))/2
    wrdata loop_c{{$code}}_u{{$u}}.txt vdiff idiff
  end
  destroy all
end
.endc
.end
"""
QUAD_HOLD = 100e-6


class SweepError(Exception):
    pass


class NoBand(SweepError):
    """A code and amplitude at which no probe frequency divides: a result of the sweep, not a failed simulation."""


# ngspice runs at once in this process (trim.py and agree.py share it); the bisections run in threads that wait here.
# One by default, so that a bench run is one simulation beside the others that signoff runs at once.
RUNS = threading.BoundedSemaphore(int(os.environ.get("SWEEP_WORKERS", "1")))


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
    """(lower, upper) band edges in Hz at one amplitude and code; a missing edge is None, no band at all raises NoBand."""
    inside = inside_frequency(folder, ain, code)
    if inside is None:
        raise NoBand(f"code {code} divides no probe frequency at {ain * 1e3:g} mVpp")
    tag = f"c{code}_a{ain * 1e3:g}"
    lower = pool.submit(edge, folder, inside, LOWEST_GHZ * 1e9, ain, code, f"{tag}_lower")
    upper = pool.submit(edge, folder, inside, HIGHEST_GHZ * 1e9, ain, code, f"{tag}_upper")
    return outcome(lower), outcome(upper)


def outcome(job):
    """A job's value, or the SweepError that stopped it, so that one failed point does not hide the others."""
    try:
        return job.result()
    except SweepError as error:
        return error


def least_input(folder, fin, code, tag):
    """Smallest dividing amplitude (Vpp) by bisection below AMPLITUDE_TOP, or None if the top does not divide."""
    if not simulate(folder, f"{tag}_top", fin, AMPLITUDE_TOP, code):
        return None
    inside, outside = bisect(lambda ain, step: simulate(folder, f"{tag}_{step}", fin, ain, code), AMPLITUDE_TOP, 0.0, AMPLITUDE_STEPS)
    return (inside + outside) / 2


def cut_rf_pair(netlist):
    """The netlist with the bases of regen's RF pair moved off the tuned port onto their own nodes."""
    try:
        for device, (port, base) in RF_PAIR.items():
            netlist = stability.move_node(netlist, "regen", device, port, base)
    except stability.BadInput as error:
        raise SweepError(str(error)) from None
    return netlist


def resonance(gains):
    """(peak frequency, loaded Q from the -3 dB width of |T|, peak |T|) of one code's loop gain. A peak at either end of the
    sweep, or a side that never falls 3 dB, fails."""
    magnitudes = [abs(gain) for _, gain in gains]
    top = max(range(len(gains)), key=magnitudes.__getitem__)
    if top in (0, len(gains) - 1):
        raise SweepError(f"the loop gain peaks at the end of the sweep ({gains[top][0] / 1e9:.4g} GHz)")
    level = magnitudes[top] / 2 ** 0.5

    def crossing(indices):
        for inner, outer in zip(indices, indices[1:]):
            if magnitudes[outer] < level <= magnitudes[inner]:
                share = (magnitudes[inner] - level) / (magnitudes[inner] - magnitudes[outer])
                return gains[inner][0] + share * (gains[outer][0] - gains[inner][0])
        raise SweepError("the loop gain does not fall 3 dB on both sides of its peak")

    low = crossing(list(range(top, -1, -1)))
    high = crossing(list(range(top, len(gains))))

    # the peak between sweep points, from a parabola through the three highest
    before, peak, after = magnitudes[top - 1:top + 2]
    curvature = before - 2 * peak + after
    shift = 0.5 * (before - after) / curvature if curvature else 0.0
    step = gains[top + 1][0] - gains[top][0]
    return gains[top][0] + shift * step, gains[top][0] / (high - low), peak - 0.25 * (before - after) * shift


def gain_at(gains, frequency):
    """|T| at one frequency, interpolated between the two nearest points."""
    for (f1, t1), (f2, t2) in zip(gains, gains[1:]):
        if f1 <= frequency <= f2:
            return abs(t1) + (frequency - f1) / (f2 - f1) * (abs(t2) - abs(t1))
    raise SweepError(f"{frequency / 1e9:.4g} GHz lies outside the sweep")


def loop_gains(folder, codes, hint=""):
    """Per code: the loop gain T as (Hz, complex) pairs over the sweep; hint is SPICE text that goes in the deck
    (.nodeset lines)."""
    netlist = cut_rf_pair(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    text = LOOP.format(macro=MACRO, hold=QUAD_HOLD, minus_hold=-QUAD_HOLD, codes=" ".join(map(str, codes)))
    try:
        stability.simulate(folder, "loop", f"{netlist}\n{hint}\n{text}")
    except stability.BadInput as error:
        raise SweepError(str(error)) from None
    found = {}
    for code in codes:
        try:
            found[code] = stability.loop_gain(stability.read(folder / f"loop_c{code}_u1.txt"), stability.read(folder / f"loop_c{code}_u0.txt"))
        except stability.BadInput as error:
            raise SweepError(f"code {code}: {error}") from None
    return found


def loop(folder, codes):
    """Per code: (resonance Hz, loaded Q, peak |T|, |T| at LOOP_GHZ)."""
    return {code: (*resonance(gains), gain_at(gains, LOOP_GHZ * 1e9)) for code, gains in loop_gains(folder, codes).items()}


def show(name, value, scale, unit):
    if isinstance(value, SweepError):
        print(f"regen_sweep: {name} not measured: {value}")
    elif value is None:
        print(f"regen_sweep: {name} lies outside the searched {unit} range")
    else:
        print(f"{name} = {value / scale:.4g}")
    return isinstance(value, float)


def main(argv):
    folder = Path(os.environ["SIGNOFF_DIR"])
    codes = [int(word) for word in os.environ.get("SWEEP_CODES", "").split()] or BAND_CODES
    try:
        if argv == ["loop"]:
            found = loop(folder, [int(word) for word in os.environ.get("SWEEP_CODES", "").split()] or LOOP_CODES)
            for code, (centre, quality, peak, gain) in found.items():
                print(f"resonance_ghz_c{code} = {centre / 1e9:.4g}")
                print(f"loaded_q_c{code} = {quality:.3g}")
                print(f"peak_gain_c{code} = {peak:.4g}")
                print(f"loop_gain_c{code} = {gain:.4g}")
            # the budget's spread is taken on each code's own peak, since at 39.5 GHz the detuning dominates
            gains = [peak for _, _, peak, _ in found.values()]
            print(f"loop_gain_spread_pct = {100 * (max(gains) - min(gains)) / (max(gains) + min(gains)):.3g}")
            steps = [found[code][0] - found[code - 1][0] for code in found if code - 1 in found]
            print(f"least_step_ghz = {min(steps) / 1e9:.4g}" if steps else "regen_sweep: one code has no steps")
            return
        if argv != ["edges"]:
            raise SweepError("usage: regen_sweep.py edges|loop")
        with concurrent.futures.ThreadPoolExecutor(32) as pool:
            jobs = {(code, ain): pool.submit(band, folder, pool, ain, code) for code in codes for ain in BAND_AMPLITUDES}
            at_79 = pool.submit(least_input, folder, 79e9, 8, "least_f79")
            centre, failed = None, False
            for (code, ain), job in jobs.items():
                found = outcome(job)
                if isinstance(found, NoBand):
                    print(f"regen_sweep: no band: {found}")
                    continue
                if isinstance(found, SweepError):
                    print(f"regen_sweep: code {code} at {ain * 1e3:g} mVpp not measured: {found}")
                    failed = True
                    continue
                lower, upper = found
                tag = f"c{code}_a{ain * 1e3:g}"
                failed |= any(isinstance(value, SweepError) for value in found)
                if show(f"lower_ghz_{tag}", lower, 1e9, "frequency") & show(f"upper_ghz_{tag}", upper, 1e9, "frequency"):
                    print(f"centre_ghz_{tag} = {(lower + upper) / 2e9:.4g}")
                    if code == 8 and ain == 0.4:
                        centre = (lower + upper) / 2
            at_centre = pool.submit(least_input, folder, centre, 8, "least_centre") if centre else None
            least = [("least_mvpp_f79", outcome(at_79))] + ([("least_mvpp_centre", outcome(at_centre))] if at_centre else [])
            for name, value in least:
                show(name, value, 1e-3, "amplitude")
                failed |= isinstance(value, SweepError)
            if failed:
                raise SweepError("some points could not be simulated; their figures are missing above")
    except (SweepError, OSError, KeyError, subprocess.TimeoutExpired) as error:
        sys.exit(f"regen_sweep: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
