* settling: the magnitude after a 10 to 25 mV step of a 50 MHz carrier
* (LO 50 MHz, input phase 30 deg), step at 1 us, record to 2.2 us. The
* outputs go to settling.txt; lockin.post settles the magnitude, ripple
* removed over one LO period, to 1 % of the step and prints settle_us.
.param f_lo = 50e6
.param f_rf = 50e6
.param t_step = 1u
.param osi_code = {osi_trim}
.param osq_code = {osq_trim}
.include $ROOT/benches/include/top.inc
* carrier with a stepped amplitude (bench source): 10 mV, then 25 mV at t_step
vamp amp 0 pwl(0 10m {t_step} 10m {t_step+1n} 25m)
brfp rfp_s 0 v = v(amp)/2*sin(2*pi*f_rf*time + pi/6)
brfn rfn_s 0 v = -v(amp)/2*sin(2*pi*f_rf*time + pi/6)
rrfp rfp_s rfp 50
rrfn rfn_s rfn 50
.option reltol=1e-3 klu
.control
set num_threads=1
save v(oip) v(oin) v(oqp) v(oqn)
tran 200p 2.2u 0 200p
wrdata settling.txt v(oip,oin) v(oqp,oqn)
.endc
.end
