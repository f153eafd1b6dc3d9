# Internal-LO variant (lockin_top_lo)

lockin_top_lo is the channel with its own LO generator. It instantiates
lockin_top and lockin_lo and wires lockin_lo's four outputs to the channel's
LO pins, so each block keeps one netlist. The host gives a complementary clock
at twice the LO frequency and the synchronous SYNCB in place of the four LO
phases. Until lockin_lo is drawn beside the pair, each LO line carries an
estimated 10 fF of wire (about 50 um of Metal2-3), equal on all four.

## Pins

Every pin of lockin_top except LOIP, LOIN, LOQP and LOQN, which become
internal nets, plus these:

| pin | direction | function |
|---|---|---|
| CKP, CKN | input | complementary rail-to-rail clock at 2 f_LO |
| SYNCB | input | LO held while low; launched by the host on a CKP falling edge |

While SYNCB is low the LO sits in its hold state (LOIP and LOQN high, LOIN
and LOQP low). lockin_lo retimes SYNCB on the next CKP rise, and LOIP rises on
the second CKP rise after that one, so the LO's phase against the clock, and
the sign of both channels, is the same after every start.

The runs of this note used the first cut of lockin_lo (commit adb076f).
Its later changes (a stronger retimer, larger latches, smaller NANDs;
doc/failures.md, LO generator 3-5) move the variant's figures a little: the
README and the datasheet hold those of the final cell from the CI run, and
the datasheet the bad-input figures of `make lo-static` on the final cell.

## Start from SYNCB

`python3 sizing/plot_lo_start.py --corners tt,ss_cold,ff_hot` on commit
0c71710 runs benches/block/lo_start.sp at each corner with a 200 MHz LO and
SYNCB launched 50 ps after the CKP fall at 4.5 clock periods. LOIP's first
rise follows the intended CKP rise (t_lo0, 7 clock periods) by less than one
clock period at every corner:

| corner | delay of LOIP's first rise after t_lo0 |
|---|---|
| tt | 353.7 ps |
| ss_cold | 538.9 ps |
| ff_hot | 266.4 ps |

![LO start at tt](lockin_top_lo_start.png)

## Bench channel_lo

benches/channel_lo.sp runs the variant in benches/include/top_lo.inc, which
is the channel fixture of top.inc with the bench clock of ck.inc at 2 f_lo and
SYNCB released once, as above. The carrier (20 mV differential peak through
50 ohm per side) starts at t_lo0 with the row's phase against it, so it only
ever meets a running LO. The phase is referred to the clock, so the I/Q split
also turns by lockin_lo's delay. The outputs and the VDD current of the whole
variant, lockin_lo included, are averaged over the 20 LO periods centred on
1 us after the carrier starts. The process's gain and offset codes apply, as
in channel. The LO frequency is the parameter f_lo (200 MHz unless a row sets
it).

The clock starts at its rails (CKP low, CKN high) and the deck states the
retimer's slave in hold with .ic, so the operating point is found without
ngspice's transient fallback at every corner (review D25). With the old
clock, which started at mid-rail, the runs at ss_cold reached it only
through that fallback; every figure after SYNCB's release reads the same
with either start.

The step is fixed at 70 ps at 200 MHz and 50 ps at 1 GHz. lockin_lo's edges
are solved by the integrator rather than given by sources, and the step sets
how they are resolved. A grid locked to the clock repeats its error every
cycle, which is why 100 ps failed (doc/failures.md, internal-LO variant 1).

## Results

Runs on commit 2faa2e8, one corner at a time:
`signoff sim signoff/lockin.toml channel_lo --corner tt`, then `--corner
ss_cold --at f_lo=200e6` and `--corner ff_hot --at f_lo=200e6`. The
f_lo=200e6 on the last two keeps supply_current_lo, a typical-only row, from
running its 1 GHz case at those corners. It sets the deck's own default.

