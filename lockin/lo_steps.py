"""The lo bench at its step and at half of it: how far its LO crossings move (E10)."""
import argparse
import glob
import subprocess
import sys
from pathlib import Path

from lockin import lo
from lockin import measure as m

ROOT = Path(__file__).resolve().parents[1]
# clock frequency: the deck's step there and half of it
STEPS = {"2e9": ("4p", "2p"), "100e6": ("10p", "5p")}
LIMIT_PS = 0.1


def run(out, corners, jobs):
    for f_ck, steps in STEPS.items():
        cmd = ["signoff", "sim", "signoff/lockin.toml", "lo", "--corner", corners, "--at", "mode=0",
               "--at", f"f_ck={f_ck}", "--at", "h_lo=" + ",".join(steps), "--samples", "0", "-j", str(jobs),
               "--out", str(Path(out) / f_ck)]
        print("$", " ".join(cmd), flush=True)
        if subprocess.run(cmd, cwd=ROOT).returncode != 0:
            raise m.MeasureError(f"signoff sim of lo at f_ck={f_ck} failed")


def folder(out, f_ck, corner, step):
    hits = glob.glob(str(Path(out) / f_ck / "spec" / "lo" / f"{corner}_f_ck_*_h_lo_{step}_mode_0.0" / "lo_base.txt"))
    if len(hits) != 1:
        raise m.MeasureError(f"expected one run of {corner} at f_ck={f_ck}, h={step}; found {len(hits)}")
    return hits[0]


def table(out, corners):
    lines = ["| corner | clock | step h | largest crossing move h to h/2, ps | quadrature change, deg | crossing level at h, h/2 | within 0.1 ps |",
             "|---|---|---|---|---|---|---|"]
    worst = 0.0
    for corner in corners.split(","):
        for f_ck, (h, half) in STEPS.items():
            a, b = folder(out, f_ck, corner, h), folder(out, f_ck, corner, half)
            shift, dq = lo.step_shift(a, b)
            ca, cb = lo.base_figures(a)["cross_min"], lo.base_figures(b)["cross_min"]
            ok = "yes" if shift * 1e12 <= LIMIT_PS else "no"
            lines.append(f"| {corner} | {float(f_ck) / 1e6:g} MHz | {h} | {shift * 1e12:.4f} | {dq:+.5f} | {ca:.4f}, {cb:.4f} | {ok} |")
            worst = max(worst, shift * 1e12)
    return lines, worst


def main(argv=None):
    ap = argparse.ArgumentParser(prog="lockin.lo_steps")
    ap.add_argument("--out", default=str(ROOT / "build" / "lo_steps"))
    ap.add_argument("--corners", default="tt,ss_cold")
    ap.add_argument("--jobs", type=int, default=4)
    ap.add_argument("--reuse", action="store_true")
    ap.add_argument("--markdown")
    ap.add_argument("--label", default="")
    a = ap.parse_args(argv)
    try:
        if not a.reuse:
            run(a.out, a.corners, a.jobs)
        lines, worst = table(a.out, a.corners)
    except m.MeasureError as exc:
        print(f"lockin.lo_steps: {exc}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"lo_step_shift_ps = {worst:.6g}")
    if a.markdown:
        Path(a.markdown).write_text("\n".join([
            "<!-- written by python3 -m lockin.lo_steps; do not edit -->",
            "# The lo bench at its step and at half of it", "",
            f"Run: {a.label}. Each LO crossing of both pairs in the measured window is compared",
            "between the two runs, at most 0.1 ps asked (design review E10).", "",
            *lines, ""]))
    return 0 if worst <= LIMIT_PS else 3


if __name__ == "__main__":
    sys.exit(main())
