* biquad block bench: step response, settling to 1 % of a 10 mV differential input step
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
vd dd 0 pwl(0 0 200n 0 201n 10m)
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
.control
set num_threads=1
save v(outp) v(outn)
tran 2n 2.2u 0 2n
let vo = v(outp)-v(outn)
meas tran vfinal avg vo from=2.0u to=2.2u
meas tran vpre avg vo from=100n to=190n
let verr = abs(vo - vfinal)/abs(vfinal - vpre)
let tset = -1
meas tran tset when verr=0.01 cross=last
let ts = (tset - 201n)*1e6
let ovs = 0
meas tran vmax max vo from=201n to=2.2u
let ovs = 100*(vmax - vfinal)/(vfinal - vpre)
let sg = (vfinal-vpre)/10m
echo "step_gain = $&sg"
echo "settle_us = $&ts"
echo "overshoot_pct = $&ovs"
.endc
.end
