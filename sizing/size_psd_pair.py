#!/usr/bin/env python3
"""Sizes of lockin_psd_pair from the gm/ID tables, printed with the reason for each.

MOS widths come from sizing/tables (tt, 27 C) through sizing/gmid.py. The rppd and MIM
geometries come from a short ngspice calibration of the kit's devices at typical (two
rppd lengths give the sheet and head resistance, one MIM gives the area capacitance),
run through lockin/ngspice.py in build/work/psd_pair/size_cal.
The printed sizes are the ones written in cells/lockin_psd_pair.spice (rounded to the
finger grid); cells/lockin_psd_pair.spice is hand-written from this output.
"""
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from lockin import ngspice  # noqa: E402
from sizing.gmid import lookup, width_for  # noqa: E402

# ---- budgets of the architecture (section 3 and 4) ----
I_TAIL = 300e-6        # per split tail; sets R7's noise level and the 0.24 V load drop
I_REF = 10e-6          # IBPSD from lockin_bias
N_MIRROR = round(I_TAIL / I_REF)   # 30: tails are 30 fingers of the 1-finger bias device
V_DROP = 0.24          # R_L x I_TAIL, the detector output sits at VDD - 0.24 V (VCMREF replica)
F_HP = 8e6             # input high-pass
C_C = 4e-12            # coupling MIM per side
F_P1 = 40e6            # first pole of the detector output
V_XR = 0.25            # replica tail Vds: the tail's drain sits here (see the margins below)

CAL = """* rppd and MIM calibration
v1 a 0 1
xr1 a 0 0 rppd w=2u l=6u
v2 b 0 1
xr2 b 0 0 rppd w=2u l=3u
v3 c 0 1
xr3 c 0 0 rppd w=1u l=10u
v4 e 0 1
xr4 e 0 0 rppd w=0.5u l=20u
v5 d 0 dc 0 ac 1
xc1 d 0 cap_cmim w=30u l=30u
.control
set num_threads=1
op
let r_w2_l6 = -1/i(v1)
let r_w2_l3 = -1/i(v2)
let r_w1_l10 = -1/i(v3)
let r_w05_l20 = -1/i(v4)
print r_w2_l6 r_w2_l3 r_w1_l10 r_w05_l20
ac lin 1 1e6 1e6
let c_30x30 = mag(i(v5))/(2*3.141592653589793*1e6)
print c_30x30
.endc
.end
"""


def calibrate():
    rc, log, f = ngspice.run(CAL, ROOT / "build" / "work" / "psd_pair" / "size_cal", name="cal")
    need = ("r_w2_l6", "r_w2_l3", "r_w1_l10", "r_w05_l20", "c_30x30")
    if rc != 0 or any(k not in f for k in need):
        sys.exit(f"size_psd_pair: calibration failed (rc {rc})\n{log[-2000:]}")
    slope2 = (f["r_w2_l6"] - f["r_w2_l3"]) / 3.0          # ohm per um at w = 2 um
    head2 = f["r_w2_l6"] - 6 * slope2                      # both heads at w = 2 um
    rsh = slope2 * 2.006                                   # ohm/sq (weff = w + 6 nm)
    head1 = f["r_w1_l10"] - 10 * rsh / 1.006
    head05 = f["r_w05_l20"] - 20 * rsh / 0.506
    c_area = f["c_30x30"] / 900.0                          # F/um2, perimeter included at 30 um
    return rsh, {2.0: head2, 1.0: head1, 0.5: head05}, c_area


def rppd_len(r, w, rsh, heads):
    return (r - heads[w]) * (w + 0.006) / rsh


def line(name, value, reason):
    print(f"{name:<28} {value:<34} {reason}")


