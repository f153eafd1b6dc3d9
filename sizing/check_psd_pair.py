#!/usr/bin/env python3
"""Block benches of lockin_psd_pair, run through lockin/ngspice.py; prints the figures.

Benches (benches/block/):
  psd_pair_op.sp    operating point with the LO static, device margins, input coupling
                    and the static transconductance at 200 MHz / 1 MHz (ac)
  psd_pair_tran.sp  the pair converting a carrier with the LO of lo.inc, outputs averaged
                    over whole LO periods by .meas (vi_avg, vq_avg, vcm_avg, idd_avg)
  antenna_diode.sp  one antenna diode of the gates at VCMRF from the op bench

Figures (all schematic, transistors, at the corner asked):
  op:    margins Vds - Vdsat of tail, RF device, switch (LO static), out_cm, r_l, gm, gmb;
         g_formula = (4/pi)(R_L/R_D) x/(1+x), x = gm R_D/2 with the simulated gm (review R1);
         g_refined adds the RF device's gmb and gds and the tail's output resistance;
         dio_leak_pa, dio_cap_ff, dio_cap_1g_ff of one antenna diode (1 MHz and 1 GHz).
  gain:  conv_gain at 200 MHz from the RF pins through the 50 ohm source, each figure from
         the phase pair 0/180 deg (offset and even order cancel); r1_ratio = conversion
         gain referred to the gates / g_formula; compression 25 mV against 2.5 mV.
  flat:  magnitude sqrt(dI^2+dQ^2) at 50, 100, 200, 500, 1000 MHz (f_lo = f_rf), 25 mV;
         flatness_db = 20 log10(max/min) (lockin.measure, as the flatness row).
  phase: 1 GHz, 25 mV, 8 input phases and one zero-input window, each 50 ns settle + 200
         LO periods averaged; magnitude of (I,Q) minus the zero-input (I,Q);
         phase_var_pct = the larger of 100 (max - min)/(max + min) and the 2phi amplitude
         over the mean (lockin.measure, as the phase1g row).
Usage: python3 sizing/check_psd_pair.py [--corner tt|ss_cold|ff_hot] [--only op,gain,flat,phase]
       [--seed N]   (N > 0: the kit's mismatch sections, fixed seed N)
At most two ngspice runs at once, one thread each.
"""
import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from lockin import ngspice  # noqa: E402
from lockin import measure  # noqa: E402

RUN = ROOT / "build" / "work" / "psd_pair"
OP = (ROOT / "benches" / "block" / "psd_pair_op.sp").read_text()
TRAN = (ROOT / "benches" / "block" / "psd_pair_tran.sp").read_text()
DIODE = (ROOT / "benches" / "block" / "antenna_diode.sp").read_text()
CELLS = ["lockin_psd_pair"]
# R_D / R_L by construction: R_L = 2 series units, R_D = 5 series units + 2 units in parallel
RD_OVER_RL = 5.5 / 2.0
MEAS = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s+(?:from|at)=")
PARAM = re.compile(r"^\.param vin=.*$", re.M)


MC = {"mismatch": False, "seed": 1}


def run_op(corner):
    rc, log, figs = ngspice.run(OP, RUN / corner / "op", cells=CELLS, corner=corner, name="op", **MC)
    need = ("gm_stat", "coupling_200m", "rf_gm_ms", "tail_margin")
    if rc != 0 or any(k not in figs for k in need):
        raise RuntimeError(f"op bench failed at {corner} (rc {rc}); see {RUN / corner / 'op'}")
    figs["op_was_transient"] = 1.0 if "Transient op" in log else 0.0
    return figs


def run_diode(corner, vgate):
    body, n = re.subn(r"^\.param vgate=.*$", f".param vgate={vgate:.4f}", DIODE, flags=re.M)
    if n != 1:
        raise RuntimeError("antenna_diode.sp has no single '.param vgate=' line")
    folder = RUN / corner / "diode"
    rc, _, figs = ngspice.run(body, folder, corner=corner, name="diode")
    if rc != 0 or any(k not in figs for k in ("dio_leak_pa", "dio_cap_ff", "dio_cap_1g_ff")):
        raise RuntimeError(f"diode bench failed at {corner} (rc {rc}); see {folder}")
    return figs


