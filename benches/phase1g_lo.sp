* phase1g_lo: magnitude variation over eight input phases at 1 GHz, 25 mV, LO from lockin_lo
* The fixture of phase1g (benches/include/pair.inc) with lockin_lo on the pair's
* LO nets, clocked at 2 GHz by the bench clock of ck.inc. Windows, carrier and
* averaging are those of phase1g: window 0 with no input, windows 1..8 at phases
* 0, 45, .. 315 deg, each 30 ns of settling and 200 LO periods.
.param f_lo = 1e9
.param f_rf = 1e9
.param tw = 230n

* CLOCK AND SYNC
* SYNCB is launched on the CKP fall at 4.5 clock periods, as a host flip-flop
* clocked on that edge would, so the LO runs from about 4 ns on, 26 ns before
* window 0's average starts.
.param f_ck = {2*f_lo}
.param duty_ck = 0.5
.param skew_p = 0
.param skew_n = 0
.param t_sync = 2.25n
.include $ROOT/benches/include/ck.inc
.include $ROOT/benches/include/pair.inc
xlo vdd 0 ckp ckn syncb loip loin loqp loqn lockin_lo
* start in hold: the retimer's slave is opaque while CKP is low, so the deck
* states its state; the forces then set the divider
.ic v(xlo.hold)={vdd} v(xlo.run)=0

* WINDOWS AND CARRIER
* As in phase1g: smooth sources with no breakpoints, steps of 0.2 ns centred on
* the windows' ends.
.param tr_win = 0.2n
bwin win 0 v = min(floor(time/tw), 8)
bamp amp 0 v = 12.5m*(1 + tanh((time - tw)/tr_win))
bph ph 0 v = 0.5*(7 + tanh((time - 2*tw)/tr_win) + tanh((time - 3*tw)/tr_win) + tanh((time - 4*tw)/tr_win)
+ + tanh((time - 5*tw)/tr_win) + tanh((time - 6*tw)/tr_win) + tanh((time - 7*tw)/tr_win) + tanh((time - 8*tw)/tr_win))
brfp rfp_s 0 v = v(amp)/2*sin(2*pi*f_rf*time + (v(ph)-1)*pi/4)
brfn rfn_s 0 v = -v(amp)/2*sin(2*pi*f_rf*time + (v(ph)-1)*pi/4)
rrfp rfp_s rfp 50
rrfn rfn_s rfn 50

* KLU, a step of an eighth of a quarter LO period, and chgtol 1e-13. The clock's
* edges come every quarter LO period, so each LO edge, I or Q, falls on the same
* place of the time grid as long as the step stays at its limit; with chgtol
* 1e-13 the step control rejects at most two steps a run at tt and ss_cold. At
* 41.7 ps and the default chgtol it cut the step at nearly every LO edge, and
* phase_var read 0.54 % (doc/failures.md).
.option reltol=2e-3 klu chgtol=1e-13
.control
set num_threads=1
save v(win) v(iop) v(ion) v(qop) v(qon)
tran 31.25p 2.07u 0 31.25p
wrdata phase1g_lo.txt v(win) v(iop,ion) v(qop,qon)
.endc
.end
