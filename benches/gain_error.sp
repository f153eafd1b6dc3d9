* gain_error: magnitude gain at 25 mV differential peak against the gain at
* 2.5 mV (small signal), 200 MHz, input phase 45 deg so both channels carry
* the signal. A zero-input run is subtracted from both, so a residual offset
* or LO feedthrough does not pass for compression. Absolute value, in %.
.param f_lo = 200e6
.param f_rf = 200e6
.param vin = 25m
.param ph = 45
.param osi_code = 15
.param osq_code = 15
.include $ROOT/benches/include/top.inc
.include $ROOT/benches/include/rf.inc
.option reltol=1e-3
.control
set num_threads=1
save v(oip) v(oin) v(oqp) v(oqn)
tran 100p 1.05u 0 100p
let vdi = v(oip) - v(oin)
meas tran vi_l avg vdi from=0.95u to=1.05u
let vdq = v(oqp) - v(oqn)
meas tran vq_l avg vdq from=0.95u to=1.05u
set vil = $&vi_l
set vql = $&vq_l
alterparam vin = 2.5m
reset
tran 100p 1.05u 0 100p
let vdi = v(oip) - v(oin)
meas tran vi_s avg vdi from=0.95u to=1.05u
let vdq = v(oqp) - v(oqn)
meas tran vq_s avg vdq from=0.95u to=1.05u
set vis = $&vi_s
set vqs = $&vq_s
alterparam vin = 0
reset
tran 100p 1.05u 0 100p
let vdi = v(oip) - v(oin)
meas tran vi_0 avg vdi from=0.95u to=1.05u
let vdq = v(oqp) - v(oqn)
meas tran vq_0 avg vdq from=0.95u to=1.05u
* each tran starts a new plot: the earlier results travel as variables
let g_l = sqrt((($vil)-vi_0)^2 + (($vql)-vq_0)^2)/25m
let g_s = sqrt((($vis)-vi_0)^2 + (($vqs)-vq_0)^2)/2.5m
let gerr = 100*abs(g_l/g_s - 1)
echo "gain_error_pct = $&gerr"
.endc
.end
