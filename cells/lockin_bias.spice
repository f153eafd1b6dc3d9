* lockin_bias: current-mode bias distribution with the shared 4-bit gain trim.
* IBIAS (10 uA sourced into the pin) -> self-cascode NMOS diode -> self-cascode
* NMOS sinks -> PMOS diodes A and B -> PMOS mirror outputs that source into the
* consumers' NMOS diodes:
*   mirror A (untrimmed, 0.4 uA a finger): IBPSD 10 uA, IBUI/IBUQ 2 uA (the DAC units
*     come from the same mirror as the detector tails), IBFI/IBFQ 10 uA, IBG base 8.4 uA
*   mirror B (0.24 uA a finger = 2.4 % of 10 uA): gain-trim bits of 1, 2, 4, 8 fingers,
*     switched onto IBGI and IBGQ by PMOS switches: IBG = 10 uA x (0.84 + 0.024 k),
*     k = 8 G3 + 4 G2 + 2 G1 + G0 (static CMOS levels)
*   VCMREF = VDD - 10 uA x 24 kohm rppd: replica of the detector's load drop
*     (R_L 0.8 kohm x 300 uA; R_rep = 30 R_L at 1/30 of the current), gate-only load.
* Every mirror is driven from IBIAS: there is no self-biased loop and no start-up circuit.
* Sizes from sizing/size_dac_bias.py.
.subckt lockin_bias VDD VSS IBIAS G0 G1 G2 G3 IBPSD IBUI IBUQ IBFI IBFQ IBGI IBGQ VCMREF

* ---- NMOS reference: 2 uA a finger ------------------------------------------------
* bottom: Wf 1.1 um, L 4 um, gm/ID ~9 (matching, VGS ~0.41 V at tt)
* top: Wf 8.8 um, L 1 um (W/L 8.8 vs 0.275 of the bottom: 32x): self-cascode, so the bottoms
* of the diode and of the sinks share one VDS although the sinks' drains sit at VDD-|VGS|p
* (0.35..0.75 V) and the diode's at ~0.45 V. L 1 keeps the top's DIBL small: outputs +3 %
* with a 16x top at L 0.5, +1.8 % at 16x L 1, +1.0 % at 32x L 1 (tt)
XN0T IBIAS IBIAS N0 VSS sg13_lv_nmos w=44u l=1u ng=5
XN0B N0 IBIAS VSS VSS sg13_lv_nmos w=5.5u l=4u ng=5
* sink to PMOS diode A: 5 fingers = 10 uA
XNAT PA IBIAS NA VSS sg13_lv_nmos w=44u l=1u ng=5
XNAB NA IBIAS VSS VSS sg13_lv_nmos w=5.5u l=4u ng=5
* sink to PMOS diode B: 3 fingers = 6 uA
XNBT PB IBIAS NB VSS sg13_lv_nmos w=26.4u l=1u ng=3
XNBB NB IBIAS VSS VSS sg13_lv_nmos w=3.3u l=4u ng=3
* replica sink: 5 fingers = 10 uA through R_rep (drain at VDD-0.24 V)
XNRT VCMREF IBIAS NR VSS sg13_lv_nmos w=44u l=1u ng=5
XNRB NR IBIAS VSS VSS sg13_lv_nmos w=5.5u l=4u ng=5

* ---- PMOS mirror A: Wf 0.7 um, L 4 um, 0.4 uA a finger, gm/ID ~8 -------------------
* L=4: gm/gds ~290, so the outputs' swing (|VDS| 0.5..0.85 V) moves them <1 %;
* |VGS| ~0.57 V at tt leaves |VDS| >= 0.48 V at 1.08 V with the consumer pin at 0.6 V.
XPA PA PA VDD VDD sg13_lv_pmos w=17.5u l=4u ng=25
XPPSD IBPSD PA VDD VDD sg13_lv_pmos w=17.5u l=4u ng=25
XPUI IBUI PA VDD VDD sg13_lv_pmos w=3.5u l=4u ng=5
XPUQ IBUQ PA VDD VDD sg13_lv_pmos w=3.5u l=4u ng=5
XPFI IBFI PA VDD VDD sg13_lv_pmos w=17.5u l=4u ng=25
XPFQ IBFQ PA VDD VDD sg13_lv_pmos w=17.5u l=4u ng=25
* IBG base, 21 fingers = 8.4 uA. Gm1 goes as about I^0.7, so the current spans
* 0.84-1.20 for a gain of -13/+11 % around code 8; code 8 (1.032) is where tt
* landed untrimmed (code 10 of the 0.88 + 0.016 k trim)
XPGI IBGI PA VDD VDD sg13_lv_pmos w=14.7u l=4u ng=21
XPGQ IBGQ PA VDD VDD sg13_lv_pmos w=14.7u l=4u ng=21

