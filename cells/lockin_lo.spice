* lockin_lo: LO quadrature generator of gorse-lockin, static CMOS
.subckt lockin_lo VDD VSS CKP CKN SYNCB LOIP LOIN LOQP LOQN

* ---- CLOCK RECEIVER ----
* Each side inverts its own pin and the cross-coupled pairs hold the two sides
* complementary, so an edge of cp/cn follows the crossing of CKP and CKN. A skew
* between the pins then moves both clock edges alike and leaves the quadrature.
* P/N 2.75, between 2.5 and 3, where 5 ps of skew on either pin moves the quadrature
* least (sizing/size_lo.py: 0.04 deg at 2.5, 0.06 at 2.75, 0.10 at 3, 0.20 at 2, 0.24 at 4)
XR1PN rp CKP VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XR1PP rp CKP VDD VDD sg13_lv_pmos w=1.65u l=0.13u ng=1
XR1NN rn CKN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XR1NP rn CKN VDD VDD sg13_lv_pmos w=1.65u l=0.13u ng=1
* cross-coupling at half strength: pulls the sides together without holding them
XX1PN rp rn VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XX1PP rp rn VDD VDD sg13_lv_pmos w=0.825u l=0.13u ng=1
XX1NN rn rp VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XX1NP rn rp VDD VDD sg13_lv_pmos w=0.825u l=0.13u ng=1
* drives each clock line's gates: 12u of divider, 5.5u of retimer
XR2PN cp rp VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XR2PP cp rp VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1
XR2NN cn rn VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XR2NP cn rn VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1
XX2PN cp cn VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XX2PP cp cn VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XX2NN cn cp VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XX2NP cn cp VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1

* ---- SYNCB RETIMING ----
* Master transparent while cp is low, slave while cp is high, so hold takes SYNCB
* inverted at the rising edge of cp. Minimum master: SYNCB has half a clock period
* of setup. Each clock line sees one NMOS and one PMOS gate of each size, so the
* retimer loads cp and cn alike (a 2u slave on cp alone cost -0.48 deg of quadrature).
XSM1 smb SYNCB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XSM2 sma cn smb VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XSM3 sma cp smc VDD sg13_lv_pmos w=1u l=0.13u ng=1
XSM4 smc SYNCB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XSM5 sm sma VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XSM6 sm sma VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XSM7 smd sm VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XSM8 sma cp smd VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XSM9 sma cn sme VDD sg13_lv_pmos w=1u l=0.13u ng=1
XSM10 sme sm VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* 2u slave: hold falls within half a 2 GHz period of cp rising at ss_cold
XSS1 ssb sm VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSS2 hold cp ssb VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSS3 hold cn ssc VDD sg13_lv_pmos w=2u l=0.13u ng=1
XSS4 ssc sm VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XSS5 run hold VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XSS6 run hold VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XSS7 ssd run VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XSS8 hold cn ssd VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSS9 hold cp sse VDD sg13_lv_pmos w=2u l=0.13u ng=1
XSS10 sse run VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* ---- HOLD ----
* While hold is high the I latch is forced to 1 and the Q latch to 0, the state
* the loop has just after a rising edge of cp, so a release during the next high
* phase of cp changes no input of the transparent I latch. Each forced node also
* carries an off device of the other type, so all four latch nodes see the same
* drain load.
* fr is a buffer of its own, so the loop nodes hold and run stay light; the Q
* latch's forces are off before cn rises after the retiming edge at every corner
XBF1 fr hold VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XBF2 fr hold VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
* force devices hold the latch nodes against the clocked stacks (two 2u or 4u in
* series): in a transparent half period the forced Q node rises to 0.45 V at tt, under
* the NAND's threshold (make lo-static), and lo_sync holds at every corner
XF1P q1 fr VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
XF1N q1 VSS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XF2N q1b hold VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XF2P q1b VDD VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
XF3N q2 hold VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XF3P q2 VDD VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
XF4P q2b fr VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
XF4N q2b VSS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* ---- DIVIDER ----
* I latch transparent while cp is high, Q latch while cn is high. Clock devices sit
* next to the output, so an opening clock finds the data device's node charged.
* Each clock line sees two NMOS and two PMOS gates of the divider.
* 2u/4u stacks: a latch output settles well before the other latch opens, so its
* clock to q hardly depends on the clock's duty (sizing/size_lo.py: 51 % duty moves
* the quadrature 1.68 deg of the ideal 1.80 at 2u/4u, 1.39 deg at 1.5u/3u)
XL1A1 q1 cp l1a VSS sg13_lv_nmos w=2u l=0.13u ng=1
XL1A2 l1a q2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XL1A3 q1 cn l1b VDD sg13_lv_pmos w=4u l=0.13u ng=1
XL1A4 l1b q2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XL1B1 q1b cp l1c VSS sg13_lv_nmos w=2u l=0.13u ng=1
XL1B2 l1c q2b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XL1B3 q1b cn l1d VDD sg13_lv_pmos w=4u l=0.13u ng=1
XL1B4 l1d q2b VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
* keeper: L 0.26 and under a sixth of the stack's drive, so the clocked stage wins at ss_cold
XK1N1 q1 q1b VSS VSS sg13_lv_nmos w=0.3u l=0.26u ng=1
XK1P1 q1 q1b VDD VDD sg13_lv_pmos w=0.6u l=0.26u ng=1
XK1N2 q1b q1 VSS VSS sg13_lv_nmos w=0.3u l=0.26u ng=1
XK1P2 q1b q1 VDD VDD sg13_lv_pmos w=0.6u l=0.26u ng=1
XL2A1 q2 cn l2a VSS sg13_lv_nmos w=2u l=0.13u ng=1
XL2A2 l2a q1b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XL2A3 q2 cp l2b VDD sg13_lv_pmos w=4u l=0.13u ng=1
XL2A4 l2b q1b VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XL2B1 q2b cn l2c VSS sg13_lv_nmos w=2u l=0.13u ng=1
XL2B2 l2c q1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XL2B3 q2b cp l2d VDD sg13_lv_pmos w=4u l=0.13u ng=1
XL2B4 l2d q1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XK2N1 q2 q2b VSS VSS sg13_lv_nmos w=0.3u l=0.26u ng=1
XK2P1 q2 q2b VDD VDD sg13_lv_pmos w=0.6u l=0.26u ng=1
XK2N2 q2b q2 VSS VSS sg13_lv_nmos w=0.3u l=0.26u ng=1
XK2P2 q2b q2 VDD VDD sg13_lv_pmos w=0.6u l=0.26u ng=1

