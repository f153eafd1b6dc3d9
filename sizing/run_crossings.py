#!/usr/bin/env python3
"""Crossing runs outside CI: each block's shortest bench and the channel at
input phase 0, at the crossings of process, passives, supply and temperature
that the locked corners leave out, with typical beside them. Writes the tables
of doc/crossings.md below its marker line and keeps the notes above it.

  python3 sizing/run_crossings.py [--out build/crossings] [--jobs 3]
"""
import argparse
import datetime
import math
import re
import resource
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from lockin import ngspice  # noqa: E402

MERGED_PAIR = ROOT / "build" / "merged" / "lockin_psd_pair.spice"
PAIR_SCHEMATIC = ROOT / "cells" / "lockin_psd_pair.spice"
DOC = ROOT / "doc" / "crossings.md"
MARKER = "<!-- Everything below this line is written by sizing/run_crossings.py. -->"
PAIR = "extracted lockin_psd_pair"  # stands for the pair's netlist in a run's cells
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
RD_OVER_RL = 5.5 / 2.0              # unit count of R_D over R_L
PAIR_VIN = 2.5e-3                   # small signal, as the pair's sizing check

MEAS = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s+(?:from|at)=")
PROBE = re.compile(r"@n\.xdut\.(\w+)\.", re.I)
TRAN_PARAMS = re.compile(r"^\.param vin=.*$", re.M)


@dataclass(frozen=True)
class Case:
    name: str
    process: str                    # a process of lockin/ngspice.py, with its passives and process_id
    vdd: float
    temp: float
    about: str

    @property
    def mos(self):
        return ngspice.PROCESS[self.process][0].removeprefix("mos_")

    @property
    def passives(self):
        res, cap = (section.split("_")[1] for section in ngspice.PROCESS[self.process][1:3])
        return res if res == cap else f"res {res}, cap {cap}"

    @property
    def process_id(self):
        return ngspice.PROCESS[self.process][3]


CASES = [
    Case("tt", "tt", 1.2, 27, "typical, for comparison"),
    Case("1", "ss", 1.08, -40, "slow and cold"),
    Case("2", "ff", 1.08, 105, "fast and hot at low supply (the channel case of D4)"),
    Case("3", "ss_bcs", 1.08, 105, "slow transistors, low resistors, hot"),
    Case("4", "ff_wcs", 1.08, -40, "fast transistors, high resistors, cold"),
]


# ---------------------------------------------------------------- EXTRACTED PAIR

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def transistors(lines):
    found = {}
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 6 and words[0][:1] in "xX" and words[5].lower() in MOS_MODELS:
            found[words[0]] = (index, words)
    return found


def named_like_schematic(merged, schematic, names):
    """The merged netlist with the transistors `names` of the schematic renamed
    and turned to the schematic's drain and source, so that a deck can probe
    them by their schematic names. Each is found by its model, gate, bulk and
    pair of diffusion nets, which must match exactly one device."""
    lines = logical_lines(merged)
    drawn = transistors(lines)
    wanted = {name.lower(): words for name, (_, words) in transistors(logical_lines(schematic)).items()}
    taken = {name.lower() for name in drawn}
    for name in names:
        if name.lower() not in wanted:
            raise ValueError(f"{name} is no transistor of the schematic")
        target = wanted[name.lower()]
        d, g, s, b, model = (w.lower() for w in target[1:6])
        hits = [(i, w) for i, w in drawn.values()
                if w[5].lower() == model and w[2].lower() == g and w[4].lower() == b
                and {w[1].lower(), w[3].lower()} == {d, s}]
        if len(hits) != 1:
            raise ValueError(f"{name} matches {len(hits)} devices of the extraction")
        index, words = hits[0]
        if target[0].lower() in taken - {words[0].lower()}:
            raise ValueError(f"the extraction already has a device named {target[0]}")
        words = list(words)
        if words[1].lower() != d:
            words[1], words[3] = words[3], words[1]
            swap = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
            for k, word in enumerate(words[6:], start=6):
                key, _, value = word.partition("=")
                if key.lower() in swap:
                    words[k] = f"{swap[key.lower()]}={value}"
        words[0] = target[0]
        lines[index] = " ".join(words)
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- BENCHES

@dataclass(frozen=True)
class Ref:
    text: str
    low: float = None
    high: float = None
    only: tuple = ()                # cases the limit holds at; empty: every case

    def outside(self, case, value):
        if self.only and case not in self.only:
            return False
        return (self.low is not None and value < self.low) or (self.high is not None and value > self.high)


