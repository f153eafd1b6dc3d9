#!/usr/bin/env python3
"""Split the whole channel's I/Q gain ratio into the detector pair's and the biquads' parts.

Takes signoff's channel decks of the mismatch samples (the folders that
`signoff sim signoff/lockin.toml channel --samples 8 --at phase=0,...` leaves,
phase 0) and reruns each with a static LO and a small-signal carrier: the LO
sources held in one state and then in the other, the carrier source at ac
1 V differential, one ac point at 100 kHz. Only sources change, so every device
keeps the sample's mismatch draw. Per sample it prints the pair's I/Q ratio
(detector outputs, both cells driven from the same gates, the mean of the two
LO states), the biquads' ratio (outputs over detector outputs) and their
product, in % off 1. Only the pair's column stands for the switching channel:
a static LO leaves the RF pair's offset at DC on the biquads' inputs (it
changes sign with the LO state), and the biquads' gain moves with that DC,
where the switching channel chops it away, so the biquads' column reads
high (sample 1: 2.6 % static against 0.47 % for the whole switching channel).

With --before, the decks are rerun with the biquad tail and bias-diode fingers
of release 0.3 (3.6/4 um): the instances and their order stay, so the draws are
the same standard normals, scaled by the old areas.
Two ngspice runs at a time, in build/work/iq_split/.

    python3 sizing/iq_split.py [--before] [RUN_FOLDER]
"""
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "signoff" / "lockin.sim.channel" / "spec" / "channel"
WORK = ROOT / "build" / "work" / "iq_split"
INIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
FOLDER = re.compile(r"^tt_phase_0(?:\.0)?_sample_(\d+)$")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)

# release 0.3 sizes of the tail fingers and bias diodes
BEFORE = [
    ("w=14.4e-6 l=8e-6 ng=2", "w=7.2e-6 l=4e-6 ng=2"),
    ("w={nu*7.2e-6} l=8e-6", "w={nu*3.6e-6} l=4e-6"),
    ("w={na*7.2e-6} l=8e-6", "w={na*3.6e-6} l=4e-6"),
]

# LO levels of the two static states: LOIP LOIN LOQP LOQN
STATES = {"a": ("{vdd}", "0", "{vdd}", "0"), "b": ("0", "{vdd}", "0", "{vdd}")}

CONTROL = """.control
set num_threads=1
option method=gear reltol=1e-4
save v(xdut.iop) v(xdut.ion) v(xdut.qop) v(xdut.qon) v(oip) v(oin) v(oqp) v(oqn)
op
ac lin 1 100k 100k
let det_i = mag(v(xdut.iop) - v(xdut.ion))
let det_q = mag(v(xdut.qop) - v(xdut.qon))
let bq_i = mag(v(oip) - v(oin))/det_i
let bq_q = mag(v(oqp) - v(oqn))/det_q
echo "det_i = $&det_i"
echo "det_q = $&det_q"
echo "bq_i = $&bq_i"
echo "bq_q = $&bq_q"
.endc
"""


def deck(text, state):
    lo = STATES[state]
    for name, level in zip(("vloip", "vloin", "vloqp", "vloqn"), lo):
        text = re.sub(rf"^{name} (\S+) 0 pulse\(.*\)$", rf"{name} \1 0 dc {level}", text, flags=re.M)
    text = re.sub(r"^vrfp rfp_s 0 sin\(.*\)$", "vrfp rfp_s 0 dc 0 ac 0.5", text, flags=re.M)
    text = re.sub(r"^vrfn rfn_s 0 sin\(.*\)$", "vrfn rfn_s 0 dc 0 ac 0.5 180", text, flags=re.M)
    text = re.sub(r"^\.control$.*?^\.endc$\n", CONTROL, text, flags=re.M | re.S)
    if text.count("pulse(") or text.count("sin(") or "tran " in text:
        raise RuntimeError("a source or the transient was left in the deck")
    return text


def run(folder, state, before):
    dest = WORK / f"{folder.name}_{state}{'_before' if before else ''}"
    shutil.rmtree(dest, ignore_errors=True)
    dest.mkdir(parents=True)
    for name in ("run.sp", "cells.spice"):
        text = (folder / name).read_text()
        if before:
            for new, old in BEFORE:
                text = text.replace(new, old)
        if name == "run.sp":
            text = deck(text, state)
        (dest / name).write_text(text)
    shutil.copy(INIT, dest / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1", ROOT=str(ROOT))
    proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=dest, env=env, capture_output=True, text=True)
    (dest / "run.log").write_text(proc.stdout + proc.stderr)
    figs = {k: float(v) for k, v in FIGURE.findall(proc.stdout)}
    if proc.returncode != 0 or len(figs) < 4 or "Transient op" in proc.stdout:
        raise RuntimeError(f"{dest}: ngspice failed (rc {proc.returncode})")
    return figs


def main(argv):
    before = "--before" in argv
    rest = [a for a in argv if a != "--before"]
    runs = Path(rest[0]) if rest else RUNS
    folders = {int(m.group(1)): p for p in runs.iterdir() if (m := FOLDER.match(p.name))}
    if not folders:
        raise SystemExit(f"no phase-0 sample runs in {runs}")
    jobs = [(folders[s], st, before) for s in sorted(folders) for st in STATES]
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip([(j[0], j[1]) for j in jobs], pool.map(lambda job: run(*job), jobs)))
    print("sample  pair_pct  biquads_pct  product_pct")
    for s in sorted(folders):
        a, b = results[(folders[s], "a")], results[(folders[s], "b")]
        pair = (a["det_i"] + b["det_i"]) / (a["det_q"] + b["det_q"])
        biquads = ((a["bq_i"] + b["bq_i"]) / 2) / ((a["bq_q"] + b["bq_q"]) / 2)
        print(f"{s:6d}  {100 * (pair - 1):8.3f}  {100 * (biquads - 1):11.3f}  {100 * (pair * biquads - 1):11.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
