#!/usr/bin/env python3
"""Stability as a command bench: the no-input deck benches/stability.sp, the bias cell's amplifier loops and regen's TIA loop.

Phase margins are found by Tian's method. Each loop is cut in a copy of the simulated netlist, a voltage source goes
in series at the cut and a current source into its driven side, and two .ac runs give the loop gain
T = -1 / (1 - 1 / (2 (I1 V2 - V1 I2) + V1 + I2)), run 1 with the voltage source and run 2 with the current source.
The TIA loop is cut differentially at its feedback resistors, and each bias loop at the gate of its driver.
"""
import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path


# the TIA feedback resistors, each from an output to a base, and the node that its base end moves to
CUTS = [("tp", "op", "cut_p"), ("tn", "on", "cut_n")]

# bias loop, the device whose gate is cut, and the amplifier output that drives it
BIAS_LOOPS = {"core": ("xn_amp1_drive", "amp1_out"), "ctat": ("xn_amp2_drive", "amp2_out")}

ROOT = Path(__file__).resolve().parents[1]
MACRO = ROOT / "benches" / "include" / "macro.spice"
IDLE_DECK = ROOT / "benches" / "stability.sp"

# the macro with no input, so that the quad sits balanced and every bias line at its operating point
QUIET = f"""
.param fin=79e9 ain=0
.include {MACRO}
"""

TIA_BENCH = QUIET + """
* Tian's two injections at the cut
.param u=1
vinj_p xdut.xregen.op xdut.xregen.cut_p dc 0 ac {u}
vinj_n xdut.xregen.on xdut.xregen.cut_n dc 0 ac {-u}
iinj_p 0 xdut.xregen.op dc 0 ac {1-u}
iinj_n 0 xdut.xregen.on dc 0 ac {u-1}

.control
set wr_singlescale
ac dec 20 1e8 1e12
let vdiff = (v(xdut.xregen.op) - v(xdut.xregen.on))/2
let idiff = (i(vinj_p) - i(vinj_n))/2
wrdata tian1.txt vdiff idiff
alterparam u = 0
reset
ac dec 20 1e8 1e12
let vdiff = (v(xdut.xregen.op) - v(xdut.xregen.on))/2
let idiff = (i(vinj_p) - i(vinj_n))/2
wrdata tian2.txt vdiff idiff
.endc
.end
"""

BIAS_BENCH = QUIET.replace("{", "{{").replace("}", "}}") + """
* Tian's two injections at the cut
.param u=1
vinj xdut.xbias.{driver} xdut.xbias.{driver}_cut dc 0 ac {{u}}
iinj 0 xdut.xbias.{driver} dc 0 ac {{1-u}}

.control
set wr_singlescale
ac dec 20 1 1e10
let vprobe = v(xdut.xbias.{driver})
let iprobe = i(vinj)
wrdata {loop}1.txt vprobe iprobe
alterparam u = 0
reset
ac dec 20 1 1e10
let vprobe = v(xdut.xbias.{driver})
let iprobe = i(vinj)
wrdata {loop}2.txt vprobe iprobe
.endc
.end
"""


class BadInput(Exception):
    pass


def cut(netlist):
    """The netlist with regen's feedback resistors ending on the cut nodes instead of the TIA bases. Each is found as
    the one rppd in regen between a TIA output and its base, in either order, because the extracted netlist keeps no
    resistor names."""
    body = re.search(r"(?ims)^\.subckt\s+regen\b.*?^\.ends\b", netlist)
    if not body:
        raise BadInput("the netlist has no subcircuit regen")
    lines = body[0].splitlines()
    for output, base, cut_node in CUTS:
        hits = [index for index, line in enumerate(lines)
                if len(line.split()) > 4 and line.split()[4].lower() == "rppd"
                and sorted(word.lower() for word in line.split()[1:3]) == sorted((output, base))]
        if len(hits) != 1:
            raise BadInput(f"regen has {len(hits)} rppd resistors between {output} and {base}, not one")
        words = lines[hits[0]].split()
        words[1 if words[1].lower() == base else 2] = cut_node
        lines[hits[0]] = " ".join(words)
    return netlist.replace(body[0], "\n".join(lines))


def move_node(netlist, cell, device, old, new, position=2):
    """The netlist with one terminal of a device in a subcircuit moved from node old to node new."""
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\b.*?^\.ends\b", netlist)
    if not body:
        raise BadInput(f"the netlist has no subcircuit {cell}")
    lines = body[0].splitlines()
    # Magic's extraction keeps an HBT's name with a capital X
    hits = [index for index, line in enumerate(lines) if [word.lower() for word in line.split()[:1]] == [device.lower()]]
    if len(hits) != 1:
        raise BadInput(f"{cell} has {len(hits)} devices named {device}")
    words = lines[hits[0]].split()
    if len(words) < 5 or words[position].lower() != old:
        raise BadInput(f"{device} is not on {old}")
    words[position] = new
    lines[hits[0]] = " ".join(words)
    return netlist.replace(body[0], "\n".join(lines))


def cut_bias(netlist, loop):
    """The netlist with the gate of the bias loop's driver moved from the amplifier output to a cut node."""
    device, driver = BIAS_LOOPS[loop]
    return move_node(netlist, "bias", device, driver, f"{driver}_cut")


def least(margins):
    """(name, margin) of the loop with the least phase margin. A loop without a margin fails the whole check."""
    if not margins:
        raise BadInput("no loop margins")
    for name, value in margins.items():
        if value is None or math.isnan(value):
            raise BadInput(f"the {name} loop has no phase margin")
    return min(margins.items(), key=lambda item: item[1])


