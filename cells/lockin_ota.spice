* lockin_ota: differential-pair OTA of the Gm-C biquad (one unit per nu).
* Ports: VDD VSS INP INN OUTP OUTN IBN VCMFB
*   INP/INN  inputs at the node common mode VCMREF = VDD - 0.24 V
*   OUTP/OUTN outputs; OUTP rises when INP rises (non-inverting, Gm > 0)
*   IBN      gate line of the NMOS tail (diode of 5 uA per finger in the parent)
*   VCMFB    gate line of the PMOS loads, driven by the node's lockin_cmfb
* Parameter nu: number of units. One unit = a 5 uA tail finger, 2.5 uA per
* side, gm = 50 uS per pair device at gm/ID 20, Gm = gm/2 = 25 uS into the
* node's differential capacitor. Ratios of Gm are ratios of nu (one current
* density, one L), so the biquad's gain Gm1/Gm2 is a count ratio.
* Sizes: sizing/size_biquad.py (gm/ID tables, tt 27 C).
.subckt lockin_ota VDD VSS INP INN OUTP OUTN IBN VCMFB nu=9
* input pair: L 2 um, gm/ID 20 (0.36 uA/um): 2 fingers x 3.45 um per unit per side;
* L 2 for gm/gds ~30 (24 at L 1) and a large gate area for the 1/f corner
xm1 OUTN INP tail VSS sg13_lv_nmos w={nu*6.9e-6} l=2e-6 ng={2*nu}
xm2 OUTP INN tail VSS sg13_lv_nmos w={nu*6.9e-6} l=2e-6 ng={2*nu}
* tail: 5 uA per finger, 7.2/8 um, gm/ID 10 (Vdsat ~0.15 V; tail Vds >= 0.3 V at ss_cold).
* The tails and the parent's bias diodes set Gm1/Gm2, so their current match sets
* the I/Q gain ratio: 7.2/8 (not 3.6/4) for four times the area at the same W/L
xmt tail IBN VSS VSS sg13_lv_nmos w={nu*7.2e-6} l=8e-6 ng={nu}
* PMOS loads: 2.5 uA per unit, L 2 um, gm/ID 14 (0.29 uA/um): 2 fingers x 4.3 um;
* Vov ~0.1 V under the 0.24 V that the output CM leaves them. L 2 (not 0.5)
* for their flicker noise, which dominated the input noise at L 0.5, and for
* gm/gds ~60 at |Vds| 0.24 V (~35 at L 0.5)
xmlp OUTP VCMFB VDD VDD sg13_lv_pmos w={nu*8.6e-6} l=2e-6 ng={2*nu}
xmln OUTN VCMFB VDD VDD sg13_lv_pmos w={nu*8.6e-6} l=2e-6 ng={2*nu}
.ends lockin_ota
