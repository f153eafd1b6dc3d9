#!/usr/bin/env python3
"""offset: the channel's offset trim search, run as a tester would (R2).

A command bench of the sign-off: for each corner and mismatch sample it runs
ngspice on the whole channel (lockin_top) with the inputs at zero through
50 ohm and the LO at 200 MHz:
  1. a pre-trim run at the zero code 15 of both DACs, long enough to settle;
  2. the binary search on the sign of both channels at once (5 short runs),
     then codes c and c+1 compared at 200 MHz (R2), both read from the
     search's own runs;
  3. settled check runs at 200 MHz, 50 MHz and 1 GHz with the code the
     compare kept. Offset grows with the LO frequency (switch-pair charge),
     and the figure is the largest magnitude of the three, so the other code
     of the compare is judged there too: its residuals are the checks' plus
     the 200 MHz step between c and c+1, and where that predicts a smaller
     worst it is checked as well and the smaller measured worst kept.
Figures, referred to the input through the trimmed channel gain (1.0 V/V,
the gain trim's target): offset_i_mv, offset_q_mv as magnitudes; the
pre-trim offset_i_pre_mv, offset_q_pre_mv signed, for their spread.

Each run's output is the mean of the differential outputs over the whole LO
periods of a 0.1 us window. The DAC code is in the operating point, whose
static LO leaves the outputs several mV from their running value, and the
biquads ring down from there (doc/failures.md, offset trim). The short runs
end at T_SEARCH and are corrected by the pre-trim run's lag, its settled
output less its output at T_SEARCH. That lag does not depend on the code
once the code's own transient has gone: at 0.3 us it moved 9 uV between
codes 15 and 17, at 0.2 us 0.29 mV (tt sample 1).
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
T_SEARCH = 0.3e-6               # search runs, corrected by the pre-trim lag
T_SETTLED = 0.7e-6              # pre-trim and check runs: within 0.02 mV of 1.2 us
T_AVG = 0.1e-6                  # outputs averaged over the whole LO periods of a 0.1 us window
FREQUENCIES = (200e6, 50e6, 1e9)          # where the row judges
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
.option reltol=1e-3 klu chgtol=1e-13
.control
set num_threads=1
save v(oip) v(oin) v(oqp) v(oqn)
tran {tstep} {tsim} 0 {tstep}
let vdi = v(oip) - v(oin)
let vdq = v(oqp) - v(oqn)
{windows}.endc
.end
"""
WINDOW = """meas tran yi{k} avg vdi from={t0} to={t1}
meas tran yq{k} avg vdq from={t0} to={t1}
echo "result_yi{k} = $&yi{k}"
echo "result_yq{k} = $&yq{k}"
"""
RESULT = re.compile(r"^result_(y[iq]\d+) = ([-+0-9.eE]+)\s*$", re.M)


class BenchError(RuntimeError):
    pass


def time_step(f_lo):
    # chgtol 1e-13 in the deck keeps the step at this limit on the LO edges. 150 ps, and
    # 42 ps at 1 GHz, fall unevenly on the LO period: steps of a whole fraction of it
    # (156.25 ps, 41.7 ps) moved the pre-trim figures by up to 0.33 mV. At tt samples 1 and 2
    # the trimmed figures moved by at most 9 uV at half these steps, the pre-trim by 33 uV
    # (doc/failures.md, CI time 8)
    return min(150e-12, 0.042 / f_lo)


