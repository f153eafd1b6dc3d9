import argparse
import datetime
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from lockin import ngspice, offset_bench, trim, trim_codes

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["lockin_psd_pair", "lockin_ota", "lockin_cmfb", "lockin_dac", "lockin_bias"]
EXTRACTED_PAIR = ROOT / "build" / "merged" / "lockin_psd_pair.spice"
PROCESSES = list(ngspice.PROCESS)          # tt, ss, ff, ss_bcs, ff_wcs
VDD = 1.2
TEMP = 27
F_LO = 200e6
VIN = 20e-3                     # carrier of the gain search, differential peak
VIN_TEXT = "20m"                # as benches/channel.sp sets it
GAIN_BITS = 4
MID_GAIN_CODE = 8               # gain code while the offsets are searched
OFFSET_LIMIT_MV = 2.0
GAIN_LIMITS = (0.9, 1.1)
MEASURE_FILE = "measure.txt"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"^([A-Za-z_][A-Za-z0-9_]*) = ({NUMBER})$")


class TrimError(RuntimeError):
    pass


# MEASUREMENT FILES

def read_measurements(path, names):
    """The values of a run's measurement file: one `name = number` a line,
    each expected name exactly once, finite, and every line ended."""
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"{path}: no measurement file")
    text = path.read_text(errors="replace")
    if text and not text.endswith("\n"):
        raise TrimError(f"{path}: truncated, the last line has no end")
    found = {}
    for number, line in enumerate(text[:-1].split("\n") if text else [], 1):
        match = LINE.match(line)
        if not match:
            raise TrimError(f"{path}, line {number}: garbled, not 'name = number': {line!r}")
        name, value = match.group(1), float(match.group(2))
        if name not in names:
            raise TrimError(f"{path}, line {number}: {name} is not a figure of this run")
        if name in found:
            raise TrimError(f"{path}, line {number}: {name} a second time")
        if not math.isfinite(value):
            raise TrimError(f"{path}, line {number}: {name} is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise TrimError(f"{path}: truncated, no {', '.join(missing)}")
    return found


def measure_lines(vectors, file=MEASURE_FILE):
    """ngspice lines that write {name: vector} into the measurement file."""
    return "".join(f'echo "{name} = $&{vector}" {">" if k == 0 else ">>"} {file}\n'
                   for k, (name, vector) in enumerate(vectors.items()))


# NGSPICE DRIVER

class Tester:
    """Runs decks one after another in numbered folders under `folder` and
    reads each run's measurement file."""

    def __init__(self, folder, spiceinit=True):
        self.folder = Path(folder)
        self.count = 0
        init = ngspice.MODELS.parent / ".spiceinit"
        self.init = init if spiceinit and init.is_file() else None

    def run(self, label, deck, names):
        self.count += 1
        run_dir = self.folder / f"{self.count:02d}_{label}"
        if run_dir.exists():
            shutil.rmtree(run_dir)
        run_dir.mkdir(parents=True)
        (run_dir / "run.sp").write_text(deck.replace("$ROOT", str(ROOT)))
        if self.init:
            shutil.copy(self.init, run_dir / ".spiceinit")
        env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1", ROOT=str(ROOT))
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run_dir, env=env,
                              capture_output=True, text=True)
        (run_dir / "run.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise TrimError(f"run {run_dir} failed (exit {done.returncode}); see its run.log")
        return read_measurements(run_dir / MEASURE_FILE, names)


# CHANNEL DECKS

def cells_of(view):
    if view == "schematic":
        return [ROOT / "cells" / f"{cell}.spice" for cell in CELLS]
    if view == "extracted":
        if not EXTRACTED_PAIR.is_file():
            raise TrimError(f"{EXTRACTED_PAIR} is missing: run make extract")
        return [EXTRACTED_PAIR] + [ROOT / "cells" / f"{cell}.spice" for cell in CELLS[1:]]
    raise TrimError(f"unknown view {view!r}")


def code_params(gain_code, code_i, code_q):
    """The lines of trim/codes.inc for one set of codes."""
    if not 0 <= gain_code <= 15 or not 0 <= code_i <= 31 or not 0 <= code_q <= 31:
        raise TrimError(f"codes {gain_code}, {code_i}, {code_q} out of range")
    bits = "".join(f".param gt{k}_v = {{vdd*{(gain_code >> k) & 1}}}\n" for k in range(4))
    return (f".param gain_code = {gain_code}\n{bits}"
            f".param osi_trim = {code_i}\n.param osq_trim = {code_q}\n")


def with_codes(deck, gain_code, code_i, code_q):
    """A bench deck with top.inc inlined and its trim/codes.inc replaced by
    the codes given, so that no recorded code reaches the run."""
    top = (ROOT / "benches" / "include" / "top.inc").read_text()
    include = ".include $ROOT/trim/codes.inc\n"
    if top.count(include) != 1:
        raise TrimError("benches/include/top.inc does not include trim/codes.inc once")
    top = top.replace(include, code_params(gain_code, code_i, code_q))
    line = ".include $ROOT/benches/include/top.inc\n"
    if deck.count(line) != 1:
        raise TrimError("the deck does not include top.inc once")
    return deck.replace(line, top)


def before_end(deck, lines):
    if deck.count("\n.endc\n") != 1:
        raise TrimError("the deck has no single .endc")
    return deck.replace("\n.endc\n", "\n" + lines + ".endc\n")


class ChannelBench:
    """The whole channel at one process, 1.2 V and 27 C, as the tester sees
    it. Called as the offset bench's runner; gain() is the channel bench at
    20 mV, 200 MHz, phase 0."""

    def __init__(self, process, view, folder):
        self.process, self.view = process, view
        self.folder = Path(folder)
        self.tester = Tester(self.folder)
        self.gain_code = MID_GAIN_CODE
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = self.folder / "header.spice"
        self.netlist = self.folder / "cells.spice"
        self.header.write_text(ngspice.header(process, VDD, TEMP))
        self.netlist.write_text("".join(f".include {path}\n" for path in cells_of(view)))

    def __call__(self, ci, cq, f_lo=F_LO, label="search", ends=(offset_bench.T_SETTLED,)):
        # the offset bench's deck, times and windows (lockin/offset_bench.py)
        tstep = offset_bench.time_step(f_lo)
        span = max(int(offset_bench.T_AVG * f_lo), 1) / f_lo
        windows, names = "", []
        for k, t in enumerate(ends):
            windows += offset_bench.WINDOW.format(k=k, t0=f"{t - span:.6g}", t1=f"{t:.6g}")
            names += [f"yi{k}", f"yq{k}"]
        windows += measure_lines({name: name for name in names})
        deck = offset_bench.DECK.format(name=label, f_lo=f_lo, ci=ci, cq=cq, header=self.header,
                                        netlist=self.netlist, tstep=f"{tstep:.6g}",
                                        tsim=f"{max(ends):.4g}", windows=windows)
        deck = with_codes(deck, self.gain_code, ci, cq)
        got = self.tester.run(label, deck, names)
        return [(got[f"yi{k}"], got[f"yq{k}"]) for k in range(len(ends))]

    def channel_deck(self, gain_code, ci, cq, vin=VIN):
        lines = (ROOT / "benches" / "channel.sp").read_text().replace("{phase}", "0").splitlines(True)
        head = next(k for k, line in enumerate(lines) if not line.startswith("*"))
        lines.insert(head, f".include {self.header}\n.include {self.netlist}\n")
        deck = "".join(lines)
        carrier = f".param vin = {VIN_TEXT}\n"
        if deck.count(carrier) != 1:
            raise TrimError(f"benches/channel.sp does not set {carrier.strip()!r} once")
        return with_codes(deck.replace(carrier, f".param vin = {vin:g}\n"), gain_code, ci, cq)

    def gain(self, gain_code, ci, cq, label):
        deck = before_end(self.channel_deck(gain_code, ci, cq), measure_lines({"mag_gain": "mag", "idd_ma": "idd"}))
        return self.tester.run(label, deck, ["mag_gain", "idd_ma"])["mag_gain"]

    def outputs(self, gain_code, ci, cq, vin, label):
        deck = before_end(self.channel_deck(gain_code, ci, cq, vin), measure_lines({"vi": "vi", "vq": "vq"}))
        got = self.tester.run(label, deck, ["vi", "vq"])
        return got["vi"], got["vq"]


# SEARCHES

def gain_search(measure, bits=GAIN_BITS, target=1.0):
    """Binary search on the sign of (gain - target), MSB first, the gain
    rising with the code; then the code found and the next one compared and
    the nearer kept. Returns the code and {code: gain} of every run."""
    gains = {}

    def at(code):
        if code not in gains:
            gains[code] = measure(code)
        return gains[code]

    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if at(trial) < target:
            code = trial
    neighbour = min(code + 1, (1 << bits) - 1)
    kept = trim.gain_code_nearest({c: at(c) for c in (code, neighbour)}, target)
    return kept, gains


def carrier_gain(bench, gain_code, ci, cq):
    """Magnitude gain of the carrier alone: the outputs at 20 mV less those at
    zero input with the same codes."""
    on = bench.outputs(gain_code, ci, cq, VIN, label=f"gain_{gain_code:02d}")
    off = bench.outputs(gain_code, ci, cq, 0.0, label=f"zero_{gain_code:02d}")
    return math.hypot(on[0] - off[0], on[1] - off[1]) / VIN


def trim_process(bench):
    """Offset codes, gain code and verification of one channel."""
    # OFFSET CODES
    pre, found = offset_bench.pretrim_and_search(bench)
    ci, cq = found["code_i"], found["code_q"]

    # GAIN CODE
    # The residual offset after the search is up to half a DAC step at each
    # output, about 4 % of the 20 mV carrier's output, so the gain is read
    # from the difference to a zero-input run.
    gain_code, gains = gain_search(lambda code: carrier_gain(bench, code, ci, cq))

    # VERIFICATION
    bench.gain_code = gain_code
    y_i, y_q = bench(ci, cq, label="verify_offset")[0]
    gain = bench.gain(gain_code, ci, cq, label="verify_gain")
    figures = {
        "gain_code": gain_code,
        "offset_code_i": ci,
        "offset_code_q": cq,
        "offset_i_mv": round(offset_bench.refer_mv(y_i), 4),
        "offset_q_mv": round(offset_bench.refer_mv(y_q), 4),
        "mag_gain": round(gain, 5),
        "offset_i_pre_mv": round(offset_bench.refer_mv(pre[0]), 4),
        "offset_q_pre_mv": round(offset_bench.refer_mv(pre[1]), 4),
        "gain_search": " / ".join(f"{code}: {gains[code]:.5f}" for code in sorted(gains)),
    }
    return figures, misses(figures, y_i, y_q, gain)


def misses(figures, y_i, y_q, gain):
    out = []
    for channel, y in (("I", y_i), ("Q", y_q)):
        if not abs(offset_bench.refer_mv(y)) <= OFFSET_LIMIT_MV:
            out.append(f"offset {channel} {offset_bench.refer_mv(y):.3f} mV outside +-{OFFSET_LIMIT_MV} mV")
    if not GAIN_LIMITS[0] <= gain <= GAIN_LIMITS[1]:
        out.append(f"mag_gain {gain:.4f} outside {GAIN_LIMITS[0]}..{GAIN_LIMITS[1]}")
    return out


# WHOLE RUN

def process_name(process):
    if process == "tt":
        return "tt"
    mos, res, cap, _ = ngspice.PROCESS[process]
    return f"{mos[4:]}, res {res[4:]}, cap {cap[4:]}"


def trim_all(processes, make_bench, view, jobs, run, toml_path=trim_codes.TOML,
             include_path=trim_codes.INCLUDE, report=print):
    """Trim each process, `jobs` of them at once; record every result only
    when every process was trimmed and verified. Returns the results."""
    def one(process):
        return process, trim_process(make_bench(process))

    results, failures = [], []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(one, process) for process in processes]
        for process, future in zip(processes, futures):
            if future.cancelled():
                failures.append(f"{process}: not run after the failure above")
                continue
            try:
                _, (figures, problems) = future.result()
            except (TrimError, trim_codes.CodesError, OSError, ValueError) as exc:
                failures.append(f"{process}: {exc}")
                for other in futures:
                    other.cancel()
                report(f"{process}: FAILED: {exc}")
                continue
            report(summary(process, figures, problems))
            if problems:
                failures.append(f"{process}: {'; '.join(problems)}")
            results.append({"process": process_name(process),
                            "process_id": ngspice.PROCESS[process][3], "view": view,
                            **figures, "run": run})
    if failures or len(results) != len(processes):
        raise TrimError("nothing recorded: " + " | ".join(failures or ["a process was not run"]))
    trim_codes.record(results, toml_path, include_path)
    return results


