#!/usr/bin/env python3
"""Run the block benches of lockin_dac and lockin_bias and print their figures.

usage: python3 sizing/check_dac_bias.py [bench ...] [--corner tt|ss_cold|ff_hot]
Benches: benches/block/dac_*.sp and benches/block/bias_*.sp (deck bodies); each runs
through lockin/ngspice.py in build/work/dac_bias/<bench>_<corner>/ and prints every
`name = number` figure it echoes. Exits non-zero when a run fails, an operating point
falls back to a transient one, or a bench prints no figure.
"""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from lockin.ngspice import run  # noqa: E402

RUN = ROOT / "build" / "work" / "dac_bias"
BENCHES = {
    "dac_dc": ["lockin_dac"],
    "bias_dc": ["lockin_bias"],
    "bias_compliance": ["lockin_bias"],
    "bias_startup": ["lockin_bias", "lockin_dac"],
}


def one(bench, corner):
    body = (ROOT / "benches" / "block" / f"{bench}.sp").read_text()
    rc, log, figs = run(body, RUN / f"{bench}_{corner}", cells=BENCHES[bench], corner=corner, name=bench)
    bad = rc != 0 or not figs or "Transient op finished" in log
    print(f"--- {bench} at {corner}: rc={rc}{' FAILED' if bad else ''}")
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    if bad:
        print("\n".join(l for l in log.splitlines() if "rror" in l or "Transient op" in l)[:2000])
    return not bad


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("bench", nargs="*", default=list(BENCHES))
    ap.add_argument("--corner", default="tt")
    a = ap.parse_args()
    ok = all([one(b, a.corner) for b in a.bench])
    sys.exit(0 if ok else 1)


if __name__ == "__main__":
    main()
