* biquad block bench: input-referred noise (.noise), the source resistors noiseless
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
rsp inp_s inp 800 noisy=0
rsn inn_s inn 800 noisy=0
csrc inp inn 2.5p
* bias: IBF 10 uA, IBG at code 8 (10 uA x (0.84 + 0.024 x 8))
ibf 0 ibf 10u
ibg 0 ibg 10.32u
xbq vdd 0 inp inn outp outn ibf ibg vcmref lockin_biquad
clp outp 0 0.5p
.control
set num_threads=1
noise v(outp,outn) vd dec 20 1k 10Meg
setplot noise1
* dec 20 from 1 kHz: index 20 is 10 kHz, 40 is 100 kHz, 60 is 1 MHz
let f100k = frequency[40]
let a = inoise_spectrum[40]*1e9
let b = inoise_spectrum[20]*1e9
let c = inoise_spectrum[60]*1e9
let o = onoise_spectrum[40]*1e9
echo "freq_check_hz = $&f100k"
echo "noise_in_100k_nv = $&a"
echo "noise_in_10k_nv = $&b"
echo "noise_in_1m_nv = $&c"
echo "noise_out_100k_nv = $&o"
.endc
.end
