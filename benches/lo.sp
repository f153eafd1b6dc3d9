* lo: lockin_lo driving the extracted detector pair biased by lockin_bias
.param mode = 0
.param f_ck = {mode == 2 ? (process_id == 0 ? 100e6 : 2e9) : 2e9}
.param h_lo = {f_ck > 1e9 ? 4p : 10p}
.param duty_ck = 0.5
.param skew_p = 0
.param skew_n = 0
.param t_sync = {1.5/f_ck + 60p}
.param t_stop = {mode == 2 ? 48/f_ck : t_sync + 60/f_ck}
.include $ROOT/cells/lockin_bias.spice
.include $ROOT/trim/codes.inc
.include $ROOT/benches/include/ck.inc

* SUPPLIES, BIAS AND GAIN CODE
vsup vdd 0 {vdd}
vlo vddlo 0 {vdd}
ibias vdd ibias 10u
vgt0 gt0 0 {gt0_v}
vgt1 gt1 0 {gt1_v}
vgt2 gt2 0 {gt2_v}
vgt3 gt3 0 {gt3_v}

* SYNC SWEEP
* Four releases, 40 ps after and 40 ps before a clock edge: early and late in the
* low phase of CKP, then early and late in its high phase. SYNCB falls again
* 6.5 clock periods after each release.
.param t_seg = {12/f_ck}
.param r0 = {4.5/f_ck + 40p}
.param r1 = {t_seg + 5/f_ck - 40p}
.param r2 = {2*t_seg + 4/f_ck + 40p}
.param r3 = {3*t_seg + 4.5/f_ck - 40p}
.param a_off = {10.5/f_ck + 60p}
bsweep sweep_s 0 v = v(vdd)*((0.5 + 0.5*tanh(k_sy*(time - r0)))*(0.5 - 0.5*tanh(k_sy*(time - a_off)))
+ + (0.5 + 0.5*tanh(k_sy*(time - r1)))*(0.5 - 0.5*tanh(k_sy*(time - t_seg - a_off)))
+ + (0.5 + 0.5*tanh(k_sy*(time - r2)))*(0.5 - 0.5*tanh(k_sy*(time - 2*t_seg - a_off)))
+ + (0.5 + 0.5*tanh(k_sy*(time - r3)))*(0.5 - 0.5*tanh(k_sy*(time - 3*t_seg - a_off))))
rsweep sweep_s sweep 50
bsel syncsel 0 v = mode == 2 ? v(sweep) : v(syncb)

* BLOCKS
xlo vddlo 0 ckp ckn syncsel loip loin loqp loqn lockin_lo
* start in hold: the retimer's slave is opaque while CKP is low, so the deck
* states its state; the forces then set the divider
.ic v(xlo.hold)={vdd} v(xlo.run)=0
xpsd vdd 0 rfp rfn loip loin loqp loqn iop ion qop qon ibpsd lockin_psd_pair
xbias vdd 0 ibias gt0 gt1 gt2 gt3 ibpsd ibui ibuq ibfi ibfq ibgi ibgq vcmref lockin_bias
rrfp rfp 0 50
rrfn rfn 0 50
* outputs of lockin_bias that feed blocks left out here
vui ibui 0 {vdd/2}
vuq ibuq 0 {vdd/2}
vfi ibfi 0 {vdd/2}
vfq ibfq 0 {vdd/2}
vgi ibgi 0 {vdd/2}
vgq ibgq 0 {vdd/2}
* detector outputs loaded as in lockin_top (wire and Gm1 gates)
ciop iop 0 0.3p
cion ion 0 0.3p
cqop qop 0 0.3p
cqon qon 0 0.3p

.option reltol=1e-3 klu
.csparam tstop = {t_stop}
.csparam hstep = {h_lo}
.csparam mode = {mode}
.control
set num_threads=1
save v(vdd) v(ckp) v(ckn) v(syncsel) v(loip) v(loin) v(loqp) v(loqn) i(vlo) v(xlo.hold) v(xlo.q1b)
tran $&hstep $&tstop 0 $&hstep
if mode = 2
  wrdata lo_sync.txt v(vdd) v(ckp) v(ckn) v(syncsel) v(loip) v(loin) v(loqp) v(loqn) i(vlo) v(xlo.hold) v(xlo.q1b)
else
  wrdata lo_base.txt v(vdd) v(ckp) v(ckn) v(syncsel) v(loip) v(loin) v(loqp) v(loqn) i(vlo) v(xlo.hold) v(xlo.q1b)
end
if mode = 1
  alterparam skew_n = 5p
  reset
  tran $&hstep $&tstop 0 $&hstep
  wrdata lo_skew_n.txt v(vdd) v(ckp) v(ckn) v(syncsel) v(loip) v(loin) v(loqp) v(loqn) i(vlo) v(xlo.hold) v(xlo.q1b)
  alterparam skew_n = 0
  alterparam skew_p = 5p
  reset
  tran $&hstep $&tstop 0 $&hstep
  wrdata lo_skew_p.txt v(vdd) v(ckp) v(ckn) v(syncsel) v(loip) v(loin) v(loqp) v(loqn) i(vlo) v(xlo.hold) v(xlo.q1b)
  alterparam skew_p = 0
  alterparam duty_ck = 0.51
  reset
  tran $&hstep $&tstop 0 $&hstep
  wrdata lo_duty.txt v(vdd) v(ckp) v(ckn) v(syncsel) v(loip) v(loin) v(loqp) v(loqn) i(vlo) v(xlo.hold) v(xlo.q1b)
end
.endc
.end
