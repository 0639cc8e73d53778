#!/usr/bin/env python3
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from geometry_table import MODELS, lengths, read_grid, widths


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: isq_plot.py CHAR_GEOMETRY.tcl OUT.png")
    source, out = arguments
    grid = read_grid(source)

    figure, panels = plt.subplots(1, 2, figsize=(9.0, 4.0))
    for axes, device in zip(panels, MODELS):
        units = grid[device]
        for l in lengths(units):
            axes.plot(widths(units), [units[(w, l)]["isq_na"] for w in widths(units)],
                      marker="o", markersize=3, linewidth=1.2, label=f"L {l:g} um")
        axes.set_xscale("log")
        axes.set_xticks(widths(units), [f"{w:g}" for w in widths(units)])
        axes.minorticks_off()
        axes.set_title(MODELS[device])
        axes.set_xlabel("unit W (um)")
        axes.set_ylabel("Isq (nA)")
        axes.grid(True, linewidth=0.4)
        axes.legend(fontsize="small")
    figure.tight_layout()
    figure.savefig(out, dpi=120)


if __name__ == "__main__":
    main(sys.argv[1:])
