* renumbered pair: devices X0.., drain and source of some exchanged, R_D as 5 + 2 parallel units
.subckt lockin_psd_pair VDD VSS RFP RFN LOIP LOIN LOQP LOQN IOP ION QOP QON IBPSD
X0 si1 gp ai VSS sg13_lv_nmos w=26.1u l=0.2u ng=30
X1 bi gn si2 VSS sg13_lv_nmos w=26.1u l=0.2u ng=30
X2 sq1 gp aq VSS sg13_lv_nmos w=26.1u l=0.2u ng=30
X3 bq gn sq2 VSS sg13_lv_nmos w=26.1u l=0.2u ng=30
X4 ION LOIP ai VSS sg13_lv_nmos w=41.6u l=0.2u ng=16
X5 ai LOIN IOP VSS sg13_lv_nmos w=41.6u l=0.2u
+ ng=16
X6 IOP LOIP bi VSS sg13_lv_nmos w=41.6u l=0.2u ng=16
X7 gp RFP cap_cmim w=51.5u l=51.5u
X8 VCMRF gp VSS rppd w=1u l=19.16u
X9 VDD n_1 VSS rppd w=2u l=2.825u
X10 IOP n_1 VSS rppd w=2u l=2.825u
X11 VDD VDD VSS rppd w=2u l=2.825u
X12 si1 n_2 VSS rppd w=2u l=2.825u
X13 n_2 n_3 VSS rppd w=2u l=2.825u
X14 n_4 n_3 VSS rppd w=2u l=2.825u
X15 n_4 n_5 VSS rppd w=2u l=2.825u
X16 n_5 n_6 VSS rppd w=2u l=2.825u
X17 n_6 si2 VSS rppd w=2u l=2.825u
X18 si2 n_6 VSS rppd w=2u l=2.825u
X19 xr VSS VSS rppd w=0.5u l=40.3u
.ends lockin_psd_pair
