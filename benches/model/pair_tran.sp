* model: detector pair at one carrier, LO at the carrier frequency, pair fixture
* Outputs and the gate difference are projected over whole LO periods of the
* window; the steering window of the I switches is timed on the LO pins.
.include @HEADER@
.include @NETLIST@
.param f_lo = @F@
.param f_rf = @F@
.param vin = @VIN@
.param ph = @PHASE@
.include $ROOT/benches/include/lo.inc
.include $ROOT/benches/include/pair.inc
.include $ROOT/benches/include/rf.inc
.option reltol=1e-3 klu
.control
set num_threads=1
save v(iop) v(ion) v(qop) v(qon) v(xpsd.gp) v(xpsd.gn) v(loip) v(loin)
tran @TSTEP@ @TSTOP@ 0 @TMAX@
let vdi = v(iop) - v(ion)
let vdq = v(qop) - v(qon)
let vg = v(xpsd.gp) - v(xpsd.gn)
let vlo = v(loip) - v(loin)
let wt = 2*pi*@F@*time

* DETECTOR OUTPUTS
meas tran out_i avg vdi from=@T0@ to=@T1@
meas tran out_q avg vdq from=@T0@ to=@T1@

* GATE PHASOR
let gc = vg*cos(wt)
let gs = vg*sin(wt)
meas tran gate_c avg gc from=@T0@ to=@T1@
meas tran gate_s avg gs from=@T0@ to=@T1@

* OUTPUT RIPPLE AT THE LO HARMONICS
let r1c = vdi*cos(wt)
let r1s = vdi*sin(wt)
let r2c = vdi*cos(2*wt)
let r2s = vdi*sin(2*wt)
let r3c = vdi*cos(3*wt)
let r3s = vdi*sin(3*wt)
meas tran ripple_1c avg r1c from=@T0@ to=@T1@
meas tran ripple_1s avg r1s from=@T0@ to=@T1@
meas tran ripple_2c avg r2c from=@T0@ to=@T1@
meas tran ripple_2s avg r2s from=@T0@ to=@T1@
meas tran ripple_3c avg r3c from=@T0@ to=@T1@
meas tran ripple_3s avg r3s from=@T0@ to=@T1@

* STEERING WINDOW OF THE I SWITCHES
meas tran rise_a when vlo=-@VSTEER@ rise=1 td=@T0@
meas tran rise_b when vlo=@VSTEER@ rise=1 td=@T0@
meas tran fall_a when vlo=@VSTEER@ fall=1 td=@T0@
meas tran fall_b when vlo=-@VSTEER@ fall=1 td=@T0@
let t_switch_ps = 0.5e12*(rise_b - rise_a + fall_b - fall_a)

echo "out_i_v = $&out_i" > record.txt
echo "out_q_v = $&out_q" >> record.txt
echo "gate_c_v = $&gate_c" >> record.txt
echo "gate_s_v = $&gate_s" >> record.txt
echo "ripple_1c_v = $&ripple_1c" >> record.txt
echo "ripple_1s_v = $&ripple_1s" >> record.txt
echo "ripple_2c_v = $&ripple_2c" >> record.txt
echo "ripple_2s_v = $&ripple_2s" >> record.txt
echo "ripple_3c_v = $&ripple_3c" >> record.txt
echo "ripple_3s_v = $&ripple_3s" >> record.txt
echo "t_switch_ps = $&t_switch_ps" >> record.txt
.endc
.end
