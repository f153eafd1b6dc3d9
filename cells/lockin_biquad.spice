* lockin_biquad: second-order Gm-C low-pass of one channel, 2 MHz, Q 0.707.
* Ports: VDD VSS INP INN OUTP OUTN IBF IBG VCMREF
*   INP/INN   detector output (CM VDD - 0.24 V)   OUTP/OUTN  filter output
*   IBF       10 uA sourced in (fixed bias: Gm2, Gm3, GmQ, CMFB tails)
*   IBG       10 uA x (0.84 + 0.024 k) sourced in (Gm1 tail: the gain trim)
*   VCMREF    common-mode reference of both nodes (gates only)
* Node equations, V1 = n1p - n1n, V2 = OUTP - OUTN, C the differential
* capacitance of a node, Gm = gm/2 of one pair device:
*   C dV1/dt = Gm1 Vin - Gm2 V2 - GmQ V1,   C dV2/dt = Gm3 V1
*   H(0) = Gm1/Gm2, w0 = sqrt(Gm2 Gm3)/C, Q = sqrt(Gm2 Gm3)/GmQ
* Gm in units of lockin_ota (25 uS): Gm2 = Gm3 = 9 (0.225 mS), GmQ and Gm1
* set against the OTAs' output conductance (sizing/size_biquad.py, then the
* block bench at tt): GmQ = 11 (1.41 Gm2 less the damping of the nodes'
* output conductance: Q 0.729), Gm1 = 26 (2.73 Gm2 IBF/IBG plus ~5 % lost to
* the output node's conductance). Code 8 gives IBG = 1.032 IBF and a gain of
* 2.76, with which the schematic detector's 0.36 makes the channel's 1.0 at
* tt; the extracted pair reads ~1 % lower and takes code 9 (trim/codes.toml).
*
* The file holds the biquad's circuit once: node 1 with its input stage as
* lockin_biquad_input, the rest in lockin_biquad_core, whose extra ports split
* the two VCMFB lines and the Gm2 feedback input so that benches/stability.sp
* can break each loop (Tian); lockin_biquad joins them.
.subckt lockin_biquad VDD VSS INP INN OUTP OUTN IBF IBG VCMREF
xcore VDD VSS INP INN OUTP OUTN IBF IBG VCMREF vcf1 vcf1 vcf2 vcf2 OUTP OUTN lockin_biquad_core
.ends lockin_biquad

* Node 1 with its input: Gm1 from the detector, the damping GmQ, node 1's CMFB
* and capacitors, and both bias diodes. The 1 GHz benches load the detector
* pair with this stage alone (benches/include/pair.inc).
* CF1/CG1: node 1's CMFB output / the gates of the loads on node 1 (joined in use)
.subckt lockin_biquad_input VDD VSS INP INN N1P N1N IBF IBG VCMREF CF1 CG1
* bias diodes: two tail fingers each (5 uA per finger, 7.2/8 um), as the tails.
* At 3.6/4 um their Vt mismatch against the tails gave 0.8 % rms of the I/Q
* gain ratio (D15), the largest share; four times the area halves it
xdf IBF IBF VSS VSS sg13_lv_nmos w=14.4e-6 l=8e-6 ng=2
xdg IBG IBG VSS VSS sg13_lv_nmos w=14.4e-6 l=8e-6 ng=2
* Gm1: input, 26 units from IBG (134 uA at code 8), gm 1.3 mS per device,
* pair 2 x 179 um x 2 um for the 1/f corner
xg1 VDD VSS INP INN N1P N1N IBG CG1 lockin_ota nu=26
* GmQ: damping of node 1, its own input inverted
xgq VDD VSS N1P N1N N1N N1P IBF CG1 lockin_ota nu=11
* one CMFB per node, driving every OTA on it (R4); the OTA loads are its
* second stage (45 load units per side with Gm2)
xc1 VDD VSS N1P N1N VCMREF CF1 IBF lockin_cmfb na=2
* CMFB Miller compensation: loads' gate line to each side of the node, 1.0 pF
* (25.8 um square); CM only, a grounded 1.0 pF per side for the difference
xcc1p N1P CG1 cap_cmim w=25.8e-6 l=25.8e-6
xcc1n N1N CG1 cap_cmim w=25.8e-6 l=25.8e-6
* estimate: their bottom plates (on the gate line), 3 % of 2 pF, and wire
cbcc1 CG1 VSS 60f
* integrating MIM: two halves in opposite orientation so each side carries
* one bottom plate; 2 x 8.66 pF (76 um square) + gate, Miller and wire loads
* ~ 17.9 pF differential (f0 2.0 MHz at tt in the block bench)
xc1a N1P N1N cap_cmim w=76e-6 l=76e-6
xc1b N1N N1P cap_cmim w=76e-6 l=76e-6
* estimate: bottom plate and wire of each half, 3 % of 8.66 pF, to VSS
cbp1a N1N VSS 260f
cbp1b N1P VSS 260f
* estimate: wiring of the long nets between the OTAs
cw1p N1P VSS 20f
cw1n N1N VSS 20f
cwf1 CG1 VSS 10f
.ends lockin_biquad_input

* CF1/CG1: node 1's CMFB output / the gates of the loads on node 1 (joined in use)
* CF2/CG2: the same for node 2; FBP/FBN: Gm2's inputs (joined to OUTP/OUTN in use)
.subckt lockin_biquad_core VDD VSS INP INN OUTP OUTN IBF IBG VCMREF CF1 CG1 CF2 CG2 FBP FBN
* node 1: Gm1, GmQ, CMFB, capacitors, bias diodes
xin VDD VSS INP INN n1p n1n IBF IBG VCMREF CF1 CG1 lockin_biquad_input
* Gm2: feedback from the output into node 1, inverted
xg2 VDD VSS FBP FBN n1n n1p IBF CG1 lockin_ota nu=9
* Gm3: node 1 into the output node
xg3 VDD VSS n1p n1n OUTP OUTN IBF CG2 lockin_ota nu=9
* node 2's CMFB; its loads are Gm3's, 9 units per side
xc2 VDD VSS OUTP OUTN VCMREF CF2 IBF lockin_cmfb na=1
* CMFB Miller compensation of node 2, as node 1's
xcc2p OUTP CG2 cap_cmim w=25.8e-6 l=25.8e-6
xcc2n OUTN CG2 cap_cmim w=25.8e-6 l=25.8e-6
cbcc2 CG2 VSS 60f
* integrating MIM, node 2 (the output)
xc2a OUTP OUTN cap_cmim w=76e-6 l=76e-6
xc2b OUTN OUTP cap_cmim w=76e-6 l=76e-6
cbp2a OUTN VSS 260f
cbp2b OUTP VSS 260f
cw2p OUTP VSS 20f
cw2n OUTN VSS 20f
cwf2 CG2 VSS 10f
.ends lockin_biquad_core
