* Fixture of the internal-LO variant: lockin_top_lo fed from {vdd}, 10 uA
* sourced into IBIAS, the bench clock of ck.inc at f_ck = 2 f_lo, the gain
* code of the corner's process from trim/codes.inc, offset codes osi_code and
* osq_code as CMOS levels, and each output loaded with 0.5 pF.
* SYNCB is launched as a host flip-flop clocked on CKP falling would launch
* it, 50 ps after the CKP fall at n_sync + 1/2 clock periods. lockin_lo
* retimes it on the next CKP rise, and LOIP rises on the second CKP rise after
* that one, at t_lo0 plus the clock-to-LO delay.
* Needs in the deck: .param f_lo, osi_code, osq_code; a carrier on rfp and rfn.
.include $ROOT/cells/lockin_biquad.spice
.include $ROOT/cells/lockin_top.spice
.include $ROOT/cells/lockin_top_lo.spice
.include $ROOT/trim/codes.inc

* CLOCK AND SYNC
.param f_ck = {2*f_lo}
.param duty_ck = 0.5
.param skew_p = 0
.param skew_n = 0
.param n_sync = 4
.param t_sync = {(n_sync + 0.5)/f_ck + 50p}
.param t_lo0 = {(n_sync + 3)/f_ck}
.include $ROOT/benches/include/ck.inc

* SUPPLY, BIAS AND CODES
vsup vdd 0 {vdd}
ibias vdd ibias 10u
vgt0 gt0 0 {gt0_v}
vgt1 gt1 0 {gt1_v}
vgt2 gt2 0 {gt2_v}
vgt3 gt3 0 {gt3_v}
vosi0 osi0 0 {vdd*(floor(osi_code/1) - 2*floor(osi_code/2))}
vosi1 osi1 0 {vdd*(floor(osi_code/2) - 2*floor(osi_code/4))}
vosi2 osi2 0 {vdd*(floor(osi_code/4) - 2*floor(osi_code/8))}
vosi3 osi3 0 {vdd*(floor(osi_code/8) - 2*floor(osi_code/16))}
vosi4 osi4 0 {vdd*(floor(osi_code/16) - 2*floor(osi_code/32))}
vosq0 osq0 0 {vdd*(floor(osq_code/1) - 2*floor(osq_code/2))}
vosq1 osq1 0 {vdd*(floor(osq_code/2) - 2*floor(osq_code/4))}
vosq2 osq2 0 {vdd*(floor(osq_code/4) - 2*floor(osq_code/8))}
vosq3 osq3 0 {vdd*(floor(osq_code/8) - 2*floor(osq_code/16))}
vosq4 osq4 0 {vdd*(floor(osq_code/16) - 2*floor(osq_code/32))}

* CHANNEL
xdut vdd 0 rfp rfn ckp ckn syncb ibias oip oin oqp oqn
+ osi0 osi1 osi2 osi3 osi4 osq0 osq1 osq2 osq3 osq4 gt0 gt1 gt2 gt3 lockin_top_lo
cloip oip 0 0.5p
cloin oin 0 0.5p
cloqp oqp 0 0.5p
cloqn oqn 0 0.5p
* start in hold: the retimer's slave is opaque while CKP is low, so the deck
* states its state; the forces then set the divider
.ic v(xdut.xlo.hold)={vdd} v(xdut.xlo.run)=0
