#!/usr/bin/env python3
"""A run outside CI (R5): the channel at ss_cold (ss, wcs passives, 1.08 V,
-40 C) with the architecture's LO (pairs overlapping high, crossing at
0.8 VDD, 30 ps edges) against a complementary LO crossing at VDD/2, with
30 ps and with 150 ps 20-80 % edges. Prints the magnitude gain at 200 MHz,
20 mV, phase 0, of each; doc/failures.md records what the VDD/2 LO loses.
The gain code is the one recorded for the ss process.

  python3 sizing/run_lo_crossing.py
"""
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from lockin import ngspice  # noqa: E402

CELLS = ["lockin_psd_pair", "lockin_ota", "lockin_cmfb", "lockin_dac", "lockin_bias"]
CASES = {  # name: (overlap as a share of tr_lo, tr_lo; the 20-80 % time is 0.6 tr_lo)
    "overlap_0.8vdd_30ps": (0.6, "50p"),
    "vdd2_30ps": (0.0, "50p"),
    "vdd2_150ps": (0.0, "250p"),
}


def deck(ov, tr):
    lo = (ROOT / "benches" / "include" / "lo.inc").read_text()
    edits = {"0.3*w_lo*tr_lo": f"{ov / 2:g}*w_lo*tr_lo", "0.8*tr_lo": f"{0.5 + ov / 2:g}*tr_lo",
             ".param tr_lo = 50p": f".param tr_lo = {tr}"}
    for old, new in edits.items():
        if old not in lo:
            raise SystemExit(f"run_lo_crossing: lo.inc has no {old!r}")
        lo = lo.replace(old, new)
    top = (ROOT / "benches" / "include" / "top.inc").read_text()
    top = top.replace(".include $ROOT/benches/include/lo.inc\n", lo)
    d = (ROOT / "benches" / "channel.sp").read_text()
    return d.replace(".include $ROOT/benches/include/top.inc\n", top).replace("{phase}", "0")


def run(name):
    ov, tr = CASES[name]
    rc, log, figs = ngspice.run(deck(ov, tr), ROOT / "build" / "work" / "lo_crossing" / name,
                                cells=CELLS, corner="ss_cold", name="channel")
    return name, rc, figs.get("mag_gain")


def main():
    with ThreadPoolExecutor(max_workers=3) as ex:
        for name, rc, g in ex.map(run, CASES):
            print(f"{name}: exit {rc}, mag_gain = {g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