def read(path):
    rows = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BadInput(f"{path}: not a number: {line.strip()[:60]}") from None
        if len(values) != 5:
            raise BadInput(f"{path}: want frequency and two complex values")
        rows.append((values[0], complex(values[1], values[2]), complex(values[3], values[4])))
    if len(rows) < 10:
        raise BadInput(f"{path}: only {len(rows)} points")
    return rows


def loop_gain(first, second):
    """T at each frequency from the voltage run and the current run."""
    gains = []
    for (frequency, v1, i1), (check, v2, i2) in zip(first, second):
        if abs(frequency - check) > 1e-6 * frequency:
            raise BadInput("the two runs have different frequencies")
        gains.append((frequency, -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))))
    return gains


def margin(gains):
    """(phase margin in degrees, unity-gain frequency). A loop whose gain stays below 1 at every frequency cannot
    encircle -1, so it gets 180 degrees and no frequency."""
    start = math.degrees(cmath.phase(gains[0][1]))
    if max(abs(gain) for _, gain in gains) < 1:
        return 180.0, None
    if abs(gains[0][1]) <= 1:
        return None, None
    if abs(start) > 90:
        return 180 - abs(start), gains[0][0]
    phases = [start]
    for (_, t1), (_, t2) in zip(gains, gains[1:]):
        phases.append(phases[-1] + math.degrees(cmath.phase(t2 / t1)))
    for index, ((f1, t1), (f2, t2)) in enumerate(zip(gains, gains[1:])):
        if abs(t1) > 1 >= abs(t2):
            share = math.log(abs(t1)) / (math.log(abs(t1)) - math.log(abs(t2)))
            phase = phases[index] + share * (phases[index + 1] - phases[index])
            return 180 + phase, f1 * (f2 / f1) ** share
    return None, None


def simulate(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name}\n.include {os.environ['SIGNOFF_HEADER']}\n{text}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = folder / f"{name}.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"(?im)^\s*error|timestep too small", done.stdout + done.stderr):
        raise BadInput(f"ngspice failed, see {log}")
    return done.stdout


def bias_loop(name, gains):
    """(phase margin, loop gain at the lowest frequency) of one bias loop. A loop whose gain never reaches 1 is
    taken as a failure here, because it means that the core sat in its zero-current state."""
    low_gain = abs(gains[0][1])
    if low_gain <= 1:
        raise BadInput(f"the bias {name} loop has a gain of {low_gain:.3g} at {gains[0][0]:.3g} Hz")
    return margin(gains)[0], low_gain


def bias_margins(folder, netlist):
    """Each bias loop's (phase margin, low-frequency loop gain) from its own pair of .ac runs."""
    margins = {}
    for loop, (_, driver) in BIAS_LOOPS.items():
        for run in (1, 2):
            (folder / f"{loop}{run}.txt").unlink(missing_ok=True)
        bench = BIAS_BENCH.format(driver=driver, loop=loop)
        simulate(folder, f"bias_{loop}_loop", f"{cut_bias(netlist, loop)}\n{bench}")
        margins[loop] = bias_loop(loop, loop_gain(read(folder / f"{loop}1.txt"), read(folder / f"{loop}2.txt")))
    return margins


def idle(folder, netlist):
    """(regen's own swing, the output pins' swing) in mVpp from the plain no-input deck, run on this netlist."""
    title, body = IDLE_DECK.read_text().split("\n", 1)
    body = body.replace(".include include/", f".include {IDLE_DECK.parent}/include/")
    printed = simulate(folder, "no_input", f"{netlist}\n{body}")
    swings = [re.findall(rf"(?m)^{name}\s*=\s*(\S+)", printed) for name in ("idle_swing_mvpp", "pin_swing_mvpp")]
    if any(len(found) != 1 for found in swings):
        raise BadInput("the no-input run did not print its swings")
    return tuple(float(found[0]) for found in swings)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        idle_swing, pin_swing = idle(folder, netlist)
        bias = bias_margins(folder, netlist)
        worst = least({loop: value for loop, (value, _) in bias.items()})
    except (BadInput, OSError, KeyError) as error:
        sys.exit(f"stability: {error}")
    for loop, (value, low_gain) in bias.items():
        print(f"bias_{loop}_loop_gain_db = {20 * math.log10(low_gain):.4g}")
        print(f"bias_{loop}_phase_margin_deg = {value:.4g}")
    print(f"bias_phase_margin_deg = {worst[1]:.4g}")
    print(f"idle_swing_mvpp = {idle_swing:.4g}")
    print(f"pin_swing_mvpp = {pin_swing:.4g}")

    try:
        simulate(folder, "tia_loop", f"{cut(netlist)}\n{TIA_BENCH}")
        gains = loop_gain(read(folder / "tian1.txt"), read(folder / "tian2.txt"))
    except (BadInput, OSError) as error:
        sys.exit(f"stability: {error}")
    phase_margin, crossing = margin(gains)
    print(f"loop_gain_db = {20 * math.log10(abs(gains[0][1])):.4g}")
    print(f"peak_loop_gain_db = {20 * math.log10(max(abs(gain) for _, gain in gains)):.4g}")
    if phase_margin is None:
        sys.exit("stability: the TIA loop gain starts below 1 and rises through it, so no phase margin is defined")
    if crossing is not None:
        print(f"unity_ghz = {crossing / 1e9:.4g}")
    print(f"phase_margin_deg = {phase_margin:.4g}")


if __name__ == "__main__":
    main()
