#!/usr/bin/env python3
"""Trim bench, one corner a run: the model's parameters from block simulations, then the search on the model.

H is regen's loop gain at every code with the quad held switched (regen_sweep.loop_gains). K is the quad's
conversion gain: with the RF pair's bases cut from the tank and driven at f/2, the f/2 tone across the Gilbert
outputs with the LO at amplitude A and frequency f, over the same tone with the quad held switched and no LO.
Everything after the quad is linear at the drive level, so the loop gain under the LO is K |H|. The settling time
after the 7 to 8 code step comes from benches/settling.sp. The search and the model then run in Icarus.
"""
import cmath
import concurrent.futures
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import middle_rule
import regen_sweep

ROOT = Path(__file__).resolve().parents[1]
MACRO = ROOT / "benches" / "include" / "macro.spice"
SETTLING_DECK = ROOT / "benches" / "settling.sp"
CODES_TABLE = ROOT / "trim" / "codes.spice"
SOURCES = ["rtl/trim_search.sv", "model/hatrex_model.sv", "benches/logic/edge_counter.sv", "benches/trim/search_tb.sv",
           "benches/trim/band_tb.sv"]

CONVERSION_VPP = [0.1, 0.2, 0.3, 0.4]
CONVERSION_GHZ = [50, 65, 79, 95, 110]
# the RF pair's base drive: a 1 mV sine on each base in opposite phase, so tone() reads 2 mV across the bases
DRIVE_VPP = 2e-3
QUAD_HOLD = 100e-6
# Each run is 0.5 ns at steps of 0.25 ps and the tone is read over its last 0.25 ns. With 0.5 ps steps K at 110 GHz
# read 5 % low at slow_hot against a 0.125 ps run, and with 0.25 ps steps 1 % low. The open-loop quad settles within
# 0.25 ns: on the 1 ns runs of all 20 amplitude and frequency points at the four corners (trim bench in the
# clean-clone CI run of commit 8c501b8), K read over 0.25 to 0.5 ns lay within 0.4 % of K read over 0.5 to 1 ns.
END_NS = 0.5
TONE_FROM_NS = 0.25
HINT_ITERATIONS = 2000

# one deck a frequency: the held reference first, then each LO amplitude
CONVERSION = """
.param fin={fin} ain=0
.include {macro}
.param hold={hold}
ihold_p 0 xdut.xregen.qbp dc {{hold}}
ihold_n 0 xdut.xregen.qbn dc {{-hold}}
vdrive_p xdut.xregen.base_p xdut.tank_ct dc 0 sin(0 {half_drive} {half_fin})
vdrive_n xdut.xregen.base_n xdut.tank_ct dc 0 sin(0 {minus_half_drive} {half_fin})
.control
set wr_singlescale
alterparam code = 8
{runs}
.endc
.end
"""
RUN = """reset
tran 0.25p {end}n
let gilbert = v(xdut.xregen.op) - v(xdut.xregen.on)
let base = v(xdut.xregen.base_p) - v(xdut.xregen.base_n)
wrdata {name}.txt gilbert base
"""


class TrimError(Exception):
    pass


