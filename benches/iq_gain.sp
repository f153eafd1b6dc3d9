* iq_gain: I/Q ratio of the channels' gain from the detector outputs to the outputs, 100 kHz
* Both biquads with both offset DACs and lockin_bias fed 10 uA at IBIAS, with the
* gain and offset codes of the corner's process (trim/codes.inc). Each detector
* output is a bench source that stands for the pair: R_L 0.8 kohm from VDD and a
* 300 uA sink per side (the CM of VDD - 0.24 V), C1 2.5 pF across. The ac signal
* is a differential current in the sinks, and each gain is taken from the
* detector outputs' voltage, so the source's level does not enter the ratio.
* The bias outputs reach the biquads through 0 V sources that print the currents.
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

* DETECTOR OUTPUTS
rlip vdd iop 800
rlin vdd ion 800
isip iop 0 dc 300u ac 0
isin ion 0 dc 300u ac 0 180
c1i iop ion 2.5p
rlqp vdd qop 800
rlqn vdd qon 800
isqp qop 0 dc 300u ac 0
isqn qon 0 dc 300u ac 0 180
c1q qop qon 2.5p

* BLOCKS
xdaci vdd 0 iop ion osi0 osi1 osi2 osi3 osi4 ibui lockin_dac
xdacq vdd 0 qop qon osq0 osq1 osq2 osq3 osq4 ibuq lockin_dac
xbqi vdd 0 iop ion oip oin bqfi bqgi vcmref lockin_biquad
xbqq vdd 0 qop qon oqp oqn bqfq bqgq vcmref lockin_biquad
xbias vdd 0 ibias gt0 gt1 gt2 gt3 ibpsd ibui ibuq ibfi ibfq ibgi ibgq vcmref lockin_bias
vmfi ibfi bqfi 0
vmfq ibfq bqfq 0
vmgi ibgi bqgi 0
vmgq ibgq bqgq 0
* an NMOS diode loads IBPSD in place of the pair's bias input
xdpsd ibpsd ibpsd 0 0 sg13_lv_nmos w=7.2e-6 l=4e-6 ng=2

* WIRE AND OUTPUT LOADS OF LOCKIN_TOP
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
cloip oip 0 0.5p
cloin oin 0 0.5p
cloqp oqp 0 0.5p
cloqn oqn 0 0.5p

.control
set num_threads=1
option method=gear reltol=1e-4
save v(iop) v(ion) v(qop) v(qon) v(oip) v(oin) v(oqp) v(oqn) i(vmfi) i(vmfq) i(vmgi) i(vmgq)
op
let ibfi_ua = i(vmfi)*1e6
let ibfq_ua = i(vmfq)*1e6
let ibgi_ua = i(vmgi)*1e6
let ibgq_ua = i(vmgq)*1e6
let ibg_ratio = i(vmgi)/i(vmgq)
let ibf_ratio = i(vmfi)/i(vmfq)
echo "ibfi_ua = $&ibfi_ua"
echo "ibfq_ua = $&ibfq_ua"
echo "ibgi_ua = $&ibgi_ua"
echo "ibgq_ua = $&ibgq_ua"
echo "ibg_ratio = $&ibg_ratio"
echo "ibf_ratio = $&ibf_ratio"

* I channel
alter @isip[acmag]=0.5m
alter @isin[acmag]=0.5m
ac lin 1 100k 100k
let gi = mag(v(oip)-v(oin))/mag(v(iop)-v(ion))
let gain_i = gi
set iplot = $curplot
alter @isip[acmag]=0
alter @isin[acmag]=0

* Q channel
alter @isqp[acmag]=0.5m
alter @isqn[acmag]=0.5m
ac lin 1 100k 100k
let gq = mag(v(oqp)-v(oqn))/mag(v(qop)-v(qon))
let gain_q = gq
let gain_i = {$iplot}.gain_i
let iq_ratio = gain_i/gain_q
echo "gain_i = $&gain_i"
echo "gain_q = $&gain_q"
echo "iq_ratio = $&iq_ratio"
.endc
.end
