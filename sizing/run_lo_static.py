#!/usr/bin/env python3
"""Bad clock and sync inputs on lockin_top_lo (benches/block/lo_static.sp), at typical unless asked.

Cases: the clock stopped with CKP high and CKN low, stopped with CKP low and CKN
high (each after SYNCB was released and the LO ran), and SYNCB held low with the
clock running; each with the 20 mV carrier at 200 MHz and with none. Prints the
level and peak-to-peak of the four LO pins and of every gate node of lockin_lo,
each read as VDD, VSS, toggling or mid-rail, then the channel's outputs and the
supply current. Exits non-zero when a run fails or an LO pin is not static at a
rail (within 10 % of it, moving less than 5 % of VDD); SYNCB held low must give
the hold state.

  python3 sizing/run_lo_static.py [--corner tt|ss_cold|ff_hot] [--jobs 3]
"""
import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from lockin import ngspice  # noqa: E402

RUN = ROOT / "build" / "work" / "lo_static"
DECK = (ROOT / "benches" / "block" / "lo_static.sp").read_text()
CELLS = [ROOT / "build" / "merged" / "lockin_psd_pair.spice",
         "lockin_ota", "lockin_cmfb", "lockin_dac", "lockin_bias", "lockin_lo"]
CASE_LINE = re.compile(r"^\.param stop_at=.*$", re.M)
MEAS = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s+from=")

CASES = {  # name: (stop_at, sync_held, vin)
    "ck_high_rf": (1, 0, "20m"),
    "ck_high_0": (1, 0, "0"),
    "ck_low_rf": (-1, 0, "20m"),
    "ck_low_0": (-1, 0, "0"),
    "sync_low_rf": (0, 1, "20m"),
    "sync_low_0": (0, 1, "0"),
}
PINS = ["loip", "loin", "loqp", "loqn"]
GATES = ["rp", "rn", "cp", "cn", "sma", "sm", "hold", "run", "q1", "q1b", "q2", "q2b",
         "ai", "bi", "aq", "bq", "dip", "din", "dqp", "dqn"]
HELD = {"loip": "VDD", "loin": "VSS", "loqp": "VSS", "loqn": "VDD"}


def run(name, corner):
    stop_at, sync_held, vin = CASES[name]
    body, n = CASE_LINE.subn(f".param stop_at={stop_at} sync_held={sync_held} vin={vin}", DECK)
    if n != 1:
        raise RuntimeError("lo_static.sp has no single '.param stop_at=' line")
    rc, log, figs = ngspice.run(body, RUN / corner / name, cells=CELLS, corner=corner, name="lo_static")
    for line in log.splitlines():
        m = MEAS.match(line)
        if m:
            figs[m.group(1)] = float(m.group(2))
    need = [f"lvl_{n}" for n in PINS + GATES] + ["out_i_mv", "out_q_mv", "idd_ma"]
    if rc != 0 or any(k not in figs for k in need) or re.search(r"failed!", log):
        raise RuntimeError(f"lo_static {name} failed at {corner} (rc {rc}); see {RUN / corner / name}")
    return name, figs


def state(level, pp, vdd):
    """VDD or VSS for a node that stays near a rail (with ripple when it moves more
    than 5 % of VDD), toggling for one that swings, mid-rail for one that sits between."""
    if pp > 0.5 * vdd:
        return "toggling"
    if level > 0.9 * vdd:
        rail = "VDD"
    elif level < 0.1 * vdd:
        rail = "VSS"
    else:
        return "mid-rail"
    return rail + (" ripple" if pp > 0.05 * vdd else "")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt", choices=sorted(ngspice.CORNERS))
    ap.add_argument("--jobs", type=int, default=3)
    a = ap.parse_args()
    vdd = ngspice.CORNERS[a.corner][1]
    with ThreadPoolExecutor(max_workers=a.jobs) as ex:
        results = dict(ex.map(lambda name: run(name, a.corner), CASES))

    # LEVELS
    print(f"# lockin_top_lo at {a.corner}, {vdd} V: level / peak-to-peak in V over 20 LO periods 1 us after the event")
    print("node  " + "  ".join(f"{c:>28}" for c in CASES))
    bad = []
    for n in PINS + GATES:
        cells = []
        for c in CASES:
            lvl, pp = results[c][f"lvl_{n}"], results[c][f"pp_{n}"]
            s = state(lvl, pp, vdd)
            cells.append(f"{lvl:7.4f} / {pp:6.4f} {s:>10}")
            if n in PINS and s not in ("VDD", "VSS"):
                bad.append(f"{n} {s} in {c}")
            if n in PINS and c.startswith("sync_low") and s != HELD[n]:
                bad.append(f"{n} at {s} in {c}, not the hold state")
        print(f"{n:5} " + "  ".join(f"{x:>28}" for x in cells))

    # OUTPUTS
    print("\ncase          OIP-OIN mV  OQP-OQN mV  idd mA")
    for c in CASES:
        r = results[c]
        print(f"{c:12} {r['out_i_mv']:11.4f} {r['out_q_mv']:11.4f} {r['idd_ma']:7.4f}")
    for c in CASES:
        for k in ("out_i_mv", "out_q_mv", "idd_ma"):
            print(f"{c}_{k} = {results[c][k]:.6g}")
    if bad:
        print("LO pins not static at a rail: " + "; ".join(bad))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
