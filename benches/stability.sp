* stability: phase margin of each loop of the biquad (Tian), every other loop closed
* The biquad (its core, with each loop's break brought out as a port pair)
* in its working surroundings: IBF and IBG from bench sources (IBG at code 8),
* VCMREF at VDD - 0.24 V, input through the detector's output impedance
* (0.8 kohm per side, 2.5 pF across), outputs loaded with 0.5 pF.
* Breaks (Tian): vz in series from the driving side x to the loaded side y,
* iz into x. Loops: node 1 CM (x = CMFB output CF1, y = load gates CG1),
* node 2 CM (CF2 -> CG2), differential two-integrator loop (x = OUTP/OUTN,
* y = Gm2's inputs FBP/FBN, injected in antiphase). A loop not measured has
* its vz at 0 (closed) and its iz at 0.
* T = (Tv Ti - 1)/(Tv + Ti + 2), Tv = -v(x)/v(y) with the voltage probe,
* Ti = -(1 + i(vz))/i(vz) with the current probe (i(vz) from y to x).
* Prints one pm_deg per loop; a loop whose gain does not cross 0 dB, or whose
* low-frequency phase is not near 0 (wrong sign), prints no figure and an error,
* and refers to a vector that does not exist, so ngspice fails and the run is void.
.include $ROOT/cells/lockin_biquad.spice
vdd vdd 0 {vdd}
vcm cm 0 {vdd-0.24}
vref vcmref 0 {vdd-0.24}
rsp cm inp 800
rsn cm inn 800
csrc inp inn 2.5p
ibf 0 ibf 10u
ibg 0 ibg 10.08u
xbq vdd 0 inp inn outp outn ibf ibg vcmref cf1 cg1 cf2 cg2 fbp fbn lockin_biquad_core
clp outp 0 0.5p
cln outn 0 0.5p
vz1 cg1 cf1 dc 0 ac 0
iz1 0 cf1 dc 0 ac 0
vz2 cg2 cf2 dc 0 ac 0
iz2 0 cf2 dc 0 ac 0
vzp fbp outp dc 0 ac 0
vzn fbn outn dc 0 ac 0 180
izp 0 outp dc 0 ac 0
izn 0 outn dc 0 ac 0 180
.control
set num_threads=1
option method=gear reltol=1e-4
save v(cf1) v(cg1) v(cf2) v(cg2) v(outp) v(outn) v(fbp) v(fbn) i(vz1) i(vz2) i(vzp) i(vzn)
op
* every run starts from the const plot, so a run that fails leaves nothing
* of an earlier run to measure
destroy all
setplot const
* ---- node 1 common mode ----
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
* ---- node 2 (output) common mode ----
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
* ---- differential two-integrator loop ----
alter @vzp[acmag]=0.5
alter @vzn[acmag]=0.5
ac dec 50 1k 10G
let tv = -(v(outp)-v(outn))/(v(fbp)-v(fbn))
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