def summary(process, figures, problems):
    return (f"{process}: offset codes I {figures['offset_code_i']} Q {figures['offset_code_q']} "
            f"(pre-trim {figures['offset_i_pre_mv']:.3f} / {figures['offset_q_pre_mv']:.3f} mV), "
            f"gain code {figures['gain_code']} (search {figures['gain_search']}); "
            f"verified offset I {figures['offset_i_mv']:.3f} mV, Q {figures['offset_q_mv']:.3f} mV, "
            f"mag_gain {figures['mag_gain']:.5f}: " + ("; ".join(problems) if problems else "pass"))


def run_name(argv):
    def git(*args):
        done = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
        return done.stdout.strip() if done.returncode == 0 else ""

    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    if git("status", "--porcelain", "--untracked-files=no"):
        commit += " with uncommitted changes"
    command = " ".join(["python3 -m lockin.production_trim", *map(shlex.quote, argv)])
    return f"{command}, {datetime.date.today().isoformat()}, commit {commit}"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 -m lockin.production_trim")
    parser.add_argument("--process", action="append", choices=PROCESSES,
                        help="a process to trim (repeat for more); all five by default")
    parser.add_argument("--view", choices=trim_codes.VIEWS, default=trim_codes.VIEW)
    parser.add_argument("--jobs", type=int, default=len(PROCESSES), help="processes trimmed at once")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "trim", help="run folder")
    args = parser.parse_args(argv)
    processes = args.process or PROCESSES
    run = run_name(argv)

    def make_bench(process):
        folder = args.out / args.view / process
        if folder.exists():
            shutil.rmtree(folder)
        return ChannelBench(process, args.view, folder)

    try:
        cells_of(args.view)
        trim_all(processes, make_bench, args.view, max(1, args.jobs), run)
    except (TrimError, trim_codes.CodesError) as exc:
        print(f"production trim: {exc}", file=sys.stderr)
        return 1
    print(f"recorded in trim/codes.toml and trim/codes.inc as run {run!r}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
