* stability: loop margins of the I biquad, biased by lockin_bias (Tian)
.include $ROOT/cells/lockin_biquad.spice
.include $ROOT/trim/codes.inc

* SUPPLY, BIAS AND TRIM LEVELS
vsup vdd 0 {vdd}
ibias vdd ibias 10u
vgt0 gt0 0 {gt0_v}
vgt1 gt1 0 {gt1_v}
vgt2 gt2 0 {gt2_v}
vgt3 gt3 0 {gt3_v}
vosi0 osi0 0 {vdd*(floor(osi_trim/1) - 2*floor(osi_trim/2))}
vosi1 osi1 0 {vdd*(floor(osi_trim/2) - 2*floor(osi_trim/4))}
vosi2 osi2 0 {vdd*(floor(osi_trim/4) - 2*floor(osi_trim/8))}
vosi3 osi3 0 {vdd*(floor(osi_trim/8) - 2*floor(osi_trim/16))}
vosi4 osi4 0 {vdd*(floor(osi_trim/16) - 2*floor(osi_trim/32))}
vosq0 osq0 0 {vdd*(floor(osq_trim/1) - 2*floor(osq_trim/2))}
vosq1 osq1 0 {vdd*(floor(osq_trim/2) - 2*floor(osq_trim/4))}
vosq2 osq2 0 {vdd*(floor(osq_trim/4) - 2*floor(osq_trim/8))}
vosq3 osq3 0 {vdd*(floor(osq_trim/8) - 2*floor(osq_trim/16))}
vosq4 osq4 0 {vdd*(floor(osq_trim/16) - 2*floor(osq_trim/32))}

* LO static, inputs at zero
vloip loip_s 0 {vdd}
vloin loin_s 0 0
vloqp loqp_s 0 {vdd}
vloqn loqn_s 0 0
rloip loip_s loip 50
rloin loin_s loin 50
rloqp loqp_s loqp 50
rloqn loqn_s loqn 50
rrfp rfp 0 50
rrfn rfn 0 50

* CHANNEL AS LOCKIN_TOP, I BIQUAD OPENED
xpsd vdd 0 rfp rfn loip loin loqp loqn iop ion qop qon ibpsd lockin_psd_pair
xdaci vdd 0 iop ion osi0 osi1 osi2 osi3 osi4 ibui lockin_dac
xdacq vdd 0 qop qon osq0 osq1 osq2 osq3 osq4 ibuq lockin_dac
xbqi vdd 0 iop ion oip oin ibfi ibgi vcmref cf1 cg1 cf2 cg2 fbp fbn lockin_biquad_core
xbqq vdd 0 qop qon oqp oqn ibfq ibgq vcmref lockin_biquad
xbias vdd 0 ibias gt0 gt1 gt2 gt3 ibpsd ibui ibuq ibfi ibfq ibgi ibgq vcmref lockin_bias

* WIRE LOADS OF LOCKIN_TOP
cwiop iop 0 30f
cwion ion 0 30f
cwqop qop 0 30f
cwqon qon 0 30f
cwpsd ibpsd 0 60f
cwui ibui 0 60f
cwuq ibuq 0 60f
cwfi ibfi 0 60f
cwfq ibfq 0 60f
cwgi ibgi 0 60f
cwgq ibgq 0 60f
cwcm vcmref 0 60f

* OUTPUT LOADS
cloip oip 0 0.5p
cloin oin 0 0.5p
cloqp oqp 0 0.5p
cloqn oqn 0 0.5p

