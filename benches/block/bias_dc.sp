* lockin_bias block bench: output currents, gain-trim codes, VCMREF and supply current
* The bias alone: 10 uA bench source into IBIAS, each output into an NMOS diode
* stand-in of its consumer (bench only) through a 0 V ammeter. Gain code from the
* swept source vcode, decoded into static CMOS levels by bench B-sources.
* At code 8: every output current (uA) and its ratio to nominal, VCMREF - VDD (V),
* the block's own supply current besides the currents it hands out (uA).
* Then IBG of both channels over codes 0..15, its ratio to 10 uA, the steps (%) and
* a monotonicity flag.
vdd vdd 0 {vdd}
iibias 0 ibias 10u
vcode code 0 8
bg0 g0 0 v = {vdd} * (floor(v(code)+0.5) - 2*floor(floor(v(code)+0.5)/2))
bg1 g1 0 v = {vdd} * (floor(floor(v(code)+0.5)/2) - 2*floor(floor(v(code)+0.5)/4))
bg2 g2 0 v = {vdd} * (floor(floor(v(code)+0.5)/4) - 2*floor(floor(v(code)+0.5)/8))
bg3 g3 0 v = {vdd} * floor(floor(v(code)+0.5)/8)
xdut vdd 0 ibias g0 g1 g2 g3 ibpsd ibui ibuq ibfi ibfq ibgi ibgq vcmref lockin_bias
* ammeters and NMOS diode stand-ins of the consumers
vmpsd ibpsd dpsd 0
xlpsd dpsd dpsd 0 0 sg13_lv_nmos w=2u l=1u ng=2
vmui ibui dui 0
xlui dui dui 0 0 sg13_lv_nmos w=0.5u l=1u ng=1
vmuq ibuq duq 0
xluq duq duq 0 0 sg13_lv_nmos w=0.5u l=1u ng=1
vmfi ibfi dfi 0
xlfi dfi dfi 0 0 sg13_lv_nmos w=2u l=1u ng=2
vmfq ibfq dfq 0
xlfq dfq dfq 0 0 sg13_lv_nmos w=2u l=1u ng=2
vmgi ibgi dgi 0
xlgi dgi dgi 0 0 sg13_lv_nmos w=2u l=1u ng=2
vmgq ibgq dgq 0
xlgq dgq dgq 0 0 sg13_lv_nmos w=2u l=1u ng=2
.option method=gear reltol=1e-4
.control
set num_threads=1
save i(vdd) v(vcmref) v(vdd) i(vmpsd) i(vmui) i(vmuq) i(vmfi) i(vmfq) i(vmgi) i(vmgq) v(dpsd) v(ibias)
op
let ipsd = i(vmpsd)*1e6
let iui = i(vmui)*1e6
let iuq = i(vmuq)*1e6
let ifi = i(vmfi)*1e6
let ifq = i(vmfq)*1e6
let igi = i(vmgi)*1e6
let igq = i(vmgq)*1e6
let r_psd = ipsd/10
let r_ui = iui/2
let r_uq = iuq/2
let r_fi = ifi/10
let r_fq = ifq/10
let r_gi = igi/10/(0.84+0.024*8)
let r_gq = igq/10/(0.84+0.024*8)
let dcm = v(vcmref) - v(vdd)
let iout = ipsd + iui + iuq + ifi + ifq + igi + igq
let idd = -i(vdd)*1e6
let iown = idd - iout
let vpin = v(ibias)
let vload = v(dpsd)
echo "ibpsd_ua = $&ipsd"
echo "ibui_ua = $&iui"
echo "ibuq_ua = $&iuq"
echo "ibfi_ua = $&ifi"
echo "ibfq_ua = $&ifq"
echo "ibgi_c8_ua = $&igi"
echo "ibgq_c8_ua = $&igq"
echo "ratio_ibpsd = $&r_psd"
echo "ratio_ibui = $&r_ui"
echo "ratio_ibuq = $&r_uq"
echo "ratio_ibfi = $&r_fi"
echo "ratio_ibfq = $&r_fq"
echo "ratio_ibgi_c8 = $&r_gi"
echo "ratio_ibgq_c8 = $&r_gq"
echo "vcmref_minus_vdd = $&dcm"
echo "idd_total_ua = $&idd"
echo "idd_own_ua = $&iown"
echo "v_ibias_pin = $&vpin"
echo "v_load_psd = $&vload"
dc vcode 0 15 1
let gi = i(vmgi)*1e5
let gq = i(vmgq)*1e5
let k = 0
while k < 16
  let x = gi[k]
  let y = gq[k]
  if k < 10
    echo "ibgi_ratio_c0$&k = $&x"
    echo "ibgq_ratio_c0$&k = $&y"
  else
    echo "ibgi_ratio_c$&k = $&x"
    echo "ibgq_ratio_c$&k = $&y"
  end
  let k = k + 1
end
let si = (gi[1,15] - gi[0,14])*100
let sq = (gq[1,15] - gq[0,14])*100
let si_min = minimum(si)
let si_max = maximum(si)
let sq_min = minimum(sq)
let sq_max = maximum(sq)
let mono = (si_min gt 0) and (sq_min gt 0)
let g0 = gi[0]
let g15 = gi[15]
let iq = maximum(abs(gi - gq))*100
echo "ibg_step_min_pct = $&si_min"
echo "ibg_step_max_pct = $&si_max"
echo "ibgq_step_min_pct = $&sq_min"
echo "ibgq_step_max_pct = $&sq_max"
echo "ibg_monotonic = $&mono"
echo "ibg_ratio_c0 = $&g0"
echo "ibg_ratio_c15 = $&g15"
echo "ibg_i_q_worst_pct = $&iq"
.endc
.end