@dataclass
class Bench:
    name: str
    title: str
    runs: dict                      # run name -> (deck, cells, devices to name like the schematic)
    rows: list                      # (figure, meaning, Ref or None)
    combine: object = None          # figures of every run -> the bench's figures
    transient_op_fails: bool = True


def limit_ref(figure):
    limits = tomllib.loads((ROOT / "signoff" / "lockin.limits.toml").read_text())
    rows = [r for r in limits.get("spec", []) if r.get("figure") == figure and "samples" not in r]
    every = [r for r in rows if "corners" not in r]
    row = (every or rows or [None])[0]
    if row is None:
        return None
    low, high = row.get("min"), row.get("max")
    span = " to ".join(f"{v:g}" for v in (low, high) if v is not None)
    text = (f"{span}" if low is not None and high is not None
            else f"at least {low:g}" if low is not None else f"at most {high:g}")
    text += f" (row {row['name']}"
    if "corners" in row:
        text += ", at " + ", ".join(row["corners"]) + " only"
    return Ref(text + ")", low, high, tuple(row.get("corners", ())))


def deck(path):
    return (ROOT / path).read_text()


def pair_tran_deck(phase):
    params = (f".param vin={PAIR_VIN} f_rf=200e6 ph={phase} f_lo=200e6 n_skip=10 n_avg=20")
    body, count = TRAN_PARAMS.subn(params, deck("benches/block/psd_pair_tran.sp"))
    if count != 1:
        raise RuntimeError("psd_pair_tran.sp has no single '.param vin=' line")
    return body


def pair_combine(figs):
    op, zero, half = figs["op"], figs["tran_0"], figs["tran_180"]
    out = dict(op)
    if {"rf_gm_ms", "r_l"} <= op.keys():
        out["x"] = op["rf_gm_ms"] * 1e-3 * RD_OVER_RL * op["r_l"] / 2
    if {"vi_avg", "vq_avg"} <= zero.keys() and {"vi_avg", "vq_avg"} <= half.keys():
        di, dq = zero["vi_avg"] - half["vi_avg"], zero["vq_avg"] - half["vq_avg"]
        out["conv_gain_200m"] = di / (2 * PAIR_VIN)
        out["conv_mag_200m"] = math.hypot(di, dq) / (2 * PAIR_VIN)
    if "idd_avg" in zero:
        out["idd_running_ma"] = -1e3 * zero["idd_avg"]
    for key in ("tailvds_min", "rfvds_min", "src_min"):
        if key in zero and key in half:
            out[key] = min(zero[key], half[key])
    return out


def biquad_combine(figs):
    out = dict(figs["ac"])
    if out.get("gain_code8"):
        for code, key in ((0, "span_low_pct"), (15, "span_high_pct")):
            if f"gain_code{code}" in out:
                out[key] = 100 * (out[f"gain_code{code}"] / out["gain_code8"] - 1)
    return out


def dac_combine(figs):
    out = dict(figs["dc"])
    if {"b4_bottom_vds", "b4_bottom_vdss"} <= out.keys():
        out["b4_bottom_margin"] = out["b4_bottom_vds"] - out["b4_bottom_vdss"]
    return out


SATURATED = Ref("above 0 (saturated)", low=0.0)


