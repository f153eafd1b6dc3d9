#!/usr/bin/env python3
"""The internal-LO variant's start from SYNCB (benches/block/lo_start.sp).

Prints the delay of LOIP's first rise after the second CKP rise that follows the
retiming edge, at each corner asked, and draws doc/lockin_top_lo_start.png
from the first corner: CKP, SYNCB and the four LO pins, times from t = 0.

  python3 sizing/plot_lo_start.py [--corners tt,ss_cold,ff_hot] [--no-plot]
"""
import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from lockin import measure  # noqa: E402
from lockin import ngspice  # noqa: E402

RUN = ROOT / "build" / "work" / "lo_start"
DECK = (ROOT / "benches" / "block" / "lo_start.sp").read_text()
CELLS = [ROOT / "build" / "merged" / "lockin_psd_pair.spice",
         "lockin_ota", "lockin_cmfb", "lockin_dac", "lockin_bias", "lockin_lo"]
WAVES = ["ckp", "syncb", "loip", "loin", "loqp", "loqn"]
PNG = ROOT / "doc" / "lockin_top_lo_start.png"


def run(corner):
    rc, log, figs = ngspice.run(DECK, RUN / corner, cells=CELLS, corner=corner, name="lo_start")
    if rc != 0 or "lo_delay_ps" not in figs:
        raise RuntimeError(f"lo_start failed at {corner} (rc {rc}); see {RUN / corner}")
    return corner, figs["lo_delay_ps"]


def plot(corner, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    t, v = measure.read_wrdata(RUN / corner / "lo_start.txt", WAVES)
    fig, axes = plt.subplots(3, 1, figsize=(6, 4.2), dpi=100, sharex=True)
    pairs = (("ckp", "syncb"), ("loip", "loin"), ("loqp", "loqn"))
    for ax, pair in zip(axes, pairs):
        for name in pair:
            ax.plot(t * 1e9, v[name], lw=1, label=name.upper())
        ax.set_ylabel("V", fontsize=8)
        ax.legend(loc="center left", fontsize=7)
        ax.grid(alpha=0.3)
        ax.tick_params(labelsize=7)
    axes[0].set_title(f"lockin_top_lo from SYNCB's release, {corner}, 200 MHz LO", fontsize=9)
    axes[-1].set_xlabel("time (ns)", fontsize=8)
    axes[-1].set_xlim(8, t[-1] * 1e9)
    fig.text(0.01, 0.01, f"run: {label}", fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(PNG)
    plt.close(fig)
    print(PNG)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corners", default="tt")
    ap.add_argument("--no-plot", action="store_true")
    a = ap.parse_args()
    corners = a.corners.split(",")
    with ThreadPoolExecutor(max_workers=3) as ex:
        for corner, delay in ex.map(run, corners):
            print(f"{corner}: lo_delay_ps = {delay:.1f}")
    if not a.no_plot:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                                capture_output=True, text=True).stdout.strip() or "unknown"
        plot(corners[0], f"python3 sizing/plot_lo_start.py --corners {a.corners} on commit {commit}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
