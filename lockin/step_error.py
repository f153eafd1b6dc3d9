"""The numerical error of phase1g and phase1g_lo: their runs again at half the time step."""
import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from lockin import measure as m
from lockin import post

ROOT = Path(__file__).resolve().parents[1]
F_LO, PERIODS, VIN = 1e9, 200, 25e-3
LIMIT_PCT = 0.03
TRAN = re.compile(r"^tran\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M | re.I)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class StepError(RuntimeError):
    pass


def spice_number(text):
    hit = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnum]?)", text.strip().lower())
    if not hit:
        raise StepError(f"not a SPICE number: {text!r}")
    return float(hit.group(1)) * SUFFIX[hit.group(2)]


def halved_deck(deck):
    lines = TRAN.findall(deck)
    if len(lines) != 1:
        raise StepError(f"the deck has {len(lines)} tran lines, not one")
    step, stop, start, limit = lines[0]
    if spice_number(step) != spice_number(limit):
        raise StepError(f"tran step {step} and step limit {limit} differ")
    half = spice_number(step) / 2
    new = f"tran {half:.9g} {stop} {start} {half:.9g}"
    return TRAN.sub(new, deck), spice_number(step)


# PATTERN OF THE EIGHT MAGNITUDES
def pattern(mags):
    x = np.asarray(mags, dtype=float)
    if x.ndim != 1 or x.size != 8 or not np.all(np.isfinite(x)) or np.min(x) <= 0:
        raise m.MeasureError("a step comparison needs eight positive finite magnitudes")
    mean = float(np.mean(x))
    return 100.0 * (x / mean - 1.0), m.phase_harmonic(x, 2), mean


def compare(mags_h, mags_half):
    dev_h, second_h, mean_h = pattern(mags_h)
    dev_2, second_2, mean_2 = pattern(mags_half)
    window = 4.0 / 3.0 * float(np.max(np.abs(dev_h - dev_2)))
    twophi = 4.0 / 3.0 * float(abs(second_h - second_2))
    return {
        "error_pct": max(window, twophi),
        "window_error_pct": window,
        "twophi_error_pct": twophi,
        "gain_change_pct": 100.0 * (mean_h / mean_2 - 1.0),
    }


def figures(folder, bench="phase1g"):
    record = f"{bench}.txt"
    mags = post.phase1g_magnitudes(Path(folder), F_LO, PERIODS, VIN, record)
    return mags, post.phase1g(Path(folder), F_LO, PERIODS, VIN, record)["phase_var_pct"]


