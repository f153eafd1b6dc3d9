#!/usr/bin/env python3
"""Actuator study for lockin_lo's quadrature loop: a footer under each latch's NMOS stacks.

  python3 sizing/size_lo_loop.py [--jobs 4]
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
WORK = ROOT / "build" / "work" / "size_lo_loop"
WIDTHS = ("2u", "4u", "8u")
CONTROL = (0.5, 0.6, 0.7, 0.8, 1.0, None)
Q_FOOTER_GATE = 0.8
VDD = {"tt": 1.2, "ss_cold": 1.08}


def cell(width):
    text = (ROOT / "cells" / "lockin_lo.spice").read_text()
    # data devices of the I latch onto footer fi, of the Q latch onto fq
    for device, node in (("XL1A2", "fi"), ("XL1B2", "fi"), ("XL2A2", "fq"), ("XL2B2", "fq")):
        text, count = re.subn(rf"^({device} \S+ \S+) VSS VSS", rf"\1 {node} VSS", text, flags=re.M)
        if count != 1:
            raise SystemExit(f"size_lo_loop: no data device {device}")
    footers = (f"XFI fi vx VSS VSS sg13_lv_nmos w={width} l=0.13u ng=1\n"
               f"XFQ fq vy VSS VSS sg13_lv_nmos w={width} l=0.13u ng=1\n")
    text = text.replace(".ends lockin_lo", footers + ".ends lockin_lo")
    path = WORK / f"footer_{width}" / "lockin_lo.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def run(case):
    width, corner, vx = case
    vx = VDD[corner] if vx is None else vx
    name = f"footer_{width}_{corner}_vx_{vx:g}"
    forces = f"vfx xlo.vx 0 {vx}\nvfy xlo.vy 0 {Q_FOOTER_GATE}\n"
    head, tail = (ROOT / "benches" / "lo.sp").read_text().rsplit("\n.end", 1)
    body = head + "\n" + forces + ".end" + tail
    folder = WORK / name
    rc, _, _ = ngspice.run(body, folder, cells=[cell(width), "lockin_bias", PAIR], corner=corner, name="lo")
    if rc != 0:
        return case, vx, None, f"ngspice exited {rc}"
    try:
        return case, vx, lo.base_figures(folder / "lo_base.txt"), ""
    except m.MeasureError as exc:
        return case, vx, None, str(exc)


def main():
    ap = argparse.ArgumentParser(prog="size_lo_loop")
    ap.add_argument("--jobs", type=int, default=4)
    a = ap.parse_args()
    if not PAIR.is_file():
        raise SystemExit(f"size_lo_loop: {PAIR} is missing (make extract)")
    cases = [(w, c, v) for w in WIDTHS for c in VDD for v in CONTROL]
    print(f"| footer W | corner | I footer gate, V (Q footer at {Q_FOOTER_GATE} V) | quadrature, deg | clock-to-LO delay, ps | lockin_lo current, mA |")
    print("|---|---|---|---|---|---|")
    with ThreadPoolExecutor(max_workers=a.jobs) as ex:
        for (width, corner, _), vx, f, err in ex.map(run, cases):
            if f is None:
                print(f"| {width} | {corner} | {vx:g} | no steady LO: {err} | | |", flush=True)
                continue
            print(f"| {width} | {corner} | {vx:g} | {f['quad_deg']:+.2f} | {f['delay_ps']:.0f} | {f['idd_ma']:.3f} |", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
