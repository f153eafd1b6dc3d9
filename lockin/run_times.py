#!/usr/bin/env python3
"""Minutes of each bench in a sign-off folder: a run folder's span from its
oldest to its newest file, which is close to the CPU time of its one thread.

  python3 lockin/run_times.py build/signoff/lockin
"""
import sys
from pathlib import Path


def run_span(folder):
    times = [p.stat().st_mtime for p in folder.rglob("*") if p.is_file()]
    if len(times) < 2:
        raise ValueError(f"{folder} holds fewer than two files")
    return max(times) - min(times)


def bench_times(signoff_dir):
    spec = Path(signoff_dir) / "spec"
    if not spec.is_dir():
        raise FileNotFoundError(f"no folder {spec}")
    found = {}
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        runs = [r for r in bench.iterdir() if r.is_dir()]
        if not runs:
            raise ValueError(f"{bench} holds no run")
        found[bench.name] = (len(runs), sum(run_span(r) for r in runs), max(run_span(r) for r in runs))
    if not found:
        raise ValueError(f"{spec} holds no bench")
    return found


def main(argv):
    if len(argv) != 1:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        found = bench_times(argv[0])
    except (OSError, ValueError) as exc:
        print(f"run_times: {exc}", file=sys.stderr)
        return 1
    print("| bench | runs | minutes, summed | longest run, minutes |")
    print("|---|---|---|---|")
    for name, (n, total, longest) in found.items():
        print(f"| {name} | {n} | {total / 60:.1f} | {longest / 60:.1f} |")
    total = sum(t for _, t, _ in found.values())
    print(f"| all | {sum(n for n, _, _ in found.values())} | {total / 60:.1f} | |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