def benches():
    pair_probes = sorted(set(PROBE.findall(deck("benches/block/psd_pair_op.sp"))))
    channel = deck("benches/channel.sp").replace("{phase}", "0")
    return [
        Bench("psd_pair", "Detector pair (lockin_psd_pair, extracted, fingers merged)", {
            "op": (deck("benches/block/psd_pair_op.sp"), [PAIR], pair_probes),
            "tran_0": (pair_tran_deck(0), [PAIR], None),
            "tran_180": (pair_tran_deck(180), [PAIR], None),
        }, [
            ("idd_static_ma", "supply current, LO static (mA)", None),
            ("out_cm", "output common mode (V)", None),
            ("vcmrf", "replica VCMRF (V)", None),
            ("tail_margin", "tail Vds - Vdsat (V)", SATURATED),
            ("rf_margin", "RF device Vds - Vdsat (V)", SATURATED),
            ("sw_margin", "switch Vds - Vdsat, LO static (V)", SATURATED),
            ("pmos_margin", "replica PMOS Vds - Vdsat (V)", SATURATED),
            ("rf_gm_ms", "RF device gm (mS)", None),
            ("x", "gm R_D/2", Ref("about 3 (R1)")),
            ("conv_gain_200m", f"conversion gain at 200 MHz, {PAIR_VIN * 1e3:g} mV, I", Ref("0.367 (budget)")),
            ("conv_mag_200m", "the same, sqrt(I^2+Q^2)", None),
            ("idd_running_ma", "supply current, LO at 200 MHz (mA)", None),
            ("tailvds_min", "tail Vds, lowest over the LO cycle (V)", None),
            ("rfvds_min", "RF device Vds, lowest over the LO cycle (V)", None),
        ], pair_combine, transient_op_fails=False),
        Bench("biquad", "Biquad (lockin_biquad with lockin_ota and lockin_cmfb), biquad_ac.sp", {
            "ac": (deck("benches/block/biquad_ac.sp"), ["lockin_ota", "lockin_cmfb"], None),
        }, [
            ("node1_cm_err_mv", "node 1 common mode - VCMREF (mV)", None),
            ("out_cm_err_mv", "output common mode - VCMREF (mV)", None),
            ("idd_ua", "supply current (uA)", None),
            ("gain_code8", "DC gain, IBG at code 8", Ref("2.73 (plan)")),
            ("f3db_hz", "-3 dB frequency (Hz)", Ref("2e6 (plan)")),
            ("peaking_db", "peaking (dB)", None),
            ("q", "Q", Ref("0.707 (plan)")),
            ("span_low_pct", "gain at code 0 against code 8 (%)", Ref("-12 (plan)")),
            ("span_high_pct", "gain at code 15 against code 8 (%)", Ref("+12 (plan)")),
        ], biquad_combine),
        Bench("dac", "Offset DAC (lockin_dac), dac_dc.sp", {
            "dc": (deck("benches/block/dac_dc.sp"), ["lockin_dac"], None),
        }, [
            ("step_ua", "differential step (uA)", Ref("0.8 (two 0.4 uA units)")),
            ("code15_diff_ua", "difference at code 15 (uA)", Ref("0")),
            ("idiff_c00", "difference at code 0 (uA)", None),
            ("idiff_c31", "difference at code 31 (uA)", None),
            ("dnl_worst_abs_lsb", "worst DNL (LSB)", None),
            ("dnl_carry_lsb", "DNL at the 01111/10000 carry (LSB)", None),
            ("icm_ua", "common-mode sink (uA)", None),
            ("b4_bottom_margin", "bit 4 bottom Vds - Vdsat, code 31, held near 0 by the self-cascode (V)", None),
            ("b4_top_vds_minus_vdss", "bit 4 self-cascode top Vds - Vdsat (V)", SATURATED),
            ("b4_switch_vds", "bit 4 switch Vds (V)", None),
        ], dac_combine),
        Bench("bias", "Bias (lockin_bias), bias_dc.sp", {
            "dc": (deck("benches/block/bias_dc.sp"), ["lockin_bias"], None),
        }, [
            ("ratio_ibpsd", "IBPSD / 10 uA", Ref("1")),
            ("ratio_ibui", "IBUI / 2 uA", Ref("1")),
            ("ratio_ibfi", "IBFI / 10 uA", Ref("1")),
            ("ratio_ibgi_c8", "IBGI at code 8 / nominal", Ref("1")),
            ("vcmref_minus_vdd", "VCMREF - VDD (V)", Ref("-0.24 (load drop)")),
            ("idd_own_ua", "own supply current (uA)", None),
            ("ibg_ratio_c0", "IBG at code 0 / 10 uA", None),
            ("ibg_ratio_c15", "IBG at code 15 / 10 uA", None),
            ("ibg_step_min_pct", "smallest code step (%)", None),
            ("ibg_step_max_pct", "largest code step (%)", None),
            ("ibg_monotonic", "monotonic over the codes (1 yes)", Ref("1", low=1.0)),
        ]),
        Bench("bias_startup", "Bias start-up (lockin_bias with both lockin_dac), bias_startup.sp", {
            "tran": (deck("benches/block/bias_startup.sp"), ["lockin_bias", "lockin_dac"], None),
        }, [
            ("ibpsd_2us_ua", "IBPSD 1 us after the ramp (uA)", Ref("10")),
            ("ibgi_2us_ua", "IBGI at code 8 (uA)", None),
            ("ibui_2us_ua", "IBUI (uA)", Ref("2")),
            ("daci_diff_2us_ua", "DAC I difference at code 15 (uA)", Ref("0")),
            ("vcmref_minus_vdd_2us", "VCMREF - VDD (V)", None),
            ("startup_dev_worst_pct", "worst output at 2 us against 3 us (%)", None),
        ]),
        Bench("channel", "Channel (channel.sp, input phase 0, gain code of the case's process)", {
            "channel": (channel, [PAIR, "lockin_ota", "lockin_cmfb", "lockin_dac", "lockin_bias"], None),
        }, [
            ("mag_gain", "magnitude gain at 200 MHz", limit_ref("channel.mag_gain")),
            ("idd_ma", "supply current (mA)", limit_ref("channel.idd_ma")),
        ], transient_op_fails=False),
    ]


