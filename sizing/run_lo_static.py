#!/usr/bin/env python3
"""Bad clock and sync inputs on lockin_top_lo (benches/block/lo_static.sp), and the hold's margin.

Exits non-zero when a run fails, an LO pin is not static at a rail (or, with
SYNCB low, not in the hold state), or a forced latch node reaches the
threshold of the NAND input it drives.

  python3 sizing/run_lo_static.py [--part all|cases|hold] [--corner tt] [--samples 8] [--jobs 3]
"""
import argparse
import math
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
MEAS = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(?:\s+(?:from|at)=.*)?\s*$")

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
LATCH = ["q1", "q1b", "q2", "q2b"]
NAND = {"q1": ("bi", "ai"), "q1b": ("ai", "bi"), "q2": ("bq", "aq"), "q2b": ("aq", "bq")}  # node: output, other input
HOLD_CLOCKS = {"2 GHz": "1e9", "400 MHz": "200e6"}  # clock: f_lo of the run
HOLD_CORNERS = ["tt", "ss_cold", "ff_hot"]


def case_line(stop_at, sync_held, vin, f_lo="200e6", hold_run=0):
    return f".param stop_at={stop_at} sync_held={sync_held} vin={vin} f_lo={f_lo} hold_run={hold_run}"


def parse(log):
    figs = {}
    for line in log.splitlines():
        m = MEAS.match(line)
        if m:
            try:
                figs[m.group(1)] = float(m.group(2))
            except ValueError:
                raise ValueError(f"garbled figure line {line!r}") from None
    return figs


def simulate(line, folder, corner, seed=0):
    body, n = CASE_LINE.subn(line, DECK)
    if n != 1:
        raise RuntimeError("lo_static.sp has no single '.param stop_at=' line")
    rc, log, _ = ngspice.run(body, folder, cells=CELLS, corner=corner, name="lo_static",
                             mismatch=seed > 0, seed=max(seed, 1))
    figs = parse(log)
    if rc != 0 or re.search(r"failed!", log):
        raise RuntimeError(f"lo_static failed at {corner} (rc {rc}); see {folder}")
    return figs


def run(name, corner):
    stop_at, sync_held, vin = CASES[name]
    figs = simulate(case_line(stop_at, sync_held, vin), RUN / corner / name, corner)
    need = [f"lvl_{n}" for n in PINS + GATES] + ["out_i_mv", "out_q_mv", "idd_ma"]
    if any(k not in figs for k in need):
        raise RuntimeError(f"lo_static {name} printed no {', '.join(k for k in need if k not in figs)}")
    return name, figs


def run_hold(corner, seed, clock):
    tag = corner if seed == 0 else f"{corner}_s{seed}"
    line = case_line(0, 1, "0", HOLD_CLOCKS[clock], 1)
    figs = simulate(line, RUN / "hold" / f"{tag}_{HOLD_CLOCKS[clock]}", corner, seed)
    return (condition(corner, seed), clock), figs


def condition(corner, seed):
    return corner if seed == 0 else f"{corner} s{seed}"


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


def number(figs, key, vdd):
    value = figs.get(key)
    if not isinstance(value, float) or not math.isfinite(value) or not -0.5 * vdd < value < 1.5 * vdd:
        raise ValueError(f"no reading {key} within the supply (got {value!r})")
    return value


def hold_margins(figs, vdd):
    """Per latch node: the rail it is held at (its mean over the window), how far it
    reaches toward the other rail, the NAND input's threshold and the margin (V)."""
    rows = {}
    for n in LATCH:
        level = number(figs, f"lvl_{n}", vdd)
        threshold = number(figs, f"thr_{n}", vdd)
        if not 0 < threshold < vdd:
            raise ValueError(f"threshold of {n} at {threshold} V, outside the supply")
        if level > vdd / 2:
            peak = number(figs, f"bottom_{n}", vdd)
            rows[n] = ("VDD", peak, threshold, peak - threshold)
        else:
            peak = number(figs, f"top_{n}", vdd)
            rows[n] = ("VSS", peak, threshold, threshold - peak)
    return rows


def worst(readings):
    """(key, node, margin) of the smallest margin over {key: hold_margins(...)}."""
    found = None
    for key, rows in readings.items():
        for n, (_, _, _, margin) in rows.items():
            if found is None or margin < found[2]:
                found = (key, n, margin)
    if found is None:
        raise ValueError("no hold reading")
    return found


def crossings(rows, figs, vdd):
    """(node, margin, blocked) for each latch node at or past its threshold; blocked when
    the NAND's other input sits at VSS through the window, so that its output cannot move."""
    found = []
    for n, (_, _, _, margin) in rows.items():
        if margin <= 0:
            other = NAND[n][1]
            s = state(number(figs, f"lvl_{other}", vdd), number(figs, f"pp_{other}", vdd), vdd)
            found.append((n, margin, s == "VSS"))
    return found


