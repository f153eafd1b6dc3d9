import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "antenna_diodes_left_out.patch"


def tracked_copy(dest):
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, text=True, check=True)
    for name in filter(None, listed.stdout.split("\0")):
        source = ROOT / name
        if source.is_file():
            (dest / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, dest / name)


def test_diodes_left_out_are_caught(tmp_path):
    copy = tmp_path / "project"
    copy.mkdir()
    tracked_copy(copy)
    subprocess.run(["git", "apply", str(PATCH)], cwd=copy, check=True)
    assert 'place("dpantenna"' not in (copy / "layout" / "psd_pair.py").read_text()

    env = dict(os.environ, PYTHON=sys.executable)
    make = ["make", "--no-print-directory", f"PYTHON={sys.executable}"]
    drawn = subprocess.run(make + ["layout"], cwd=copy, env=env, capture_output=True, text=True)
    assert drawn.returncode == 0, drawn.stdout + drawn.stderr

    # the layout was just drawn, so it is not drawn again
    checked = subprocess.run(make + ["-o", "layout", "antenna"], cwd=copy, env=env, capture_output=True, text=True)
    counts = [int(n) for n in re.findall(r"^antenna: lockin_psd_pair: (\d+) errors", checked.stdout, re.M)]
    assert checked.returncode != 0, checked.stdout + checked.stderr
    assert counts and counts[0] > 0, checked.stdout + checked.stderr
