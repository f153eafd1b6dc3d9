#!/usr/bin/env python3
"""Find the gain trim code of one process at 1.2 V and 27 C (R3) with the
channel bench: the magnitude gain at 200 MHz, 20 mV, input phase 0, for
each candidate code; the code nearest 1.0 is printed with every gain, and
with --record it is written into trim/codes.toml under its process and view
with the run's name (then `make codes`). The extracted view simulates the
detector pair from its merged extraction (`make extract`), the schematic
view from cells/. Release 0.3 turns this into the production trim procedure.

  python3 trim/find_gain_code.py --process tt --codes 7,8,9 [--view schematic] [--record RUN]
"""
import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from lockin import ngspice, trim  # noqa: E402

CELLS = ["lockin_psd_pair", "lockin_ota", "lockin_cmfb", "lockin_dac", "lockin_bias"]
PROCESS_ID = {"tt": 0, "ss": 1, "ff": 2}
EXTRACTED_PAIR = ROOT / "build" / "merged" / "lockin_psd_pair.spice"


def cells_of(view):
    if view == "schematic":
        return CELLS
    if view == "extracted":
        if not EXTRACTED_PAIR.is_file():
            raise FileNotFoundError(f"{EXTRACTED_PAIR} is missing: run make extract")
        return [str(EXTRACTED_PAIR)] + CELLS[1:]
    raise ValueError(f"unknown view {view!r}")


def deck_for(code, phase=0):
    """The channel deck with its gain code fixed to `code` instead of the
    recorded one."""
    if not 0 <= code <= 15:
        raise ValueError(f"gain code {code} outside 0..15")
    top = (ROOT / "benches" / "include" / "top.inc").read_text()
    bits = "".join(f".param gt{k}_v = {{vdd*{(code >> k) & 1}}}\n" for k in range(4))
    top = top.replace(".include $ROOT/trim/codes.inc\n", f".param gain_code = {code}\n{bits}")
    deck = (ROOT / "benches" / "channel.sp").read_text()
    deck = deck.replace(".include $ROOT/benches/include/top.inc\n", top)
    return deck.replace("{phase}", str(phase))


def gain_at(process, code, folder, view="extracted"):
    rc, log, figs = ngspice.run(deck_for(code), folder / f"code_{code}", cells=cells_of(view),
                                process=process, vdd=1.2, temp=27, name="channel")
    if rc != 0 or "mag_gain" not in figs:
        raise RuntimeError(f"channel run at code {code} failed; see {folder / f'code_{code}'}")
    return figs["mag_gain"]


def record(process, code, run, view="extracted"):
    path = ROOT / "trim" / "codes.toml"
    text = path.read_text()
    blocks = text.split("[[code]]")
    pid = PROCESS_ID[process]
    for k, b in enumerate(blocks):
        if re.search(rf"^process_id = {pid}$", b, re.M) and re.search(rf'^view = "{view}"$', b, re.M):
            b = re.sub(r"^gain_code = \d+$", f"gain_code = {code}", b, flags=re.M)
            b = re.sub(r'^run = ".*"$', f'run = "{run}"', b, flags=re.M)
            blocks[k] = b
            break
    else:
        raise KeyError(f"no entry for process_id {pid}, view {view} in {path}")
    path.write_text("[[code]]".join(blocks))


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--process", choices=sorted(PROCESS_ID), default="tt")
    ap.add_argument("--codes", default="7,8,9")
    ap.add_argument("--view", choices=["extracted", "schematic"], default="extracted")
    ap.add_argument("--jobs", type=int, default=2, help="channel runs at once")
    ap.add_argument("--record", metavar="RUN", help="write the code found into trim/codes.toml with this run name")
    a = ap.parse_args()
    codes = [int(c) for c in a.codes.split(",")]
    folder = ROOT / "build" / "trim" / a.view / a.process
    with ThreadPoolExecutor(max_workers=a.jobs) as ex:
        gains = dict(zip(codes, ex.map(lambda c: gain_at(a.process, c, folder, a.view), codes)))
    for c in codes:
        print(f"gain_code {c}: mag_gain = {gains[c]:.5f}")
    best = trim.gain_code_nearest(gains)
    print(f"nearest 1.0: gain_code {best}")
    if a.record:
        record(a.process, best, a.record, a.view)
        print(f"recorded in trim/codes.toml as run {a.record!r}; run make codes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
