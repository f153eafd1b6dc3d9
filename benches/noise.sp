* noise: input-referred noise of the channel at 100 kHz baseband, an
* ESTIMATE from .noise with the switches static (ngspice has no periodic
* noise analysis; its devices are silent in transient). R8: baseband
* sources are taken at 100 kHz at the channel output and referred through
* the trimmed channel gain (1.0 V/V); input-side sources (carrier source,
* Rb, R_D, RF pairs, tails) at f_LO = 200 MHz at the detector output,
* referred through the static detector gain at f_LO and scaled by pi/2 for
* square-wave folding. lockin.post noise sums them (lockin/noise.py), taking
* a source as input-side by the nets of its device in the flattened listing
* that this deck writes (noise_netlist.txt), not by its name.
* LO static: LOIP and LOQP high, LOIN and LOQN low, each through 50 ohm.
.include $ROOT/cells/lockin_biquad.spice
.include $ROOT/cells/lockin_top.spice
.include $ROOT/trim/codes.inc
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
vloip loip_s 0 {vdd}
vloin loin_s 0 0
vloqp loqp_s 0 {vdd}
vloqn loqn_s 0 0
rloip loip_s loip 50
rloin loin_s loin 50
rloqp loqp_s loqp 50
rloqn loqn_s loqn 50
* balanced carrier source: vrfp drives RFP, its inverted copy RFN (1 V of
* vrfp is 2 V differential), 50 ohm per side
vrfp rfp_s 0 dc 0 ac 1
erfn rfn_s 0 rfp_s 0 -1
rrfp rfp_s rfp 50
rrfn rfn_s rfn 50
xdut vdd 0 rfp rfn loip loin loqp loqn ibias oip oin oqp oqn
+ osi0 osi1 osi2 osi3 osi4 osq0 osq1 osq2 osq3 osq4 gt0 gt1 gt2 gt3 lockin_top
cloip oip 0 0.5p
cloin oin 0 0.5p
cloqp oqp 0 0.5p
cloqn oqn 0 0.5p
.control
set num_threads=1
listing expand > noise_netlist.txt
op
* each analysis leaves its spectrum as the current plot
noise v(oip,oin) vrfp lin 1 100k 100k 1
print all > noise_bb.txt
noise v(xdut.iop,xdut.ion) vrfp lin 1 200e6 200e6 1
print all > noise_lo.txt
ac lin 1 200e6 200e6
let h_static = mag(v(xdut.iop) - v(xdut.ion))/2
print h_static > ac_lo.txt
.endc
.end
