* model: lockin_bias at the corner's gain code, each output held near its load's voltage
.include @HEADER@
.include @NETLIST@
.include $ROOT/trim/codes.inc

* SUPPLY AND GAIN CODE
vsup vdd 0 {vdd}
ibias vdd ibias 10u
vgt0 gt0 0 {gt0_v}
vgt1 gt1 0 {gt1_v}
vgt2 gt2 0 {gt2_v}
vgt3 gt3 0 {gt3_v}
xbias vdd 0 ibias gt0 gt1 gt2 gt3 ibpsd ibui ibuq ibfi ibfq ibgi ibgq vcmref lockin_bias

* OUTPUTS
* the pair's bias diode sits at one Vgs (~0.43 V), the OTA and DAC diodes near 0.5 V
vpsd ibpsd 0 0.43
vui ibui 0 0.5
vuq ibuq 0 0.5
vfi ibfi 0 0.5
vfq ibfq 0 0.5
vgi ibgi 0 0.5
vgq ibgq 0 0.5

.control
set num_threads=1
op
let ibpsd_ua = 1e6*i(vpsd)
let ibu_ua = 1e6*i(vui)
let ibf_ua = 1e6*i(vfi)
let ibg_ua = 1e6*i(vgi)
let ibg_q_ua = 1e6*i(vgq)
let vcmref_drop_v = v(vdd) - v(vcmref)
let idd_bias_ua = -1e6*i(vsup)
echo "ibpsd_ua = $&ibpsd_ua" > record.txt
echo "ibu_ua = $&ibu_ua" >> record.txt
echo "ibf_ua = $&ibf_ua" >> record.txt
echo "ibg_ua = $&ibg_ua" >> record.txt
echo "ibg_q_ua = $&ibg_q_ua" >> record.txt
echo "vcmref_drop_v = $&vcmref_drop_v" >> record.txt
echo "idd_bias_ua = $&idd_bias_ua" >> record.txt
.endc
.end
