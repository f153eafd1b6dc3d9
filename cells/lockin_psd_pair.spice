* lockin_psd_pair: the matched I/Q phase-sensitive detector pair of gorse-lockin
*
* Two doubly balanced Gilbert cells (I and Q) on one shared, AC-coupled input.
* Each cell: split NMOS tails 2 x 300 uA, RF pair with rppd R_D between the sources,
* NMOS switch quad driven by the rail-to-rail LO (pairs overlap high, R5), rppd loads
* R_L per side and MIM C_1 across the outputs. Conversion gain from the gates
*   G_det = (4/pi) (R_L/R_D) x/(1+x),  x = gm R_D/2                          (R1)
* R_L and R_D are counts of one rppd unit (400 ohm), so R_L/R_D = 2/5.5 exactly.
* Output polarity: IOP-ION > 0 for a carrier in phase with LOIP (rf.inc ph = 0);
* QOP-QON follows LOQP, which lags by a quarter period (ph = 90 gives Q < 0).
* Bias: IBPSD (10 uA sourced into the pin by lockin_bias) meets a cascoded NMOS diode
* (XMB, XMCB), so the pin sits at one Vgs (~0.43 V at tt). The replica VCMRF is one RF
* finger (XMRF) over rppd R_R: VCMRF = V(R_R) + Vgs(RF), so the tails' drains sit at
* V(R_R) ~0.25 V at every corner; XMCB holds XMB's drain there too, so the x30 mirror
* is not skewed by channel-length modulation. The replica's current is the pin current
* mirrored by XMRN (no cascode) and turned by the PMOS mirror XMPD/XMPR. A cascode on
* XMRN with its gate at VCMRF made a loop with a zero-current state and an operating
* point that ngspice could not find at ss_cold (doc/failures.md); without it the bias
* has one state: a starved pin rises, XMRN conducts harder and VCMRF rises.
* Sizes: sizing/size_psd_pair.py (gm/ID tables, tt 27 C); checks: sizing/check_psd_pair.py.
* The pair is drawn (layout/psd_pair.py), so its schematic holds kit devices only: the
* estimated wire and MIM bottom-plate capacitors are gone, and the extraction of the
* layout supplies them.
*
* Ports: VDD VSS RFP RFN LOIP LOIN LOQP LOQN IOP ION QOP QON IBPSD
.subckt lockin_psd_pair VDD VSS RFP RFN LOIP LOIN LOQP LOQN IOP ION QOP QON IBPSD

* ---------------------------------------------------------------- bias and replica
* XMB: one tail finger (L 0.5, 1.63 um) at 10 uA: the tails are 30 such fingers (x30).
XMB  nd    IBPSD VSS VSS sg13_lv_nmos w=1.63u l=0.5u ng=1
* XMCB: one RF finger (L 0.2, 0.87 um) at 10 uA, gate at VCMRF: holds nd at the tails' Vds.
XMCB IBPSD VCMRF nd  VSS sg13_lv_nmos w=0.87u l=0.2u ng=1
* XMRN: copy of XMB, sinks the replica's current from the PMOS diode. Its Vds (~0.6 V)
* exceeds XMB's (0.25 V), so it carries ~20 % more than 10 uA; R_R is sized for that.
XMRN npd   IBPSD VSS VSS sg13_lv_nmos w=1.63u l=0.5u ng=1
* XMPD/XMPR: PMOS 1:1, L 1, gm/ID 14 (4 x 4.44 um): Vdsat ~0.1 V, XMPR keeps ~0.24 V at ss_cold.
XMPD npd   npd VDD VDD sg13_lv_pmos w=17.8u l=1u ng=4
XMPR VCMRF npd VDD VDD sg13_lv_pmos w=17.8u l=1u ng=4
* XMRF: one RF finger, diode-connected: VCMRF. At the replica's ~12 uA its Vgs is a few mV
* above the RF pair's (10 uA a finger); R_R's sizing takes up the difference.
XMRF VCMRF VCMRF xr VSS sg13_lv_nmos w=0.87u l=0.2u ng=1
* R_R ~21 k (w 0.5, l 40.3): 0.25 V = the tails' Vds at the replica's ~12 uA (l scaled
* from 48.7 um by 0.25/0.30 V measured without the cascode); margins balanced at ss_cold.
XRR  xr    VSS VSS rppd w=0.5u l=40.30u
* 1 pF MIMs: tail gate line against 2 f_LO kick-back through the tails' Cgd, and VCMRF
* (common-mode noise of the replica). Bottom plates on VSS.
XCB  IBPSD VSS cap_cmim w=25.8u l=25.8u
XCV  VCMRF VSS cap_cmim w=25.8u l=25.8u

* ---------------------------------------------------------------- shared input
* C_c 4 pF per side (51.5 um square); top plate on the gate, bottom plate on the pin.
XCCP gp RFP cap_cmim w=51.5u l=51.5u
XCCN gn RFN cap_cmim w=51.5u l=51.5u
* R_b 5 k (w 1, l 19.16) to VCMRF: high-pass 1/(2 pi R_b C_c) = 8 MHz.
XRBP gp VCMRF VSS rppd w=1u l=19.16u
XRBN gn VCMRF VSS rppd w=1u l=19.16u
* dpantenna on each gate, one per half of the drawing: the C_c top plates give gp and gn a
* metal-to-gate area ratio of ~270 against 200 (Ant.b); with a diode the limit is 20000.
* 0.48 x 0.48 um is the PCell's smallest (the deck wants over 0.16 um2). The NWell cathode is
* tied to VDD, so the diode sits 0.39 V reverse at tt. A dantenna to VSS passed the deck too,
* but the start-up transient stalled on its model (doc/failures.md).
* At tt each gives 0.23 fF (0.16 fF at 1 GHz behind its series resistance) and under 1 aA of
* leakage; at ff_hot (105 C) 1.2 fA, so the two on a gate drop 12 pV across R_b
* (sizing/check_psd_pair.py --only op).
XDGP1 gp VDD dpantenna w=0.48u l=0.48u
XDGP2 gp VDD dpantenna w=0.48u l=0.48u
XDGN1 gn VDD dpantenna w=0.48u l=0.48u
XDGN2 gn VDD dpantenna w=0.48u l=0.48u

