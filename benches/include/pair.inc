* Detector-pair fixture of the 1 GHz benches: lockin_psd_pair with its real
* next stage as lockin_top connects it. Both offset DACs take the process's
* codes from trim/codes.inc, both biquads are present up to node 1
* (lockin_biquad_input: Gm1, the damping GmQ, node 1's CMFB and capacitors),
* and lockin_bias hands out every current and VCMREF from 10 uA sourced into
* IBIAS. The fixture gives only the supply, IBIAS and the trim-code levels;
* the deck gives the LO (lo.inc, or lockin_lo from a clock) and the carrier.
* Detector outputs on nets iop, ion, qop, qon.
* Needs in the deck: the LO on nets loip, loin, loqp, loqn; a carrier source
* on nodes rfp and rfn. Decks include lo.inc ahead of this file, which keeps
* the order of nodes and elements that the benches had when it was included here.
*
* The cells are included here because psd_pair.toml lists the pair alone;
* under lockin.toml, which lists them, signoff drops these copies.
.include $ROOT/cells/lockin_ota.spice
.include $ROOT/cells/lockin_cmfb.spice
.include $ROOT/cells/lockin_dac.spice
.include $ROOT/cells/lockin_bias.spice
.include $ROOT/cells/lockin_biquad.spice
.include $ROOT/trim/codes.inc

* SUPPLY, BIAS AND TRIM LEVELS
vsup vdd 0 {vdd}
ibias vdd ibias 10u
vgt0 gt0 0 {gt0_v}
vgt1 gt1 0 {gt1_v}
vgt2 gt2 0 {gt2_v}
vgt3 gt3 0 {gt3_v}
vosi0 osi0 0 {vdd*(floor(osi_trim/1) - 2*floor(osi_trim/2))}
vosi1 osi1 0 {vdd*(floor(osi_trim/2) - 2*floor(osi_trim/4))}
vosi2 osi2 0 {vdd*(floor(osi_trim/4) - 2*floor(osi_trim/8))}
vosi3 osi3 0 {vdd*(floor(osi_trim/8) - 2*floor(osi_trim/16))}
vosi4 osi4 0 {vdd*(floor(osi_trim/16) - 2*floor(osi_trim/32))}
vosq0 osq0 0 {vdd*(floor(osq_trim/1) - 2*floor(osq_trim/2))}
vosq1 osq1 0 {vdd*(floor(osq_trim/2) - 2*floor(osq_trim/4))}
vosq2 osq2 0 {vdd*(floor(osq_trim/4) - 2*floor(osq_trim/8))}
vosq3 osq3 0 {vdd*(floor(osq_trim/8) - 2*floor(osq_trim/16))}
vosq4 osq4 0 {vdd*(floor(osq_trim/16) - 2*floor(osq_trim/32))}

* BLOCKS
xpsd vdd 0 rfp rfn loip loin loqp loqn iop ion qop qon ibpsd lockin_psd_pair
xdaci vdd 0 iop ion osi0 osi1 osi2 osi3 osi4 ibui lockin_dac
xdacq vdd 0 qop qon osq0 osq1 osq2 osq3 osq4 ibuq lockin_dac
xbqi vdd 0 iop ion n1ip n1in ibfi ibgi vcmref cgi cgi lockin_biquad_input
xbqq vdd 0 qop qon n1qp n1qn ibfq ibgq vcmref cgq cgq lockin_biquad_input
xbias vdd 0 ibias gt0 gt1 gt2 gt3 ibpsd ibui ibuq ibfi ibfq ibgi ibgq vcmref lockin_bias

* WIRE LOADS OF LOCKIN_TOP
cwiop iop 0 30f
cwion ion 0 30f
cwqop qop 0 30f
cwqon qon 0 30f
cwpsd ibpsd 0 60f
cwui ibui 0 60f
cwuq ibuq 0 60f
cwfi ibfi 0 60f
cwfq ibfq 0 60f
cwgi ibgi 0 60f
cwgq ibgq 0 60f
cwcm vcmref 0 60f