# RUNS
def run_half(source, target, spiceinit):
    target.mkdir(parents=True, exist_ok=True)
    deck, step = halved_deck((source / "run.sp").read_text())
    (target / "run.sp").write_text(deck)
    shutil.copy(source / "cells.spice", target / "cells.spice")
    if spiceinit.is_file():
        shutil.copy(spiceinit, target / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(target / "run.log", "w") as log:
        proc = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=target, env=env, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
    if proc.returncode != 0:
        raise StepError(f"{target}: ngspice exited {proc.returncode}")
    return step, usage.ru_utime + usage.ru_stime


def run_folders(signoff_dir, bench="phase1g"):
    folder = Path(signoff_dir) / "spec" / bench
    runs = sorted(p for p in folder.iterdir() if p.is_dir()) if folder.is_dir() else []
    if not runs:
        raise StepError(f"{signoff_dir} holds no {bench} run folder")
    spiceinit = Path(signoff_dir) / "spice" / ".spiceinit"
    if not spiceinit.is_file():
        raise StepError(f"{spiceinit} is missing")
    return runs, spiceinit


def reused(target, bench="phase1g"):
    if not (target / f"{bench}.txt").is_file():
        raise StepError(f"{target} holds no run at half the step to reuse")
    return spice_number(TRAN.findall((target / "run.sp").read_text())[0][0]) * 2, float("nan")


def sweep(out, jobs, corners, samples, runs_of=None, reuse=False, bench="phase1g"):
    out = Path(out)
    if runs_of is None:
        cmd = ["signoff", "sim", "signoff/lockin.toml", bench, "--corner", corners,
               "--samples", str(samples), "--out", str(out / "step"), "-j", str(jobs)]
        print("$", " ".join(cmd), flush=True)
        if subprocess.run(cmd, cwd=ROOT).returncode != 0:
            raise StepError(f"signoff sim of {bench} failed")
        runs_of = out / "step"
    runs, spiceinit = run_folders(runs_of, bench)
    if reuse:
        done = [reused(out / "half" / r.name, bench) for r in runs]
    else:
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            done = list(pool.map(lambda r: run_half(r, out / "half" / r.name, spiceinit), runs))
    rows = []
    for run, (step, cpu) in zip(runs, done):
        mags_h, var_h = figures(run, bench)
        mags_2, var_2 = figures(out / "half" / run.name, bench)
        rows.append((run.name, step, var_h, var_2, compare(mags_h, mags_2), cpu, mags_h, mags_2))
    return rows


def summary(rows):
    lines = ["| run | step, ps | phase_var at h, % | at h/2, % | error, % | window part | 2phi part | common gain h vs h/2, % | CPU at h/2, s | within 0.03 % |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for name, step, var_h, var_2, err, cpu, _, _ in rows:
        ok = "yes" if err["error_pct"] <= LIMIT_PCT else "no"
        cpu_text = f"{cpu:.0f}" if np.isfinite(cpu) else "-"
        lines.append(f"| {name} | {step * 1e12:.4g} | {var_h:.4f} | {var_2:.4f} | {err['error_pct']:.4f} | "
                     f"{err['window_error_pct']:.4f} | {err['twophi_error_pct']:.4f} | {err['gain_change_pct']:+.4f} | "
                     f"{cpu_text} | {ok} |")
    return lines


# EACH WINDOW'S MAGNITUDE AT h AND h/2
def windows(rows):
    lines = ["| run | | " + " | ".join(f"{45 * k} deg" for k in range(8)) + " |",
             "|---|---|" + "---|" * 8]
    for name, _, _, _, _, _, mags_h, mags_2 in rows:
        dev_h, _, _ = pattern(mags_h)
        dev_2, _, _ = pattern(mags_2)
        lines.append(f"| {name} | at h, V/V | " + " | ".join(f"{v:.6f}" for v in mags_h) + " |")
        lines.append(f"| | at h/2, V/V | " + " | ".join(f"{v:.6f}" for v in mags_2) + " |")
        lines.append(f"| | change re mean, % | " + " | ".join(f"{a - b:+.4f}" for a, b in zip(dev_h, dev_2)) + " |")
    return lines


def report(rows, markdown=None, label="", bench="phase1g"):
    table, per_window = summary(rows), windows(rows)
    print("\n".join(table))
    print()
    print("\n".join(per_window))
    worst = max(r[4]["error_pct"] for r in rows)
    print(f"step_error_pct = {worst:.6g}")
    if markdown:
        text = ["<!-- written by python3 -m lockin.step_error; do not edit -->",
                f"# {bench} at its step and at half of it", "",
                f"Run: {label}. The error is the largest change of a window's magnitude re the",
                "mean of the eight, or of their complex 2phi component, between h and h/2, times 4/3.", "",
                *table, "", "Each window's magnitude (input phase 0 to 315 deg) at h and at h/2:", "",
                *per_window, "", f"Largest error: {worst:.4f} %.", ""]
        Path(markdown).write_text("\n".join(text))
    return worst


def main(argv=None):
    ap = argparse.ArgumentParser(prog="lockin.step_error")
    ap.add_argument("--bench", choices=["phase1g", "phase1g_lo"], default="phase1g")
    ap.add_argument("--out", help="default build/BENCH_steps")
    ap.add_argument("--jobs", type=int, default=8)
    ap.add_argument("--corners", default="tt,ss_cold,ff_hot")
    ap.add_argument("--samples", type=int, default=2)
    ap.add_argument("--compare", nargs=2, metavar=("DIR_H", "DIR_HALF"))
    ap.add_argument("--runs", metavar="SIGNOFF_DIR", help="the bench's runs of a sign-off folder, at half their step")
    ap.add_argument("--reuse", action="store_true", help="read the runs at half the step already in OUT/half")
    ap.add_argument("--markdown", metavar="FILE", help="both tables, for the documents")
    ap.add_argument("--label", default="", help="the run that the tables name")
    a = ap.parse_args(argv)
    out = a.out or ROOT / "build" / f"{a.bench}_steps"
    try:
        if a.compare:
            (mags_h, var_h), (mags_2, var_2) = figures(a.compare[0], a.bench), figures(a.compare[1], a.bench)
            rows = [(Path(a.compare[0]).name, float("nan"), var_h, var_2, compare(mags_h, mags_2), float("nan"),
                     mags_h, mags_2)]
        else:
            rows = sweep(out, a.jobs, a.corners, a.samples, a.runs, a.reuse, a.bench)
    except (StepError, m.MeasureError, OSError) as exc:
        print(f"lockin.step_error: {exc}", file=sys.stderr)
        return 1
    worst = report(rows, a.markdown, a.label, a.bench)
    return 0 if worst <= LIMIT_PCT else 3


if __name__ == "__main__":
    sys.exit(main())
