* lockin_top: the gorse-lockin quadrature receive channel (a parent cell).
* Detector pair -> offset DAC on each detector output pair -> Gm-C biquad per
* channel; one bias block hands out every current and the CM reference.
* Trim codes are static CMOS levels from the host's trim register:
* OSI4..0 / OSQ4..0 offset codes (15 = zero), GT3..0 gain code (8 = mid).
* Decks .include this file; it is not listed as a cell (a listed parent hides
* its children's layout).
.subckt lockin_top VDD VSS RFP RFN LOIP LOIN LOQP LOQN IBIAS OIP OIN OQP OQN
+ OSI0 OSI1 OSI2 OSI3 OSI4 OSQ0 OSQ1 OSQ2 OSQ3 OSQ4 GT0 GT1 GT2 GT3
XPSD VDD VSS RFP RFN LOIP LOIN LOQP LOQN IOP ION QOP QON IBPSD lockin_psd_pair
XDACI VDD VSS IOP ION OSI0 OSI1 OSI2 OSI3 OSI4 IBUI lockin_dac
XDACQ VDD VSS QOP QON OSQ0 OSQ1 OSQ2 OSQ3 OSQ4 IBUQ lockin_dac
XBQI VDD VSS IOP ION OIP OIN IBFI IBGI VCMREF lockin_biquad
XBQQ VDD VSS QOP QON OQP OQN IBFQ IBGQ VCMREF lockin_biquad
XBIAS VDD VSS IBIAS GT0 GT1 GT2 GT3 IBPSD IBUI IBUQ IBFI IBFQ IBGI IBGQ VCMREF lockin_bias
* Estimated wire loads of the nets between blocks (no layout yet): about
* 0.2 fF/um of Metal2-3 to substrate; detector outputs ~150 um to the DAC and
* biquad, bias lines and VCMREF ~300 um across the macro.
CWIOP IOP VSS 30f
CWION ION VSS 30f
CWQOP QOP VSS 30f
CWQON QON VSS 30f
CWPSD IBPSD VSS 60f
CWUI IBUI VSS 60f
CWUQ IBUQ VSS 60f
CWFI IBFI VSS 60f
CWFQ IBFQ VSS 60f
CWGI IBGI VSS 60f
CWGQ IBGQ VSS 60f
CWCM VCMREF VSS 60f
.ends lockin_top
