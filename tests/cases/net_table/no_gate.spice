* two cells whose gate gn has no capacitor
.subckt pair LOIP LOIN LOQP LOQN IOP ION QOP QON
X0 ai gp si1 VSS sg13_lv_nmos w=1u l=0.2u
Cw0 LOIP VSS 10f
Cw1 LOQP VSS 10f
Cw2 LOIP LOIN 2f
Cw3 LOQP LOQN 2f
Cw4 LOIN VSS 8f
Cw5 LOQN VSS 8f
Cw6 IOP VSS 50f
Cw7 QOP VSS 50f
Cw8 IOP LOIP 1f
Cw9 QOP LOQP 1f
Cw10 ION VSS 51f
Cw11 QON VSS 51f
Cw12 ai gp 2f
Cw13 aq gp 2f
Cw14 ai VSS 40f
Cw15 aq vss 40f
Cw18 bi VSS 40f
Cw19 bq VSS 40f
Cw20 si1 VSS 45f
Cw21 sq1 VSS 45f
Cw22 si2 VSS 45f
Cw23 sq2 VSS 45f
Cw24 si1 gp 1e-15
+ 
Cw25 sq1 gp 1.0e-15
.ends pair
