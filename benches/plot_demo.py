"""Plot the demo record: the pad input and the divided output of one chain run.

Usage: python3 benches/plot_demo.py RUNFOLDER OUT.png
RUNFOLDER is a signoff sim output folder (or a run folder) that holds chain.dat.
"""
import sys
from pathlib import Path

import numpy as np


def find_record(folder):
    hits = sorted(Path(folder).rglob("chain.dat"))
    if not hits:
        sys.exit(f"plot_demo: no chain.dat under {folder}")
    return hits[0]


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    path = find_record(argv[1])
    with open(path) as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1)
    col = {n: i for i, n in enumerate(names)}
    t = data[:, col[names[0]]] * 1e9
    fig, ax = plt.subplots(2, 1, figsize=(6, 3.6), sharex=True)
    last = t > t[-1] - 1.2
    ax[0].plot(t[last], 1e3 * data[last, col["vpad"]], lw=0.6)
    ax[0].set_ylabel("pad (mV)")
    ax[1].plot(t[last], 1e3 * data[last, col["vout"]], lw=0.8, color="C3")
    ax[1].set_ylabel("out (mV)")
    ax[1].set_xlabel("time (ns)")
    fig.suptitle("ONARD chain at tt, ilfd1 extracted, other blocks schematic: pad input and output",
                 fontsize=9)
    fig.tight_layout()
    fig.savefig(argv[2], dpi=90)
    print(f"plot: {argv[2]}")


if __name__ == "__main__":
    main(sys.argv)
