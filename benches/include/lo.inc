* LO of the architecture's LO interface (R5), for every bench.
* Four rail-to-rail phases, each pair (LOIP/LOIN, LOQP/LOQN) overlapping high
* (make-before-break): a falling edge starts 0.6*tr after the other phase's
* rising edge, so the two cross at 0.8*VDD. tr is the 0-100 % ramp; 20-80 % is
* 0.6*tr, 30 ps for tr = 50 ps. The Q pair lags the I pair by a quarter period.
* At t = 0 LOIP, LOIN (in overlap) and LOQN are high, LOQP low, so the
* operating point has every tail conducting.
* Each phase is driven through 50 ohm into its pin.
* Needs: .param f_lo (Hz) in the deck. Ramps: tr_lo = 50 ps. Pins driven: loip, loin, loqp, loqn.
.param tr_lo = 50p
.param t_lo = {1/f_lo}
vloip loip_s 0 pulse({vdd} 0 {t_lo/2+0.6*tr_lo} {tr_lo} {tr_lo} {t_lo/2-1.6*tr_lo} {t_lo})
vloin loin_s 0 pulse({vdd} 0 {0.6*tr_lo} {tr_lo} {tr_lo} {t_lo/2-1.6*tr_lo} {t_lo})
vloqp loqp_s 0 pulse(0 {vdd} {t_lo/4} {tr_lo} {tr_lo} {t_lo/2-0.4*tr_lo} {t_lo})
vloqn loqn_s 0 pulse({vdd} 0 {t_lo/4+0.6*tr_lo} {tr_lo} {tr_lo} {t_lo/2-1.6*tr_lo} {t_lo})
rloip loip_s loip 50
rloin loin_s loin 50
rloqp loqp_s loqp 50
rloqn loqn_s loqn 50
