* phase1g: magnitude variation over eight input phases at 1 GHz, 25 mV,
* at the detector outputs of the channel (the detector pair loaded by its
* DACs, biquads and bias). One transient of nine windows of 250 ns: window 0
* with no input, windows 1..8 at phases 0, 45, .. 315 deg; each window is 50 ns
* of settling and 200 LO periods that lockin.post averages. The node `win`
* carries the window number; the zero-input outputs are subtracted.
.param f_lo = 1e9
.param f_rf = 1e9
.param osi_code = 15
.param osq_code = 15
.param tw = 250n
.include $ROOT/benches/include/top.inc
vwin win 0 pwl(0 0 {tw} 0 {tw+10p} 1 {2*tw} 1 {2*tw+10p} 2 {3*tw} 2 {3*tw+10p} 3
+ {4*tw} 3 {4*tw+10p} 4 {5*tw} 4 {5*tw+10p} 5 {6*tw} 5 {6*tw+10p} 6 {7*tw} 6
+ {7*tw+10p} 7 {8*tw} 7 {8*tw+10p} 8)
vamp amp 0 pwl(0 0 {tw} 0 {tw+10p} 25m)
brfp rfp_s 0 v = v(amp)/2*sin(2*pi*f_rf*time + (v(win)-1)*pi/4)
brfn rfn_s 0 v = -v(amp)/2*sin(2*pi*f_rf*time + (v(win)-1)*pi/4)
rrfp rfp_s rfp 50
rrfn rfn_s rfn 50
.option reltol=1e-3
.control
set num_threads=1
save v(win) v(xdut.iop) v(xdut.ion) v(xdut.qop) v(xdut.qon)
tran 25p 2.25u 0 25p
wrdata phase1g.txt v(win) v(xdut.iop,xdut.ion) v(xdut.qop,xdut.qon)
.endc
.end
