* startup: VDD and IBIAS ramp from 0 in 1 us, the LO's swing follows the
* supply (lo.inc scales it by node vdd), 20 mV at 200 MHz at 45 deg, so a dead
* I or Q channel reads 0.71 (R6). The magnitude gain is averaged over the
* 20 LO periods centred on 3 us, 2 us after the ramp.
.param f_lo = 200e6
.param f_rf = 200e6
.param vin = 20m
.param ph = 45
.include $ROOT/cells/lockin_biquad.spice
.include $ROOT/cells/lockin_top.spice
.include $ROOT/trim/codes.inc
.include $ROOT/benches/include/rf.inc
vsup vdd 0 pwl(0 0 1u {vdd})
ibias vdd ibias pwl(0 0 1u 10u)
.include $ROOT/benches/include/lo.inc
* trim codes of the process as CMOS levels of the ramping supply
bgt0 gt0 0 v = {gt0_v/vdd}*v(vdd)
bgt1 gt1 0 v = {gt1_v/vdd}*v(vdd)
bgt2 gt2 0 v = {gt2_v/vdd}*v(vdd)
bgt3 gt3 0 v = {gt3_v/vdd}*v(vdd)
bosi0 osi0 0 v = (floor(osi_trim/1) - 2*floor(osi_trim/2))*v(vdd)
bosi1 osi1 0 v = (floor(osi_trim/2) - 2*floor(osi_trim/4))*v(vdd)
bosi2 osi2 0 v = (floor(osi_trim/4) - 2*floor(osi_trim/8))*v(vdd)
bosi3 osi3 0 v = (floor(osi_trim/8) - 2*floor(osi_trim/16))*v(vdd)
bosi4 osi4 0 v = (floor(osi_trim/16) - 2*floor(osi_trim/32))*v(vdd)
bosq0 osq0 0 v = (floor(osq_trim/1) - 2*floor(osq_trim/2))*v(vdd)
bosq1 osq1 0 v = (floor(osq_trim/2) - 2*floor(osq_trim/4))*v(vdd)
bosq2 osq2 0 v = (floor(osq_trim/4) - 2*floor(osq_trim/8))*v(vdd)
bosq3 osq3 0 v = (floor(osq_trim/8) - 2*floor(osq_trim/16))*v(vdd)
bosq4 osq4 0 v = (floor(osq_trim/16) - 2*floor(osq_trim/32))*v(vdd)
xdut vdd 0 rfp rfn loip loin loqp loqn ibias oip oin oqp oqn
+ osi0 osi1 osi2 osi3 osi4 osq0 osq1 osq2 osq3 osq4 gt0 gt1 gt2 gt3 lockin_top
cloip oip 0 0.5p
cloin oin 0 0.5p
cloqp oqp 0 0.5p
cloqn oqn 0 0.5p
* chgtol as in channel.sp, and 150 ps: the row asks whether both channels come up
* (a dead one leaves 0.71), which a step error of under 1 % cannot hide
.option reltol=1e-3 klu chgtol=1e-13
.control
set num_threads=1
save v(oip) v(oin) v(oqp) v(oqn)
tran 150p 3.05u 0 150p
let vdi = v(oip) - v(oin)
meas tran vi avg vdi from=2.95u to=3.05u
let vdq = v(oqp) - v(oqn)
meas tran vq avg vdq from=2.95u to=3.05u
let mag = sqrt(vi^2 + vq^2)/20m
echo "startup_gain = $&mag"
.endc
.end
