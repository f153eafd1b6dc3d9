#!/usr/bin/env python3
"""Sizes of lockin_ota, lockin_cmfb and lockin_biquad from the gm/ID tables.

The biquad integrates on one differential MIM capacitance C per node. An OTA
whose pair devices each have gm drives +-gm*vid/2 into its two outputs, so the
node sees C dVd/dt = (gm/2) Vid: in this design Gm = gm/2 of one pair device,
w0 = sqrt(Gm2 Gm3)/C, Q = sqrt(Gm2 Gm3)/GmQ, H(0) = Gm1/Gm2.

Every OTA is built from one unit: a 5 uA tail finger (2.5 uA per pair side),
two pair fingers per side and one PMOS load finger per side, so the Gm ratios
are ratios of unit counts at one current density. Run: python3 sizing/size_biquad.py
"""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from sizing.gmid import lookup, width_for  # noqa: E402

F0 = 2e6                 # Hz, biquad corner
GM2_TARGET = 0.23e-3     # S, Gm2 = Gm3 of the architecture
GAIN = 2.73              # Gm1/Gm2 at gain code 8
IBF = 10e-6              # A, fixed bias into IBF
IBG8 = 10.08e-6          # A, IBG at code 8
I_UNIT = 5e-6            # A, one tail finger
TAIL_SCALE = 2           # tail and bias-diode fingers drawn at 2 W, 2 L of the sized finger

# operating points (tt, 27 C), chosen for headroom at ss_cold, 1.08 V:
# node CM = VDD - 0.24 = 0.84 V there
PAIR = dict(dev="nmos", l=2.0, gm_id=20.0, vds=0.3)   # pair Vds = its Vgs ~ 0.25-0.4 V
TAIL = dict(dev="nmos", l=4.0, gm_id=10.0, vds=0.3)   # tail Vds ~ 0.4-0.7 V
LOAD = dict(dev="pmos", l=2.0, gm_id=14.0, vds=0.15)  # load |Vds| = 0.24 V only (VDD - CM); L 2 for 1/f
CMIN = dict(dev="nmos", l=1.0, gm_id=10.0, vds=0.3)   # CMFB sense devices


def show(name, value, unit, why):
    print(f"{name:<28s} {value:>10.4g} {unit:<4s} {why}")


