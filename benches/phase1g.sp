* phase1g: magnitude variation over eight input phases at 1 GHz, 25 mV
* Detector pair with its real next stage (benches/include/pair.inc). One
* transient of nine windows: window 0 with no input, windows 1..8 at phases
* 0, 45, .. 315 deg. Each window is 30 ns of settling and 200 LO periods that
* lockin.post averages; the node win carries the window number, and the
* zero-input outputs are subtracted.
.param f_lo = 1e9
.param f_rf = 1e9
.param tw = 230n
.include $ROOT/benches/include/pair.inc

* WINDOWS AND CARRIER
vwin win 0 pwl(0 0 {tw} 0 {tw+10p} 1 {2*tw} 1 {2*tw+10p} 2 {3*tw} 2 {3*tw+10p} 3
+ {4*tw} 3 {4*tw+10p} 4 {5*tw} 4 {5*tw+10p} 5 {6*tw} 5 {6*tw+10p} 6 {7*tw} 6
+ {7*tw+10p} 7 {8*tw} 7 {8*tw+10p} 8)
vamp amp 0 pwl(0 0 {tw} 0 {tw+10p} 25m)
brfp rfp_s 0 v = v(amp)/2*sin(2*pi*f_rf*time + (v(win)-1)*pi/4)
brfn rfn_s 0 v = -v(amp)/2*sin(2*pi*f_rf*time + (v(win)-1)*pi/4)
rrfp rfp_s rfp 50
rrfn rfn_s rfn 50

* KLU and a 20 ps step limit: the smooth LO sets no breakpoints, so the
* step limit sets the timepoints. At 20 ps phase_var_pct reads about 0.12
* high on the symmetric pair (0.144 against 0.020 at 10 ps, tt), a 2phi
* error; 10 ps costs twice the CPU (doc/failures.md, CI time 5)
.option reltol=2e-3 klu
.control
set num_threads=1
save v(win) v(iop) v(ion) v(qop) v(qon)
tran 20p 2.07u 0 20p
wrdata phase1g.txt v(win) v(iop,ion) v(qop,qon)
.endc
.end