| corner | LO | phase (deg) | mag_gain | idd_ma | CPU of the run (s) |
|---|---|---|---|---|---|
| tt | 200 MHz | 0 | 1.00032 | 2.31579 | 84.3 |
| tt | 200 MHz | 45 | 1.00119 | 2.31579 | 88.0 |
| tt | 1 GHz | 0 | 1.00199 | 3.41146 | 138.6 |
| ss_cold | 200 MHz | 0 | 1.04205 | 2.19357 | 92.1 |
| ss_cold | 200 MHz | 45 | 1.04700 | 2.19357 | 93.7 |
| ff_hot | 200 MHz | 0 | 0.93255 | 2.46399 | 82.0 |
| ff_hot | 200 MHz | 45 | 0.93004 | 2.46399 | 83.8 |

| row | limit | worst value | where |
|---|---|---|---|
| mag_gain_lo | 0.9 to 1.1 | 0.93004 | ff_hot, phase 45 |
| supply_current_lo | at most 3.5 mA | 3.41146 mA | tt, 1 GHz |
| supply_current_lo_200m (stretch) | none | 2.31579 mA | tt |

The variant reads like the channel on the bench LO (1.0058 at tt, phase 0:
`signoff sim signoff/lockin.toml channel --corner tt --at phase=0` on commit
2faa2e8).
The low end at ff_hot is the channel's own temperature slope (review D16,
D22), not the LO. Over the channel's 2.032 mA on the bench LO, lockin_lo adds
about 0.284 mA at 200 MHz and 1.379 mA at 1 GHz at tt, so the 1 GHz row keeps
89 uA (2.5 %) of margin (review E9).

## Numerical error

Each figure against a run at half the step, with the deck of commit 2faa2e8
(`signoff sim signoff/lockin.toml channel_lo --corner C --at phase=P --at
f_lo=F --at t_step=H`, one run each):

| case | step | figure | at the step | at half the step | difference |
|---|---|---|---|---|---|
| tt, 1 GHz, phase 0 | 50 ps | idd_ma | 3.41146 | 3.41399 | -0.074 % |
| tt, 1 GHz, phase 0 | 50 ps | mag_gain (no row) | 1.00199 | 1.00370 | -0.17 % |
| tt, 200 MHz, phase 0 | 70 ps | mag_gain | 1.00032 | 1.00087 | -0.055 % |
| ss_cold, 200 MHz, phase 45 | 70 ps | mag_gain | 1.04700 | 1.04748 | -0.046 % |
| ff_hot, 200 MHz, phase 45 | 70 ps | mag_gain | 0.93004 | 0.92983 | +0.023 % |
| ff_hot, 200 MHz, phase 45 | 70 ps | idd_ma (stretch) | 2.46399 | 2.44218 | +0.89 % |

For an error in h^2 the difference is 0.75 of the error, so the 1 GHz supply
figure is within 0.10 % (3.4 uA) of the converged value, against 89 uA of
margin. Copies of the deck cut to 200 ns (tt, 1 GHz, run through
lockin/ngspice.py) spread 0.5 % between steps of 12.5 and 50 ps, without a
trend, and 45 ps read 0.5 % above 12.5 ps. The figure does not
follow the step smoothly there either, so we keep 50 ps with its stated error
rather than pay for a finer step.

## CPU

The seven runs of the rows took 662 s of ngspice CPU (11.0 core-minutes)
on this machine with three of them at a time, against the 9 budgeted in the
architecture. A 200 MHz run is about 85 s, 2.5 times the channel bench at the
same time (34.2 s), because lockin_lo switches at every clock edge: 4.3 Newton
iterations a timepoint at 70 ps, each costing about 1.2 ms with the PSP
devices of both blocks. Looser tolerances (reltol 2e-3, vntol 1e-5, abstol
1e-10) left the iteration count unchanged, and Gear integration or a
variable step cost as much or read further off (doc/failures.md).

## Bad clock and sync inputs