def run_tran(corner, vin, f, ph, n_avg, tag):
    n_skip = math.ceil(50e-9 * f - 1e-9)
    params = f".param vin={vin} f_rf={f} ph={ph} f_lo={f} n_skip={n_skip} n_avg={n_avg}"
    body, n = PARAM.subn(params, TRAN)
    if n != 1:
        raise RuntimeError("psd_pair_tran.sp has no single '.param vin=' line")
    folder = RUN / corner / tag
    rc, log, _ = ngspice.run(body, folder, cells=CELLS, corner=corner, name="tran", **MC)
    out = {}
    for line in log.splitlines():
        m = MEAS.match(line)
        if m:
            out[m.group(1)] = float(m.group(2))
    need = ("vi_avg", "vq_avg", "vcm_avg", "idd_avg")
    if rc != 0 or any(k not in out for k in need) or re.search(r"^\s*\.meas.*failed!", log, re.M):
        raise RuntimeError(f"tran bench failed: {tag} at {corner} (rc {rc}); see {folder}")
    return out


def pool_map(jobs):
    """jobs: {key: (corner, vin, f, ph, n_avg)}; two ngspice runs at a time."""
    with ThreadPoolExecutor(max_workers=2) as ex:
        futs = {k: ex.submit(run_tran, *v, k) for k, v in jobs.items()}
        return {k: fu.result() for k, fu in futs.items()}


def formula(op):
    r_l = op["r_l"]
    r_d = RD_OVER_RL * r_l
    gm, gmb, gds = op["rf_gm_ms"] * 1e-3, op["rf_gmb_ms"] * 1e-3, op["rf_gds_ms"] * 1e-3
    x = gm * r_d / 2
    g_formula = 4 / math.pi * (r_l / r_d) * x / (1 + x)
    r_s = 1 / (2 / r_d + op["tail_gds_ms"] * 1e-3)       # half circuit: R_D/2 || tail r_o
    # (i1 - i2) = vin gm / (1 + (gm+gmb+gds) R_s); out = (2/pi) R_L (i1 - i2)
    g_refined = 2 / math.pi * r_l * gm / (1 + (gm + gmb + gds) * r_s)
    return x, r_d, g_formula, g_refined