def read(path, columns):
    """Rows of numbers from ngspice wrdata output, time rising."""
    rows = []
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TrimError(f"{path}: {error.strerror}") from None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise TrimError(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
        if len(values) != columns or not all(map(math.isfinite, values)):
            raise TrimError(f"{path}:{number}: want {columns} numbers")
        if rows and values[0] <= rows[-1][0]:
            raise TrimError(f"{path}:{number}: time does not rise")
        rows.append(values)
    if len(rows) < 100:
        raise TrimError(f"{path}: only {len(rows)} samples")
    return rows


def tone(rows, column, frequency, start, stop):
    """Complex amplitude of one frequency in a column over the whole periods that end at stop, from the
    piecewise-linear waveform."""
    periods = math.floor((stop - start) * frequency + 1e-9)
    if periods < 1 or rows[0][0] > stop - periods / frequency or rows[-1][0] < stop:
        raise TrimError(f"the waveform does not cover a whole period of {frequency / 1e9:.4g} GHz before {stop:.3g} s")
    start = stop - periods / frequency
    omega = 2 * math.pi * frequency
    total = 0j
    for before, after in zip(rows, rows[1:]):
        low, high = max(before[0], start), min(after[0], stop)
        if high <= low:
            continue
        slope = (after[column] - before[column]) / (after[0] - before[0])
        x_low = before[column] + slope * (low - before[0])
        x_high = before[column] + slope * (high - before[0])
        # exact integral of a straight segment times exp(-j omega t)
        e_low, e_high = cmath.exp(-1j * omega * low), cmath.exp(-1j * omega * high)
        total += (x_low * e_low - x_high * e_high) / (1j * omega) + slope * (e_high - e_low) / omega ** 2
    return 2 * total * frequency / periods


def gain(path, fin):
    """|Gilbert output / base drive| at f/2 over the tone window of one run."""
    rows = read(path, 3)
    half = fin / 2
    drive = tone(rows, 2, half, TONE_FROM_NS * 1e-9, END_NS * 1e-9)
    if abs(drive) < 0.25 * DRIVE_VPP:
        raise TrimError(f"{path}: the base drive is {abs(drive) * 1e3:.3g} mV, not {DRIVE_VPP * 1e3:g} mV")
    return abs(tone(rows, 1, half, TONE_FROM_NS * 1e-9, END_NS * 1e-9) / drive)


def simulate(folder, name, text):
    """ngspice's output of one deck, run in one of regen_sweep's RUNS slots."""
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name}\n.include {os.environ['SIGNOFF_HEADER']}\n{text}")
    with regen_sweep.RUNS:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=3600)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    if done.returncode or re.search(r"(?im)^\s*error|timestep too small", output):
        raise TrimError(f"ngspice failed on {deck}")
    return done.stdout


def conversion_at(folder, netlist, fin, amplitudes):
    """{amplitude Vpp: K} at one input frequency; netlist holds the cut macro and its .nodeset hint."""
    tag = f"k{fin / 1e9:g}"
    runs = RUN.format(end=END_NS, name=f"{tag}_held") + "alterparam hold = 0\n"
    for ain in amplitudes:
        runs += f"alterparam ain = {ain}\n" + RUN.format(end=END_NS, name=f"{tag}_a{ain * 1e3:g}")
    text = CONVERSION.format(fin=fin, macro=MACRO, hold=QUAD_HOLD, half_drive=DRIVE_VPP / 2,
                             minus_half_drive=-DRIVE_VPP / 2, half_fin=fin / 2, runs=runs)
    simulate(folder, tag, f"{netlist}\n{text}")
    held = gain(folder / f"{tag}_held.txt", fin)
    return {ain: gain(folder / f"{tag}_a{ain * 1e3:g}.txt", fin) / held for ain in amplitudes}


def operating_point(folder, netlist):
    """.nodeset lines from the loop deck's operating point at code 8, for this run's later decks, or none where
    ngspice finds that point in HINT_ITERATIONS or fewer. From the bench's bias hint alone it takes 5,313 iterations
    (5 s) at fast_cold, in each of some 60 runs, and about 20 from the nodesets. But ngspice loads every nodeset on
    each iteration, so at slow_hot, where the nodesets did not cut its 677 iterations, they made each point five
    times slower. With the degenerated gain chain fast_cold needs 1,125 iterations, and there its nodesets sent the
    loop deck's .ac to NaN after 98 s, where without them the deck takes 3 s."""
    loop = regen_sweep.LOOP.format(macro=MACRO, hold=QUAD_HOLD, minus_hold=-QUAD_HOLD, codes="8")
    text = loop.split(".control")[0] + ".control\nalterparam code = 8\nreset\nop\nprint all\nrusage totiter\n.endc\n.end\n"
    printed = simulate(folder, "op", f"{netlist}\n{text}")
    found = re.findall(r"(?m)^Total iterations\s*=\s*(\d+)\s*$", printed)
    if len(found) != 1:
        raise TrimError("the operating point printed no iteration count")
    hint = nodesets(printed)
    return hint if int(found[0]) > HINT_ITERATIONS else ""


def nodesets(printed):
    """A .nodeset line for each node voltage in ngspice's 'print all' of an operating point; branch currents are
    left out."""
    lines = []
    for name, value in re.findall(r"(?m)^(\S+) = (\S+)\s*$", printed):
        if "#" in name or "(" in name:
            continue
        try:
            volts = float(value)
        except ValueError:
            raise TrimError(f"the operating point printed {name} = {value}") from None
        if not math.isfinite(volts):
            raise TrimError(f"the operating point printed {name} = {value}")
        lines.append(f".nodeset v({name})={volts:.6g}")
    if not lines:
        raise TrimError("the operating point printed no node voltages")
    return "\n".join(lines)