def main():
    print("# lockin_ota / lockin_cmfb / lockin_biquad sizing (tt, 27 C tables)\n")
    i_side = I_UNIT / 2
    p = lookup(PAIR["dev"], PAIR["l"], PAIR["gm_id"], PAIR["vds"])
    gm_unit = PAIR["gm_id"] * i_side
    gm_unit_G = gm_unit / 2           # Gm per unit with the differential cap
    show("pair gm/ID", PAIR["gm_id"], "1/V", "moderate inversion: low Vgs for the tail at ss_cold, gm ~ I^0.8 for the gain trim")
    show("pair L", PAIR["l"], "um", f"gm/gds {p['gm_gds']:.0f} at Vds 0.3 (NMOS gm/gds is 24 at L=1); large WL for 1/f")
    w_pair = width_for(PAIR["dev"], PAIR["l"], PAIR["gm_id"], i_side, PAIR["vds"])
    show("pair W per unit per side", w_pair, "um", f"2.5 uA at {p['id_per_um']*1e6:.3f} uA/um: two fingers of {w_pair/2:.2f} um")
    show("pair Vgs", p["vgs"], "V", "tail Vds = CM - Vgs = 0.96 - Vgs at tt")
    show("Gm per unit", gm_unit_G * 1e6, "uS", "gm/2 of one device (differential cap)")

    n2 = round(GM2_TARGET / gm_unit_G)
    gm2 = n2 * gm_unit_G
    show("Gm2 = Gm3 units", n2, "", f"Gm = {gm2*1e3:.3f} mS (target 0.23)")
    c = gm2 / (2 * math.pi * F0)
    show("C per node (total)", c * 1e12, "pF", "Gm2/(2 pi f0): differential MIM plus gate and wire share")
    # output conductance of one unit side, for the damping and gain corrections
    l = lookup(LOAD["dev"], LOAD["l"], LOAD["gm_id"], 0.3)
    l15 = lookup(LOAD["dev"], LOAD["l"], LOAD["gm_id"], 0.15)
    a_load = l15["gm_gds"] + (l["gm_gds"] - l15["gm_gds"]) * (0.24 - 0.15) / 0.15
    gds_unit = gm_unit / p["gm_gds"] + LOAD["gm_id"] * i_side / a_load
    a_ota = gm_unit / gds_unit
    show("OTA gm/gds (per side)", a_ota, "", f"pair {p['gm_gds']:.0f}, PMOS load ~{a_load:.0f} at |Vds| 0.24 V")
    # half-circuit: conductance g = gds per side; Gm_half = gm; C_half = 2C
    # damping of node 1 = GmQ + go1 + go2 (go2 enters through the 2nd node)
    nq_ideal = 1.41 * n2
    # nodes 1: outputs of Gm1, Gm2, GmQ; node 2: Gm3
    n1_guess = 26
    for _ in range(5):
        go1 = (n1_guess + n2 + nq_ideal) * gds_unit / 2       # in Gm terms (per unit Gm = gm/2)
        go2 = n2 * gds_unit / 2
        nq = (1.41 * gm2 - go1 - go2) / gm_unit_G
        eps = go2 * (nq * gm_unit_G + go1) / (gm2 * gm2)
        n1 = GAIN * n2 * (1 + eps) * IBF / IBG8
        n1_guess = n1
    show("GmQ units (ideal)", nq_ideal, "", "Q = 0.707 without output conductance")
    show("GmQ units (with go)", nq, "", "node damping = GmQ + go1 + go2; round, then trim in the bench")
    show("DC gain loss eps", eps * 100, "%", "go2 (GmQ+go1)/(Gm2 Gm3): NMOS gm/gds limits it, no cascode room")
    show("Gm1 units", n1, "", "2.73 (1+eps) Gm2 IBF/IBG8: gain 2.73 at code 8")

    t = lookup(TAIL["dev"], TAIL["l"], TAIL["gm_id"], TAIL["vds"])
    w_tail = width_for(TAIL["dev"], TAIL["l"], TAIL["gm_id"], I_UNIT, TAIL["vds"])
    show("tail L", TAIL["l"], "um", f"long for mirror accuracy (gm/gds {t['gm_gds']:.0f})")
    show("tail W per finger", w_tail, "um", f"5 uA at gm/ID 10: Vdsat ~0.15 V < tail Vds 0.44 V at ss_cold")
    show("IBF/IBG diode fingers", IBF / I_UNIT, "", "10 uA into two tail fingers: one tail finger = 5 uA")
    # The tables stop at L 4, so the drawn finger takes this W/L at twice W and L.
    show("tail finger as built, W", TAIL_SCALE * w_tail, "um", "same W/L, four times the area: I/Q gain match (D15)")
    show("tail finger as built, L", TAIL_SCALE * TAIL["l"], "um", "diode-to-tail Vt mismatch halves")

    w_load = width_for(LOAD["dev"], LOAD["l"], LOAD["gm_id"], i_side, 0.3)
    show("load L", LOAD["l"], "um", "flicker noise of the loads dominated at L 0.5 (24 nV at 100 kHz)")
    show("load W per unit", w_load, "um", "2.5 uA at gm/ID 14: Vov ~0.1 V under |Vds| 0.24 V; 2 fingers")

    cm = lookup(CMIN["dev"], CMIN["l"], CMIN["gm_id"], CMIN["vds"])
    w_cm = width_for(CMIN["dev"], CMIN["l"], CMIN["gm_id"], I_UNIT / 2, CMIN["vds"])
    show("CMFB sense W per 2.5 uA", w_cm, "um", f"gm/ID 10, L 1: Vgs {cm['vgs']:.2f} V, tail Vds > 0.25 V at ss_cold")

    # CMFB: error amplifier (DDA, gm_amp = 2 gm_c) into the high-impedance
    # VCMFB line, the loads as second stage, Miller caps Cc per side
    cc = 1e-12
    for node, nload, na in (("node1", n1 + n2 + nq, 2), ("node2", n2, 1)):
        gm_amp = 2 * CMIN["gm_id"] * na * I_UNIT / 2
        gbw = gm_amp / (2 * cc) / (2 * math.pi)
        gm_l = LOAD["gm_id"] * nload * i_side
        show(f"{node} CMFB na", na, "", f"gm_amp {gm_amp*1e6:.0f} uS, loads gm {gm_l*1e3:.2f} mS per side")
        show(f"{node} CM loop GBW", gbw / 1e6, "MHz", "gm_amp/(2 Cc), Cc 1 pF per side; keep well under the loads' fT/10")
    i_tot = (n1 * IBG8 / IBF + 2 * n2 + nq) * I_UNIT + (2 * 2 + 2 * 1) * I_UNIT
    show("supply current", i_tot * 1e6, "uA", "tails + CMFB, without the 20 uA of IBF and IBG")
    vn = math.sqrt(8 * 1.380649e-23 * 300 * 0.7 * (1 + LOAD["gm_id"] / PAIR["gm_id"]) / (2 * n1 * gm_unit_G)
                   * (1 + (n2 + nq) / n1))
    show("white noise at input", vn * 1e9, "nV", "gamma 0.7; Gm1 + Gm2 + GmQ at node 1, loads included")


if __name__ == "__main__":
    main()