* ---------------------------------------------------------------- I cell
* split tails, L 0.5, gm/ID 12, 30 x 1.63 um: 300 uA each, Vdsat ~0.13 V at Vds ~0.25 V
XTI1 si1 IBPSD VSS VSS sg13_lv_nmos w=48.9u l=0.5u ng=30
XTI2 si2 IBPSD VSS VSS sg13_lv_nmos w=48.9u l=0.5u ng=30
* RF pair, L 0.2, gm/ID 12, 30 x 0.87 um: gm ~3.5 mS at 300 uA, x = gm R_D/2 ~3.8
XMI1 ai gp si1 VSS sg13_lv_nmos w=26.1u l=0.2u ng=30
XMI2 bi gn si2 VSS sg13_lv_nmos w=26.1u l=0.2u ng=30
* R_D = 5 units in series + 2 units in parallel = 5.5 x 400 = 2.2 k (gain target 0.367);
* unit 2 x 2.825 um, its length on the 5 nm grid that the PCell's heads follow (DRC)
XRDI1 si1  rdi1 VSS rppd w=2u l=2.825u
XRDI2 rdi1 rdi2 VSS rppd w=2u l=2.825u
XRDI3 rdi2 rdi3 VSS rppd w=2u l=2.825u
XRDI4 rdi3 rdi4 VSS rppd w=2u l=2.825u
XRDI5 rdi4 rdi5 VSS rppd w=2u l=2.825u
XRDI6 rdi5 si2  VSS rppd w=2u l=2.825u
XRDI7 rdi5 si2  VSS rppd w=2u l=2.825u
* switch quad, L 0.2 (Vth 0.36 V), gm/ID 14 at the full 300 uA, 16 x 2.6 um:
* LOIP high steers ai to ION and bi to IOP; LOIN high steers ai to IOP and bi to ION.
XSI1 ION LOIP ai VSS sg13_lv_nmos w=41.6u l=0.2u ng=16
XSI2 IOP LOIP bi VSS sg13_lv_nmos w=41.6u l=0.2u ng=16
XSI3 IOP LOIN ai VSS sg13_lv_nmos w=41.6u l=0.2u ng=16
XSI4 ION LOIN bi VSS sg13_lv_nmos w=41.6u l=0.2u ng=16
* R_L = 2 units in series = 800 ohm per side: 0.24 V drop at 300 uA
XRLIP1 VDD  rlip VSS rppd w=2u l=2.825u
XRLIP2 rlip IOP  VSS rppd w=2u l=2.825u
XRLIN1 VDD  rlin VSS rppd w=2u l=2.825u
XRLIN2 rlin ION  VSS rppd w=2u l=2.825u
* C_1 = 2 x 1.25 pF (28.7 um squares) cross-connected: first pole 1/(2 pi 2 R_L C_1) ~40 MHz
XC1IA IOP ION cap_cmim w=28.7u l=28.7u
XC1IB ION IOP cap_cmim w=28.7u l=28.7u

* ---------------------------------------------------------------- Q cell (same as I)
XTQ1 sq1 IBPSD VSS VSS sg13_lv_nmos w=48.9u l=0.5u ng=30
XTQ2 sq2 IBPSD VSS VSS sg13_lv_nmos w=48.9u l=0.5u ng=30
XMQ1 aq gp sq1 VSS sg13_lv_nmos w=26.1u l=0.2u ng=30
XMQ2 bq gn sq2 VSS sg13_lv_nmos w=26.1u l=0.2u ng=30
XRDQ1 sq1  rdq1 VSS rppd w=2u l=2.825u
XRDQ2 rdq1 rdq2 VSS rppd w=2u l=2.825u
XRDQ3 rdq2 rdq3 VSS rppd w=2u l=2.825u
XRDQ4 rdq3 rdq4 VSS rppd w=2u l=2.825u
XRDQ5 rdq4 rdq5 VSS rppd w=2u l=2.825u
XRDQ6 rdq5 sq2  VSS rppd w=2u l=2.825u
XRDQ7 rdq5 sq2  VSS rppd w=2u l=2.825u
XSQ1 QON LOQP aq VSS sg13_lv_nmos w=41.6u l=0.2u ng=16
XSQ2 QOP LOQP bq VSS sg13_lv_nmos w=41.6u l=0.2u ng=16
XSQ3 QOP LOQN aq VSS sg13_lv_nmos w=41.6u l=0.2u ng=16
XSQ4 QON LOQN bq VSS sg13_lv_nmos w=41.6u l=0.2u ng=16
XRLQP1 VDD  rlqp VSS rppd w=2u l=2.825u
XRLQP2 rlqp QOP  VSS rppd w=2u l=2.825u
XRLQN1 VDD  rlqn VSS rppd w=2u l=2.825u
XRLQN2 rlqn QON  VSS rppd w=2u l=2.825u
XC1QA QOP QON cap_cmim w=28.7u l=28.7u
XC1QB QON QOP cap_cmim w=28.7u l=28.7u
.ends lockin_psd_pair
