* lo_start: lockin_top_lo from the release of SYNCB to its running LO, no carrier
* The fixture of top_lo.inc with the RF pins on 50 ohm to ground. Prints the delay
* of LOIP's first rise after t_lo0, the second CKP rise after the retiming edge
* (a delay beyond one clock period means the LO started an edge late), and
* writes the clock, SYNCB and the four LO pins for the plot.
.param f_lo = 200e6
.param osi_code = {osi_trim}
.param osq_code = {osq_trim}
.include $ROOT/benches/include/top_lo.inc
rrfp rfp 0 50
rrfn rfn 0 50
.csparam t_lo0 = {t_lo0}
.csparam t_end = {t_lo0 + 4/f_lo}
.csparam v_half = {vdd/2}
.option reltol=1e-3 klu chgtol=1e-13
.control
set num_threads=1
save v(ckp) v(ckn) v(syncb) v(xdut.loip) v(xdut.loin) v(xdut.loqp) v(xdut.loqn)
tran 10p $&t_end 0 10p
meas tran t_loip when v(xdut.loip)=$&v_half rise=1
let lo_delay_ps = (t_loip - t_lo0)*1e12
echo "lo_delay_ps = $&lo_delay_ps"
wrdata lo_start.txt v(ckp) v(syncb) v(xdut.loip) v(xdut.loin) v(xdut.loqp) v(xdut.loqn)
.endc
.end
