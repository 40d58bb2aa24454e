#!/usr/bin/env python3
"""Write doc/regen_sweep.md and its plot from the run folders that make regen-sweep leaves."""
import re
import sys
from pathlib import Path

CORNERS = ["typical", "slow_cold", "slow_hot", "fast_cold"]
TARGET_GHZ = 79.0


def read_runs(folder, bench):
    """{run name: {figure: value, 'failure': text}} from each run's command.log; a folder with no runs fails."""
    runs = {}
    for log in sorted(Path(folder, "spec", bench).glob("*/command.log")):
        text = log.read_text()
        figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}
        failures = re.findall(r"(?m)^regen_sweep: (.*)$", text)
        if failures:
            figures["failure"] = "; ".join(failures)
        if not figures:
            raise ValueError(f"{log} holds no figures and no failure")
        runs[log.parent.name] = figures
    if not runs:
        raise ValueError(f"{folder} holds no runs of bench {bench}")
    return runs


def order(runs):
    known = [name for name in CORNERS if name in runs]
    return known + sorted(name for name in runs if name not in known)


def bounded(figures):
    """(R, W, d, holds) in GHz from the band edges at 300 mVpp, or None where an edge is missing."""
    try:
        reach = (figures["centre_ghz_c15_a300"] - figures["centre_ghz_c0_a300"]) / 2
        width = (figures["upper_ghz_c8_a300"] - figures["lower_ghz_c8_a300"]) / 2
        offset = figures["centre_ghz_c8_a300"] - TARGET_GHZ
    except KeyError:
        return None
    return reach, width, offset, reach > width + abs(offset)


def half_width_pct(figures, code, amplitude):
    try:
        lower, upper = figures[f"lower_ghz_c{code}_a{amplitude}"], figures[f"upper_ghz_c{code}_a{amplitude}"]
    except KeyError:
        return None
    return 100 * (upper - lower) / (upper + lower)


def codes_of(figures, prefix):
    return sorted(int(name[len(prefix):]) for name in figures if name.startswith(prefix))


def reach_pct(figures):
    """Half the resonance reach from code 0 to code 15, in % of their mean."""
    try:
        low, high = figures["resonance_ghz_c0"], figures["resonance_ghz_c15"]
    except KeyError:
        return None
    return 100 * (high - low) / (high + low)


def monotonic(figures):
    """(monotonic, least step in GHz) of the resonance over the codes that were run."""
    codes = codes_of(figures, "resonance_ghz_c")
    steps = [figures[f"resonance_ghz_c{b}"] - figures[f"resonance_ghz_c{a}"] for a, b in zip(codes, codes[1:])]
    return all(step > 0 for step in steps), min(steps) if steps else None


def cell(value, form="{:.3g}"):
    return "not measured" if value is None else form.format(value)


def spread(value):
    return cell(value, "±{:.3g} %")


def budgets(band, loop):
    names = [name for name in CORNERS if name in band or name in loop]
    rows = ["| Budget | Target | " + " | ".join(names) + " |", "|---|---|" + "---|" * len(names)]

    def row(label, target, value):
        rows.append(f"| {label} | {target} | " + " | ".join(value(name) for name in names) + " |")

    def from_loop(name, pick):
        return pick(loop[name]) if name in loop else "not run"

    def from_band(name, pick):
        return pick(band[name]) if name in band else "not run"

    row("Loaded Q of the tank, least over the codes", "6 or more",
        lambda name: from_loop(name, lambda f: cell(min((f[k] for k in f if k.startswith("loaded_q_c")), default=None))))
    row("Reach of the resonance, code 0 to code 15", "±13 % or more, monotonic",
        lambda name: from_loop(name, lambda f: spread(reach_pct(f)) + ", " + ("monotonic" if monotonic(f)[0] else "not monotonic")))
    row("Band centre at 400 mVpp, code 8", "within 1.5 GHz of 79 GHz",
        lambda name: from_band(name, lambda f: cell(f.get("centre_ghz_c8_a400"), "{:.2f} GHz")))
    row("Band at 300 mVpp, code 8", "narrower than the reach less the spread",
        lambda name: from_band(name, lambda f: spread(half_width_pct(f, 8, 300))))
    row("Run bounded on both sides, R > W + abs(d)", "holds",
        lambda name: from_band(name, lambda f: "not measured" if bounded(f) is None else
                               "R {:.2f}, W {:.2f}, d {:+.2f} GHz: {}".format(*bounded(f)[:3], "holds" if bounded(f)[3] else "fails")))
    row("Least input at the band centre, code 8", "235 mVpp or less",
        lambda name: from_band(name, lambda f: cell(f.get("least_mvpp_centre"), "{:.0f} mVpp")))
    row("Least input at 79 GHz, code 8", "250 mVpp or less",
        lambda name: from_band(name, lambda f: cell(f.get("least_mvpp_f79"), "{:.0f} mVpp")))
    row("Peak loop gain across the codes", "within ±5 %",
        lambda name: from_loop(name, lambda f: spread(f.get("loop_gain_spread_pct"))))
    row("Band at 400 mVpp, code 8", "±6 % or wider",
        lambda name: from_band(name, lambda f: spread(half_width_pct(f, 8, 400))))
    return "\n".join(rows)


