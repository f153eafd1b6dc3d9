"""phase1g's numerical error: its runs again at half the time step."""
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
    phi = 2.0 * np.pi * np.arange(x.size) / x.size
    second = 100.0 * 2.0 / x.size * np.sum(x * np.exp(-2j * phi)) / mean
    return 100.0 * (x / mean - 1.0), second, mean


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


def figures(folder):
    mags = post.phase1g_magnitudes(Path(folder), F_LO, PERIODS, VIN)
    return mags, post.phase1g(Path(folder), F_LO, PERIODS, VIN)["phase_var_pct"]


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


def run_folders(signoff_dir):
    runs = sorted(p for p in (Path(signoff_dir) / "spec" / "phase1g").iterdir() if p.is_dir())
    if not runs:
        raise StepError(f"{signoff_dir} holds no phase1g run folder")
    spiceinit = Path(signoff_dir) / "spice" / ".spiceinit"
    if not spiceinit.is_file():
        raise StepError(f"{spiceinit} is missing")
    return runs, spiceinit


def sweep(out, jobs, corners, samples, runs_of=None):
    out = Path(out)
    if runs_of is None:
        cmd = ["signoff", "sim", "signoff/lockin.toml", "phase1g", "--corner", corners,
               "--samples", str(samples), "--out", str(out / "step"), "-j", str(jobs)]
        print("$", " ".join(cmd), flush=True)
        if subprocess.run(cmd, cwd=ROOT).returncode != 0:
            raise StepError("signoff sim of phase1g failed")
        runs_of = out / "step"
    runs, spiceinit = run_folders(runs_of)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        done = list(pool.map(lambda r: run_half(r, out / "half" / r.name, spiceinit), runs))
    rows = []
    for run, (step, cpu) in zip(runs, done):
        mags_h, var_h = figures(run)
        mags_2, var_2 = figures(out / "half" / run.name)
        rows.append((run.name, step, var_h, var_2, compare(mags_h, mags_2), cpu))
    return rows


def report(rows):
    print("| run | step, ps | phase_var at h, % | at h/2, % | error, % | window part | 2phi part | common gain h vs h/2, % | CPU at h/2, s | within 0.03 % |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    worst = 0.0
    for name, step, var_h, var_2, err, cpu in rows:
        worst = max(worst, err["error_pct"])
        ok = "yes" if err["error_pct"] <= LIMIT_PCT else "no"
        print(f"| {name} | {step * 1e12:.4g} | {var_h:.4f} | {var_2:.4f} | {err['error_pct']:.4f} | "
              f"{err['window_error_pct']:.4f} | {err['twophi_error_pct']:.4f} | {err['gain_change_pct']:+.4f} | {cpu:.0f} | {ok} |")
    print(f"step_error_pct = {worst:.6g}")
    return worst


def main(argv=None):
    ap = argparse.ArgumentParser(prog="lockin.step_error")
    ap.add_argument("--out", default=str(ROOT / "build" / "phase1g_steps"))
    ap.add_argument("--jobs", type=int, default=8)
    ap.add_argument("--corners", default="tt,ss_cold,ff_hot")
    ap.add_argument("--samples", type=int, default=2)
    ap.add_argument("--compare", nargs=2, metavar=("DIR_H", "DIR_HALF"))
    ap.add_argument("--runs", metavar="SIGNOFF_DIR", help="the phase1g runs of a sign-off folder, at half their step")
    a = ap.parse_args(argv)
    try:
        if a.compare:
            (mags_h, var_h), (mags_2, var_2) = figures(a.compare[0]), figures(a.compare[1])
            rows = [(Path(a.compare[0]).name, float("nan"), var_h, var_2, compare(mags_h, mags_2), float("nan"))]
        else:
            rows = sweep(a.out, a.jobs, a.corners, a.samples, a.runs)
    except (StepError, m.MeasureError, OSError) as exc:
        print(f"lockin.step_error: {exc}", file=sys.stderr)
        return 1
    worst = report(rows)
    return 0 if worst <= LIMIT_PCT else 3


if __name__ == "__main__":
    sys.exit(main())
