#!/usr/bin/env python3
"""Block benches of lockin_biquad (with lockin_ota, lockin_cmfb) through lockin/ngspice.py.

Runs benches/block/biquad_ac.sp (operating point, DC gain at gain codes 8, 0,
15, -3 dB frequency, peaking, Q), biquad_step.sp (1 % settling of a 10 mV
step), biquad_noise.sp (input-referred noise, .noise) and benches/stability.sp
(phase margin of each loop, Tian) at the corners asked for, and prints the
figures. One ngspice run at a time, on one thread, in build/work/biquad/.

    python3 sizing/check_biquad.py [tt ss_cold ff_hot]
"""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from lockin.ngspice import run  # noqa: E402

RUNS = ROOT / "build" / "work" / "biquad"
CELLS = ["lockin_ota", "lockin_cmfb"]       # the parent is .included by each deck
BENCHES = {
    "ac": ROOT / "benches" / "block" / "biquad_ac.sp",
    "step": ROOT / "benches" / "block" / "biquad_step.sp",
    "noise": ROOT / "benches" / "block" / "biquad_noise.sp",
    "stability": ROOT / "benches" / "stability.sp",
}
# figures that each bench must print; a missing one fails the check
NEEDED = {
    "ac": ["node1_cm_err_mv", "out_cm_err_mv", "idd_ua", "gain_code8", "f3db_hz",
           "peaking_db", "q", "gain_code0", "gain_code15"],
    "step": ["step_gain", "settle_us", "overshoot_pct"],
    "noise": ["noise_in_100k_nv", "noise_in_10k_nv", "noise_in_1m_nv"],
}
PM = re.compile(r"^\s*pm_deg\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def check(corner: str) -> bool:
    ok = True
    for name, deck in BENCHES.items():
        rc, log, figs = run(deck.read_text(), RUNS / f"{name}_{corner}", cells=CELLS,
                            corner=corner, name=name)
        if "Transient op finished" in log:
            print(f"{corner:8s} {name:10s} operating point failed (transient op)")
            ok = False
        if rc != 0:
            print(f"{corner:8s} {name:10s} ngspice returned {rc}")
            ok = False
        if name == "stability":
            pms = [float(v) for v in PM.findall(log)]
            labels = ["pm_node1_cm_deg", "pm_node2_cm_deg", "pm_differential_deg"]
            if len(pms) != 3:
                print(f"{corner:8s} {name:10s} {len(pms)} of 3 margins printed")
                ok = False
            for lab, v in zip(labels, pms):
                print(f"{corner:8s} {name:10s} {lab:22s} {v:10.4g}")
            continue
        for key in NEEDED[name]:
            if key not in figs:
                print(f"{corner:8s} {name:10s} {key:22s} MISSING")
                ok = False
            else:
                print(f"{corner:8s} {name:10s} {key:22s} {figs[key]:10.4g}")
    return ok


def main(argv):
    corners = argv or ["tt"]
    ok = all([check(c) for c in corners])
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
