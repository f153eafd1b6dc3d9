* lockin_psd_pair: matched I/Q Gilbert-cell detector pair (placeholder, being sized)
.subckt lockin_psd_pair VDD VSS RFP RFN LOIP LOIN LOQP LOQN IOP ION QOP QON IBPSD
* ---- bias: IBPSD 10 uA in, cascoded diode, replica VCMRF ----
XMB  nd   IBPSD VSS VSS sg13_lv_nmos w=1.67u l=0.5u ng=1
XMCB IBPSD VCMRF nd VSS sg13_lv_nmos w=0.88u l=0.2u ng=1
XMRN nr   IBPSD VSS VSS sg13_lv_nmos w=1.67u l=0.5u ng=1
XMCN npd  VCMRF nr VSS sg13_lv_nmos w=0.88u l=0.2u ng=1
XMPD npd  npd VDD VDD sg13_lv_pmos w=17.8u l=1u ng=4
XMPR VCMRF npd VDD VDD sg13_lv_pmos w=17.8u l=1u ng=4
XMRF VCMRF VCMRF xr VSS sg13_lv_nmos w=0.88u l=0.2u ng=1
XRR  xr VSS VSS rppd w=0.5u l=48.68u
XCB  IBPSD VSS cap_cmim w=25.8u l=25.8u
XCV  VCMRF VSS cap_cmim w=25.8u l=25.8u
* ---- shared input ----
XCCP GP RFP cap_cmim w=51.6u l=51.6u
XCCN GN RFN cap_cmim w=51.6u l=51.6u
CBP RFP VSS 120f
CBN RFN VSS 120f
XRBP GP VCMRF VSS rppd w=1u l=19.19u
XRBN GN VCMRF VSS rppd w=1u l=19.19u
CWGP GP VSS 5f
CWGN GN VSS 5f
* ---- I cell ----
XTI1 si1 IBPSD VSS VSS sg13_lv_nmos w=50.1u l=0.5u ng=30
XTI2 si2 IBPSD VSS VSS sg13_lv_nmos w=50.1u l=0.5u ng=30
XMI1 ai GP si1 VSS sg13_lv_nmos w=26.4u l=0.2u ng=30
XMI2 bi GN si2 VSS sg13_lv_nmos w=26.4u l=0.2u ng=30
XRDI1 si1 rdi1 VSS rppd w=2u l=2.834u
XRDI2 rdi1 rdi2 VSS rppd w=2u l=2.834u
XRDI3 rdi2 rdi3 VSS rppd w=2u l=2.834u
XRDI4 rdi3 rdi4 VSS rppd w=2u l=2.834u
XRDI5 rdi4 rdi5 VSS rppd w=2u l=2.834u
XRDI6 rdi5 si2 VSS rppd w=2u l=2.834u
XRDI7 rdi5 si2 VSS rppd w=2u l=2.834u
XSI1 ION LOIP ai VSS sg13_lv_nmos w=41.6u l=0.2u ng=16
XSI2 IOP LOIP bi VSS sg13_lv_nmos w=41.6u l=0.2u ng=16
XSI3 IOP LOIN ai VSS sg13_lv_nmos w=41.6u l=0.2u ng=16
XSI4 ION LOIN bi VSS sg13_lv_nmos w=41.6u l=0.2u ng=16
XRLIP1 VDD rlip VSS rppd w=2u l=2.834u
XRLIP2 rlip IOP VSS rppd w=2u l=2.834u
XRLIN1 VDD rlin VSS rppd w=2u l=2.834u
XRLIN2 rlin ION VSS rppd w=2u l=2.834u
XC1IA IOP ION cap_cmim w=28.8u l=28.8u
XC1IB ION IOP cap_cmim w=28.8u l=28.8u
CB1IA ION VSS 37.5f
CB1IB IOP VSS 37.5f
* ---- Q cell ----
XTQ1 sq1 IBPSD VSS VSS sg13_lv_nmos w=50.1u l=0.5u ng=30
XTQ2 sq2 IBPSD VSS VSS sg13_lv_nmos w=50.1u l=0.5u ng=30
XMQ1 aq GP sq1 VSS sg13_lv_nmos w=26.4u l=0.2u ng=30
XMQ2 bq GN sq2 VSS sg13_lv_nmos w=26.4u l=0.2u ng=30
XRDQ1 sq1 rdq1 VSS rppd w=2u l=2.834u
XRDQ2 rdq1 rdq2 VSS rppd w=2u l=2.834u
XRDQ3 rdq2 rdq3 VSS rppd w=2u l=2.834u
XRDQ4 rdq3 rdq4 VSS rppd w=2u l=2.834u
XRDQ5 rdq4 rdq5 VSS rppd w=2u l=2.834u
XRDQ6 rdq5 sq2 VSS rppd w=2u l=2.834u
XRDQ7 rdq5 sq2 VSS rppd w=2u l=2.834u
XSQ1 QON LOQP aq VSS sg13_lv_nmos w=41.6u l=0.2u ng=16
XSQ2 QOP LOQP bq VSS sg13_lv_nmos w=41.6u l=0.2u ng=16
XSQ3 QOP LOQN aq VSS sg13_lv_nmos w=41.6u l=0.2u ng=16
XSQ4 QON LOQN bq VSS sg13_lv_nmos w=41.6u l=0.2u ng=16
XRLQP1 VDD rlqp VSS rppd w=2u l=2.834u
XRLQP2 rlqp QOP VSS rppd w=2u l=2.834u
XRLQN1 VDD rlqn VSS rppd w=2u l=2.834u
XRLQN2 rlqn QON VSS rppd w=2u l=2.834u
XC1QA QOP QON cap_cmim w=28.8u l=28.8u
XC1QB QON QOP cap_cmim w=28.8u l=28.8u
CB1QA QON VSS 37.5f
CB1QB QOP VSS 37.5f
.ends lockin_psd_pair
