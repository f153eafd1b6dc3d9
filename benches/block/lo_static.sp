* lo_static: lockin_top_lo with its clock stopped, or with SYNCB held low
* The fixture of top_lo.inc with a clock that can stop: the bench clock's tanh
* edges at f_ck = 2 f_lo, frozen at t_stop in the middle of a CKP high phase
* (stop_at = 1) or low phase (stop_at = -1); stop_at = 0 keeps it running.
* SYNCB is released as in top_lo.inc, or held low with sync_held = 1. The
* carrier (vin, phase 0) starts at t_lo0. Every level is averaged, and its
* peak-to-peak taken, over 20 LO periods centred on 1 us after the event: the
* clock's stop, or t_lo0 when the clock runs. hold_run = 1 (SYNCB held, clock
* running) reads instead the 20 clock periods from 2 t_ck at the lo bench's
* step, each latch node's highest and lowest level there, and then, by DC
* sweeps of the latch nodes, the threshold of the NAND input that each drives.
* The script sets the case line.
.param stop_at=1 sync_held=0 vin=20m f_lo=200e6 hold_run=0
.param f_ck = {2*f_lo}
.param n_sync = 4
.param n_stop = 20
.param t_sync = {sync_held ? 1 : (n_sync + 0.5)/f_ck + 50p}
.param t_lo0 = {(n_sync + 3)/f_ck}
.param t_stop = {stop_at == 0 ? 1 : (n_stop + (stop_at > 0 ? 0.25 : 0.75))/f_ck}
.param t_event = {stop_at == 0 ? t_lo0 : t_stop}
.param t_ck = {1/f_ck}
.param osi_code = {osi_trim}
.param osq_code = {osq_trim}
.include $ROOT/cells/lockin_biquad.spice
.include $ROOT/cells/lockin_top.spice
.include $ROOT/cells/lockin_top_lo.spice
.include $ROOT/trim/codes.inc

* CLOCK AND SYNC
* The phase argument stops at t_stop, where the sine is at its peak, so the
* frozen clock joins its running edges smoothly. The clock starts at its rails,
* as in ck.inc.
.param w_ck = {6.283185307179586*f_ck}
.param k_ck = {1.386294/(w_ck*30p)}
.param k_sy = {1.386294/30p}
.param t_st = {0.75*t_ck}
.param k_st = {60/t_ck}
bckp ckp_s 0 v = v(vdd)*(0.5 + 0.5*tanh(k_ck*(sin(w_ck*min(time, t_stop)) - 2*(1 - tanh(k_st*(time - t_st))))))
bckn ckn_s 0 v = v(vdd)*(0.5 - 0.5*tanh(k_ck*(sin(w_ck*min(time, t_stop)) - 2*(1 - tanh(k_st*(time - t_st))))))
bsyncb syncb_s 0 v = v(vdd)*(0.5 + 0.5*tanh(k_sy*(time - t_sync)))
rckp ckp_s ckp 50
rckn ckn_s ckn 50
rsyncb syncb_s syncb 50

* SUPPLY, BIAS AND CODES
vsup vdd 0 {vdd}
ibias vdd ibias 10u
vgt0 gt0 0 {gt0_v}
vgt1 gt1 0 {gt1_v}
vgt2 gt2 0 {gt2_v}
vgt3 gt3 0 {gt3_v}
vosi0 osi0 0 {vdd*(floor(osi_code/1) - 2*floor(osi_code/2))}
vosi1 osi1 0 {vdd*(floor(osi_code/2) - 2*floor(osi_code/4))}
vosi2 osi2 0 {vdd*(floor(osi_code/4) - 2*floor(osi_code/8))}
vosi3 osi3 0 {vdd*(floor(osi_code/8) - 2*floor(osi_code/16))}
vosi4 osi4 0 {vdd*(floor(osi_code/16) - 2*floor(osi_code/32))}
vosq0 osq0 0 {vdd*(floor(osq_code/1) - 2*floor(osq_code/2))}
vosq1 osq1 0 {vdd*(floor(osq_code/2) - 2*floor(osq_code/4))}
vosq2 osq2 0 {vdd*(floor(osq_code/4) - 2*floor(osq_code/8))}
vosq3 osq3 0 {vdd*(floor(osq_code/8) - 2*floor(osq_code/16))}
vosq4 osq4 0 {vdd*(floor(osq_code/16) - 2*floor(osq_code/32))}

* CHANNEL AND CARRIER
xdut vdd 0 rfp rfn ckp ckn syncb ibias oip oin oqp oqn
+ osi0 osi1 osi2 osi3 osi4 osq0 osq1 osq2 osq3 osq4 gt0 gt1 gt2 gt3 lockin_top_lo
cloip oip 0 0.5p
cloin oin 0 0.5p
cloqp oqp 0 0.5p
cloqn oqn 0 0.5p
vrfp rfp_s 0 sin(0 {vin/2} {f_lo} {t_lo0} 0 0)
vrfn rfn_s 0 sin(0 {-vin/2} {f_lo} {t_lo0} 0 0)
rrfp rfp_s rfp 50
rrfn rfn_s rfn 50
* start in hold, as in top_lo.inc
.ic v(xdut.xlo.hold)={vdd} v(xdut.xlo.run)=0

