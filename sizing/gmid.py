"""Look-ups in the gm/ID tables that sizing/gmid_tables.py builds.

lookup(dev, l_um, gm_id, vds) interpolates, at one length and |VDS|, the
figures of a device biased at a given gm/ID: ID per um of width, |VGS|,
intrinsic gain gm/gds, fT and Vth. width_for(...) turns a current into a width.
"""
import csv
from pathlib import Path

import numpy as np

TABLES = Path(__file__).resolve().parent / "tables"
_cache = {}


def table(dev: str):
    if dev not in _cache:
        path = TABLES / f"gmid_{dev}.csv"
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing: run make tables")
        with path.open() as fh:
            rows = [r for r in csv.reader(l for l in fh if not l.startswith("#"))]
        head, body = rows[0], rows[1:]
        if not body:
            raise ValueError(f"{path} has no rows")
        _cache[dev] = {k: np.array([float(r[i]) for r in body]) for i, k in enumerate(head)}
    return _cache[dev]


def lookup(dev: str, l_um: float, gm_id: float, vds: float = 0.3) -> dict:
    """Figures at gm/ID on the strong-inversion side of the curve, for the tabulated L and VDS."""
    t = table(dev)
    sel = (np.isclose(t["l_um"], l_um)) & (np.isclose(t["vds"], vds))
    if not sel.any():
        raise KeyError(f"no table rows for {dev} L={l_um} VDS={vds}")
    g = t["gm_id"][sel]
    order = np.argsort(t["vgs"][sel])
    g = g[order]
    # keep the monotonic part above the gm/ID peak (moderate to strong inversion)
    k0 = int(np.argmax(g))
    gg = g[k0:][::-1]
    if not (gg[0] <= gm_id <= gg[-1]):
        raise ValueError(f"gm/ID {gm_id} outside {gg[0]:.2f}..{gg[-1]:.2f} for {dev} L={l_um}")
    out = {}
    for key in ("id_per_um", "vgs", "gm_gds", "ft_hz", "vth"):
        v = t[key][sel][order][k0:][::-1]
        out[key] = float(np.interp(gm_id, gg, v))
    return out


def width_for(dev: str, l_um: float, gm_id: float, i_d: float, vds: float = 0.3) -> float:
    """Width in um that carries i_d (A) at gm/ID."""
    return i_d / lookup(dev, l_um, gm_id, vds)["id_per_um"]
