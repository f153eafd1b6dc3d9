* Channel fixture of the benches: lockin_top fed from {vdd}, 10 uA sourced
* into IBIAS, the LO of lo.inc, the gain code of the corner's process from
* trim/codes.inc, offset codes osi_code and osq_code (15 = zero) as CMOS
* levels, and each output loaded with 0.5 pF (the off-IP load estimate).
* trim/codes.inc also gives the process's offset codes as osi_trim and
* osq_trim, which a deck sets osi_code and osq_code to unless it searches.
* Needs in the deck: .param f_lo, osi_code, osq_code; a carrier source on
* nodes rfp and rfn (rf.inc or the deck's own).
.include $ROOT/cells/lockin_biquad.spice
.include $ROOT/cells/lockin_top.spice
.include $ROOT/trim/codes.inc
.include $ROOT/benches/include/lo.inc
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
xdut vdd 0 rfp rfn loip loin loqp loqn ibias oip oin oqp oqn
+ osi0 osi1 osi2 osi3 osi4 osq0 osq1 osq2 osq3 osq4 gt0 gt1 gt2 gt3 lockin_top
cloip oip 0 0.5p
cloin oin 0 0.5p
cloqp oqp 0 0.5p
cloqn oqn 0 0.5p
