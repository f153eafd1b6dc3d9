* antenna_diode: one antenna diode of lockin_psd_pair's RF gates (XDGP1) at the gates' bias
* vgate: VCMRF of the pair's op bench, set by the check script
.param vgate=0.81
* gmin stays off the junctions: ngspice's default 1 pS across each of the model's three diodes
* would read as ~1 pA, far above the model's own leakage
.option gmin=1e-20
vdd vdd 0 {vdd}
vg g 0 dc {vgate} ac 1
xd g vdd dpantenna w=0.48u l=0.48u
.control
set num_threads=1
* LEAKAGE INTO THE GATE NODE
op
let dio_leak_pa = 1e12*i(vg)
print dio_leak_pa
* CAPACITANCE, 1 MHz AND 1 GHz (at 1 GHz the series resistance hides part of it)
ac lin 1 1e6 1e6
let dio_cap_ff = -1e15*imag(i(vg))/(2*pi*1e6)
print dio_cap_ff
ac lin 1 1e9 1e9
let dio_cap_1g_ff = -1e15*imag(i(vg))/(2*pi*1e9)
print dio_cap_1g_ff
.endc
.end
