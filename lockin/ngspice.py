"""Run a plain ngspice deck at a corner of the kit, outside signoff.

Used by the sizing checks and block benches while designing. A deck body has no
.lib and no .temp of its own (as signoff's decks); this adds the kit's corner
sections, the temperature, .param vdd and process_id, and the cells, then runs
ngspice on one thread in the given run folder and returns what it printed.
The resistor and capacitor sections follow the process unless res or cap
names another; process_id stays the named process's. The diode section (the
pair's antenna diodes) follows the MOS process, as in signoff's header.
"""
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"

# process -> (MOS, resistor, capacitor) sections and process_id
PROCESS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", 0),
    "ss": ("mos_ss", "res_wcs", "cap_wcs", 1),
    "ff": ("mos_ff", "res_bcs", "cap_bcs", 2),
    # processes of the crossing runs alone; no locked corner names them
    "ss_bcs": ("mos_ss", "res_bcs", "cap_bcs", 3),
    "ff_wcs": ("mos_ff", "res_wcs", "cap_wcs", 4),
}
CORNERS = {"tt": ("tt", 1.2, 27), "ss_cold": ("ss", 1.08, -40), "ff_hot": ("ff", 1.32, 105)}
PASSIVES = ("typ", "wcs", "bcs")

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def passive_section(kind, corner):
    if corner not in PASSIVES:
        raise ValueError(f"no {kind} corner {corner!r}; one of {', '.join(PASSIVES)}")
    return f"{kind}_{corner}"


def header(process="tt", vdd=1.2, temp=27, mismatch=False, seed=1, res=None, cap=None):
    mos, res_own, cap_own, pid = PROCESS[process]
    res = res_own if res is None else passive_section("res", res)
    cap = cap_own if cap is None else passive_section("cap", cap)
    sfx = "_mismatch" if mismatch else ""
    return "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib {mos}{sfx}",
        f".lib {MODELS}/cornerRES.lib {res}",
        f".lib {MODELS}/cornerCAP.lib {cap}",
        f".lib {MODELS}/cornerDIO.lib {mos.replace('mos_', 'dio_')}",
        f".option seed={seed}",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".param process_id={pid}",
    ]) + "\n"


def cell_includes(cells):
    paths = [Path(c) if str(c).endswith(".spice") else ROOT / "cells" / f"{c}.spice" for c in cells]
    for path in paths:
        if not path.is_file():
            raise FileNotFoundError(f"no netlist {path}")
    return "".join(f".include {path}\n" for path in paths)


def run(body: str, folder, cells=(), corner="tt", process=None, vdd=None, temp=None,
        mismatch=False, seed=1, timeout=1800, name="run", res=None, cap=None):
    """Write title + header + cells + body into folder/name.sp, run ngspice -b, return (rc, log, figures).
    A cell is a name under cells/ or the path of a netlist (an extracted view).
    res and cap ("typ", "wcs", "bcs") override the passives that go with the process."""
    proc, v0, t0 = CORNERS.get(corner, (corner, 1.2, 27))
    process = process or proc
    vdd = v0 if vdd is None else vdd
    temp = t0 if temp is None else temp
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = MODELS.parent / ".spiceinit"
    shutil.copy(init, folder / ".spiceinit")
    lines = body.splitlines()
    title = lines[0] if lines and lines[0].startswith("*") else f"* {name}"
    rest = "\n".join(lines[1:] if lines and lines[0].startswith("*") else lines)
    rest = rest.replace("$ROOT", str(ROOT))
    deck = title + "\n" + header(process, vdd, temp, mismatch, seed, res, cap) + cell_includes(cells) + rest + "\n"
    (folder / f"{name}.sp").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1", ROOT=str(ROOT))
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env,
                          capture_output=True, text=True, timeout=timeout)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    figs = {}
    for line in done.stdout.splitlines():
        m = FIGURE.match(line)
        if m:
            figs[m.group(1)] = float(m.group(2))
    return done.returncode, log, figs
