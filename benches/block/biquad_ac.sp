* biquad block bench: operating point, DC gain, -3 dB frequency and peaking, gain codes 0/8/15
* The biquad in its surroundings: bias currents from bench sources into IBF
* and IBG, VCMREF from a bench source at VDD - 0.24 V, the input from a
* differential source at CM VDD - 0.24 V through the detector's output
* impedance (0.8 kohm per side, 2.5 pF across), outputs loaded with 0.5 pF.
.include $ROOT/cells/lockin_biquad.spice
.option method=gear reltol=1e-4
vdd vdd 0 {vdd}
vcm cm 0 {vdd-0.24}
vref vcmref 0 {vdd-0.24}
* differential input vd (ac 1 = 1 V differential), split in antiphase around cm
vd dd 0 dc 0 ac 1
ep inp_s cm dd 0 0.5
en inn_s cm dd 0 -0.5
rsp inp_s inp 800
rsn inn_s inn 800
csrc inp inn 2.5p
* bias: IBF 10 uA, IBG at code 8 (10 uA x (0.84 + 0.024 x 8))
ibf 0 ibf 10u
ibg 0 ibg 10.32u
xbq vdd 0 inp inn outp outn ibf ibg vcmref lockin_biquad
clp outp 0 0.5p
cln outn 0 0.5p
.control
set num_threads=1
save v(outp) v(outn) v(vcmref) v(xbq.xcore.n1p) v(xbq.xcore.n1n) i(vdd) v(xbq.vcf1) v(xbq.vcf2) v(xbq.xcore.xg1.tail) v(xbq.xcore.xg3.tail) v(inp) v(inn)
op
let n1cm = (v(xbq.xcore.n1p)+v(xbq.xcore.n1n))/2
let ocm = (v(outp)+v(outn))/2
let n1err = (n1cm-v(vcmref))*1000
let oerr = (ocm-v(vcmref))*1000
let odiff = (v(outp)-v(outn))*1000
let idd = -i(vdd)*1e6
echo "node1_cm_err_mv = $&n1err"
echo "out_cm_err_mv = $&oerr"
echo "out_diff_mv = $&odiff"
echo "vcmfb1_v = $&v(xbq.vcf1)"
echo "vcmfb2_v = $&v(xbq.vcf2)"
echo "tail_gm1_v = $&v(xbq.xcore.xg1.tail)"
echo "tail_gm3_v = $&v(xbq.xcore.xg3.tail)"
echo "idd_ua = $&idd"
ac dec 100 1k 100Meg
let h = mag(v(outp)-v(outn))
meas ac gain_dc find h at=1k
let g0 = gain_dc
let hn = h/g0
meas ac f3db_hz when hn=0.7071 fall=1
meas ac hmax max hn
meas ac h10k find h at=10k
meas ac h100k find h at=100k
meas ac h300k find h at=300k
echo "gain_code8 = $&gain_dc"
echo "f3db_hz = $&f3db_hz"
let pk = 20*log10(hmax)
echo "peaking_db = $&pk"
let ph = 180/pi*cph(v(outp)-v(outn))
meas ac f0_hz when ph=-90
meas ac q_est find hn at=f0_hz
echo "f0_hz = $&f0_hz"
echo "q = $&q_est"
alter ibg dc=8.4u
op
ac dec 10 1k 10k
let h = mag(v(outp)-v(outn))
meas ac gain_c0 find h at=1k
echo "gain_code0 = $&gain_c0"
alter ibg dc=12u
op
ac dec 10 1k 10k
let h = mag(v(outp)-v(outn))
meas ac gain_c15 find h at=1k
echo "gain_code15 = $&gain_c15"
.endc
.end