* ---- OVERLAP AND DRIVERS ----
* Cross-coupled NANDs let a pin's node fall only after the other pin's node has
* risen, so the pins of a pair overlap high and cross near VDD. A pin's edge starts
* from a falling latch output, an NMOS path clocked by cp for I and by cn for Q.
* I pair
* NAND 2u/2u: a light load on the latch outputs (3u/3u: 1.52 deg of 1.80 at 51 % duty)
XAI1 ai q1b ai1 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XAI2 ai1 bi VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XAI3 ai q1b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XAI4 ai bi VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XBI1 bi q1 bi1 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XBI2 bi1 ai VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XBI3 bi q1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XBI4 bi ai VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
* taper of 2 to 3 per stage into the pin (99 fF effective): 20-80 % edges of 35 ps at tt,
* 50 ps at ss_cold, 28 ps at ff_hot, within 1.4 mA with everything at 1 GHz
XDIP1 dip ai VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
XDIP2 dip ai VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
XDIP3 LOIP dip VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4
XDIP4 LOIP dip VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8
XDIN1 din bi VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
XDIN2 din bi VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
XDIN3 LOIN din VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4
XDIN4 LOIN din VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8
* Q pair
XAQ1 aq q2b aq1 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XAQ2 aq1 bq VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XAQ3 aq q2b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XAQ4 aq bq VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XBQ1 bq q2 bq1 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XBQ2 bq1 aq VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XBQ3 bq q2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XBQ4 bq aq VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XDQP1 dqp aq VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
XDQP2 dqp aq VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
XDQP3 LOQP dqp VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4
XDQP4 LOQP dqp VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8
XDQN1 dqn bq VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
XDQN2 dqn bq VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
XDQN3 LOQN dqn VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4
XDQN4 LOQN dqn VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8
.ends lockin_lo
