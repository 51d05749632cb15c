#!/usr/bin/env python3
"""Plot the DC transfer of a transfer-bench run (grid.dat) into a small PNG for the datasheet."""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from nqmeas.wrdata import read_wrdata


def main():
    grid, target, label = sys.argv[1], sys.argv[2], sys.argv[3]
    x, (y, vout) = read_wrdata(grid, 2)
    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=100)
    for value in np.unique(np.round(y, 4)):
        rows = np.isclose(y, value)
        axis.plot(1e3 * x[rows], 1e3 * vout[rows], marker=".", label=f"{1e3 * value:+.0f}")
    axis.set_xlabel("X (mV)")
    axis.set_ylabel("vop - von (mV)")
    axis.set_title(label, fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(title="Y (mV)", fontsize=6, title_fontsize=7, ncol=3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main()
