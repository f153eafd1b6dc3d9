* lockin_top_lo: the gorse-lockin channel with its own LO generator (a parent cell)
* Decks .include this file after lockin_top.spice.
.subckt lockin_top_lo VDD VSS RFP RFN CKP CKN SYNCB IBIAS OIP OIN OQP OQN
+ OSI0 OSI1 OSI2 OSI3 OSI4 OSQ0 OSQ1 OSQ2 OSQ3 OSQ4 GT0 GT1 GT2 GT3
XLO VDD VSS CKP CKN SYNCB LOIP LOIN LOQP LOQN lockin_lo
XCH VDD VSS RFP RFN LOIP LOIN LOQP LOQN IBIAS OIP OIN OQP OQN
+ OSI0 OSI1 OSI2 OSI3 OSI4 OSQ0 OSQ1 OSQ2 OSQ3 OSQ4 GT0 GT1 GT2 GT3 lockin_top
* Estimated LO wire loads (no layout yet): lockin_lo is to sit beside the pair,
* about 50 um of Metal2-3 at 0.2 fF/um to each LO pin, equal on all four.
CWLOIP LOIP VSS 10f
CWLOIN LOIN VSS 10f
CWLOQP LOQP VSS 10f
CWLOQN LOQN VSS 10f
.ends lockin_top_lo