* ---- PMOS mirror B: Wf 0.42 um, L 4 um, 0.24 uA a finger (same density as A) --------
* diode: 25 fingers fed 6 uA
XPB PB PB VDD VDD sg13_lv_pmos w=10.5u l=4u ng=25
* trim bits of channel I: 1, 2, 4, 8 fingers, each through a PMOS switch (on when Gk high)
XPI0 DI0 PB VDD VDD sg13_lv_pmos w=0.42u l=4u ng=1
XPI1 DI1 PB VDD VDD sg13_lv_pmos w=0.84u l=4u ng=2
XPI2 DI2 PB VDD VDD sg13_lv_pmos w=1.68u l=4u ng=4
XPI3 DI3 PB VDD VDD sg13_lv_pmos w=3.36u l=4u ng=8
* switches: 0.5/0.3, triode drop of mV at <= 1.92 uA; L 0.3 keeps the off leakage far below the LSB
XSI0 IBGI G0B DI0 VDD sg13_lv_pmos w=0.5u l=0.3u ng=1
XSI1 IBGI G1B DI1 VDD sg13_lv_pmos w=0.5u l=0.3u ng=1
XSI2 IBGI G2B DI2 VDD sg13_lv_pmos w=0.5u l=0.3u ng=1
XSI3 IBGI G3B DI3 VDD sg13_lv_pmos w=0.5u l=0.3u ng=1
* trim bits of channel Q, the same
XPQ0 DQ0 PB VDD VDD sg13_lv_pmos w=0.42u l=4u ng=1
XPQ1 DQ1 PB VDD VDD sg13_lv_pmos w=0.84u l=4u ng=2
XPQ2 DQ2 PB VDD VDD sg13_lv_pmos w=1.68u l=4u ng=4
XPQ3 DQ3 PB VDD VDD sg13_lv_pmos w=3.36u l=4u ng=8
XSQ0 IBGQ G0B DQ0 VDD sg13_lv_pmos w=0.5u l=0.3u ng=1
XSQ1 IBGQ G1B DQ1 VDD sg13_lv_pmos w=0.5u l=0.3u ng=1
XSQ2 IBGQ G2B DQ2 VDD sg13_lv_pmos w=0.5u l=0.3u ng=1
XSQ3 IBGQ G3B DQ3 VDD sg13_lv_pmos w=0.5u l=0.3u ng=1

* ---- code inverters (static CMOS levels in, complements to the switch gates) ---------
XG0N G0B G0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XG0P G0B G0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XG1N G1B G1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XG1P G1B G1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XG2N G2B G2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XG2P G2B G2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XG3N G3B G3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XG3P G3B G3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* ---- replica of the detector's load drop: 24 kohm rppd, 4 segments of w 1 um ---------
* 260 ohm/sq: 22.8 um is ~5.96 kohm with its heads; the segment length was set in simulation
* for VCMREF = VDD - 0.240 V at tt (10 uA); tc1 +170 ppm/K as R_L's
XRR1 VDD RR1 VSS rppd w=1u l=22.8u
XRR2 RR1 RR2 VSS rppd w=1u l=22.8u
XRR3 RR2 RR3 VSS rppd w=1u l=22.8u
XRR4 RR3 VCMREF VSS rppd w=1u l=22.8u
* VCMREF decoupling to VDD: 1 pF MIM (26 x 26 um), tau 24 ns with R_rep: holds the
* node against CMFB gate kick-back and lets it follow VDD
XCR VCMREF VDD cap_cmim w=25.8u l=25.8u
* estimated bottom-plate-and-wire load of the MIM (3 %, an estimate; bottom plate on VDD)
CBCR VDD VSS 30f

* ---- estimated wire loads (estimates, not extracted) -----------------------------
CWIB IBIAS VSS 5f
CWPA PA VSS 20f
CWPB PB VSS 10f
CWCM VCMREF VSS 10f
.ends lockin_bias