`python3 sizing/run_lo_static.py` on commit 737884c runs
benches/block/lo_static.sp at tt: the clock stopped with CKP high and CKN low,
the clock stopped with CKP low and CKN high (frozen at 20.25 or 20.75 clock
periods, after SYNCB's release at 4.5), and SYNCB held low with the clock running,
each with the 20 mV carrier at 200 MHz and without. Levels are read over 20 LO
periods 1 us after the clock stops, or after t_lo0 when it runs.

| case | LOIP | LOIN | LOQP | LOQN | OIP-OIN (mV) | OQP-OQN (mV) | idd (mA) |
|---|---|---|---|---|---|---|---|
| clock stopped, CKP high, carrier | VSS | VDD | VDD | VSS | 0.0041 | -0.0040 | 2.0321 |
| clock stopped, CKP high, no carrier | VSS | VDD | VDD | VSS | 0.0000 | 0.0000 | 2.0321 |
| clock stopped, CKP low, carrier | VSS | VDD | VSS | VDD | 0.0041 | 0.0037 | 2.0321 |
| clock stopped, CKP low, no carrier | VSS | VDD | VSS | VDD | 0.0000 | 0.0000 | 2.0321 |
| SYNCB low, carrier | VDD | VSS | VSS | VDD | -0.0039 | 0.0039 | 2.3632 |
| SYNCB low, no carrier | VDD | VSS | VSS | VDD | 0.0000 | 0.0000 | 2.3632 |

Every LO pin sits within 0.1 uV of its rail and moves by less than 0.05 mV
over the window, and every gate node of lockin_lo (receiver, clock lines, retiming latches,
divider latches, NAND pairs, predrivers) is at a rail or, for the clock
nodes while the clock runs, toggling. No gate is left between the rails.

- With a stopped clock lockin_lo draws nothing: the supply current is the
  channel's alone.
- With the LO static the carrier is not converted, and both outputs read
  within 5 uV of zero. The outputs cannot tell a stopped clock from a
  vanished signal, so the host must watch its own clock.
- While SYNCB is held low and the clock runs, the hold devices fight the Q
  latch in every half period in which that latch is transparent, since no
  static state suits both latches of a running divider. q2 rises to 0.26 V
  and q2b dips by 0.28 V each time, the NAND pair behind them moves by 14 mV
  at most, and the held LO costs 0.331 mA, 47 uA more than the running LO
  at 200 MHz. The corners and samples follow below.

### The hold with the clock running (review D26)

`python3 sizing/run_lo_static.py --part hold` holds SYNCB low with the
clock at 2 GHz and at 400 MHz, at tt, ss_cold and ff_hot and on the eight
fixed-seed samples at tt (seeds 1-8, which draw lockin_lo's devices exactly
as the sign-off's samples of the lo bench do), on the final cell. Each run
reads the farthest excursion of every latch node over 20 clock periods, and
then, in the same run, the threshold of the NAND input the node drives: a DC
sweep of that node with the NAND's other input at VDD, where the output
equals the input. The I latch's data agree with its forced state, so q1 and
q1b move by under 0.1 V and keep 0.52 V of margin or more. The Q latch is
the one forced against its data:

| condition | clock | q2 highest, V | q2b lowest, V | threshold, V | margin q2 / q2b, V |
|---|---|---|---|---|---|
| tt | 2 GHz | 0.403 | 0.797 | 0.583 | 0.180 / 0.214 |
| tt | 400 MHz | 0.465 | 0.767 | 0.583 | 0.118 / 0.184 |
| ss_cold | 2 GHz | 0.282 | 0.806 | 0.527 | 0.246 / 0.279 |
| ss_cold | 400 MHz | 0.410 | 0.736 | 0.527 | 0.118 / 0.209 |
| ff_hot | 2 GHz | 0.624 | 0.909 | 0.641 | 0.017 / 0.269 |
| ff_hot | 400 MHz | 0.663 | 0.895 | 0.641 | -0.022 / 0.254 |
| tt, 8 samples, least | 2 GHz | | | 0.574-0.594 | 0.165 / 0.193 |
| tt, 8 samples, least | 400 MHz | | | 0.574-0.594 | 0.093 / 0.150 |

The LO pins stay static in the hold state in all 22 runs. At ff_hot with a
400 MHz clock q2 passes the threshold of NAND bq by 22 mV, but that NAND's
other input, aq, sits at VSS through the hold, so bq stays high whatever q2
does; aq in turn stays low while q2b stays above its own threshold, by
0.15 V or more everywhere. The hold thus rests on q2b's margin at every
corner, and on q2's only at tt and ss_cold. The slower clock is the worse:
its transparent half period is long enough for the contention to settle at
its DC level (q2 sits at 0.46 V at tt in the operating point). Halving the
step (2 ps and 5 ps) moved every peak by at most 1.8 mV (q2b at ff_hot,
400 MHz).
