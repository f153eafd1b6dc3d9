* lockin_dac: 5-bit binary offset DAC, NMOS current sinks on a detector's outputs.
* Bit Bk high steers 2^k units to OUTP, low to OUTN; one fixed unit always sinks
* from OUTP. OUTP sinks (code+1) units, OUTN (31-code): code 15 gives zero
* difference, each code step 2 units = 0.8 uA of differential current.
* Unit 0.4 uA = IBU / 5 (IBU: 2 uA sourced into the pin by lockin_bias).
* Every source is a self-cascode (bottom L=4 unit, top 32x its W/L on the same gate),
* so the bottom devices of the IBU diode and of every sink sit at one VDS (~0.14 V)
* whatever OUTP/OUTN and the switches do: the step does not move with VDD.
* Weights by finger count of one device per bit; sizes from sizing/size_dac_bias.py.
.subckt lockin_dac VDD VSS OUTP OUTN B0 B1 B2 B3 B4 IBU

* ---- reference: IBU into a self-cascode NMOS diode, 5 units -------------------
* top: Wf 4 um, L 1 um (W/L 4 vs 0.125 of the bottom: 32x): holds the bottom near 0.14 V, about
* saturated; L 1 (not 0.5) keeps the top's DIBL from moving the bottom's VDS between the
* diode (top VDS ~0.3 V) and the sinks (top VDS ~0.6 V): step error 7 % at L 0.5, 2 % at L 1
XMRT IBU IBU RR VSS sg13_lv_nmos w=20u l=1u ng=5
* bottom: Wf 0.5 um, L 4 um: 0.4 uA a finger, gm/ID ~12, area 2 um2 a unit for matching
XMRB RR IBU VSS VSS sg13_lv_nmos w=2.5u l=4u ng=5

* ---- fixed unit, always on OUTP -------------------------------------------------
XMFB SF0 IBU VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1
XMFT SF1 IBU SF0 VSS sg13_lv_nmos w=4u l=1u ng=1
* always-on switch (gate at VDD), the same as a steering switch: same drain voltage as the bits
XMFS OUTP VDD SF1 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1

* ---- bit 0: 1 unit --------------------------------------------------------------
XM0B S00 IBU VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1
XM0T S01 IBU S00 VSS sg13_lv_nmos w=4u l=1u ng=1
* steering pair: Wf 0.5 L 0.5, ng = weight: equal density so every sink sees one VGS drop
XM0P OUTP B0 S01 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XM0N OUTN B0B S01 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
* complement (static CMOS level): minimum inverter
XI0N B0B B0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XI0P B0B B0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* ---- bit 1: 2 units -------------------------------------------------------------
XM1B S10 IBU VSS VSS sg13_lv_nmos w=1u l=4u ng=2
XM1T S11 IBU S10 VSS sg13_lv_nmos w=8u l=1u ng=2
XM1P OUTP B1 S11 VSS sg13_lv_nmos w=1u l=0.5u ng=2
XM1N OUTN B1B S11 VSS sg13_lv_nmos w=1u l=0.5u ng=2
XI1N B1B B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XI1P B1B B1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* ---- bit 2: 4 units -------------------------------------------------------------
XM2B S20 IBU VSS VSS sg13_lv_nmos w=2u l=4u ng=4
XM2T S21 IBU S20 VSS sg13_lv_nmos w=16u l=1u ng=4
XM2P OUTP B2 S21 VSS sg13_lv_nmos w=2u l=0.5u ng=4
XM2N OUTN B2B S21 VSS sg13_lv_nmos w=2u l=0.5u ng=4
XI2N B2B B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XI2P B2B B2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* ---- bit 3: 8 units -------------------------------------------------------------
XM3B S30 IBU VSS VSS sg13_lv_nmos w=4u l=4u ng=8
XM3T S31 IBU S30 VSS sg13_lv_nmos w=32u l=1u ng=8
XM3P OUTP B3 S31 VSS sg13_lv_nmos w=4u l=0.5u ng=8
XM3N OUTN B3B S31 VSS sg13_lv_nmos w=4u l=0.5u ng=8
XI3N B3B B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XI3P B3B B3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* ---- bit 4: 16 units ------------------------------------------------------------
XM4B S40 IBU VSS VSS sg13_lv_nmos w=8u l=4u ng=16
XM4T S41 IBU S40 VSS sg13_lv_nmos w=64u l=1u ng=16
XM4P OUTP B4 S41 VSS sg13_lv_nmos w=8u l=0.5u ng=16
XM4N OUTN B4B S41 VSS sg13_lv_nmos w=8u l=0.5u ng=16
XI4N B4B B4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XI4P B4B B4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* ---- estimated wire loads (estimates, not extracted) ---------------------------
* IBU gate line across 37 unit columns
CWIBU IBU VSS 8f
* OUTP / OUTN rails across the switch row
CWOP OUTP VSS 5f
CWON OUTN VSS 5f
.ends lockin_dac
