#!/usr/bin/env python3
"""offset: the channel's offset trim search, run as a tester would (R2).

A command bench of the sign-off: for each corner and mismatch sample it runs
ngspice on the whole channel (lockin_top) with the inputs at zero through
50 ohm and the LO at 200 MHz:
  1. a pre-trim run at the zero code 15 of both DACs;
  2. the binary search on the sign of both channels at once (5 runs), then
     codes c and c+1 compared and the smaller magnitude kept (2 runs);
  3. check runs with the kept codes at 200 MHz, 50 MHz and 1 GHz: offset
     grows with the LO frequency (switch-pair charge), so the largest
     magnitude of the three is the figure.
Figures, referred to the input through the trimmed channel gain (1.0 V/V,
the gain trim's target): offset_i_mv, offset_q_mv as magnitudes; the
pre-trim offset_i_pre_mv, offset_q_pre_mv signed, for their spread.

Each run's output is the mean of the differential outputs over the whole LO
periods of its last 0.1 us. The DAC code is in the operating point, so the
biquads start settled and only the LO's running shifts them. On a sample
with MOS mismatch only that shift settled within ~0.4 us (0.77 mV moved,
0.01 mV left at 0.5 us), so search runs last 0.5 us and check runs 0.6 us;
with the sign-off's resistor mismatch too, one sample was still ~0.3 mV
short at 0.5 us, which cost offset_i its limit (doc/failures.md, attempt 1).
Reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR; exits non-zero when a
simulation fails or prints no result.
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from lockin import trim

ROOT = Path(__file__).resolve().parents[1]
GAIN = 1.0                       # trimmed channel gain, V/V: the referral to the input
T_SEARCH = 0.5e-6               # search runs: short of settled on some samples (doc/failures.md)
T_CHECK = 0.6e-6                # check runs, whose outputs are the figures
T_AVG = 0.1e-6                  # outputs averaged over the whole LO periods of the last 0.1 us
DECK = """* offset run {name}: f_lo = {f_lo:g} Hz, codes I {ci} Q {cq}
.include {header}
.include {netlist}
.param f_lo = {f_lo}
.param f_rf = {f_lo}
.param vin = 0
.param ph = 0
.param osi_code = {ci}
.param osq_code = {cq}
.include $ROOT/benches/include/top.inc
.include $ROOT/benches/include/rf.inc
.option reltol=1e-3
.control
set num_threads=1
save v(oip) v(oin) v(oqp) v(oqn)
tran {tstep} {tsim} 0 {tstep}
let vdi = v(oip) - v(oin)
meas tran yi avg vdi from={t0} to={tsim}
let vdq = v(oqp) - v(oqn)
meas tran yq avg vdq from={t0} to={tsim}
echo "result_yi = $&yi"
echo "result_yq = $&yq"
.endc
.end
"""
RESULT = re.compile(r"^result_(yi|yq) = ([-+0-9.eE]+)\s*$", re.M)


class BenchError(RuntimeError):
    pass


class Runner:
    def __init__(self, header, netlist, folder):
        self.header, self.netlist, self.folder = Path(header), Path(netlist), Path(folder)
        self.count = 0
        init = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
        self.init = init if init.is_file() else None

    def __call__(self, ci, cq, f_lo=200e6, label="search", t_sim=T_SEARCH):
        self.count += 1
        name = f"{self.count:02d}_{label}"
        run_dir = self.folder / name
        run_dir.mkdir(parents=True, exist_ok=True)
        tstep = min(100e-12, 1 / (40 * f_lo))
        periods = max(int(T_AVG * f_lo), 1)
        deck = DECK.format(name=name, f_lo=f_lo, ci=ci, cq=cq, header=self.header, netlist=self.netlist,
                           tstep=f"{tstep:.4g}", tsim=f"{t_sim:.4g}",
                           t0=f"{t_sim - periods / f_lo:.6g}")
        (run_dir / "run.sp").write_text(deck)
        if self.init:
            shutil.copy(self.init, run_dir / ".spiceinit")
        env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1", ROOT=str(ROOT))
        res = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run_dir, env=env,
                             capture_output=True, text=True)
        log = res.stdout + res.stderr
        (run_dir / "run.log").write_text(log)
        got = dict(RESULT.findall(res.stdout))
        if res.returncode != 0 or set(got) != {"yi", "yq"}:
            raise BenchError(f"offset run {name} failed (exit {res.returncode}); see {run_dir / 'run.log'}")
        return float(got["yi"]), float(got["yq"])


def refer_mv(y):
    return 1000.0 * y / GAIN


def offset_figures(runner):
    pre_i, pre_q = runner(trim.ZERO_CODE, trim.ZERO_CODE, label="pretrim")
    result = trim.search(lambda ci, cq: runner(ci, cq), slope=-1)
    ci, cq = result["code_i"], result["code_q"]
    checks = [runner(ci, cq, f_lo=f, label=f"check_{f:.0e}", t_sim=T_CHECK) for f in (200e6, 50e6, 1e9)]
    worst_i = max(abs(y[0]) for y in checks)
    worst_q = max(abs(y[1]) for y in checks)
    return {
        "offset_i_mv": refer_mv(worst_i),
        "offset_q_mv": refer_mv(worst_q),
        "offset_i_pre_mv": refer_mv(pre_i),
        "offset_q_pre_mv": refer_mv(pre_q),
        "offset_code_i": ci,
        "offset_code_q": cq,
    }


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
    except KeyError as exc:
        print(f"offset bench: {exc.args[0]} is not set; run it from the sign-off's command bench", file=sys.stderr)
        return 2
    try:
        figs = offset_figures(Runner(header, netlist, folder))
    except BenchError as exc:
        print(f"offset bench: {exc}", file=sys.stderr)
        return 1
    for k, v in figs.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