def main():
    rsh, heads, c_area = calibrate()
    print(f"# calibration at tt, 27 C: rppd {rsh:.1f} ohm/sq, heads {heads[2.0]:.1f} ohm (w 2 um), "
          f"{heads[1.0]:.1f} (1 um), {heads[0.5]:.1f} (0.5 um); MIM {c_area*1e15:.3f} fF/um2 at 30x30 um")
    print(f"{'device':<28} {'size':<34} reason")

    # RF pair: gm/ID 12 at L = 0.2 um: gm ~3.6 mS at 300 uA, so x = gm R_D/2 ~3.8 with R_D 2.2 k
    d = lookup("nmos", 0.2, 12, 0.3)
    w_rf = width_for("nmos", 0.2, 12, I_TAIL, 0.3)
    wf_rf = round(w_rf / N_MIRROR, 2)
    line("RF pair XMI1/2, XMQ1/2", f"L 0.2 W {N_MIRROR*wf_rf:.1f} ({N_MIRROR} x {wf_rf} um)",
         f"gm/ID 12: gm {12*I_TAIL*1e3:.1f} mS, Vgs {d['vgs']:.2f} V, fT {d['ft_hz']/1e9:.0f} GHz; "
         f"L 0.2 not 0.13: Vth {lookup('nmos',0.2,12,0.3)['vth']:.2f} vs {lookup('nmos',0.13,12,0.3)['vth']:.2f} V "
         f"and better matching; one finger at 10 uA is the replica")
    line("replica XMRF, XMCB", f"L 0.2 W {wf_rf} (1 finger)",
         "one RF finger at I_REF: same current density, so the replica's Vgs is the RF pair's")

    # tails: L 0.5, gm/ID 12: Vdsat ~0.13 V at Vds ~0.25 V; r_o ~4-5 k (V_A ~1.8 V at this L)
    d = lookup("nmos", 0.5, 12, 0.3)
    w_t = width_for("nmos", 0.5, 12, I_TAIL, 0.3)
    wf_t = round(w_t / N_MIRROR, 2)
    line("tails XTI1/2, XTQ1/2", f"L 0.5 W {N_MIRROR*wf_t:.1f} ({N_MIRROR} x {wf_t} um)",
         f"gm/ID 12 ({w_t:.1f} um at table): Vgs {d['vgs']:.2f} V; r_o ~{d['gm_gds']/(12*I_TAIL)/1e3:.1f} k "
         f"at 0.3 V shunts R_D/2 (in g_refined); longer L would load the sources (HF gain peaking)")
    line("bias XMB, XMRN", f"L 0.5 W {wf_t} (1 finger)",
         f"one tail finger at {I_REF*1e6:.0f} uA: tails mirror x{N_MIRROR}; XMB's drain held at the "
         f"tails' Vds by the cascode XMCB (gate VCMRF), so CLM does not skew the ratio; XMRN, "
         f"uncascoded at Vds ~0.6 V, gives the replica ~20 % more")

    # switches: L 0.2 (Vth 0.36 vs 0.44 at 0.13 raises the switch source by ~0.07 V), gm/ID 14
    d = lookup("nmos", 0.2, 14, 0.3)
    w_s = width_for("nmos", 0.2, 14, I_TAIL, 0.3)
    line("switches XSI1-4, XSQ1-4", f"L 0.2 W {16*round(w_s/16, 1):.1f} (16 x {round(w_s/16, 1)} um)",
         f"gm/ID 14 with the whole 300 uA (LO static): Vgs {d['vgs']:.2f} V at Vsb 0 (more with the "
         f"body effect), so the common source sits ~0.6 V below the LO high level; ~{w_s:.0f} um keeps "
         f"the source node near 0.15 pF")

    # replica current PMOS mirror
    d = lookup("pmos", 1.0, 14, 0.3)
    w_p = width_for("pmos", 1.0, 14, I_REF, 0.3)
    line("PMOS mirror XMPD, XMPR", f"L 1 W {4*round(w_p/4, 2):.1f} (4 x {round(w_p/4, 2)} um)",
         f"gm/ID 14: |Vgs| {d['vgs']:.2f} V, Vdsat ~0.1 V: XMPR keeps ~0.25 V at ss_cold, 1.08 V "
         f"(VCMRF ~0.88 V, channel op at ss_cold); L 1 for gm/gds {d['gm_gds']:.0f}")

    # resistors
    r_l = V_DROP / I_TAIL
    r_u = r_l / 2
    # drawn on the 5 nm grid, which the rppd PCell's heads follow (DRC Offgrid)
    l_u = round(rppd_len(r_u, 2.0, rsh, heads) / 0.005) * 0.005
    line("unit rppd (R_L, R_D)", f"w 2 l {l_u:.3f} um = {r_u:.0f} ohm",
         "one unit for R_L and R_D, so R_L/R_D is a count of like devices (R1)")
    line("R_L per side", f"2 units in series = {2*r_u:.0f} ohm",
         f"{V_DROP} V drop at {I_TAIL*1e6:.0f} uA (outputs at VDD - 0.24 V)")
    # R_D from the gain target: chain 0.96 x 0.382 = 0.367 at the pins; the coupling simulates
    # at ~0.975 and the RF pair's gmb and the tails' r_o nearly cancel (g_refined), so
    # the detector from the gates should be ~0.376: R_L/R_D = 0.364 with x ~3.8.
    for n_d in (5.0, 5.5, 6.0):
        r_d = n_d * r_u
        x = 12 * I_TAIL * r_d / 2
        g = 4 / math.pi * (r_l / r_d) * x / (1 + x)
        print(f"  R_D = {n_d} units = {r_d:.0f} ohm: x = {x:.2f}, G_det formula {g:.3f}, "
              f"at the pins x0.975: {0.975*g:.3f}")
    line("R_D per cell", f"5 units + 2 in parallel = {5.5*r_u:.0f} ohm",
         "gain target 0.367 at the pins (table above; simulated r1_ratio ~1.015)")
    r_b = 5e3                                              # R_B: with C_c, 1/(2 pi R_b C_c)
    line("R_b per side", f"w 1 l {rppd_len(r_b, 1.0, rsh, heads):.2f} um = {r_b:.0f} ohm",
         f"high-pass {1/(2*math.pi*r_b*C_C)/1e6:.1f} MHz with C_c; noise is common to both cells, moved to f_LO (R8)")
    # XMRN has no cascode (one bias state, doc/failures.md): at its Vds of ~0.6 V
    # against XMB's 0.25 V it carries ~20 % more; measured 0.30 V on 25 k at tt,
    # so R_R is scaled by 0.25/0.30 to keep the tails' drains at V_XR
    r_r = V_XR / I_REF * 0.25 / 0.30
    line("R_R replica", f"w 0.5 l {rppd_len(r_r, 0.5, rsh, heads):.2f} um = {r_r/1e3:.0f} k",
         f"sets the replica source, so the tails' Vds, to {V_XR} V: tail and RF margins balanced "
         f"at ss_cold (check_psd_pair --corner ss_cold)")

    # capacitors
    s_cc = math.sqrt(C_C / c_area)
    line("C_c per side", f"MIM {s_cc:.1f} x {s_cc:.1f} um = {C_C*1e12:.1f} pF",
         "input coupling; bottom plate on the pin side (~3 % = 120 fF, driven by the 50 ohm source)")
    c1 = 1 / (2 * math.pi * F_P1 * 2 * r_l)
    s_c1 = math.sqrt(c1 / 2 / c_area)
    line("C_1 per cell", f"2 MIM {s_c1:.1f} x {s_c1:.1f} um antiparallel = {c1*1e12:.2f} pF",
         f"first pole 1/(2 pi 2 R_L C_1) = {F_P1/1e6:.0f} MHz (+0.3 pF Gm1 gates: ~37 MHz); "
         "two halves cross-connected so both outputs carry one bottom plate")
    s_dec = math.sqrt(1e-12 / c_area)
    line("decoupling XCB, XCV", f"MIM {s_dec:.1f} x {s_dec:.1f} um = 1 pF",
         "tail gate line (against 2 f_LO kick-back through Cgd) and VCMRF; bottom plate on VSS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
