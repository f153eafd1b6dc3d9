* lockin_bias with both lockin_dac: start-up from a supply and bias ramp
* VDD ramps 0 -> vdd and the IBIAS bench source 0 -> 10 uA, both in 1 us. The bias
* feeds the two DACs (IBUI, IBUQ into their IBU diodes); each DAC sinks from two
* rppd loads of 0.8 kohm to VDD (stand-ins of the detector's R_L, bench only). The
* other outputs go into NMOS diode stand-ins through 0 V ammeters. Static codes tied
* to VDD or VSS: gain code 8, DAC I code 15 (zero difference), DAC Q code 31.
* At 2 us and 3 us: every output current (uA), the DACs' differential sink currents,
* VCMREF - VDD, and the worst deviation of an output at 2 us from its 3 us value (%).
vdd vdd 0 pwl(0 0 1u {vdd})
iibias 0 ibias pwl(0 0 1u 10u)
xdut vdd 0 ibias 0 0 0 vdd ibpsd ibui ibuq ibfi ibfq ibgi ibgq vcmref lockin_bias
vmpsd ibpsd dpsd 0
xlpsd dpsd dpsd 0 0 sg13_lv_nmos w=2u l=1u ng=2
vmfi ibfi dfi 0
xlfi dfi dfi 0 0 sg13_lv_nmos w=2u l=1u ng=2
vmfq ibfq dfq 0
xlfq dfq dfq 0 0 sg13_lv_nmos w=2u l=1u ng=2
vmgi ibgi dgi 0
xlgi dgi dgi 0 0 sg13_lv_nmos w=2u l=1u ng=2
vmgq ibgq dgq 0
xlgq dgq dgq 0 0 sg13_lv_nmos w=2u l=1u ng=2
vmui ibui ibui_d 0
vmuq ibuq ibuq_d 0
* DAC I at code 15 (B3..B0 high, B4 low), DAC Q at code 31
xdaci vdd 0 iop ion vdd vdd vdd vdd 0 ibui_d lockin_dac
xdacq vdd 0 qop qon vdd vdd vdd vdd vdd ibuq_d lockin_dac
* detector load stand-ins: rppd w 2 um, l 6.2 um (~0.8 kohm), ammeters on the top
vmip vdd lip 0
xrip lip iop 0 rppd w=2u l=6.2u
vmin vdd lin 0
xrin lin ion 0 rppd w=2u l=6.2u
vmqp vdd lqp 0
xrqp lqp qop 0 rppd w=2u l=6.2u
vmqn vdd lqn 0
xrqn lqn qon 0 rppd w=2u l=6.2u
.option method=gear reltol=1e-4
.control
set num_threads=1
save i(vmpsd) i(vmfi) i(vmfq) i(vmgi) i(vmgq) i(vmui) i(vmuq) i(vmip) i(vmin) i(vmqp) i(vmqn) v(vcmref) v(vdd)
tran 2n 3u 0 10n
meas tran psd2 find i(vmpsd) at=2u
meas tran psd3 find i(vmpsd) at=3u
meas tran fi2 find i(vmfi) at=2u
meas tran fi3 find i(vmfi) at=3u
meas tran fq2 find i(vmfq) at=2u
meas tran fq3 find i(vmfq) at=3u
meas tran gi2 find i(vmgi) at=2u
meas tran gi3 find i(vmgi) at=3u
meas tran gq2 find i(vmgq) at=2u
meas tran gq3 find i(vmgq) at=3u
meas tran ui2 find i(vmui) at=2u
meas tran ui3 find i(vmui) at=3u
meas tran uq2 find i(vmuq) at=2u
meas tran uq3 find i(vmuq) at=3u
meas tran ip2 find i(vmip) at=2u
meas tran in2 find i(vmin) at=2u
meas tran qp2 find i(vmqp) at=2u
meas tran qn2 find i(vmqn) at=2u
meas tran cm2 find v(vcmref) at=2u
meas tran vd2 find v(vdd) at=2u
let ibpsd_2us_ua = psd2*1e6
let ibfi_2us_ua = fi2*1e6
let ibfq_2us_ua = fq2*1e6
let ibgi_2us_ua = gi2*1e6
let ibgq_2us_ua = gq2*1e6
let ibui_2us_ua = ui2*1e6
let ibuq_2us_ua = uq2*1e6
let daci_diff_2us_ua = (ip2 - in2)*1e6
let dacq_diff_2us_ua = (qp2 - qn2)*1e6
let vcmref_minus_vdd_2us = cm2 - vd2
let dev = vector(7)
let dev[0] = abs(psd2/psd3 - 1)
let dev[1] = abs(fi2/fi3 - 1)
let dev[2] = abs(fq2/fq3 - 1)
let dev[3] = abs(gi2/gi3 - 1)
let dev[4] = abs(gq2/gq3 - 1)
let dev[5] = abs(ui2/ui3 - 1)
let dev[6] = abs(uq2/uq3 - 1)
let startup_dev_worst_pct = maximum(dev)*100
print ibpsd_2us_ua ibfi_2us_ua ibfq_2us_ua ibgi_2us_ua ibgq_2us_ua ibui_2us_ua ibuq_2us_ua
print daci_diff_2us_ua dacq_diff_2us_ua vcmref_minus_vdd_2us startup_dev_worst_pct
.endc
.end
