* channel: magnitude gain and supply current of the whole channel at 200 MHz
* 20 mV differential peak through 50 ohm per side at input phase {phase};
* gain and offset codes of the corner's process (trim/codes.inc). The outputs
* are averaged over the 20 LO periods centred on 1 us after the carrier starts.
.param f_lo = 200e6
.param f_rf = 200e6
.param vin = 20m
.param ph = {phase}
.param osi_code = {osi_trim}
.param osq_code = {osq_trim}
.include $ROOT/benches/include/top.inc
.include $ROOT/benches/include/rf.inc
* chgtol 1e-13: at the default the truncation test cut the step on every LO edge
* and rejected a fifth of the steps. At tt the eight phases read within 0.2 % of
* 50 ps at the default, for 0.8 of the CPU of the default at 100 ps (doc/failures.md,
* CI time 8); 150 ps read up to 0.74 % off.
.option reltol=1e-3 klu chgtol=1e-13
.control
set num_threads=1
save v(oip) v(oin) v(oqp) v(oqn) i(vsup)
tran 100p 1.05u 0 100p
let vdi = v(oip) - v(oin)
meas tran vi avg vdi from=0.95u to=1.05u
let vdq = v(oqp) - v(oqn)
meas tran vq avg vdq from=0.95u to=1.05u
meas tran isup avg i(vsup) from=0.95u to=1.05u
let mag = sqrt(vi^2 + vq^2)/20m
let idd = -isup*1000
echo "mag_gain = $&mag"
echo "idd_ma = $&idd"
.endc
.end
