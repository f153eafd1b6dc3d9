* psd_pair_tran: lockin_psd_pair converting a carrier at f_rf with the LO at f_lo
* The pair with the LO of benches/include/lo.inc and the carrier of rf.inc (50 ohm per side),
* IBPSD 10 uA from a bench source, each output loaded with the biquad's Gm1 gate estimate
* (0.3 pF per pin). I and Q are the differential outputs IOP-ION and QOP-QON averaged over
* n_avg whole LO periods from t_avg0 (a whole number of periods, after the first pole and the
* input high-pass have settled). The check script sets vin, f_rf, ph, f_lo, n_skip, n_avg and
* reads the .meas lines (vi_avg, vq_avg, vcm_avg in V, idd_avg in A from VDD; the minima over
* the window of the I cell's RF-device Vds, tail Vds and switch common source, in V).
.param vin=25m f_rf=200e6 ph=0 f_lo=200e6 n_skip=10 n_avg=20
.param t_avg0={n_skip/f_lo} t_avg1={(n_skip+n_avg)/f_lo} t_step={0.005/f_lo} t_max={min(0.01/f_lo, 10p)}
.include $ROOT/benches/include/lo.inc
.include $ROOT/benches/include/rf.inc
vdd vdd 0 {vdd}
ibps 0 ibpsd 10u
xdut vdd 0 rfp rfn loip loin loqp loqn iop ion qop qon ibpsd lockin_psd_pair
* next stage: Gm1 gate estimate per pin until the biquad is sized
cgip iop 0 0.3p
cgin ion 0 0.3p
cgqp qop 0 0.3p
cgqn qon 0 0.3p
* bench-side differential read-outs (measurement only, outside the IP)
bvi vi 0 v=v(iop)-v(ion)
bvq vq 0 v=v(qop)-v(qon)
* RF device Vds of the I cell over the LO cycle (the edges dip the common source)
bvrf vrfds 0 v=v(xdut.ai)-v(xdut.si1)
* start the operating-point search near the replica solution (it converges without, by a transient op)
.nodeset v(xdut.vcmrf)=0.75 v(xdut.npd)=0.7 v(ibpsd)=0.45
.option method=gear reltol=1e-4
.tran {t_step} {t_avg1} 0 {t_max}
.meas tran vi_avg avg v(vi) from={t_avg0} to={t_avg1}
.meas tran vq_avg avg v(vq) from={t_avg0} to={t_avg1}
.meas tran vcm_avg avg v(iop) from={t_avg0} to={t_avg1}
.meas tran idd_avg avg i(vdd) from={t_avg0} to={t_avg1}
.meas tran rfvds_min min v(vrfds) from={t_avg0} to={t_avg1}
.meas tran tailvds_min min v(xdut.si1) from={t_avg0} to={t_avg1}
.meas tran src_min min v(xdut.ai) from={t_avg0} to={t_avg1}
.control
set num_threads=1
save v(vi) v(vq) v(iop) i(vdd) v(vrfds) v(xdut.si1) v(xdut.ai)
.endc
.end
