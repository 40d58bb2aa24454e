#!/usr/bin/env python3
"""The datasheet's plots from one signoff run of signoff/hatrex.toml: least input against frequency and band against
code at each corner's searched code (model, from the trim bench's search logs), and the output at 79 GHz at typical
(transistors, from the divide bench's waveform).

usage: datasheet_plots.py RUN_FOLDER OUT_FOLDER
"""
import re
import sys
from pathlib import Path

import judge

CORNERS = ["typical", "slow_cold", "slow_hot", "fast_cold"]
LEAST = re.compile(r"^# picked code at (\S+) GHz: least input (\S+) mVpp$", re.M)
BAND = re.compile(r"^# code (\d+) at 400 mVpp: (\S+) to (\S+) GHz$", re.M)
CODE = re.compile(r"^code = (\d+)$", re.M)


class PlotError(Exception):
    pass


def search_log(run, corner):
    path = Path(run) / "spec" / "trim" / corner / "search.log"
    try:
        return path.read_text()
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from None


def least_input(text):
    """[(GHz, mVpp)] at the picked code; a frequency where the code never divides (printed -1) is left out."""
    points = [(float(ghz), float(mvpp)) for ghz, mvpp in LEAST.findall(text)]
    if len(points) < 2:
        raise PlotError("the search log has no least-input sweep")
    return [(ghz, mvpp) for ghz, mvpp in points if mvpp > 0]


def bands(text):
    """{code: (lower GHz, upper GHz)} at 400 mVpp, and the picked code."""
    found = {int(code): (float(lower), float(upper)) for code, lower, upper in BAND.findall(text)}
    picked = CODE.findall(text)
    if sorted(found) != list(range(16)) or len(picked) != 1:
        raise PlotError("the search log lacks a code's band or the picked code")
    return found, int(picked[0])


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: datasheet_plots.py RUN_FOLDER OUT_FOLDER")
    run, out = Path(argv[0]), Path(argv[1])
    try:
        logs = {corner: search_log(run, corner) for corner in CORNERS}
        least = {corner: least_input(text) for corner, text in logs.items()}
        band = {corner: bands(text) for corner, text in logs.items()}
        rows = judge.read(run / "spec" / "divide" / "typical" / "divide.txt")
    except (PlotError, judge.BadInput, OSError) as error:
        sys.exit(f"datasheet_plots: {error}")

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 3.6), dpi=110)
    for corner in CORNERS:
        axes.plot(*zip(*least[corner]), label=f"{corner}, code {band[corner][1]}")
    axes.axhline(250, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Input frequency (GHz)")
    axes.set_ylabel("Least input (mVpp differential)")
    axes.set_title("Least input at the searched code (model)")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "least_input.png")

    figure, axes = pyplot.subplots(figsize=(6, 3.6), dpi=110)
    for corner in CORNERS:
        edges, picked = band[corner]
        line, = axes.plot(range(16), [edges[code][0] for code in range(16)], label=corner)
        axes.plot(range(16), [edges[code][1] for code in range(16)], color=line.get_color())
        axes.plot([picked, picked], edges[picked], color=line.get_color(), marker="o", linewidth=2.5)
    for ghz in (76, 82):
        axes.axhline(ghz, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Trim code")
    axes.set_ylabel("Band edges at 400 mVpp (GHz)")
    axes.set_title("Band against code, searched code marked (model)")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "band_vs_code.png")

    end = rows[-1][0]
    window = [row for row in rows if row[0] >= end - 1.2e-9]
    figure, axes = pyplot.subplots(figsize=(6, 3.0), dpi=110)
    axes.plot([1e9 * row[0] for row in window], [1e3 * row[2] for row in window])
    axes.set_xlabel("Time (ns)")
    axes.set_ylabel("out_p - out_n (mV)")
    axes.set_title("Output at 79 GHz, 400 mVpp, typical (transistors, extracted core)")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "output_79ghz.png")


if __name__ == "__main__":
    main(sys.argv[1:])