def show(name, value, note=""):
    print(f"{name} = {value:.6g}" + (f"    # {note}" if note else ""))


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt", choices=sorted(ngspice.CORNERS))
    ap.add_argument("--only", default="op,gain,flat,phase")
    ap.add_argument("--seed", type=int, default=0, help="mismatch draw (0: none)")
    a = ap.parse_args()
    c = a.corner
    if a.seed:
        MC.update(mismatch=True, seed=a.seed)
        global RUN
        RUN = RUN / f"mc{a.seed}"
    parts = set(a.only.split(","))
    print(f"# lockin_psd_pair block checks, corner {c}, schematic with estimated wire loads"
          + (f", mismatch seed {a.seed}" if a.seed else ""))

    op = run_op(c)
    x, r_d, g_formula, g_refined = formula(op)
    if "op" in parts:
        for k in ("idd_static_ma", "out_cm", "out_drop", "vcmrf", "r_l", "tail_ua", "tail_vds",
                  "rf_vds", "sw_vds", "tail_margin", "rf_margin", "sw_margin", "pmos_margin",
                  "rf_gm_ms", "rf_gmb_ms", "rf_gds_ms", "tail_gds_ms", "gm_stat", "coupling_200m",
                  "op_was_transient"):
            show(k, op[k])
        show("x", x, "gm R_D/2, R_D = 2.75 R_L by unit count")
        show("g_formula", g_formula, "(4/pi)(R_L/R_D) x/(1+x)")
        show("g_refined", g_refined, "with gmb, gds and the tail r_o")
        show("g_static_gates", 2 / math.pi * op["gm_stat"], "(2/pi) x static ac gain, gates to outputs")
        diode = run_diode(c, op["vcmrf"])
        show("dio_leak_pa", diode["dio_leak_pa"], "one antenna diode, VDD into the gate")
        show("dio_cap_ff", diode["dio_cap_ff"], "one antenna diode at 1 MHz")
        show("dio_cap_1g_ff", diode["dio_cap_1g_ff"], "at 1 GHz, behind the model's series resistance")

    jobs = {}
    if "gain" in parts:
        for v in (2.5e-3, 25e-3):
            for ph in (0, 180):
                jobs[f"g200_{v*1e3:g}mV_{ph}"] = (c, v, 200e6, ph, 20)
    if "flat" in parts:
        for f in (50e6, 100e6, 200e6, 500e6, 1000e6):
            n_avg = max(20, math.ceil(100e-9 * f))
            for ph in (0, 180):
                jobs[f"flat_{f/1e6:g}M_{ph}"] = (c, 25e-3, f, ph, n_avg)
    if "phase" in parts:
        jobs["ph1g_zero"] = (c, 0.0, 1e9, 0, 200)
        for ph in range(0, 360, 45):
            jobs[f"ph1g_{ph}"] = (c, 25e-3, 1e9, ph, 200)
    res = pool_map(jobs)

    if "gain" in parts:
        g = {}
        for v in (2.5e-3, 25e-3):
            p0, p1 = res[f"g200_{v*1e3:g}mV_0"], res[f"g200_{v*1e3:g}mV_180"]
            di, dq = p0["vi_avg"] - p1["vi_avg"], p0["vq_avg"] - p1["vq_avg"]
            g[v] = (di / (2 * v), math.hypot(di, dq) / (2 * v))
        gs = g[2.5e-3][0]
        show("conv_gain_200m", gs, "I, 2.5 mV, from the RF pins through 50 ohm, target 0.367")
        show("conv_mag_200m", g[2.5e-3][1], "sqrt(I^2+Q^2), 2.5 mV")
        show("conv_gain_200m_25mv", g[25e-3][0])
        show("det_gain_gates", gs / op["coupling_200m"], "conversion gain referred to the gates")
        show("r1_ratio", gs / op["coupling_200m"] / g_formula, "simulated / formula (R1)")
        show("compression_pct", 100 * (1 - g[25e-3][1] / g[2.5e-3][1]), "25 mV against 2.5 mV")
        r = res["g200_25mV_0"]
        show("out_cm_running", r["vcm_avg"], "IOP averaged, LO running, 25 mV at 200 MHz")
        show("idd_ma", -1e3 * r["idd_avg"], "pair supply current, LO running at 200 MHz")
    if "flat" in parts:
        mags = []
        for f in (50e6, 100e6, 200e6, 500e6, 1000e6):
            p0, p1 = res[f"flat_{f/1e6:g}M_0"], res[f"flat_{f/1e6:g}M_180"]
            m = math.hypot(p0["vi_avg"] - p1["vi_avg"], p0["vq_avg"] - p1["vq_avg"]) / (2 * 25e-3)
            mags.append(m)
            show(f"mag_{f/1e6:g}mhz", m, "sqrt(I^2+Q^2)/vin, 25 mV")
        show("flatness_db", measure.flatness_db(mags), "50 MHz .. 1 GHz")
    if "phase" in parts:
        z = res["ph1g_zero"]
        show("zero_i_mv", 1e3 * z["vi_avg"], "zero-input I at 1 GHz LO")
        show("zero_q_mv", 1e3 * z["vq_avg"])
        mags = []
        for ph in range(0, 360, 45):
            r = res[f"ph1g_{ph}"]
            m = math.hypot(r["vi_avg"] - z["vi_avg"], r["vq_avg"] - z["vq_avg"]) / 25e-3
            mags.append(m)
            show(f"mag_1g_ph{ph}", m)
        spread, second = measure.phase_variation_pct(mags), measure.phase_harmonic_pct(mags, 2)
        show("phase_spread_pct", spread, "100 (max - min)/(max + min)")
        show("phase_2phi_pct", second, "2phi amplitude over the mean")
        show("phase_var_pct", max(spread, second), "the larger, as the phase1g row")
        r = res["ph1g_0"]
        show("edge_rf_vds_min_1g", r["rfvds_min"], "I cell RF device Vds, lowest over the LO cycle")
        show("edge_tail_vds_min_1g", r["tailvds_min"], "tail Vds, lowest over the LO cycle")
        show("edge_src_min_1g", r["src_min"], "switch common source, lowest (at the LO crossings)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