def band_table(band):
    rows = ["| Run | Code | Input (mVpp) | Lower edge (GHz) | Upper edge (GHz) | Centre (GHz) |", "|---|---|---|---|---|---|"]
    for name in order(band):
        figures = band[name]
        for code in sorted({int(code) for code in re.findall(r"_c(\d+)_a\d+", " ".join(figures))}):
            for amplitude in (300, 400):
                tag = f"c{code}_a{amplitude}"
                rows.append(f"| {name} | {code} | {amplitude} | " + " | ".join(
                    cell(figures.get(f"{edge}_ghz_{tag}"), "{:.2f}") for edge in ("lower", "upper", "centre")) + " |")
        if "failure" in figures:
            rows.append(f"| {name} | | | {figures['failure']} | | |")
    return "\n".join(rows)


def least_table(band):
    rows = ["| Run | Band centre at 400 mVpp, code 8 (GHz) | Least input at the centre (mVpp) | Least input at 79 GHz (mVpp) |",
            "|---|---|---|---|"]
    for name in order(band):
        figures = band[name]
        rows.append(f"| {name} | {cell(figures.get('centre_ghz_c8_a400'), '{:.2f}')} | "
                    f"{cell(figures.get('least_mvpp_centre'), '{:.0f}')} | {cell(figures.get('least_mvpp_f79'), '{:.0f}')} |")
    return "\n".join(rows)


def loop_table(loop):
    names = order(loop)
    rows = ["| Code | " + " | ".join(f"{name} (GHz, Q, peak gain)" for name in names) + " |", "|---|" + "---|" * len(names)]
    for code in range(16):
        cells = []
        for name in names:
            figures = loop[name]
            if f"resonance_ghz_c{code}" in figures:
                cells.append(f"{figures[f'resonance_ghz_c{code}']:.2f}, {figures[f'loaded_q_c{code}']:.2g}, {figures[f'peak_gain_c{code}']:.3g}")
            else:
                cells.append("not measured")
        rows.append(f"| {code} | " + " | ".join(cells) + " |")
    return "\n".join(rows)


def sample_table(samples):
    rows = ["| Run | Monotonic | Least step (GHz) | Reach |", "|---|---|---|---|"]
    for name in order(samples):
        steady, step = monotonic(samples[name])
        rows.append(f"| {name} | {'yes' if steady else 'no'} | {cell(step, '{:.2f}')} | {spread(reach_pct(samples[name]))} |")
    return "\n".join(rows)


def plot(loop, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    for name in order(loop):
        codes = codes_of(loop[name], "resonance_ghz_c")
        axes.plot(codes, [2 * loop[name][f"resonance_ghz_c{code}"] for code in codes], marker="o", label=name)
    axes.axhline(TARGET_GHZ, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("trim code")
    axes.set_ylabel("twice the tank resonance (GHz)")
    axes.set_title("Regen tank against trim code, extracted regen")
    axes.grid(True, linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path)


def main(argv):
    if len(argv) != 5:
        sys.exit("usage: sweep_report.py BAND_FOLDER[,BAND_FOLDER] LOOP_FOLDER SAMPLES_FOLDER TABLE.md PLOT.png")
    band_folder, loop_folder, sample_folder, markdown, picture = argv
    try:
        band = {name: figures for folder in band_folder.split(",") for name, figures in read_runs(folder, "edges").items()}
        loop, samples = read_runs(loop_folder, "loop"), read_runs(sample_folder, "loop")
    except (OSError, ValueError) as error:
        sys.exit(f"sweep_report: {error}")
    Path(markdown).write_text(
        "# Regen sweep\n\nGenerated by tools/sweep_report.py from make regen-sweep (regen and div2_fast extracted, the other\n"
        "blocks schematic).\n\n"
        + budgets(band, loop) + "\n\n## Least input and drift over temperature\n\n" + least_table(band) + "\n\n## Band edges\n\n" + band_table(band) + "\n\n## Tank resonance, loaded Q and peak loop gain by code\n\n"
        + loop_table(loop) + "\n\n## Bank steps over mismatch at typical\n\n" + sample_table(samples) + "\n")
    plot(loop, picture)


if __name__ == "__main__":
    main(sys.argv[1:])
