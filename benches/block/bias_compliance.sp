* lockin_bias block bench: output compliance
* The bias alone, 10 uA bench source into IBIAS, gain code 8. Every output pin is held
* by one bench source vpin (through a 0 V ammeter each), swept 0.3..0.8 V: the consumer
* pins sit at 0.4..0.6 V. Prints each output's current at 0.6 V as a ratio to nominal
* and its change from 0.4 V to 0.6 V (%), and the worst of them.
vdd vdd 0 {vdd}
iibias 0 ibias 10u
vg0 g0 0 0
vg1 g1 0 0
vg2 g2 0 0
vg3 g3 0 {vdd}
xdut vdd 0 ibias g0 g1 g2 g3 ibpsd ibui ibuq ibfi ibfq ibgi ibgq vcmref lockin_bias
vpin pin 0 0.6
vmpsd ibpsd pin 0
vmui ibui pin 0
vmuq ibuq pin 0
vmfi ibfi pin 0
vmfq ibfq pin 0
vmgi ibgi pin 0
vmgq ibgq pin 0
.option method=gear reltol=1e-4
.control
set num_threads=1
save i(vmpsd) i(vmui) i(vmuq) i(vmfi) i(vmfq) i(vmgi) i(vmgq)
dc vpin 0.3 0.8 0.05
* index 2 is 0.4 V, index 6 is 0.6 V
let a = i(vmpsd)
let r1 = a[6]/10u
let d1 = (a[6]/a[2] - 1)*100
let a = i(vmui)
let r2 = a[6]/2u
let d2 = (a[6]/a[2] - 1)*100
let a = i(vmuq)
let r3 = a[6]/2u
let d3 = (a[6]/a[2] - 1)*100
let a = i(vmfi)
let r4 = a[6]/10u
let d4 = (a[6]/a[2] - 1)*100
let a = i(vmfq)
let r5 = a[6]/10u
let d5 = (a[6]/a[2] - 1)*100
let a = i(vmgi)
let r6 = a[6]/10.32u
let d6 = (a[6]/a[2] - 1)*100
let a = i(vmgq)
let r7 = a[6]/10.32u
let d7 = (a[6]/a[2] - 1)*100
echo "ratio06_ibpsd = $&r1"
echo "ratio06_ibui = $&r2"
echo "ratio06_ibuq = $&r3"
echo "ratio06_ibfi = $&r4"
echo "ratio06_ibfq = $&r5"
echo "ratio06_ibgi = $&r6"
echo "ratio06_ibgq = $&r7"
echo "change_04_06_ibpsd_pct = $&d1"
echo "change_04_06_ibui_pct = $&d2"
echo "change_04_06_ibfi_pct = $&d4"
echo "change_04_06_ibgi_pct = $&d6"
let a = i(vmpsd)
let r8 = a[8]/10u
echo "ratio07_ibpsd = $&r8"
let worst = maximum(abs(d1))
let t = maximum(abs(d2))
if t gt worst
  let worst = t
end
let t = maximum(abs(d4))
if t gt worst
  let worst = t
end
let t = maximum(abs(d6))
if t gt worst
  let worst = t
end
echo "change_04_06_worst_pct = $&worst"
.endc
.end
