* model: offset DAC of the I channel in its bias, at the zero code and one step above
* Outputs held at the detector's output common mode; the sinks' currents are the
* holding sources' currents.
.include @HEADER@
.include @NETLIST@
.include $ROOT/trim/codes.inc
.option method=gear reltol=1e-4

* SUPPLY, BIAS AND GAIN CODE
vsup vdd 0 {vdd}
ibias vdd ibias 10u
vgt0 gt0 0 {gt0_v}
vgt1 gt1 0 {gt1_v}
vgt2 gt2 0 {gt2_v}
vgt3 gt3 0 {gt3_v}
xbias vdd 0 ibias gt0 gt1 gt2 gt3 ibpsd ibui ibuq ibfi ibfq ibgi ibgq vcmref lockin_bias
vpsd ibpsd 0 0.43
vuq ibuq 0 0.5
vfi ibfi 0 0.5
vfq ibfq 0 0.5
vgi ibgi 0 0.5
vgq ibgq 0 0.5

* DAC AT CODE 15
vb0 b0 0 {vdd}
vb1 b1 0 {vdd}
vb2 b2 0 {vdd}
vb3 b3 0 {vdd}
vb4 b4 0 0
voutp outp 0 @VOUT@
voutn outn 0 @VOUT@
xdac vdd 0 outp outn b0 b1 b2 b3 b4 ibui lockin_dac

.control
set num_threads=1
op
let idiff_15 = 1e6*(i(voutn) - i(voutp))
let icm_ua = -0.5e6*(i(voutp) + i(voutn))
echo "dac_diff_15_ua = $&idiff_15" > record.txt
echo "dac_cm_ua = $&icm_ua" >> record.txt
let high = v(vdd)
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = 0
alter vb4 dc = $&high
op
let idiff_16 = 1e6*(i(voutn) - i(voutp))
echo "dac_diff_16_ua = $&idiff_16" >> record.txt
.endc
.end