def conversion(folder, pool, netlist, amplitudes=CONVERSION_VPP):
    """{(amplitude Vpp, frequency GHz): K}."""
    jobs = {ghz: pool.submit(conversion_at, folder, netlist, ghz * 1e9, amplitudes) for ghz in CONVERSION_GHZ}
    return {(ain, ghz): value for ghz, job in jobs.items() for ain, value in job.result().items()}


def settling(folder):
    """Settling time (ns) of the 7 to 8 code step, from the settling deck."""
    # the deck's own includes are relative to benches/
    deck = SETTLING_DECK.read_text().split("\n", 1)[1]
    deck = re.sub(r"(?m)^\.include\s+(?!/)(\S+)", lambda found: f".include {(SETTLING_DECK.parent / found[1]).resolve()}", deck)
    output = simulate(folder, "settling", f"{Path(os.environ['SIGNOFF_NETLIST']).read_text()}\n{deck}")
    found = re.findall(r"(?m)^settle_ns\s*=\s*(\S+)", output)
    if len(found) != 1:
        raise TrimError("the settling deck printed no settle_ns")
    return float(found[0])


def parameters(loop, conversion_gains, settle_ns, corner):
    """The model's parameter file."""
    lines = [f"# Hatrex model parameters at {corner}, generated by tools/trim.py from its block simulations", f"settle_ns {settle_ns:.6g}"]
    for code in sorted(loop):
        lines += [f"loop {hz / 1e9:.6g} {code} {abs(t):.6g}" for hz, t in loop[code]]
    lines += [f"gain {ain * 1e3:g} {ghz:g} {k:.6g}" for (ain, ghz), k in sorted(conversion_gains.items())]
    return "\n".join(lines) + "\n"


def table_code(text, corner_index):
    """The code that trim/codes.spice holds for one corner_index: its .param code is a chain of
    'corner_index == N ? CODE :' or 'corner_index >= N ? CODE :' choices ending in a default."""
    found = re.search(r"(?m)^\.param\s+code\s*=\s*\{(.*)\}\s*$", text)
    chain = re.fullmatch(r"((?:\s*corner_index\s*(?:==|>=)\s*\d+\s*\?\s*\d+\s*:)+)\s*(\d+)\s*", found[1]) if found else None
    if not chain:
        raise TrimError("trim/codes.spice has no code table")
    for test, bound, code in re.findall(r"(==|>=)\s*(\d+)\s*\?\s*(\d+)", chain[1]):
        if corner_index == int(bound) if test == "==" else corner_index >= int(bound):
            return int(code)
    return int(chain[2])


def loop_gains(folder, hint):
    """regen's loop gain at all 16 codes, its one .ac deck run in one of regen_sweep's RUNS slots."""
    with regen_sweep.RUNS:
        return regen_sweep.loop_gains(folder, range(16), hint)


def characterise(folder, corner, amplitudes=CONVERSION_VPP):
    """Block simulations at one corner, written as the model's parameter file in folder; returns its path and the
    conversion gains at the amplitudes (Vpp)."""
    netlist = regen_sweep.cut_rf_pair(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    hint = operating_point(folder, netlist)
    with concurrent.futures.ThreadPoolExecutor(8) as pool:
        loop_job = pool.submit(loop_gains, folder, hint)
        settle_job = pool.submit(settling, folder)
        conversion_gains = conversion(folder, pool, f"{netlist}\n{hint}", amplitudes)
        loop = loop_job.result()
        settle_ns = settle_job.result()
    parameter_file = folder / "model.par"
    parameter_file.write_text(parameters(loop, conversion_gains, settle_ns, corner))
    return parameter_file, conversion_gains, settle_ns


def icarus(folder, name, top, defines):
    """Figures that one Icarus bench prints as 'name = value', by name."""
    binary = folder / f"{name}.vvp"
    options = [f"-P{top}.{key}={value}" for key, value in defines.items()]
    compiled = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(binary), *options,
                               *[str(ROOT / source) for source in SOURCES]], capture_output=True, text=True, timeout=300)
    if compiled.returncode:
        raise TrimError(f"iverilog failed: {compiled.stderr.strip()[:400]}")
    done = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"(?im)^\s*(fatal|error)\b", done.stdout + done.stderr):
        raise TrimError(f"the {top} bench failed, see {folder / (name + '.log')}")
    return {key: float(value) for key, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}


def search(folder, parameter_file):
    """The figures of the search on the model."""
    return icarus(folder, "search", "search_tb", {"MODEL_FILE": f'"{parameter_file}"'})


