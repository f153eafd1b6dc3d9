* model: detector pair operating point, input coupling and noise, pair fixture at rest
* At t = 0 of lo.inc both I switches of a side conduct (the overlap) and the Q cell
* is commutated one way (LOQN high), so one operating point gives the RF devices
* of a commutated cell and the switches of a cell at balance.
.include @HEADER@
.include @NETLIST@
.param f_lo = 200e6
.include $ROOT/benches/include/lo.inc
.include $ROOT/benches/include/pair.inc

* CARRIER SOURCE
* vrfp drives RFP and its inverted copy RFN: 1 V of vrfp is 2 V differential
vrfp rfp_s 0 dc 0 ac 1
erfn rfn_s 0 rfp_s 0 -1
rrfp rfp_s rfp 50
rrfn rfn_s rfn 50

* RESISTOR UNIT AND R_B
* two rppd units of the load's geometry carrying an RF device's current, and one
* R_b at the gates' common mode
iru ru2 0 @UNIT_CURRENT@
xru1 vdd ru1 0 rppd w=@UNIT_W@ l=@UNIT_L@
xru2 ru1 ru2 0 rppd w=@UNIT_W@ l=@UNIT_L@
vrb rb0 0 0.8
xrb rb0 rb1 0 rppd w=@RB_W@ l=@RB_L@
irb rb1 0 @RB_CURRENT@

.control
set num_threads=1
op
let gm_rf_a = @n.xpsd.@RF_Q1@.nsg13_lv_nmos[gm]
let gm_rf_b = @n.xpsd.@RF_Q2@.nsg13_lv_nmos[gm]
let id_rf_a = @n.xpsd.@RF_Q1@.nsg13_lv_nmos[ids]
let id_rf_b = @n.xpsd.@RF_Q2@.nsg13_lv_nmos[ids]
let gm_rf_ms = 500*(abs(gm_rf_a) + abs(gm_rf_b))
let id_rf_ua = 5e5*(abs(id_rf_a) + abs(id_rf_b))
let gm_sw_a = @n.xpsd.@SW_I1@.nsg13_lv_nmos[gm]
let gm_sw_b = @n.xpsd.@SW_I2@.nsg13_lv_nmos[gm]
let id_sw_a = @n.xpsd.@SW_I1@.nsg13_lv_nmos[ids]
let id_sw_b = @n.xpsd.@SW_I2@.nsg13_lv_nmos[ids]
let gm_sw_ms = 500*(abs(gm_sw_a) + abs(gm_sw_b))
let id_sw_ua = 5e5*(abs(id_sw_a) + abs(id_sw_b))
let r_unit_ohm = (v(vdd) - v(ru2))/(2*@UNIT_CURRENT@)
let rb_ohm = (v(rb0) - v(rb1))/@RB_CURRENT@
let out_cm_v = (v(qop) + v(qon))/2
let gate_cm_v = (v(xpsd.gp) + v(xpsd.gn))/2
echo "gm_rf_ms = $&gm_rf_ms" > record.txt
echo "id_rf_ua = $&id_rf_ua" >> record.txt
echo "gm_sw_ms = $&gm_sw_ms" >> record.txt
echo "id_sw_ua = $&id_sw_ua" >> record.txt
echo "r_unit_ohm = $&r_unit_ohm" >> record.txt
echo "rb_ohm = $&rb_ohm" >> record.txt
echo "out_cm_v = $&out_cm_v" >> record.txt
echo "gate_cm_v = $&gate_cm_v" >> record.txt

* input coupling (gate difference over source difference) and the RF sources' share
* of the gate difference
ac dec 5 @F_START@ @F_STOP@
let h = (v(xpsd.gp) - v(xpsd.gn))/(v(rfp_s) - v(rfn_s))
let h_re = real(h)
let h_im = imag(h)
let hs = (v(xpsd.sq1) - v(xpsd.sq2))/(v(xpsd.gp) - v(xpsd.gn))
let hs_re = real(hs)
let hs_im = imag(hs)
let f_hz = real(frequency)
let points = length(h)
echo "coupling_points = $&points" >> record.txt
let k = 0
while k < points
  let fk = f_hz[k]
  let rk = h_re[k]
  let ik = h_im[k]
  let sr = hs_re[k]
  let si = hs_im[k]
  echo "coupling_f_$&k = $&fk" >> record.txt
  echo "coupling_re_$&k = $&rk" >> record.txt
  echo "coupling_im_$&k = $&ik" >> record.txt
  echo "source_re_$&k = $&sr" >> record.txt
  echo "source_im_$&k = $&si" >> record.txt
  let k = k + 1
end

* noise at the Q outputs at f_LO, referred to vrfp
noise v(qop,qon) vrfp lin 1 200e6 200e6
let noise_pair_nv = 1e9*inoise_spectrum
echo "noise_pair_nv = $&noise_pair_nv" >> record.txt
.endc
.end
