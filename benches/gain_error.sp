* gain_error: magnitude gain at 25 mV differential peak against the gain at 2.5 mV (small signal), 200 MHz, worst of input phases 0 and 45 deg
* At 0 deg the whole signal sits in the I channel and its error is about twice
* that of 45 deg, where each channel carries 0.71 of it; both are run and the
* larger is printed. One zero-input run is subtracted from every run, so a
* residual offset or LO feedthrough does not pass for compression.
.param f_lo = 200e6
.param f_rf = 200e6
.param vin = 0
.param ph = 0
.param osi_code = {osi_trim}
.param osq_code = {osq_trim}
.include $ROOT/benches/include/top.inc
.include $ROOT/benches/include/rf.inc
* chgtol as in channel.sp, and 150 ps: the figure is a difference of two gains
* and moves about 1 % between steps at any step tried (doc/failures.md, CI time 8)
.option reltol=1e-3 klu chgtol=1e-13
.control
set num_threads=1
save v(oip) v(oin) v(oqp) v(oqn)

* ZERO INPUT
tran 150p 1.05u 0 150p
let vdi = v(oip) - v(oin)
meas tran vi_0 avg vdi from=0.95u to=1.05u
let vdq = v(oqp) - v(oqn)
meas tran vq_0 avg vdq from=0.95u to=1.05u
set vi0 = $&vi_0
set vq0 = $&vq_0

* LARGE AND SMALL SIGNAL AT EACH PHASE
* each tran starts a new plot, so the results travel as variables
set worst = 0
foreach phase 0 45
  alterparam ph = $phase
  alterparam vin = 25m
  reset
  tran 150p 1.05u 0 150p
  let vdi = v(oip) - v(oin)
  meas tran vi_l avg vdi from=0.95u to=1.05u
  let vdq = v(oqp) - v(oqn)
  meas tran vq_l avg vdq from=0.95u to=1.05u
  set vil = $&vi_l
  set vql = $&vq_l
  alterparam vin = 2.5m
  reset
  tran 150p 1.05u 0 150p
  let vdi = v(oip) - v(oin)
  meas tran vi_s avg vdi from=0.95u to=1.05u
  let vdq = v(oqp) - v(oqn)
  meas tran vq_s avg vdq from=0.95u to=1.05u
  let g_l = sqrt((($vil)-($vi0))^2 + (($vql)-($vq0))^2)/25m
  let g_s = sqrt((vi_s-($vi0))^2 + (vq_s-($vq0))^2)/2.5m
  let gerr = 100*abs(g_l/g_s - 1)
  echo "gain_error_ph$phase = $&gerr"
  let w = (($worst) + gerr + abs(($worst) - gerr))/2
  set worst = $&w
end
echo "gain_error_pct = $worst"
.endc
.end
