* lockin_dac block bench: differential and common-mode sink current for all 32 codes
* The DAC alone: 2 uA bench source into IBU, OUTP and OUTN held at VDD - 0.24 V (the
* detector outputs' DC level) by bench sources whose currents are the DAC's sinks.
* Bits are static CMOS levels (0 or VDD), decoded by bench B-sources from the swept
* code source vcode (a DC sweep of 0..31 in unit steps).
* Prints per code idiff_cNN = I(OUTP) - I(OUTN) (uA), then code15_diff_ua, the mean
* step, the worst DNL and the DNL at the 01111/10000 carry (LSB), the common mode,
* and, at code 31 (bit 4 on OUTP), the VDS and saturation voltage VDSS of the bit-4
* bottom device, VDS - VDSS of its self-cascode top (the stack's output) and the
* steering switch's VDS.
.param vout = {vdd - 0.24}
vdd vdd 0 {vdd}
iibu vdd ibu 2u
voutp outp 0 {vout}
voutn outn 0 {vout}
vcode code 0 0
bb0 b0 0 v = {vdd} * (floor(v(code)+0.5) - 2*floor(floor(v(code)+0.5)/2))
bb1 b1 0 v = {vdd} * (floor(floor(v(code)+0.5)/2) - 2*floor(floor(v(code)+0.5)/4))
bb2 b2 0 v = {vdd} * (floor(floor(v(code)+0.5)/4) - 2*floor(floor(v(code)+0.5)/8))
bb3 b3 0 v = {vdd} * (floor(floor(v(code)+0.5)/8) - 2*floor(floor(v(code)+0.5)/16))
bb4 b4 0 v = {vdd} * floor(floor(v(code)+0.5)/16)
xdut vdd 0 outp outn b0 b1 b2 b3 b4 ibu lockin_dac
.option method=gear reltol=1e-4
.control
set num_threads=1
save i(voutp) i(voutn) @n.xdut.xm4b.nsg13_lv_nmos[vds] @n.xdut.xm4b.nsg13_lv_nmos[vdss] @n.xdut.xm4t.nsg13_lv_nmos[vds] @n.xdut.xm4t.nsg13_lv_nmos[vdss] @n.xdut.xm4p.nsg13_lv_nmos[vds] @n.xdut.xmrb.nsg13_lv_nmos[vds]
dc vcode 0 31 1
let ip = -i(voutp)
let in = -i(voutn)
let idiff = (ip - in)*1e6
let icm = (ip + in)*0.5e6
let k = 0
while k < 32
  let x = idiff[k]
  if k < 10
    echo "idiff_c0$&k = $&x"
  else
    echo "idiff_c$&k = $&x"
  end
  let k = k + 1
end
let lsb = (idiff[31] - idiff[0])/31
let dnl = (idiff[1,31] - idiff[0,30])/lsb - 1
let dnl_abs = maximum(abs(dnl))
let carry = dnl[15]
let c15 = idiff[15]
let icm_mean = mean(icm)
let icm_span = maximum(icm) - minimum(icm)
let vb = @n.xdut.xm4b.nsg13_lv_nmos[vds]
let vbs = @n.xdut.xm4b.nsg13_lv_nmos[vdss]
let vr = @n.xdut.xmrb.nsg13_lv_nmos[vds]
let vt = @n.xdut.xm4t.nsg13_lv_nmos[vds] - @n.xdut.xm4t.nsg13_lv_nmos[vdss]
let vs = @n.xdut.xm4p.nsg13_lv_nmos[vds]
let b4b = vb[31]
let b4bs = vbs[31]
let refb = vr[31]
let b4t = vt[31]
let b4s = vs[31]
echo "code15_diff_ua = $&c15"
echo "step_ua = $&lsb"
echo "dnl_worst_abs_lsb = $&dnl_abs"
echo "dnl_carry_lsb = $&carry"
echo "icm_ua = $&icm_mean"
echo "icm_span_ua = $&icm_span"
echo "ref_bottom_vds = $&refb"
echo "b4_bottom_vds = $&b4b"
echo "b4_bottom_vdss = $&b4bs"
echo "b4_top_vds_minus_vdss = $&b4t"
echo "b4_switch_vds = $&b4s"
.endc
.end
