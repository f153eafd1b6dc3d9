#!/usr/bin/env python3
"""lockin_lo's receiver P/N ratio and latch and NAND widths against clock skew and duty.

  python3 sizing/size_lo.py [--jobs 3]
"""
import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from lockin import lo, ngspice  # noqa: E402
from lockin import measure as m  # noqa: E402

PAIR = ROOT / "build" / "merged" / "lockin_psd_pair.spice"
WORK = ROOT / "build" / "work" / "size_lo"


def receiver(ratio):
    # stage 1 PMOS of each side and of its cross-coupled pair, NMOS fixed at 0.6u and 0.3u
    return {r"(XR1[PN]P \S+ \S+ VDD VDD sg13_lv_pmos) w=\S+": rf"\1 w={0.6 * ratio:.4g}u",
            r"(XX1[PN]P \S+ \S+ VDD VDD sg13_lv_pmos) w=\S+": rf"\1 w={0.3 * ratio:.4g}u"}


def core(latch_n, nand):
    return {r"(XL[12][AB][12] \S+ \S+ \S+ VSS sg13_lv_nmos) w=\S+": rf"\1 w={latch_n:g}u",
            r"(XL[12][AB][34] \S+ \S+ \S+ VDD sg13_lv_pmos) w=\S+": rf"\1 w={2 * latch_n:g}u",
            r"(X[AB][IQ][1-4] .*) w=\S+ (l=\S+ ng=1)": rf"\1 w={nand:g}u \2"}


CASES = {
    **{f"receiver_pn_{r:g}": receiver(r) for r in (2, 2.5, 2.75, 3, 4)},
    "latch_1.5u_nand_3u": core(1.5, 3),
    "latch_2u_nand_3u": core(2, 3),
    "latch_2u_nand_2u": core(2, 2),
}


def cell(name):
    text = (ROOT / "cells" / "lockin_lo.spice").read_text()
    for pattern, new in CASES[name].items():
        text, count = re.subn(pattern, new, text)
        if count == 0:
            raise SystemExit(f"size_lo: no device matches {pattern!r}")
    path = WORK / name / "lockin_lo.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def run(name):
    body = (ROOT / "benches" / "lo.sp").read_text().replace(".param mode = 0\n", ".param mode = 1\n")
    folder = WORK / name
    rc, log, _ = ngspice.run(body, folder, cells=[cell(name), "lockin_bias", PAIR], corner="tt", name="lo")
    if rc != 0:
        return name, None, f"ngspice exited {rc}"
    try:
        figs = lo.figures(folder)
        base = lo.base_figures(folder / "lo_base.txt")
    except m.MeasureError as exc:
        return name, None, str(exc)
    return name, {**figs, "quad_deg": base["quad_deg"], "idd_ma": base["idd_ma"]}, ""


def main():
    ap = argparse.ArgumentParser(prog="size_lo")
    ap.add_argument("--jobs", type=int, default=3)
    a = ap.parse_args()
    if not PAIR.is_file():
        raise SystemExit(f"size_lo: {PAIR} is missing (make extract)")
    print("| case | quad at 50 %, deg | CKN 5 ps late, deg | CKP 5 ps late, deg | 51 % duty, deg | lockin_lo current, mA |")
    print("|---|---|---|---|---|---|")
    status = 0
    with ThreadPoolExecutor(max_workers=a.jobs) as ex:
        for name, f, err in ex.map(run, CASES):
            if f is None:
                print(f"| {name} | failed: {err} | | | | |")
                status = 1
                continue
            print(f"| {name} | {f['quad_deg']:+.3f} | {f['quad_skew_n_deg']:+.3f} | {f['quad_skew_p_deg']:+.3f} | "
                  f"{f['quad_duty_deg']:.3f} | {f['idd_ma']:.3f} |", flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main())