* LOOP BREAKS
* Each break is vz from the driving side to the loaded side with iz into the
* driving side. A loop not being measured keeps both at zero, so it is closed.
vz1 cg1 cf1 dc 0 ac 0
iz1 0 cf1 dc 0 ac 0
vz2 cg2 cf2 dc 0 ac 0
iz2 0 cf2 dc 0 ac 0
vzp fbp oip dc 0 ac 0
vzn fbn oin dc 0 ac 0 180
izp 0 oip dc 0 ac 0
izn 0 oin dc 0 ac 0 180
.control
set num_threads=1
option method=gear reltol=1e-4
save v(cf1) v(cg1) v(cf2) v(cg2) v(oip) v(oin) v(fbp) v(fbn) i(vz1) i(vz2) i(vzp) i(vzn)
op
* Every ac run starts from the const plot, so a failed run leaves nothing of
* an earlier one to measure. A loop with no 0 dB crossing or the wrong sign
* names a vector that does not exist, which voids the run.
destroy all
setplot const
* NODE 1 COMMON MODE
alter @vz1[acmag]=1
ac dec 50 1k 10G
let tv = -v(cf1)/v(cg1)
set vplot = $curplot
setplot const
alter @vz1[acmag]=0
alter @iz1[acmag]=1
ac dec 50 1k 10G
alter @iz1[acmag]=0
let ti = -(1 + i(vz1))/i(vz1)
let tl = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let ugf = -1
let ph = 1000
let ph0 = 1000
meas ac ugf when tdb=0 fall=1
meas ac ph find tph at=ugf
meas ac ph0 find tph at=1k
if ugf > 0 & abs(ph0) < 30 & ph < 999
  let pm = 180 + ph
  echo "loop node1_cm: ugf $&ugf Hz"
  echo "pm_deg = $&pm"
else
  echo "error: node 1 CM loop: no 0 dB crossing or wrong sign (ugf $&ugf, phase at 1 kHz $&ph0)"
  let failed_loop_has_no_margin = no_such_vector_a_failed_loop_voids_the_run
end
setplot const
* NODE 2 (OUTPUT) COMMON MODE
alter @vz2[acmag]=1
ac dec 50 1k 10G
let tv = -v(cf2)/v(cg2)
set vplot = $curplot
setplot const
alter @vz2[acmag]=0
alter @iz2[acmag]=1
ac dec 50 1k 10G
alter @iz2[acmag]=0
let ti = -(1 + i(vz2))/i(vz2)
let tl = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let ugf = -1
let ph = 1000
let ph0 = 1000
meas ac ugf when tdb=0 fall=1
meas ac ph find tph at=ugf
meas ac ph0 find tph at=1k
if ugf > 0 & abs(ph0) < 30 & ph < 999
  let pm = 180 + ph
  echo "loop node2_cm: ugf $&ugf Hz"
  echo "pm_deg = $&pm"
else
  echo "error: node 2 CM loop: no 0 dB crossing or wrong sign (ugf $&ugf, phase at 1 kHz $&ph0)"
  let failed_loop_has_no_margin = no_such_vector_a_failed_loop_voids_the_run
end
setplot const
* DIFFERENTIAL TWO-INTEGRATOR LOOP
alter @vzp[acmag]=0.5
alter @vzn[acmag]=0.5
ac dec 50 1k 10G
let tv = -(v(oip)-v(oin))/(v(fbp)-v(fbn))
set vplot = $curplot
setplot const
alter @vzp[acmag]=0
alter @vzn[acmag]=0
alter @izp[acmag]=0.5
alter @izn[acmag]=0.5
ac dec 50 1k 10G
alter @izp[acmag]=0
alter @izn[acmag]=0
let ti = -(1 + i(vzp) - i(vzn))/(i(vzp) - i(vzn))
let tl = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let ugf = -1
let ph = 1000
let ph0 = 1000
meas ac ugf when tdb=0 fall=1
meas ac ph find tph at=ugf
meas ac ph0 find tph at=1k
if ugf > 0 & abs(ph0) < 30 & ph < 999
  let pm = 180 + ph
  echo "loop differential: ugf $&ugf Hz"
  echo "pm_deg = $&pm"
else
  echo "error: differential loop: no 0 dB crossing or wrong sign (ugf $&ugf, phase at 1 kHz $&ph0)"
  let failed_loop_has_no_margin = no_such_vector_a_failed_loop_voids_the_run
end
setplot const
.endc
.end