* NAND THRESHOLDS
* Off (thr_on = 0) through the transient. For the DC sweeps each latch node is
* pulled by 100 S to its target: with thr_sel = 0 the nodes held high (q1, q2b)
* follow the sweep and the others sit at VSS, so NAND BI sees ai high and NAND AQ
* sees bq high; with thr_sel = 1 the nodes held low (q1b, q2) follow it, the others
* sit at VDD, and bi and aq are pulled to VDD. The kit draws no mismatch for
* these elements, so a sample keeps its draw.
.if (hold_run == 1)
vthr_on thr_on 0 0
vthr_sel thr_sel 0 0
vthr_sweep thr_sweep 0 0
bthr_q1 0 xdut.xlo.q1 i = 100*v(thr_on)*(v(thr_sweep) + v(thr_sel)*(v(vdd) - v(thr_sweep)) - v(xdut.xlo.q1))
bthr_q2b 0 xdut.xlo.q2b i = 100*v(thr_on)*(v(thr_sweep) + v(thr_sel)*(v(vdd) - v(thr_sweep)) - v(xdut.xlo.q2b))
bthr_q1b 0 xdut.xlo.q1b i = 100*v(thr_on)*(v(thr_sel)*v(thr_sweep) - v(xdut.xlo.q1b))
bthr_q2 0 xdut.xlo.q2 i = 100*v(thr_on)*(v(thr_sel)*v(thr_sweep) - v(xdut.xlo.q2))
bthr_bi 0 xdut.xlo.bi i = 100*v(thr_on)*v(thr_sel)*(v(vdd) - v(xdut.xlo.bi))
bthr_aq 0 xdut.xlo.aq i = 100*v(thr_on)*v(thr_sel)*(v(vdd) - v(xdut.xlo.aq))
.endif

* WINDOW AND STEP
.param t_from_run = {hold_run ? 2*t_ck : t_event + 1u - 10/f_lo}
.param t_to_run = {hold_run ? 2*t_ck + 10/f_lo : t_event + 1u + 10/f_lo}
.param t_step_run = {hold_run ? (f_ck > 1e9 ? 4p : 10p) : 70p}
.csparam t_from = {t_from_run}
.csparam t_to = {t_to_run}
.csparam t_step = {t_step_run}
.csparam hold_run = {hold_run}
.csparam v_dd = {vdd}

* the step of channel_lo at 200 MHz, of the lo bench in a hold run
.option reltol=1e-3 klu chgtol=1e-13
.control
set num_threads=1
set pins = ( loip loin loqp loqn )
set gates = ( rp rn cp cn sma sm hold run q1 q1b q2 q2b ai bi aq bq dip din dqp dqn )
save v(oip) v(oin) v(oqp) v(oqn) i(vsup) v(ckp) v(ckn) v(syncb)
foreach n $pins
  save v(xdut.$n)
end
foreach n $gates
  save v(xdut.xlo.$n)
end
if hold_run = 1
  save v(thr_sweep)
end
tran $&t_step $&t_to 0 $&t_step

* LEVELS
foreach n $pins
  meas tran lvl_$n avg v(xdut.$n) from=$&t_from to=$&t_to
  meas tran pp_$n pp v(xdut.$n) from=$&t_from to=$&t_to
end
foreach n $gates
  meas tran lvl_$n avg v(xdut.xlo.$n) from=$&t_from to=$&t_to
  meas tran pp_$n pp v(xdut.xlo.$n) from=$&t_from to=$&t_to
end
meas tran lvl_ckp avg v(ckp) from=$&t_from to=$&t_to
meas tran lvl_ckn avg v(ckn) from=$&t_from to=$&t_to
meas tran lvl_syncb avg v(syncb) from=$&t_from to=$&t_to

* OUTPUTS AND SUPPLY
let vdi = v(oip) - v(oin)
let vdq = v(oqp) - v(oqn)
meas tran vi avg vdi from=$&t_from to=$&t_to
meas tran vq avg vdq from=$&t_from to=$&t_to
meas tran isup avg i(vsup) from=$&t_from to=$&t_to
let out_i_mv = vi*1000
let out_q_mv = vq*1000
let idd_ma = -isup*1000
echo "out_i_mv = $&out_i_mv"
echo "out_q_mv = $&out_q_mv"
echo "idd_ma = $&idd_ma"

* HOLD PEAKS AND NAND THRESHOLDS
if hold_run = 1
  foreach n q1 q1b q2 q2b
    meas tran top_$n max v(xdut.xlo.$n) from=$&t_from to=$&t_to
    meas tran bottom_$n min v(xdut.xlo.$n) from=$&t_from to=$&t_to
  end
  alter vthr_on dc = 1
  dc vthr_sweep 0 $&v_dd 1m
  let d_q1 = v(xdut.xlo.bi) - v(thr_sweep)
  let d_q2b = v(xdut.xlo.aq) - v(thr_sweep)
  meas dc thr_q1 when d_q1=0
  meas dc thr_q2b when d_q2b=0
  alter vthr_sel dc = 1
  dc vthr_sweep 0 $&v_dd 1m
  let d_q1b = v(xdut.xlo.ai) - v(thr_sweep)
  let d_q2 = v(xdut.xlo.bq) - v(thr_sweep)
  meas dc thr_q1b when d_q1b=0
  meas dc thr_q2 when d_q2=0
end
.endc
.end
