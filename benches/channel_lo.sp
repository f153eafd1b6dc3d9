* channel_lo: magnitude gain and supply current of the internal-LO variant
* 20 mV differential peak through 50 ohm per side at input phase {phase}, on
* the clock at 2 f_lo; gain and offset codes of the corner's process. The
* carrier starts at t_lo0, where the LO's I phase starts, with phase {phase}
* against it. The outputs and the VDD current of the whole variant are
* averaged over the 20 LO periods centred on 1 us after that.
.param f_lo = 200e6
.param f_rf = {f_lo}
.param vin = 20m
.param ph = {phase}
.param osi_code = {osi_trim}
.param osq_code = {osq_trim}
.include $ROOT/benches/include/top_lo.inc

* CARRIER
vrfp rfp_s 0 sin(0 {vin/2} {f_rf} {t_lo0} 0 {ph})
vrfn rfn_s 0 sin(0 {-vin/2} {f_rf} {t_lo0} 0 {ph})
rrfp rfp_s rfp 50
rrfn rfn_s rfn 50

* WINDOW AND STEP
* The step is fixed (chgtol 1e-13 keeps the truncation test off, as in channel.sp),
* so it sets how lockin_lo's edges are resolved. 100 ps, locked to the 400 MHz
* clock, read 2.8 % off. 70 ps reads within 0.06 % of 35 ps at every corner, and
* 50 ps at 1 GHz gives idd_ma within 0.08 % of 25 ps (doc/failures.md,
* internal-LO variant 1).
.param t_step = {f_lo > 500e6 ? 50p : 70p}
.param t_mid = {t_lo0 + 1u}
.csparam t_from = {t_mid - 10/f_lo}
.csparam t_to = {t_mid + 10/f_lo}
.csparam t_step = {t_step}
.csparam v_in = {vin}

.option reltol=1e-3 klu chgtol=1e-13
.control
set num_threads=1
save v(oip) v(oin) v(oqp) v(oqn) i(vsup)
tran $&t_step $&t_to 0 $&t_step
let vdi = v(oip) - v(oin)
meas tran vi avg vdi from=$&t_from to=$&t_to
let vdq = v(oqp) - v(oqn)
meas tran vq avg vdq from=$&t_from to=$&t_to
meas tran isup avg i(vsup) from=$&t_from to=$&t_to
let mag = sqrt(vi^2 + vq^2)/v_in
let idd = -isup*1000
echo "mag_gain = $&mag"
echo "idd_ma = $&idd"
.endc
.end