class Runner:
    def __init__(self, header, netlist, folder):
        self.header, self.netlist, self.folder = Path(header), Path(netlist), Path(folder)
        self.count = 0
        init = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
        self.init = init if init.is_file() else None

    def __call__(self, ci, cq, f_lo=200e6, label="search", ends=(T_SETTLED,)):
        """Outputs (y_i, y_q) of one run, one pair for each window end time in ends."""
        self.count += 1
        name = f"{self.count:02d}_{label}"
        run_dir = self.folder / name
        run_dir.mkdir(parents=True, exist_ok=True)
        tstep = time_step(f_lo)
        span = max(int(T_AVG * f_lo), 1) / f_lo
        windows = "".join(WINDOW.format(k=k, t0=f"{t - span:.6g}", t1=f"{t:.6g}") for k, t in enumerate(ends))
        deck = DECK.format(name=name, f_lo=f_lo, ci=ci, cq=cq, header=self.header, netlist=self.netlist,
                           tstep=f"{tstep:.6g}", tsim=f"{max(ends):.4g}", windows=windows)
        (run_dir / "run.sp").write_text(deck)
        if self.init:
            shutil.copy(self.init, run_dir / ".spiceinit")
        env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1", ROOT=str(ROOT))
        res = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run_dir, env=env,
                             capture_output=True, text=True)
        log = res.stdout + res.stderr
        (run_dir / "run.log").write_text(log)
        if res.returncode != 0:
            raise BenchError(f"offset run {name} failed (exit {res.returncode}); see {run_dir / 'run.log'}")
        try:
            return parse(res.stdout, len(ends))
        except ValueError as exc:
            raise BenchError(f"offset run {name}: {exc}; see {run_dir / 'run.log'}") from None


def parse(text, count):
    """The (y_i, y_q) pairs of a run's printout, one for each window; a
    missing, doubled or non-finite value is an error."""
    found = {}
    for key, value in RESULT.findall(text):
        if key in found:
            raise ValueError(f"{key} printed twice")
        found[key] = float(value)
    pairs = []
    for k in range(count):
        if f"yi{k}" not in found or f"yq{k}" not in found:
            raise ValueError(f"window {k} has no result")
        pair = (found[f"yi{k}"], found[f"yq{k}"])
        trim.worst(pair)
        pairs.append(pair)
    return pairs


def refer_mv(y):
    return 1000.0 * y / GAIN


def pretrim_and_search(runner):
    """The settled pre-trim outputs at the zero code, and trim.search's result
    at 200 MHz on short runs corrected by the pre-trim lag. The production
    trim procedure runs this too."""
    pre_early, pre = runner(trim.ZERO_CODE, trim.ZERO_CODE, label="pretrim", ends=(T_SEARCH, T_SETTLED))
    lag = (pre[0] - pre_early[0], pre[1] - pre_early[1])

    def settled(ci, cq, label="search"):
        y = runner(ci, cq, label=label, ends=(T_SEARCH,))[0]
        return y[0] + lag[0], y[1] + lag[1]

    return pre, trim.search(settled, slope=-1)


def offset_figures(runner):
    # SEARCH AND COMPARE AT 200 MHZ
    pre, found = pretrim_and_search(runner)
    c, up, lo, hi = found["lower"], found["upper"], found["y_lower"], found["y_upper"]
    first = [found["code_i"], found["code_q"]]

    # CHECKS WHERE THE ROW JUDGES
    def checks(codes):
        return [runner(*codes, f_lo=f, label=f"check_{f:.0e}")[0] for f in FREQUENCIES]

    tried = {tuple(first): checks(first)}
    other = [up[ch] if first[ch] == c[ch] else c[ch] for ch in (0, 1)]
    second = list(first)
    for ch in (0, 1):
        step = (hi[ch] - lo[ch]) * (other[ch] - first[ch])
        measured = [y[ch] for y in tried[tuple(first)]]
        if other[ch] != first[ch] and trim.worst(v + step for v in measured) < trim.worst(measured):
            second[ch] = other[ch]
    if second != first:
        tried[tuple(second)] = checks(second)
    kept, worst = [], []
    for ch in (0, 1):
        a = trim.worst(y[ch] for y in tried[tuple(first)])
        b = trim.worst(y[ch] for y in tried[tuple(second)])
        kept.append(trim.keep(first[ch], second[ch], a, b))
        worst.append(b if kept[ch] != first[ch] else a)
    return {
        "offset_i_mv": refer_mv(worst[0]),
        "offset_q_mv": refer_mv(worst[1]),
        "offset_i_pre_mv": refer_mv(pre[0]),
        "offset_q_pre_mv": refer_mv(pre[1]),
        "offset_code_i": kept[0],
        "offset_code_q": kept[1],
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
