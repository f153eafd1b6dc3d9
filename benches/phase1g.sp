* phase1g: magnitude variation over eight input phases at 1 GHz, 25 mV
* Detector pair with its real next stage (benches/include/pair.inc). One
* transient of nine windows: window 0 with no input, windows 1..8 at phases
* 0, 45, .. 315 deg. Each window is 30 ns of settling and 200 LO periods that
* lockin.post averages; the node win carries the window number, and the
* zero-input outputs are subtracted.
.param f_lo = 1e9
.param f_rf = 1e9
.param tw = 230n
.include $ROOT/benches/include/lo.inc
.include $ROOT/benches/include/pair.inc

* WINDOWS AND CARRIER
* The window number, amplitude and phase change without breakpoints: a
* breakpoint restarts the step and moves the time grid against the LO
* edges, differently in each window. Phase and amplitude move as tanh steps
* of 0.2 ns, well inside each window's 30 ns of settling. Each step is centred
* on a window's end, and the outputs' pole (R_L C_1, about 4 ns) keeps its
* early tail out of the ending window's average (estimate: under 0.001 %).
.param tr_win = 0.2n
bwin win 0 v = min(floor(time/tw), 8)
bamp amp 0 v = 12.5m*(1 + tanh((time - tw)/tr_win))
bph ph 0 v = 0.5*(7 + tanh((time - 2*tw)/tr_win) + tanh((time - 3*tw)/tr_win) + tanh((time - 4*tw)/tr_win)
+ + tanh((time - 5*tw)/tr_win) + tanh((time - 6*tw)/tr_win) + tanh((time - 7*tw)/tr_win) + tanh((time - 8*tw)/tr_win))
brfp rfp_s 0 v = v(amp)/2*sin(2*pi*f_rf*time + (v(ph)-1)*pi/4)
brfn rfn_s 0 v = -v(amp)/2*sin(2*pi*f_rf*time + (v(ph)-1)*pi/4)
rrfp rfp_s rfp 50
rrfn rfn_s rfn 50

* KLU, a step of an eighth of a quarter LO period, and chgtol 1e-13. Every I
* edge and its Q edge a quarter period later then fall on the same place of the
* time grid, so the step's error is alike in both cells; at 20 ps the Q edges
* fell half a step off the I edges' places, and phase_var read a 2phi error of
* about 0.12 % (doc/failures.md, CI time 5 and 7). Keep chgtol at 1e-13: at the
* default the truncation test cut steps of 25 ps and moved the grid, and with
* it the step stays at its limit on the whole run.
.option reltol=2e-3 klu chgtol=1e-13
.control
set num_threads=1
save v(win) v(iop) v(ion) v(qop) v(qon)
tran 31.25p 2.07u 0 31.25p
wrdata phase1g.txt v(win) v(iop,ion) v(qop,qon)
.endc
.end
