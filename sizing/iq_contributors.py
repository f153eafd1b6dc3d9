#!/usr/bin/env python3
"""Split the I/Q gain ratio of benches/iq_gain.sp into its contributors, per sample.

Reads the run folders that `signoff sim signoff/lockin.toml iq_gain --samples 8`
leaves (each holds signoff's deck with the sample's seed), and reruns each deck
with the mismatch of one device group switched off (mm_ok=0 on its instances).
The kit's mismatch models skip a device's draws when mm_ok is 0, which moves
every later device onto other draws, so the runs use a copy of the MOS
mismatch library in which every device draws and mm_ok scales its deviation
(0 or 1); with every mm_ok at 1 the copy gives the kit's figures. A group's share is
the ratio with all mismatch on over the ratio with that group's off, in %.
Two ngspice runs at a time, in build/work/iq/.

    python3 sizing/iq_contributors.py [RUN_FOLDER]
"""
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
INIT = KIT / ".spiceinit"
RUNS = ROOT / "build" / "signoff" / "lockin.sim.iq_gain" / "spec" / "iq_gain"
WORK = ROOT / "build" / "work" / "iq"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)
DRAW = re.compile(r"agauss\((\w+), ([^,]+), \(mm_ok != 1 \? 0 : 1\)\)")
DEVICE = re.compile(r"^(x\S+\s.*\bsg13_lv_[np]mos\b.*)$", re.I)

# group -> (subcircuit, instance names; None takes every MOS of the subcircuit)
GROUPS = {
    "bq_diodes": ("lockin_biquad_input", ["xdf", "xdg"]),
    "ota_tails": ("lockin_ota", ["xmt"]),
    "ota_pairs": ("lockin_ota", ["xm1", "xm2"]),
    "ota_loads": ("lockin_ota", ["xmlp", "xmln"]),
    "cmfb": ("lockin_cmfb", None),
    "bias": ("lockin_bias", None),
    "dac": ("lockin_dac", None),
    "all": (None, None),
}


def scaled_models():
    models = WORK / "models"
    shutil.rmtree(models, ignore_errors=True)
    models.mkdir(parents=True)
    for path in (KIT / "models").glob("*[mM][oO][sS]lv*"):
        shutil.copy(path, models / path.name)
    # absolute includes: ngspice would find the kit's files first on its sourcepath
    corner = models / "cornerMOSlv.lib"
    corner.write_text(re.sub(r"(\.include\s+)(sg13g2_moslv\w*\.lib)", lambda m: m.group(1) + str(models / m.group(2)),
                             corner.read_text()))
    lib = models / "sg13g2_moslv_mod_mismatch.lib"
    lib.write_text(DRAW.sub(r"(\1 + mm_ok*(agauss(\1, \2, 1) - \1))", lib.read_text()))
    return models


def switch_off(text, subckt, names):
    out, inside = [], None
    for line in text.splitlines():
        low = line.lower()
        if low.startswith(".subckt"):
            inside = low.split()[1]
        elif low.startswith(".ends"):
            inside = None
        hit = DEVICE.match(line) and (subckt is None or inside == subckt)
        if hit and names is not None:
            hit = low.split()[0] in names
        out.append(line + " mm_ok=0" if hit else line)
    return "\n".join(out) + "\n"


def run(sample_dir, group):
    dest = WORK / f"{sample_dir.name}_{group}"
    shutil.rmtree(dest, ignore_errors=True)
    dest.mkdir(parents=True)
    for name in ("run.sp", "cells.spice"):
        text = (sample_dir / name).read_text()
        text = text.replace(str(KIT / "models" / "cornerMOSlv.lib"), str(WORK / "models" / "cornerMOSlv.lib"))
        if group != "base":
            text = switch_off(text, *GROUPS[group])
        (dest / name).write_text(text)
    shutil.copy(INIT, dest / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=dest, env=env, capture_output=True, text=True)
    (dest / "run.log").write_text(proc.stdout + proc.stderr)
    figs = {k: float(v) for k, v in FIGURE.findall(proc.stdout)}
    if proc.returncode != 0 or "iq_ratio" not in figs:
        raise RuntimeError(f"{dest}: ngspice failed (rc {proc.returncode})")
    return figs


def main(argv):
    runs = Path(argv[0]) if argv else RUNS
    samples = sorted(runs.glob("tt_sample_*"), key=lambda p: int(p.name.rsplit("_", 1)[1]))
    if not samples:
        print(f"no sample folders in {runs}")
        return 1
    scaled_models()
    jobs = [(s, g) for s in samples for g in ["base", *GROUPS]]
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip(jobs, pool.map(lambda job: run(*job), jobs)))
    names = list(GROUPS)
    print("sample  ratio_%  " + "  ".join(f"{n:>9s}" for n in names) + "  ibg_ratio  ibf_ratio")
    for s in samples:
        base = results[(s, "base")]
        shares = [100 * (base["iq_ratio"] / results[(s, g)]["iq_ratio"] - 1) for g in names]
        print(f"{s.name.rsplit('_', 1)[1]:>6s}  {100 * (base['iq_ratio'] - 1):7.3f}  "
              + "  ".join(f"{v:9.3f}" for v in shares)
              + f"  {base['ibg_ratio']:9.5f}  {base['ibf_ratio']:9.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