def model_band(folder, parameter_file, code, mvpp):
    """(lower, upper) band edges in GHz of the model at one code and amplitude."""
    figures = icarus(folder, f"band_c{code}", "band_tb", {"MODEL_FILE": f'"{parameter_file}"', "CODE": code,
                                                          "AMPLITUDE_MVPP": round(mvpp)})
    if "lower_ghz" not in figures or "upper_ghz" not in figures:
        raise TrimError("the band bench printed no edges")
    return figures["lower_ghz"], figures["upper_ghz"]


def loop_gain_figures(parameters):
    """G = K |H| at 79 GHz, 300 mVpp and code 8, K(50 GHz)/K(110 GHz) at 300 mVpp, and the spread of the peak of |H|
    over the 16 codes as ± % (half the range over the mean), from the model's parameters as middle_rule reads them."""
    gains = parameters["gain"]
    missing = [point for point in [(300, 79), (300, 50), (300, 110)] if point not in gains]
    if missing:
        raise TrimError("the parameters hold no K at " + ", ".join(f"{mvpp:g} mVpp and {ghz:g} GHz" for mvpp, ghz in missing))
    if gains[(300, 110)] <= 0:
        raise TrimError("K at 300 mVpp and 110 GHz is zero")
    peaks = [max(values) for values in parameters["loop"].values()]
    mean = sum(peaks) / len(peaks)
    if mean <= 0:
        raise TrimError("the loop gain is zero at every code")
    return {
        "loop_gain_g": gains[(300, 79)] * middle_rule.interpolate(parameters["grid"], parameters["loop"][8], 79 / 2),
        "conversion_slope": gains[(300, 50)] / gains[(300, 110)],
        "peak_h_spread_pct": (max(peaks) - min(peaks)) / 2 / mean * 100,
    }


def model_figures(folder, parameter_file, searched_code):
    """loop_gain_figures, and shift_error_ghz: the largest distance from 79 GHz of the searched code's band centre at
    400 mVpp over tank shifts of -1 to +1 bank step (middle_rule). A bank whose frequency does not rise with the
    code (a well line on the wrong bit) has no bank step, so shift_error_ghz is left out and its row reads no value,
    while the search's own figures stand."""
    try:
        figures = loop_gain_figures(middle_rule.read_parameters(parameter_file))
    except middle_rule.RuleError as error:
        raise TrimError(str(error)) from None
    try:
        shifts = middle_rule.shift_study(parameter_file, folder / "shifts", rules=[], workers=1)
    except middle_rule.BankOrder as error:
        print(f"trim: no shift study: {error}")
        return figures
    except middle_rule.RuleError as error:
        raise TrimError(str(error)) from None
    figures["shift_error_ghz"] = middle_rule.searched_worst(shifts)
    # the shift bench replies from the model's condition instead of counting, so it must agree with the search here
    unshifted = [result["code"] for result in shifts if result["steps"] == 0]
    if unshifted != [searched_code]:
        raise TrimError(f"the unshifted search of the shift study picked {unshifted}, the search bench {searched_code}")
    return figures


WANTED = ["code", "found", "search_us", "centre_ghz", "centre_error_ghz", "centre_untrimmed_ghz", "f_max_ghz",
          "run_bounded", "run_lean_ghz", "least_input_mvpp"]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        corner_index = int(float(os.environ["SIGNOFF_CORNER_INDEX"]))
        parameter_file, conversion_gains, settle_ns = characterise(folder, os.environ.get("SIGNOFF_CORNER", ""))
        figures = search(folder, parameter_file)
        missing = [name for name in WANTED if name not in figures]
        if missing:
            raise TrimError(f"the search bench printed no {', '.join(missing)}")
        code_used = int(table_code(CODES_TABLE.read_text(), corner_index) == figures["code"])
        added = model_figures(folder, parameter_file, figures["code"])
    except (TrimError, regen_sweep.SweepError, OSError, KeyError, ValueError, subprocess.TimeoutExpired) as error:
        sys.exit(f"trim: {error}")
    for (ain, ghz), k in sorted(conversion_gains.items()):
        print(f"conversion_a{ain * 1e3:g}_f{ghz:g} = {k:.4g}")
    print(f"settle_ns = {settle_ns:.4g}")
    for name in WANTED:
        print(f"{name} = {figures[name]:.6g}")
    print(f"code_used = {code_used}")
    for name, value in added.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
