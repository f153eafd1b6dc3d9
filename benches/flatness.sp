* flatness: detector conversion gain at 50, 100, 200, 500 and 1000 MHz
* Detector pair with its real next stage (benches/include/pair.inc), LO and
* carrier at the same frequency, 20 mV differential peak at phase 0 through
* 50 ohm per side. One transient of 260 ns for each frequency; lockin.post
* averages I and Q over the whole LO periods of the last 200 ns (at most 200
* periods) and prints flatness_db. Also the deck of pair_flatness in
* signoff/psd_pair.toml, where the pair is simulated from its layout.
.param f_lo = 200e6
.param f_rf = {f_lo}
.param vin = 20m
.param ph = 0
.include $ROOT/benches/include/lo.inc
.include $ROOT/benches/include/pair.inc
.include $ROOT/benches/include/rf.inc
.option reltol=1e-3 klu
.control
set num_threads=1
save v(iop) v(ion) v(qop) v(qon)
foreach f 50e6 100e6 200e6 500e6 1e9
  alterparam f_lo = $f
  reset
  let tm = 1/(40*$f)
  if tm > 25p
    let tm = 25p
  end
  tran 10p 260n 0 $&tm
  set fname = flat_{$f}.txt
  wrdata $fname v(iop,ion) v(qop,qon)
end
.endc
.end
