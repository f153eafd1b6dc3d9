* LO of the architecture's LO interface (R5), for every bench.
* Four rail-to-rail phases, each pair (LOIP/LOIN, LOQP/LOQN) overlapping high
* (make-before-break) and crossing at 0.8 VDD, the Q pair a quarter period
* after the I pair. Each edge is a tanh of a cosine, so the sources have no
* breakpoints and the step follows the circuit. The 20-80 % time is 0.6*tr_lo
* (30 ps), and the 50 % points sit where a linear ramp of tr_lo would put
* them: LOIP rises at 0.5*tr_lo and falls at t_lo/2 + 1.1*tr_lo.
* The swing follows node vdd, so a ramping supply ramps the LO with it.
* LOIP is held high until t_lo/4, so at t = 0 LOIP and LOQN are high, LOIN is
* within 1 % of VDD (its fall just begun) and LOQP is low: every tail conducts
* in the operating point.
* Each phase is driven through 50 ohm into its pin.
* Needs: .param f_lo (Hz) and node vdd in the deck. Pins driven: loip, loin, loqp, loqn.
.param tr_lo = 50p
.param t_lo = {1/f_lo}
.param w_lo = {6.283185307179586*f_lo}
* edge slope for a 20-80 % time of 0.6*tr_lo, and the level that puts the crossing at 0.8 VDD
.param k_lo = {1.386294/(w_lo*cos(0.3*w_lo*tr_lo)*0.6*tr_lo)}
.param c_lo = {-sin(0.3*w_lo*tr_lo)}
bloip loip_s 0 v = time < t_lo/4 ? v(vdd) : v(vdd)*(0.5 + 0.5*tanh(k_lo*(cos(w_lo*(time - t_lo/4 - 0.8*tr_lo)) - c_lo)))
bloin loin_s 0 v = v(vdd)*(0.5 + 0.5*tanh(k_lo*(cos(w_lo*(time - 3*t_lo/4 - 0.8*tr_lo)) - c_lo)))
bloqp loqp_s 0 v = v(vdd)*(0.5 + 0.5*tanh(k_lo*(cos(w_lo*(time - t_lo/2 - 0.8*tr_lo)) - c_lo)))
bloqn loqn_s 0 v = v(vdd)*(0.5 + 0.5*tanh(k_lo*(cos(w_lo*(time - 0.8*tr_lo)) - c_lo)))
rloip loip_s loip 50
rloin loin_s loin 50
rloqp loqp_s loqp 50
rloqn loqn_s loqn 50