def pins_in_hold(figs, vdd):
    """The LO pins that are not static at their rail of the hold state."""
    bad = []
    for n in PINS:
        s = state(number(figs, f"lvl_{n}", vdd), number(figs, f"pp_{n}", vdd), vdd)
        if s != HELD[n]:
            bad.append(f"{n} {s}")
    return bad


def report_cases(results, vdd, corner):
    print(f"# lockin_top_lo at {corner}, {vdd} V: level / peak-to-peak in V over 20 LO periods 1 us after the event")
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

    print("\ncase          OIP-OIN mV  OQP-OQN mV  idd mA")
    for c in CASES:
        r = results[c]
        print(f"{c:12} {r['out_i_mv']:11.4f} {r['out_q_mv']:11.4f} {r['idd_ma']:7.4f}")
    for c in CASES:
        for k in ("out_i_mv", "out_q_mv", "idd_ma"):
            print(f"{c}_{k} = {results[c][k]:.6g}")
    return bad


def report_hold(results):
    print("\n# SYNCB held low, clock running: each forced latch node's farthest excursion toward the other")
    print("# rail over 20 clock periods, against the threshold of the NAND input it drives (output equal to")
    print("# input, the other input at VDD); held rail, peak / threshold / margin in V")
    print(f"{'condition':10} {'clock':8} " + " ".join(f"{n:>26}" for n in LATCH) + "  LO pins   idd mA")
    readings, moving, crossed, blocked_notes = {}, [], [], []
    for (cond, clock), figs in results.items():
        vdd = ngspice.CORNERS[cond.split()[0]][1]
        rows = hold_margins(figs, vdd)
        readings[(cond, clock)] = rows
        pins = pins_in_hold(figs, vdd)
        moving += [f"{p} at {cond}, {clock}" for p in pins]
        for n, m, blocked in crossings(rows, figs, vdd):
            what = f"{n} {-m:.3f} V past the threshold of NAND {NAND[n][0]} at {cond}, {clock}"
            (blocked_notes if blocked else crossed).append(what)
        cells = [f"{h} {p:.3f} / {t:.3f} / {m:+.3f}" for h, p, t, m in (rows[n] for n in LATCH)]
        print(f"{cond:10} {clock:8} " + " ".join(f"{c:>26}" for c in cells)
              + f"  {'moving' if pins else 'static':8} {figs['idd_ma']:7.4f}")

    for what in blocked_notes:
        print(f"{what}: the NAND's other input is at VSS in the hold, so no pin moves, but the margin is lost")
    print()
    least = {}
    for n in LATCH:
        k, _, m = least[n] = worst({key: {n: rows[n]} for key, rows in readings.items()})
        print(f"{n:4} smallest margin {m:+.3f} V at {k[0]}, {k[1]}")
    for n in LATCH:
        print(f"hold_margin_{n}_v = {least[n][2]:.4g}")
    print(f"hold_margin_v = {worst(readings)[2]:.4g}")
    print(f"hold_pins_static = {0 if moving else 1}")
    if not moving:
        print(f"The LO pins stay static in the hold state in all {len(results)} hold runs.")
    return moving + crossed + blocked_notes


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--part", default="all", choices=["all", "cases", "hold"])
    ap.add_argument("--corner", default="tt", choices=sorted(ngspice.CORNERS), help="corner of the six cases")
    ap.add_argument("--samples", type=int, default=8, help="fixed-seed samples of the hold runs, at tt")
    ap.add_argument("--jobs", type=int, default=3)
    a = ap.parse_args()

    jobs = []
    if a.part in ("all", "cases"):
        jobs += [("case", name) for name in CASES]
    if a.part in ("all", "hold"):
        points = [(c, 0) for c in HOLD_CORNERS] + [("tt", s) for s in range(1, a.samples + 1)]
        jobs += [("hold", (c, s, clock)) for c, s in points for clock in HOLD_CLOCKS]

    def one(job):
        kind, what = job
        return (kind,) + (run(what, a.corner) if kind == "case" else run_hold(*what))

    with ThreadPoolExecutor(max_workers=a.jobs) as ex:
        done = list(ex.map(one, jobs))
    bad = []
    if a.part in ("all", "cases"):
        bad += report_cases({k: f for kind, k, f in done if kind == "case"}, ngspice.CORNERS[a.corner][1], a.corner)
    if a.part in ("all", "hold"):
        bad += report_hold({k: f for kind, k, f in done if kind == "hold"})
    if bad:
        print("Not held: " + "; ".join(bad))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
