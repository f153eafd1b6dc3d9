* model: biquad of the I channel in its bias, operating point, ac response and noise
* lockin_bias at the corner's gain code feeds IBFI and IBGI; its other outputs are
* held near their loads' voltages. The input comes from a source with the detector's
* output impedance (R_L per side, C1 across) at the detector's output common mode.
.include @HEADER@
.include @NETLIST@
.include $ROOT/cells/lockin_biquad.spice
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
vui ibui 0 0.5
vuq ibuq 0 0.5
vfq ibfq 0 0.5
vgq ibgq 0 0.5

* INPUT
* vd 1 V is 1 V differential; the source resistors stand for R_L and are silent,
* since the detector's noise is counted with the pair
vcm cm 0 @VCM@
vd dd 0 dc 0 ac 1
ep inp_s cm dd 0 0.5
en inn_s cm dd 0 -0.5
rsp inp_s inp @RL@ noisy=0
rsn inn_s inn @RL@ noisy=0
csrc inp inn 2.5p

* BIQUAD AND ITS LOAD
xbq vdd 0 inp inn outp outn ibfi ibgi vcmref lockin_biquad
clp outp 0 0.5p
cln outn 0 0.5p

.control
set num_threads=1
op
let gm_1 = @n.xbq.xcore.xin.xg1.xm1.nsg13_lv_nmos[gm] + @n.xbq.xcore.xin.xg1.xm2.nsg13_lv_nmos[gm]
let gm_q = @n.xbq.xcore.xin.xgq.xm1.nsg13_lv_nmos[gm] + @n.xbq.xcore.xin.xgq.xm2.nsg13_lv_nmos[gm]
let gm_2 = @n.xbq.xcore.xg2.xm1.nsg13_lv_nmos[gm] + @n.xbq.xcore.xg2.xm2.nsg13_lv_nmos[gm]
let gm_3 = @n.xbq.xcore.xg3.xm1.nsg13_lv_nmos[gm] + @n.xbq.xcore.xg3.xm2.nsg13_lv_nmos[gm]
let go_1 = @n.xbq.xcore.xin.xg1.xm1.nsg13_lv_nmos[gds] + @n.xbq.xcore.xin.xg1.xm2.nsg13_lv_nmos[gds] + @n.xbq.xcore.xin.xg1.xmlp.nsg13_lv_pmos[gds] + @n.xbq.xcore.xin.xg1.xmln.nsg13_lv_pmos[gds]
let go_q = @n.xbq.xcore.xin.xgq.xm1.nsg13_lv_nmos[gds] + @n.xbq.xcore.xin.xgq.xm2.nsg13_lv_nmos[gds] + @n.xbq.xcore.xin.xgq.xmlp.nsg13_lv_pmos[gds] + @n.xbq.xcore.xin.xgq.xmln.nsg13_lv_pmos[gds]
let go_2 = @n.xbq.xcore.xg2.xm1.nsg13_lv_nmos[gds] + @n.xbq.xcore.xg2.xm2.nsg13_lv_nmos[gds] + @n.xbq.xcore.xg2.xmlp.nsg13_lv_pmos[gds] + @n.xbq.xcore.xg2.xmln.nsg13_lv_pmos[gds]
let go_3 = @n.xbq.xcore.xg3.xm1.nsg13_lv_nmos[gds] + @n.xbq.xcore.xg3.xm2.nsg13_lv_nmos[gds] + @n.xbq.xcore.xg3.xmlp.nsg13_lv_pmos[gds] + @n.xbq.xcore.xg3.xmln.nsg13_lv_pmos[gds]
* Gm = gm/2 of one pair device and G = go/2 of one side: the sums above hold two
* devices (or two sides), so each is a quarter
let gm1_us = 0.25e6*gm_1
let gmq_us = 0.25e6*gm_q
let gm2_us = 0.25e6*gm_2
let gm3_us = 0.25e6*gm_3
let g1_us = 0.25e6*(go_1 + go_q + go_2)
let g2_us = 0.25e6*go_3
let idd_biquad_ua = -1e6*i(vsup)
echo "gm1_us = $&gm1_us" > record.txt
echo "gmq_us = $&gmq_us" >> record.txt
echo "gm2_us = $&gm2_us" >> record.txt
echo "gm3_us = $&gm3_us" >> record.txt
echo "g1_us = $&g1_us" >> record.txt
echo "g2_us = $&g2_us" >> record.txt
echo "idd_biquad_ua = $&idd_biquad_ua" >> record.txt

* the response from the biquad's own pins, so that the source's pole stays out
ac dec 50 1k 20Meg
let h = (v(outp) - v(outn))/(v(inp) - v(inn))
let hm = mag(h)
let hp = 180/pi*cph(h)
meas ac gain_ac find hm at=1k
meas ac f90_hz when hp=-90
echo "gain_ac = $&gain_ac" >> record.txt
echo "f90_hz = $&f90_hz" >> record.txt

noise v(outp,outn) vd lin 1 100k 100k
let noise_biquad_nv = 1e9*inoise_spectrum
echo "noise_biquad_nv = $&noise_biquad_nv" >> record.txt
.endc
.end
