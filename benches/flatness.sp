* flatness: magnitude gain at the detector outputs of the channel at 50, 100,
* 200, 500 and 1000 MHz (LO and carrier at the same frequency), 20 mV
* differential peak at phase 0 through 50 ohm per side. One transient of
* 260 ns for each frequency; lockin.post averages I and Q over the whole LO
* periods of the last 200 ns (at most 200 periods) and prints flatness_db.
.param f_lo = 200e6
.param f_rf = {f_lo}
.param vin = 20m
.param ph = 0
.param osi_code = 15
.param osq_code = 15
.include $ROOT/benches/include/top.inc
.include $ROOT/benches/include/rf.inc
.option reltol=1e-3
.control
set num_threads=1
save v(xdut.iop) v(xdut.ion) v(xdut.qop) v(xdut.qon)
foreach f 50e6 100e6 200e6 500e6 1e9
  alterparam f_lo = $f
  reset
  let tm = 1/(40*$f)
  if tm > 50p
    let tm = 50p
  end
  tran 10p 260n 0 $&tm
  set fname = flat_{$f}.txt
  wrdata $fname v(xdut.iop,xdut.ion) v(xdut.qop,xdut.qon)
end
.endc
.end
