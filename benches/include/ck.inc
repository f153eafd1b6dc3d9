* Complementary clock CKP/CKN at f_ck and the SYNCB release, each through 50 ohm.
* Edges are tanh steps with no breakpoints, so the step follows the circuit. The
* 20-80 % time is 30 ps; duty_ck sets where CKP and CKN cross (0.5: equal halves),
* skew_p and skew_n delay one pin alone. SYNCB rises at t_sync.
* The clock starts at its rails, CKP low and CKN high, and its first edge is CKP
* rising at t_ck: a clock that started at mid-rail left the receiver and the
* latches at their trip points, and the operating point to ngspice's transient
* fallback. The start term pushes the tanh argument down until t_st, in the
* middle of the first low half, and is under 1e-12 by the first edge. The retimer's
* slave is opaque while CKP is low, so a deck with lockin_lo states it in hold
* with .ic.
* Needs: .param f_ck, duty_ck, skew_p, skew_n, t_sync and node vdd in the deck.
.param t_ck = {1/f_ck}
.param w_ck = {6.283185307179586*f_ck}
.param c_ck = {sin(3.141592653589793*(0.5 - duty_ck))}
.param k_ck = {1.386294/(w_ck*cos(asin(c_ck))*30p)}
.param k_sy = {1.386294/30p}
.param t_st = {0.75*t_ck}
.param k_st = {60/t_ck}
bckp ckp_s 0 v = v(vdd)*(0.5 + 0.5*tanh(k_ck*(sin(w_ck*(time - skew_p)) - c_ck
+ - 2*(1 - tanh(k_st*(time - t_st))))))
bckn ckn_s 0 v = v(vdd)*(0.5 - 0.5*tanh(k_ck*(sin(w_ck*(time - skew_n)) - c_ck
+ - 2*(1 - tanh(k_st*(time - t_st))))))
bsyncb syncb_s 0 v = v(vdd)*(0.5 + 0.5*tanh(k_sy*(time - t_sync)))
rckp ckp_s ckp 50
rckn ckn_s ckn 50
rsyncb syncb_s syncb 50