# ---------------------------------------------------------------- RUNS

def execute(job):
    """One ngspice run in its own emptied folder; returns what the table needs."""
    case, bench, run, body, cells, probes, folder = job
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = {"case": case.name, "bench": bench, "run": run, "folder": str(folder), "figs": {}}
    try:
        pair = MERGED_PAIR
        if probes:
            pair = folder / "lockin_psd_pair.spice"
            pair.write_text(named_like_schematic(MERGED_PAIR.read_text(), PAIR_SCHEMATIC.read_text(), probes))
        cells = [str(pair) if c == PAIR else c for c in cells]
        rc, log, figs = ngspice.run(body, folder, cells=cells, process=case.process, vdd=case.vdd,
                                    temp=case.temp, name=run)
        for line in log.splitlines():
            found = MEAS.match(line)
            if found:
                figs.setdefault(found.group(1).lower(), float(found.group(2)))
        failed = [line.split() for line in log.splitlines()
                  if line.strip().startswith(("meas", ".meas")) and line.rstrip().endswith("failed!")]
        result.update(rc=rc, figs={k.lower(): v for k, v in figs.items()},
                      transient="Transient op finished" in log,
                      failed_meas=[words[2] if len(words) > 3 else " ".join(words) for words in failed])
    except Exception as error:              # noqa: BLE001  any failure is the run's
        result.update(rc=None, error=f"{type(error).__name__}: {error}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    result["cpu"] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return result


def failure(bench, result):
    if "error" in result:
        return result["error"]
    if result["rc"] != 0:
        return f"ngspice returned {result['rc']}"
    if not result["figs"]:
        return "no figure printed"
    if result["transient"] and bench.transient_op_fails:
        return "operating point fell back to a transient one"
    return None


def collect(bench, case, results):
    """Figures of one bench at one case, or the reasons its runs failed."""
    runs = {r["run"]: r for r in results if r["case"] == case.name and r["bench"] == bench.name}
    reasons = [f"{name}: no result" for name in bench.runs if name not in runs]
    reasons += [f"{name}: {why}" for name, r in runs.items() if (why := failure(bench, r))]
    if reasons:
        return None, reasons
    figs = {name: r["figs"] for name, r in runs.items()}
    return (bench.combine(figs) if bench.combine else next(iter(figs.values()))), []


def cell(bench, case, figures, figure, ref):
    if figures is None:
        return "failed"
    if figure not in figures:
        return "missing"
    value = figures[figure]
    text = f"{value:.4g}"
    return f"**{text} outside**" if ref and ref.outside(case.name, value) else text


# ---------------------------------------------------------------- DOCUMENT

def gain_codes(text=None):
    """The gain code that trim/codes.inc gives each process_id, shown with its
    view. A process_id without a branch of its own takes the last one, tt's."""
    text = (ROOT / "trim" / "codes.inc").read_text() if text is None else text
    found = re.search(r"^\.param gain_code = \{(.*)\}$", text, re.M)
    if not found:
        return {}
    expr = found.group(1)
    codes = {int(pid): code for pid, code in re.findall(r"process_id == (\d+) \? (\d+) :", expr)}
    default = re.search(r"(?:^|: )(\d+)$", expr)
    notes = {int(pid): (view, run) for pid, view, run in
             re.findall(r"^\* process_id (\d+): .*?, (\w+): code \d+ \(run: (.*)\)$", text, re.M)}
    codes[0] = default.group(1) if default else "unread"
    shown = {}
    for pid, code in codes.items():
        view, run = notes.get(pid, ("view not named", ""))
        shown[pid] = f"{code} ({view}, not found by a run)" if run == "none" else f"{code} ({view})"
    return shown


def gain_code_of(codes, case):
    if case.process_id in codes:
        return codes[case.process_id]
    return f"{codes.get(0, 'unread')}, tt's: no code of its own" if codes else "unread"


def revision():
    def git(*args):
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    head = git("rev-parse", "--short", "HEAD") or "unknown"
    return head + (" with uncommitted changes" if git("status", "--porcelain") else "")


def render(all_benches, results, out, wall, command):
    codes = gain_codes()
    cpu = sum(r["cpu"] for r in results)
    try:
        shown = out.relative_to(ROOT)
    except ValueError:
        shown = out
    lines = [MARKER, "", "## Results", "",
             f"Written by `{command}` on {datetime.date.today().isoformat()}, from commit {revision()}. "
             f"The run folders are {shown}/CASE/BENCH_RUN/. {len(results)} ngspice runs, three at a time on "
             f"one thread each, took {cpu / 60:.1f} min of CPU (user and system) and {wall / 60:.1f} min of wall time.",
             "", "The detector pair is simulated from build/merged/lockin_psd_pair.spice (its extraction, fingers "
             "merged). The other blocks are schematics with estimated wire loads.", "",
             "| case | MOS | resistors and capacitors | VDD (V) | temperature (C) | process_id | gain code (view) | what |",
             "|---|---|---|---|---|---|---|---|"]
    for c in CASES:
        lines.append(f"| {c.name} | {c.mos} | {c.passives} | {c.vdd:g} | {c.temp:g} | {c.process_id} | "
                     f"{gain_code_of(codes, c)} | {c.about} |")
    if any("extracted" not in code for code in codes.values()) or not codes:
        lines += ["", "Note that trim/codes.inc does not hold the extracted view's gain codes alone, "
                  "so the channel runs use the codes named above."]
    failures = []
    for bench in all_benches:
        figures = {}
        for c in CASES:
            figures[c.name], reasons = collect(bench, c, results)
            failures += [f"{bench.name} at case {c.name}: {r}" for r in reasons]
        lines += ["", f"### {bench.title}", "",
                  "| figure | meaning | reference | " + " | ".join(c.name for c in CASES) + " |",
                  "|---|---|---|" + "---|" * len(CASES)]
        for figure, meaning, ref in bench.rows:
            lines.append(f"| {figure} | {meaning} | {ref.text if ref else ''} | "
                         + " | ".join(cell(bench, c, figures[c.name], figure, ref) for c in CASES) + " |")
        transient = [f"{r['case']} ({r['run']})" for r in results
                     if r["bench"] == bench.name and r.get("transient")]
        if transient:
            counted = "counted as a failure" if bench.transient_op_fails else "not counted as a failure here"
            lines += ["", f"Operating point found by ngspice's transient fallback ({counted}): "
                      + ", ".join(transient) + "."]
        meas = [f"{r['case']} ({r['run']}: {', '.join(r['failed_meas'])})" for r in results
                if r["bench"] == bench.name and r.get("failed_meas")]
        if meas:
            lines += ["", "Measurements that failed: " + "; ".join(meas) + "."]
    lines += ["", "### Runs", ""]
    lines += (["Failed runs:", ""] + [f"- {f}" for f in failures] if failures
              else ["Every run ended normally and printed its figures."])
    lines += ["", "CPU time of each run (s):", "",
              "| bench run | " + " | ".join(c.name for c in CASES) + " |", "|---|" + "---|" * len(CASES)]
    for bench in all_benches:
        for run in bench.runs:
            row = {r["case"]: r["cpu"] for r in results if r["bench"] == bench.name and r["run"] == run}
            lines.append(f"| {bench.name} {run} | " + " | ".join(f"{row.get(c.name, 0):.1f}" for c in CASES) + " |")
    return "\n".join(lines) + "\n", failures


def write_doc(path, generated):
    head = "# Crossing runs\n\n"
    if path.is_file():
        text = path.read_text()
        if MARKER in text:
            head = text.split(MARKER)[0]
    path.write_text(head + generated)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "crossings")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--doc", type=Path, default=DOC)
    args = parser.parse_args(argv)
    if not MERGED_PAIR.is_file():
        print(f"run_crossings: {MERGED_PAIR} is missing: run make extract", file=sys.stderr)
        return 2
    out = args.out.resolve()
    all_benches = benches()
    jobs = [(c, b.name, run, body, cells, probes, str(out / c.name / f"{b.name}_{run}"))
            for b in all_benches for c in CASES for run, (body, cells, probes) in b.runs.items()]
    jobs.sort(key=lambda j: j[1] != "channel")         # longest runs first
    start = time.monotonic()
    with ProcessPoolExecutor(max_workers=max(1, min(args.jobs, 3))) as pool:
        results = []
        for result in pool.map(execute, jobs):
            results.append(result)
            print(f"{result['case']:3s} {result['bench']:12s} {result['run']:9s} "
                  f"cpu {result['cpu']:7.1f} s  {len(result['figs'])} figures"
                  + (f"  {result['error']}" if "error" in result else ""), flush=True)
    wall = time.monotonic() - start
    command = "python3 sizing/run_crossings.py"
    if out != (ROOT / "build" / "crossings").resolve():
        command += f" --out {args.out}"
    generated, failures = render(all_benches, results, out, wall, command)
    write_doc(args.doc, generated)
    print(generated)
    for line in failures:
        print(f"FAILED {line}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
