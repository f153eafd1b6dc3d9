#!/usr/bin/env python3
"""Plot the channel's magnitude after the 10 -> 25 mV carrier step (bench
`settling`) from a run's settling.txt, ripple removed over one LO period, as
doc/settling_tt.png. The PNG names the run folder it was made from.

  python3 doc/plot_settling.py RUN_FOLDER [LABEL]
"""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from lockin import measure  # noqa: E402


def main():
    folder = Path(sys.argv[1])
    label = sys.argv[2] if len(sys.argv) > 2 else str(folder)
    t, c = measure.read_wrdata(folder / "settling.txt", ["i", "q"])
    tu, mag = measure.moving_average(t, np.hypot(c["i"], c["q"]), 1 / 50e6)
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    ax.plot(tu * 1e6, mag * 1e3, lw=1)
    ax.axvline(1.0, color="grey", lw=0.5)
    ax.set_xlabel("time (us); carrier steps 10 -> 25 mV at 1 us")
    ax.set_ylabel("sqrt(I^2+Q^2) (mV)")
    ax.set_title("channel magnitude, 50 MHz carrier, schematic", fontsize=9)
    fig.text(0.01, 0.01, f"run: {label}", fontsize=6)
    fig.tight_layout()
    out = Path(__file__).resolve().parent / "settling_tt.png"
    fig.savefig(out)
    print(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
