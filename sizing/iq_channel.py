#!/usr/bin/env python3
"""Whole-channel I/Q gain ratio per mismatch sample, from channel runs at several phases.

Reads the run folders of
    signoff sim signoff/lockin.toml channel --samples 8 --at phase=0,90,180
(vi and vq as the deck's measures print them) and prints, per sample,
gain_i / gain_q - 1 in %. The I gain is (vi(0) - vi(180)) / 2 and the Q gain
|vq(90) - vq_off|, where vq_off is (vq(0) + vq(180)) / 2, or (vq(90) - vq(270)) / 2
when phase 270 was run too. Both ways cancel the untrimmed offsets, and as
the outputs are linear in the cosine and sine of the phase they give the same
figure. A missing run or figure stops the script with an error.

    python3 sizing/iq_channel.py [RUN_FOLDER]
"""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "signoff" / "lockin.sim.channel" / "spec" / "channel"
FOLDER = re.compile(r"^tt_phase_([0-9.]+)_sample_(\d+)$")
FIGURE = re.compile(r"^\s*(vi|vq|idd_ma)\s*=\s*([-+0-9.eE]+)(?:\s|$)", re.M)


def read(folder):
    log = folder / "run.log"
    figs = {k: float(v) for k, v in FIGURE.findall(log.read_text())} if log.is_file() else {}
    if "vi" not in figs or "vq" not in figs:
        raise SystemExit(f"{folder}: no vi or vq in run.log")
    return figs


def main(argv):
    runs = Path(argv[0]) if argv else RUNS
    found = {}
    for folder in runs.iterdir():
        m = FOLDER.match(folder.name)
        if m:
            found.setdefault(int(m.group(2)), {})[float(m.group(1))] = read(folder)
    if not found:
        raise SystemExit(f"no sample runs in {runs}")
    print("sample  gain_i_mv  gain_q_mv  iq_ratio_pct  idd_ma")
    for sample in sorted(found):
        runs_at = found[sample]
        for phase in (0.0, 90.0, 180.0):
            if phase not in runs_at:
                raise SystemExit(f"sample {sample}: no run at phase {phase:g}")
        gain_i = (runs_at[0.0]["vi"] - runs_at[180.0]["vi"]) / 2
        if 270.0 in runs_at:
            gain_q = (runs_at[90.0]["vq"] - runs_at[270.0]["vq"]) / 2
        else:
            gain_q = runs_at[90.0]["vq"] - (runs_at[0.0]["vq"] + runs_at[180.0]["vq"]) / 2
        ratio = abs(gain_i / gain_q)
        print(f"{sample:6d}  {1e3 * abs(gain_i):9.4f}  {1e3 * abs(gain_q):9.4f}  {100 * (ratio - 1):12.3f}"
              f"  {runs_at[0.0].get('idd_ma', float('nan')):6.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
