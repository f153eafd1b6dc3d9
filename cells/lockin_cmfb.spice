* lockin_cmfb: common-mode feedback of one biquad node (review finding R4).
* Ports: VDD VSS OUTP OUTN VCMREF VCMFB IBN
*   OUTP/OUTN the node's two sides, sensed on gates only (no resistive load)
*   VCMREF    reference common mode (VDD - 0.24 V), gates only
*   VCMFB     gate line of the PMOS loads of EVERY OTA whose output is on the node
*   IBN       gate line of the NMOS tails (5 uA per finger)
* Error amplifier: two differential-difference pairs (OUTP vs VCMREF, OUTN vs
* VCMREF); the sense-side drains feed a PMOS diode whose mirror works against
* the reference-side drains at the high-impedance output VCMFB. When the
* node's CM rises VCMFB rises and every load sources less. The OTA loads are
* the loop's second stage; the parent puts Miller caps from the loads' gate
* line to each side of the node (CM only: the two sides cancel on the line),
* so that a break between this cell's VCMFB and the loads' gates opens every
* path of the loop. A one-stage mirror CMFB left ~30 mV of CM error: its loop
* gain is only gm/g_out ~ 2 at this node impedance (doc/failures.md).
* Parameter: na tail fingers of each pair (Ia = 5 uA x na).
.subckt lockin_cmfb VDD VSS OUTP OUTN VCMREF VCMFB IBN na=1
* sense devices: Ia/2 each, gm/ID 10 at L 1 um (0.47 um per 2.5 uA); Vgs ~0.41 V
* keeps the tails saturated at ss_cold (CM 0.84 V)
xm1a dm OUTP sa VSS sg13_lv_nmos w={na*0.48e-6} l=1e-6 ng=1
xm2a VCMFB VCMREF sa VSS sg13_lv_nmos w={na*0.48e-6} l=1e-6 ng=1
xm1b dm OUTN sb VSS sg13_lv_nmos w={na*0.48e-6} l=1e-6 ng=1
xm2b VCMFB VCMREF sb VSS sg13_lv_nmos w={na*0.48e-6} l=1e-6 ng=1
* tails: the OTA tail finger (5 uA, 7.2/8 um)
xta sa IBN VSS VSS sg13_lv_nmos w={na*7.2e-6} l=8e-6 ng={na}
xtb sb IBN VSS VSS sg13_lv_nmos w={na*7.2e-6} l=8e-6 ng={na}
* mirror load: 2.5 uA per 2.4 um finger at L 0.5 um, gm/ID 14: short, so the
* mirror pole (~300 MHz) stays far above the loop's crossing; the loads (L 2)
* need a Vsg ~30 mV lower, which the amplifier's gain turns into a CM
* error of about a millivolt
xdm dm dm VDD VDD sg13_lv_pmos w={na*4.8e-6} l=0.5e-6 ng={2*na}
xmo VCMFB dm VDD VDD sg13_lv_pmos w={na*4.8e-6} l=0.5e-6 ng={2*na}
.ends lockin_cmfb
