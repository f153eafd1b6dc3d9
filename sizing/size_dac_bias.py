#!/usr/bin/env python3
"""Sizes of lockin_dac and lockin_bias from the gm/ID tables, each with its reason.

Prints one line per device group: the figures looked up in sizing/tables (tt, 27 C)
and the width, length and finger count that cells/lockin_dac.spice and
cells/lockin_bias.spice carry. Widths are rounded to 10 nm (fingers under 0.3 um)
or 0.1 um; the printed gm/ID is the one the rounded width gives back.

Current plan (architecture.md, section 3):
  DAC   unit 0.4 uA = IBU / 5; 5 binary bits steered P/N plus one fixed unit on P.
  bias  IBIAS 10 uA -> NMOS reference -> NMOS sinks -> PMOS mirrors A (untrimmed,
        0.4 uA a finger: IBPSD, IBU, IBF, IBG base) and B (0.24 uA a finger: the
        gain-trim bits), and an NMOS sink through the rppd replica (VCMREF).
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from sizing.gmid import lookup  # noqa: E402


def rnd(w):
    step = 0.01 if w < 0.3 else 0.1
    return round(max(0.15, round(w / step) * step), 2)


def gmid_at(dev, l_um, id_per_um, vds):
    """gm/ID that a given current density reaches (inverse look-up on the strong side)."""
    gs, dens = [], []
    for g in np.linspace(5.0, 26.0, 421):
        try:
            dens.append(lookup(dev, l_um, g, vds)["id_per_um"])
            gs.append(g)
        except ValueError:
            break
    gs, dens = np.array(gs), np.array(dens)
    return float(np.interp(id_per_um, dens[::-1], gs[::-1]))


def finger(name, dev, l_um, gm_id, i_f, vds, reason, w_fixed=None):
    """Finger width for i_f at gm_id (or the width given), and what that width gives."""
    wr = w_fixed if w_fixed else rnd(i_f / lookup(dev, l_um, gm_id, vds)["id_per_um"])
    g = gmid_at(dev, l_um, i_f / wr, vds)
    r = lookup(dev, l_um, g, vds)
    print(f"{name:<22} {dev} L={l_um:g}u Wf={wr:g}u  I/finger={i_f*1e6:.3g}uA  "
          f"gm/ID={g:.1f} |VGS|={r['vgs']:.3f} gm/gds={r['gm_gds']:.0f}  -- {reason}")
    return wr


def main():
    print("== lockin_dac (unit 0.4 uA) ==")
    i_u = 0.4e-6
    # The sink sets the step: long L and a low enough gm/ID for matching; at 0.4 uA a
    # finger a 4 um channel lands near gm/ID 11 at 0.5 um width (narrower fingers
    # buy little: weak inversion caps the Vt-to-current gain).
    wb = finger("DAC sink bottom", "nmos", 4.0, 11.0, i_u, 0.3,
                "unit current source; L=4 for matching and low gds; one finger = one unit", w_fixed=0.5)
    # Self-cascode top: W/L 16x the bottom's, so the bottom sits near 70 mV in the IBU
    # diode and in every sink alike, whatever OUTP/OUTN and the switch do.
    wt = finger("DAC sink top", "nmos", 1.0, 15.0, i_u, 0.6,
                "self-cascode, W/L 32x the bottom's: the bottom's VDS is the same in reference and sinks; "
                "L 1 against DIBL (the step read 7 % high with a 16x top at L 0.5)",
                w_fixed=4.0)
    print(f"  top/bottom W/L ratio {(wt/1.0)/(wb/4.0):.0f}")
    finger("DAC steering switch", "nmos", 0.5, 15.0, i_u, 0.3,
           "ng = 2^k like its sink: equal density, equal VGS, so every sink sees one drain voltage; "
           "gate at VDD: source ~VDD-0.35 (tt), ~VDD-0.5 (ss_cold) keeps the stack saturated", w_fixed=0.5)
    print(f"{'DAC IBU diode':<22} the same stack with ng=5: 2 uA / 5 = 0.4 uA a finger")
    print("DAC inverters: nmos 0.5/0.13, pmos 1/0.13, one per bit: complements for the N switches")

    print("== lockin_bias ==")
    # NMOS reference: 2 uA a finger.
    wbn = finger("NMOS ref bottom", "nmos", 4.0, 9.0, 2e-6, 0.3,
                 "IBIAS diode ng=5 (10 uA); sinks: ng=5 to mirror A, ng=3 to mirror B, ng=5 replica",
                 w_fixed=1.1)
    wtn = finger("NMOS ref top", "nmos", 1.0, 15.0, 2e-6, 0.6,
                 "self-cascode, W/L 32x the bottom's: the sinks' drains sit at VDD-|VGS|p "
                 "(0.35..0.75 V), the diode near 0.45 V; at gm/gds ~48 a simple mirror would move 3-5 % with them; "
                 "L 1 against DIBL (outputs +3 % with 16x at L 0.5)", w_fixed=8.8)
    print(f"  top/bottom W/L ratio {(wtn/1.0)/(wbn/4.0):.0f}")
    wa = finger("PMOS mirror A", "pmos", 4.0, 8.0, 0.4e-6, 0.6,
                "untrimmed: diode ng=25 (10 uA), IBPSD 25, IBU 5, IBF 25, IBG base 21 (8.4 uA)")
    wb = finger("PMOS mirror B", "pmos", 4.0, 8.0, 0.24e-6, 0.6,
                "gain-trim bits 1,2,4,8 fingers (0.24 uA = 2.4 % of 10 uA); diode ng=25 fed 6 uA; "
                "Wf 0.42 for mirror A's density", w_fixed=0.42)
    print(f"  mirror A/B finger widths {wa:g}/{wb:g} um keep one current density (0.4/0.24 = {wa/wb:.2f})")
    # Gm1 at gm/ID ~20 grows as about I^0.7, so IBG spans 0.84..1.20 for a gain of
    # about -13/+11 % around code 8 (1.032)
    span = [(0.84 + 0.024 * k) / 1.032 for k in (0, 15)]
    print(f"  IBG = 10 uA x (0.84 + 0.024 k): codes 0/15 at {span[0]:.3f}/{span[1]:.3f} of code 8, "
          f"gain ~{(span[0]**0.7 - 1)*100:+.1f}/{(span[1]**0.7 - 1)*100:+.1f} %")
    pa = lookup("pmos", 4.0, 8.0, 0.6)
    print(f"  compliance: |VGS|p ~{pa['vgs']:.2f} V (tt); outputs need |VDS| > ~0.15 V; "
          f"gm/gds {pa['gm_gds']:.0f}: 0.2 V of output swing moves the current "
          f"{0.2*8.0/pa['gm_gds']*100:.1f} %")
    print("PMOS trim switches: 0.5/0.3 ng=1, in series with each bit's drain, gate = inverted bit; "
          "triode drop of mV at <= 1.92 uA; L=0.3 keeps the off leakage well under 1 % of the LSB")
    rsh = 260.0
    i_rep, drop = 10e-6, 0.24
    r_rep = drop / i_rep
    seg_l = (r_rep / 4 - 35) / rsh
    print(f"Replica: {i_rep*1e6:.0f} uA through {r_rep/1e3:.0f} kohm rppd (4 series segments w=1u "
          f"l~{seg_l:.1f}u at {rsh:.0f} ohm/sq plus ~35 ohm of heads each; trimmed in simulation) "
          f"= R_L x 30 at 1/30 of the 300 uA side current: drop {drop} V")
    print("VCMREF decoupling: cap_cmim 1 pF to VDD (tau 24 ns): holds VCMREF against CMFB "
          "gate kick-back while letting it follow VDD")


if __name__ == "__main__":
    main()
