# gorse-lockin: a quadrature lock-in receive channel on IHP SG13G2

gorse-lockin is the receive channel of an impedance-spectroscopy sensor chip:
it recovers a carrier of about 25 mV anywhere from 50 MHz to 1 GHz as an
in-phase and a quadrature baseband voltage whose magnitude sqrt(I^2+Q^2) does
not depend on the carrier's phase, and it settles within a microsecond. Two
doubly balanced Gilbert cells driven by square-wave LO (I and Q) detect the
carrier, a second-order Gm-C low-pass at 2 MHz follows each, 5-bit current
DACs trim the offsets and a bias mirror with a 4-bit gain trim hands out
every current. The gain is a ratio of like devices (rppd R_L/R_D in the
detector, Gm1/Gm3 in the biquad, the trim acting on Gm1 alone), so one trim
at 1.2 V and 27 C holds over supply and temperature. sg13_lv devices only,
VDD 1.08-1.32 V, -40..105 C. This is release 0.4.1: every binding row at
the three corners and on the fixed-seed mismatch samples, the detector pair
drawn I/Q-symmetric with antenna diodes on its RF gates and simulated from
its extraction in every bench, the I/Q gain match of the two channels under
mismatch as a row of its own, a Python model of the channel checked against
the transistors at every corner, the production trim procedure (`make
trim`) and a datasheet ([doc/datasheet.md](doc/datasheet.md)). Release
0.4.1 adds the kit's antenna rules on the drawn pair (`make antenna`),
brings phase1g's numerical error within 0.03 % and measures it at half the
step, and cuts CI's CPU time (design review D19-D22, E6-E8).

```
 RFP --Cc--+--------------+                 +--[biquad I]-- OIP/OIN
 RFN --Cc--+  Rb to VCMRF |  psd_pair       |   Gm1..Gm3,GmQ, CMFB per node
 (50 ohm   |   (replica)  |  I cell  IOP/ION+---[dac I]  (sinks on IOP/ION)
  source)  +--------------+  Q cell  QOP/QON+---[dac Q]
 LOIP/LOIN, LOQP/LOQN ---->  (rppd R_L,     +--[biquad Q]-- OQP/OQN
 (rail-to-rail square,       rppd R_D, MIM C1)
  pairs overlap high)
 IBIAS 10 uA --> [bias: mirrors, 4-bit gain trim on Gm1, VCMREF = VDD - I*R]
```

## Results

Run: `.ci/run` on a clean clone of commit 8d46460 with an empty HOME,
2026-12-24, 8 cores. `signoff run signoff/lockin.toml` ends `SIGNOFF PASS`,
`signoff run signoff/psd_pair.toml` ends `SIGNOFF PASS`, and CI exits 0 in
1430 s. Every bench simulates the detector pair from its merged extraction,
and the other blocks are schematics with estimated wire loads, which is why
signoff writes "met on the schematic". The model rows come from the model
(bench `model`), whose parameters come from block runs at the same corner,
and the noise row is an estimate from .noise with static switches. Values
are the worst over the corners and samples each row names. The tables are
signoff's own (build/signoff/NAME/spec/table.md of that run); the last row
of the first, iq_gain_mc, is a row of the project's configuration.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole channel recovers 20 mV at 200 MHz through 50 ohm, each of 8 input phases, at typical | at least 0.9, at most 1.1 | 1.0065 | V/V | tt phase=270 | 0.99689 | 1.0065 | met on the schematic |
| magnitude gain sqrt(I2+Q2)/Vin at 200 MHz, after trim, 1 us after the carrier starts, 8 phases, extracted detector pair | at least 0.9, at most 1.1 | 0.92812 | V/V | ff_hot phase=135 | 0.92812 | 1.0525 | met on the schematic |
| VDD current of the whole channel at 1.2 V, 27 C, running at 200 MHz | at most 3.5 | 2.0321 | mA | tt phase=0 | 2.0321 | 2.0321 | met on the schematic |
| magnitude variation over 8 input phases at 1 GHz, 25 mV, detector outputs averaged over 200 LO cycles, zero-input outputs subtracted, +-% | at most 3 | 0.021595 | % | ss_cold | 0.012595 | 0.021595 | met on the schematic |
| the same under mismatch, fixed seeds, at typical | at most 3 | 0.63694 | % | tt sample 5 | 0.1692 | 0.63694 | met on the schematic |
| magnitude gain flatness 50 MHz to 1 GHz (max over min), extracted detector pair | at most 1.5 | 0.30472 | dB | tt | 0.30472 | 0.30472 | met on the schematic |
| I channel output offset referred to input, after the offset trim search at 27 C | at most 2 | 1.5937 | mV | tt sample 1 | 0.10624 | 1.5937 | met on the schematic |
| Q channel output offset referred to input, after the offset trim search at 27 C | at most 2 | 1.4001 | mV | tt sample 6 | 0.15227 | 1.4001 | met on the schematic |
| I channel offset referred to input before trim (spread printed) | no limit | 3.8249 | mV | tt, sigma of 8 samples | 3.8249 | 3.8249 | measured on the schematic (stretch) |
| Q channel offset referred to input before trim (spread printed) | no limit | 4.231 | mV | tt, sigma of 8 samples | 4.231 | 4.231 | measured on the schematic (stretch) |
| magnitude gain at 25 mV differential peak against the gain at 2.5 mV, 200 MHz | at most 3 | 1.8535 | % | ss_cold | 0.49586 | 1.8535 | met on the schematic |
| settling of the magnitude to 1% of the step after a 10 to 25 mV step on a 50 MHz carrier | at most 1 | 0.53559 | us | ff_hot | 0.47396 | 0.53559 | met on the schematic |
| phase margin of every common-mode feedback loop | at least 60 | 68.273 | deg | ss_cold | 68.273 | 75.784 | met on the schematic |
| magnitude gain 2 us after a 1 us supply ramp, 20 mV at 200 MHz: the channel powers up into its working state | at least 0.9, at most 1.1 | 0.92554 | V/V | ff_hot | 0.92554 | 1.042 | met on the schematic |
| model against transistors on magnitude gain at 200 MHz, both made at this corner | at most 5 | 4.0388 | % | ss_cold | 1.1638 | 4.0388 | met on the schematic |
| magnitude gain flatness 50 MHz to 1 GHz from the model | at most 1.5 | 0.28033 | dB | ss_cold | 0.15319 | 0.28033 | met on the schematic |
| input-referred noise at 100 kHz baseband, an estimate from .noise with static switches | at most 30 | 44.035 | nV/rtHz | tt | 44.035 | 44.035 | missed on the schematic (stretch) |
| magnitude gain flatness 50 MHz to 2 GHz from the model | at most 1.5 | 0.87567 | dB | ss_cold | 0.15795 | 0.87567 | met on the schematic (stretch) |
| I/Q ratio of the channels' gain from the detector outputs to the outputs at 100 kHz, process's gain code, fixed seeds, at typical | at least 0.98, at most 1.02 | 1.012 | V/V | tt sample 6 | 0.99177 | 1.012 | met on the schematic |

The drawn pair alone (`signoff/psd_pair.toml`):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| conversion gain flatness of the extracted detector pair alone, 50 MHz to 1 GHz (max over min), loaded by its offset DACs and biquad inputs, bias from the bench | at most 1.5 | 0.30472 | dB | tt | 0.30472 | 0.30472 | met |

In the same run DRC, LVS and extraction of the pair pass, the kit's antenna
rules find no error on it (`make antenna`: lockin_psd_pair 0 errors), and
the four planted faults are caught: `cmfb_miller_small` by stability (34.3
deg at ss_cold), `q_vcmref_grounded` by startup (0.596 at ff_hot),
`cc_typed_small` by flatness_model (4.97 dB at ff_hot, 3.46 dB at ss_cold)
and `layout_q_lo_swapped` by LVS. `make test` catches the fifth,
`antenna_diodes_left_out`, in a patched copy (240 antenna errors,
`tests/test_antenna_fault.py`). gain_error prints both phases: at 0 deg and
45 deg it reads 1.465 / 1.667 % at tt, 1.853 / 0.937 % at ss_cold and
0.403 / 0.496 % at ff_hot, and the row takes the worse; about 1 % of each is
numerical error (the same deck at tt read 0.416 / 0.689 % on 0469c14,
doc/failures.md, CI time 10). The noise stretch row stays unmet at 44.04
nV/rtHz; it is marked out_of_reach in the locked limits with its three
attempts, stays in `signoff/pending`, is printed and gates nothing.

The magnitude variation at 1 GHz reads 0.0126-0.0216 % over the corners
(0.144-0.233 % in release 0.4, of which about 0.12 % was phase1g's own step
error). phase1g now steps at 20.833 ps, a twelfth of a quarter LO period, so
that every I edge and its Q edge fall on the same places of the time grid,
and its window, amplitude and phase sources have no breakpoints
(doc/failures.md, CI time 7). Each of the run's eleven phase1g runs was run
again at half its step (`make phase1g-steps STEP_RUNS=...`, below); the
error is the largest change of any of the eight window magnitudes and of
the complex 2phi component, times 4/3 (design review E7):

| run | step, ps | phase_var at h, % | at h/2, % | error, % | window part | 2phi part | common gain h vs h/2, % | CPU at h/2, s | within 0.03 % |
|---|---|---|---|---|---|---|---|---|---|
| ff_hot | 20.83 | 0.0126 | 0.0169 | 0.0116 | 0.0116 | 0.0034 | -0.0007 | 567 | yes |
| ss_cold | 20.83 | 0.0216 | 0.0222 | 0.0179 | 0.0179 | 0.0005 | -0.0017 | 546 | yes |
| tt | 20.83 | 0.0159 | 0.0177 | 0.0100 | 0.0100 | 0.0027 | -0.0099 | 548 | yes |
| tt_sample_1 | 20.83 | 0.1983 | 0.1992 | 0.0086 | 0.0086 | 0.0040 | -0.0200 | 545 | yes |
| tt_sample_2 | 20.83 | 0.2404 | 0.2479 | 0.0191 | 0.0191 | 0.0116 | +0.0152 | 536 | yes |
| tt_sample_3 | 20.83 | 0.2265 | 0.2296 | 0.0217 | 0.0217 | 0.0052 | -0.0013 | 532 | yes |
| tt_sample_4 | 20.83 | 0.1692 | 0.1675 | 0.0074 | 0.0074 | 0.0051 | -0.0175 | 541 | yes |
| tt_sample_5 | 20.83 | 0.6369 | 0.6353 | 0.0139 | 0.0139 | 0.0077 | -0.0116 | 562 | yes |
| tt_sample_6 | 20.83 | 0.2942 | 0.2961 | 0.0249 | 0.0249 | 0.0093 | +0.0023 | 545 | yes |
| tt_sample_7 | 20.83 | 0.2174 | 0.2200 | 0.0157 | 0.0157 | 0.0036 | -0.0118 | 552 | yes |
| tt_sample_8 | 20.83 | 0.5147 | 0.5166 | 0.0154 | 0.0154 | 0.0073 | -0.0159 | 573 | yes |

Every run reads within 0.03 %, the largest error 0.0249 % (tt sample 6),
so CI's figures are as accurate as the runs at half the step, and the
datasheet prints CI's own. The runs at half the step took 532-573 s of CPU
each (`python3 -m lockin.step_error --runs
/tmp/ci041/gorse-lockin/build/signoff/lockin --jobs 8` in the work tree of
8d46460, after the CI run, 2026-12-24). `make phase1g-steps` on 0469c14, with
samples 1 and 2 at every corner, read 0.0088-0.0279 %. Each window's
magnitude at h and at h/2 for every one of the eleven runs, with its change,
is in [doc/phase1g_steps.md](doc/phase1g_steps.md), written by
`python3 -m lockin.step_error --runs ... --reuse --markdown
doc/phase1g_steps.md` from the same runs; the largest change of a window
re the mean of the eight is 0.0187 % (tt sample 6, 180 deg), times 4/3 the
0.0249 % above.

The other 1 GHz transients state theirs against half their step as well
(single-bench runs outside CI, 2026-12-24). The flatness decks step at
25 ps: pair_flatness read 0.29787 dB at 12.5 ps against the run's 0.30472
dB, an error of about 0.009 dB (`signoff sim signoff/psd_pair.toml
pair_flatness --corner tt` on a copy of the tree of 060dd8b with the step
halved, 250 s of CPU). The offset bench's 1 GHz check steps at 42 ps: at
half its steps the trimmed offsets of tt samples 1 and 2 moved by at most
8.8 uV, about 12 uV of error (doc/failures.md, CI time 8). The model's pair
transient (benches/model/pair_tran.sp, 25 ps) was not measured again.

The model's I/Q errors, taken from a transient of the pair alone
(benches/model/pair_tran.sp, whose step error was not measured), give
0.020-0.055 % (a gain error of at most 0.027 % and a quadrature error of at
most 0.061 deg). On the 8 samples the mismatch reads up to 0.637 % (sample
5). The I/Q gain ratio from the detector outputs to the outputs reads
0.9918-1.0120 on the samples. The datasheet
([doc/datasheet.md](doc/datasheet.md)) holds the same figures with min, typ
and max, the model's parameters at each corner and the curves, written by
`doc/plot_datasheet.py` from this run's build folder. After this run only
the documents, comments, the reasons in `signoff/pending`, the antenna
tests' reports (now written by the test) and the step-error script's
per-window printout changed; pytest was run
after them, and `.ci/run` on a clean clone of the final commit 2d31365
gave the same tables (CPU time of CI).

## The drawn detector pair

![layout of lockin_psd_pair](doc/psd_pair_layout.png)

`layout/psd_pair.py` draws lockin_psd_pair from the kit's PCells with fixed
coordinates and straight wires (`make layout`; the GDS goes to build/ and is
not committed). The picture above is written by that script. The core is
drawn twice about one LO and output channel whose tracks run VDD IOP ION
VSS LOIP LOIN LOQN LOQP VSS QON QOP VDD. Above it stand the switch row, the
source channel, the RF row, the tail channel and the tail row; the second
pass draws the same half turned 180 deg with every I net exchanged for its
Q net. Each I device then lands on its Q counterpart, each device pair of a
cell (MI1 and MI2, for example) sits as a cross-quad across the two halves,
and every channel has VSS shields at its edges. Nets in phase stand side by
side in the tail and source channels, with a VSS track between the RF
pair's two sides, because gp beside gn and si1 beside si2 bypassed the
degeneration at 1 GHz (doc/failures.md). R_L, R_D and C_1 stand in one
column per cell with dummies at the ends (I at the west, Q at the east),
and the bias devices, R_R, R_B, C_B and C_V in a band above the upper VSS
rail. The cell is 151.0 x 197.0 um (`make layout`, which prints it, on
1f39d1b). signoff's DRC and LVS pass on it (`signoff/psd_pair.toml`), and
the planted fault `layout_q_lo_swapped` (the Q cell's LO gates exchanged on
one switch pair in both passes of the script) is caught by LVS.

The C_c top plates sit on the RF gates gp and gn, whose metal-to-gate area
ratio on TopMetal1 and TopMetal2 was 266 and 274 against the kit's 200
without a protection diode (240 Ant.b errors in release 0.4). Each gate now
carries a dpantenna (0.48 x 0.48 um, p+ in an NWell tied to VDD) in each
pass, four in all, drawn below the lower VSS rail with an ntap under the VDD
joiner; the limit with a diode is 20000. The kit's dantenna, drawn first,
stalled the start-up transient on its model (doc/failures.md, antenna item
3). At tt each diode adds 0.229 fF (0.161 fF at 1 GHz) and under 1 aA of
leakage (`python3 sizing/check_psd_pair.py --corner tt --only op`).
signoff's DRC leaves antennas out on drawn analog cells, so `make antenna`
runs the kit's own KLayout deck (run_drc.py, antenna rules only, one thread)
on every cell that `signoff/*.toml` draws and fails on any error, a missing
report or an unread count; `make test` runs it. In the CI run:

| drawn cell | antenna errors |
|---|---|
| lockin_psd_pair | 0 |

`signoff/pending` keeps the row `psd_pair:drc:antenna` ('tool:'), which
says that `make antenna` stands in; signoff notes that nothing fails under
it.

Magic extracts one device per finger. `make extract` runs `signoff extract`
and `layout/merge_fingers.py`, which merges parallel fingers back into one
instance and keeps every capacitor; both configurations simulate that
netlist (build/merged/lockin_psd_pair.spice). Then `layout/net_table.py`
prints the corresponding nets of the two cells: each net's total
capacitance and its coupling to the switching nets (LOIP, LOIN, LOQP, LOQN,
gp, gn, RFP, RFN), where the coupling difference sums |C(I net, s) - C(Q net,
s')| over the switching nets with the LO nets mapped I<->Q. From `make
extract` in the CI run on 8d46460:

| pair | total I, fF | total Q, fF | difference | to switching nets I, fF | Q, fF | mapped difference | within 2 % |
|---|---|---|---|---|---|---|---|
| LOIP/LOQP | 27.50 | 27.50 | 0.00 % | 7.442 | 7.442 | 0.00 % | yes |
| LOIN/LOQN | 27.40 | 27.40 | 0.00 % | 12.685 | 12.685 | 0.00 % | yes |
| IOP/QOP | 73.57 | 73.56 | 0.00 % | 5.670 | 5.670 | 0.01 % | yes |
| ION/QON | 71.53 | 71.53 | 0.00 % | 5.666 | 5.666 | 0.00 % | yes |
| ai/aq | 49.82 | 49.82 | 0.00 % | 2.755 | 2.755 | 0.00 % | yes |
| bi/bq | 54.34 | 54.34 | 0.00 % | 2.739 | 2.739 | 0.00 % | yes |
| si1/sq1 | 53.55 | 53.55 | 0.00 % | 10.647 | 10.647 | 0.00 % | yes |
| si2/sq2 | 56.54 | 56.53 | 0.02 % | 14.056 | 14.042 | 0.10 % | yes |

In release 0.3 LOIP carried 27.5 fF against 35.0-35.6 fF on the other LO
nets and QON 66.1 against 72.6-73.6 fF. The gates gp and gn, shared by both
cells, are not a corresponding pair and carry 79.82 and 91.53 fF (79.42
and 90.96 fF before the diodes; the VDD joiner's longer column added 0.4 fF
to IOP/QOP and 1.1 fF to si2/sq2, alike on both sides).

| netlist of the pair | nmos | pmos | rppd | cap_cmim | dpantenna | capacitors | ties of floating nets |
|---|---|---|---|---|---|---|---|
| schematic (cells/) | 20 | 2 | 25 | 8 | 4 | 0 | 0 |
| signoff's extraction | 372 | 8 | 33 | 8 | 4 | 499 | 33 |
| merged (simulated) | 20 | 2 | 33 | 8 | 4 | 499 | 33 |

The eight more rppd are the dummies, tied to the rails.

## Production trim

`make trim` trims each process as a tester trims a die. It runs
`lockin/production_trim.py` on the channel with the pair from its merged
extraction, at 1.2 V and 27 C, and drives ngspice one run at a time for each
process (the MOS corner with its resistor and capacitor corners, all five of
lockin/ngspice.py by default, `--process` for fewer):

1. Offset, with the inputs grounded through 50 ohm, the LO at 200 MHz and
   gain code 8. A settled pre-trim run at code 15 is followed by the offset
   bench's own search (`lockin.offset_bench.pretrim_and_search`, which calls
   `lockin.trim.search`): five short runs corrected by the pre-trim lag,
   then codes c and c+1 compared and the smaller magnitude kept (R2).
2. Gain, with those offset codes applied, on the channel bench at 20 mV
   differential peak, 200 MHz and phase 0. Each trial code is run twice,
   with the carrier and with the input at zero, and the gain is the
   magnitude of the difference of the outputs over 20 mV, so a residual
   offset does not move the code (D12). A binary search on the sign of
   gain - 1.0 sets the 4 bits MSB first, then the code found and the next
   one are compared and the one nearer 1.0 is kept.
3. Verification with every code applied: one settled offset run (0.7 us)
   and one gain run. The offset of each channel referred to the input must
   lie within 2 mV and the magnitude gain within 0.9..1.1.

Each run writes its figures into `measure.txt` in its own folder
(`build/trim/extracted/PROCESS/NN_LABEL/`), and the procedure reads that
file strictly: every expected name exactly once as a finite number, every
line ended. A failed run, a garbled or truncated file or a missed limit
anywhere stops the whole run, and nothing is recorded. Otherwise
`trim/codes.toml` gets the codes, the verification figures and the run of
each process, and `trim/codes.inc` is rewritten from it. Both files are
written at the end by a temporary file and a rename.

`trim/codes.inc` holds the extracted view's codes alone, chained on
process_id: `gain_code` with its four GT levels, and `osi_trim` and
`osq_trim` for the offset DACs. Every bench takes its codes from there
(channel, gain_error, settling, startup, noise and the pair fixture of
phase1g and flatness). The offset bench keeps searching its own codes on
each mismatch sample. `make codes` rewrites the include from the TOML file.
The schematic's gain codes stay in codes.toml as history.

From `make trim` in the work tree of commit d0d1312 (2026-12-23, five
processes at once, nothing uncommitted), the run that codes.toml names; the
pre-trim offsets are at code 15 and gain code 8, the search gains are the
carrier's own (the zero-input run subtracted) and the verified gain is the
bench's figure:

| process | process_id | gain code | offset codes I / Q | pre-trim offset I / Q, mV | verified offset I / Q, mV | search gains at codes c-1, c, c+1 | verified mag_gain | schematic gain code |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 9 | 15 / 15 | 0.056 / 0.051 | 0.067 / 0.040 | 0.98821 / 1.00350 / 1.01954 | 1.00601 | 8 |
| ss, res wcs, cap wcs | 1 | 7 | 15 / 15 | 0.049 / 0.066 | 0.069 / 0.072 | 0.98879 / 1.00413 / 1.02142 | 1.00644 | 6 |
| ff, res bcs, cap bcs | 2 | 11 | 15 / 15 | 0.043 / 0.051 | 0.034 / 0.061 | 0.98631 / 1.00073 / 1.01783 | 1.00337 | 10 |
| ss, res bcs, cap bcs (crossing) | 3 | 11 | 15 / 15 | 0.052 / 0.052 | 0.053 / 0.078 | 0.98709 / 1.00173 / 1.01670 | 1.00435 |  |
| ff, res wcs, cap wcs (crossing) | 4 | 7 | 15 / 15 | 0.062 / 0.066 | 0.042 / 0.054 | 0.98853 / 1.00419 / 1.02201 | 1.00727 |  |

That run took 4028 s of CPU (user 4013 s, system 15 s) and 13.8 minutes
of wall time, `make layout` and `make extract` included, against 5776 s for
release 0.3's netlists and LO. Each process is 16 ngspice runs: the
pre-trim run, five search runs, four gain trials each with its zero-input
run, and the two verification runs. The codes are those of release 0.3.
An earlier `make trim` on the first symmetric drawing (93ad42e, whose pair
flatness had risen to 0.67 dB, doc/failures.md) gave ff code 12 with the
other codes the same; it was not recorded. `make trim` was not run again
for release 0.4.1: the pair's antenna diodes and the offset and channel
decks' steps (chgtol 1e-13, doc/failures.md, CI time 8) changed since
d0d1312, and the trimmed channel of the CI run reads 0.9969-1.0065 at tt
with these codes.

The nominal channel has almost no offset of its own (about 50 uV against a
DAC step of about 1.8 mV), so every process keeps the zero code 15. The
offset codes of a die come from its mismatch, which the offset bench
covers. IBG = 10 uA x (0.84 + 0.024 k) moves the biquad's gain -13.2 /
+10.7 % from code 8 at tt (`python3 sizing/check_biquad.py tt` on 7efa40e,
the biquad with its larger tails), so every code found has four codes or
more to either end.

At phase 0 the whole 20 mV sits in the I channel, so a die's residual
offset would add to a raw gain reading: half a DAC step (0.9 mV) moves it
by 4.5 %, about three gain codes. The zero-input run of each trial removes
it; the planted-code tests show the difference (D12). The verification run
keeps the bench's own figure, as the mag_gain row reads it.

## Block figures

Block figures at typical from the sizing checks and block benches, outside
the sign-off (schematics; each line names the command that made it, run on
2026-12-22 and 2026-12-23):

| block | figure | value | run |
|---|---|---|---|
| detector pair | conversion gain, 200 MHz, from the RF pins (budget 0.367) | 0.3592 | `python3 sizing/check_psd_pair.py --corner tt --only op,gain,flat` on commit d453f24's cells (the rppd unit has since grown 0.04 % for the layout grid) |
| detector pair | simulated / formula (4/pi)(R_L/R_D)x/(1+x), x from simulated gm (R1) | 1.005 (x = 3.81) | same |
| detector pair | flatness 50 MHz - 1 GHz | 0.131 dB | same |
| detector pair | supply current, LO at 200 MHz | 1.239 mA | same |
| detector pair | one antenna diode (dpantenna 0.48 x 0.48 um) at the gates' bias: capacitance at 1 MHz / 1 GHz; leakage at tt / ff_hot | 0.229 / 0.161 fF; 0.08 aA / 1.16 fA | `python3 sizing/check_psd_pair.py --corner tt --only op` and `--corner ff_hot` on 0deb114 (benches/block/antenna_diode.sp) |
| biquad | DC gain at gain code 8 / -3 dB frequency / Q | 2.764 / 2.017 MHz / 0.7276 | `python3 sizing/check_biquad.py tt` (its ac bench benches/block/biquad_ac.sp) on 7efa40e, with the tails and bias diodes at 7.2/8 um |
| biquad | gain at codes 0 and 15 | -13.2 % / +10.7 % | same |
| biquad, DAC, bias | I/Q gain ratio share of each device group, rms over 8 samples, tails and diodes at 3.6/4 um | bias diodes 0.82 %, OTA tails 0.41 %, lockin_bias 0.33 %, CMFB 0.21 %, pair sources and DACs under 0.1 % | `python3 sizing/iq_contributors.py` on 06792ec's parent cells |
| biquad | input-referred noise at 100 kHz | 12.8 nV/rtHz | `python3 sizing/check_biquad.py tt` at code 8 of the former span (IBG 10.08 uA), not run again since |
| offset DAC | step / worst DNL / difference at code 15 | 0.815 uA / ~1e-5 LSB / -7e-8 uA | `python3 sizing/check_dac_bias.py --corner tt` |
| bias | outputs / nominal; VCMREF - VDD; own current | 1.010-1.011; -0.2397 V; 26.2 uA | `python3 sizing/check_dac_bias.py bias_dc --corner tt` |
| bias | IBG at codes 0 / 8 / 15, of 10 uA; step | 0.849 / 1.042 / 1.211; 2.38-2.42 % | same |
| channel | LO crossing at VDD/2 at ss_cold (R5), outside CI | see doc/failures.md | `python3 sizing/run_lo_crossing.py`, before the replica change of f0e673f and with the ramp LO of release 0.3; the script now edits the smooth LO and was not run again |

## Crossings

`make crossings` runs each block's shortest bench and the channel once at
ss, wcs, 1.08 V, -40 C; ff, bcs, 1.08 V, 105 C; ss with bcs passives at
105 C and ff with wcs passives at -40 C, each trimmed with its own
process's code (outside CI, 12 core-minutes). Every block works at every
case and the channel stays inside the mag_gain row, lowest at ff, bcs,
1.08 V, 105 C with 0.9347. The figures and their run are in
doc/crossings.md. The first run trimmed the two mixed cases with their MOS
corner's code and read 0.878 and 1.117 (doc/failures.md). Those runs were
made on release 0.3's pair, biquad and ramp LO; `make crossings` was not
run again for release 0.4.

## CPU time of CI

`.ci/run` ran twice on a clean clone with an empty HOME and 8 cores,
2026-12-24: on 8d46460 (the run of the figures above) and on 2d31365, the
final commit, whose changes since are documents, comments, tests and the
step-error script; its tables are identical to the first's, row for row.

| run | wall | core-minutes (user + system of `.ci/run`'s children) | occupancy (core-minutes over 8 x wall) |
|---|---|---|---|
| clean clone of 2d31365 (final) | 1353 s (22.6 min) | 149.4 (8918.8 s + 47.9 s) | 83 % |
| clean clone of 8d46460 | 1430 s (23.8 min) | 159.0 (9487.0 s + 50.6 s) | 83 % |
| release 0.4, clean clone of bc429b0 | 1812 s (30.2 min) | 195.2 | 81 % |
| release 0.3 | 48.0 min | 293 | 76 % |

The minutes of each bench are the spans of its run folders (`python3
lockin/run_times.py build/signoff/NAME`, printed by CI), with eight runs at
once on the 8 cores, so they include time spent waiting for a core. A
bench's span runs from its first run's start to its last run's end, and the
cores it held on average are its run minutes over that span (the benches
overlap in time). From the final run, with the run of 8d46460 and release
0.4 beside:

| bench | runs | run minutes | longest run, minutes | bench's span, minutes | cores it held on average | 8d46460 | release 0.4 |
|---|---|---|---|---|---|---|---|
| phase1g | 11 | 56.4 | 5.5 | 10.1 | 5.6 | 55.4 | 57.2 |
| offset | 8 | 34.1 | 5.8 | 9.2 | 3.7 | 35.8 | 59.7 |
| channel | 24 | 24.2 | 1.2 | 3.1 | 7.8 | 27.6 | 26.8 |
| gain_error | 3 | 9.6 | 3.4 | 4.2 | 2.3 | 11.3 | 17.8 |
| startup | 3 | 4.5 | 1.5 | 1.7 | 2.7 | 6.1 | 8.5 |
| model | 3 | 4.7 | 1.7 | 1.9 | 2.4 | 5.4 | 5.9 |
| settling | 3 | 2.6 | 0.9 | 2.6 | 1.0 | 3.2 | 3.2 |
| pair_flatness (psd_pair) | 1 | 3.0 | 3.0 | 3.0 | 1.0 | 3.2 | 2.6 |
| flatness | 1 | 2.2 | 2.2 | 2.2 | 1.0 | 2.2 | 2.5 |
| iq_gain, stability, noise | 12 | 0.7 | 0.1 | | | 0.7 | 0.7 |
| all benches | 69 | 141.8 | | | | 150.9 | 184.8 |

In the final run the spec check of lockin took 17.9 min and its three
faults 3.7 min after it (each reruns its row at that row's corners;
`cc_typed_small` also redraws and extracts the pair); psd_pair (3.6 min,
its checks' seconds summed) ran beside lockin; the tests, `make antenna`
and `make extract` ran before them. The cuts of this release
(doc/failures.md, CI time 8): chgtol 1e-13 in the channel, gain_error,
start-up and offset decks, where the default's truncation test had rejected
a fifth of the steps at the LO edges, with steps chosen by their error
against finer runs: the channel keeps 100 ps (within 0.20 % of 50 ps),
gain_error and start-up take 150 ps, the offset decks 150 ps and 42 ps at
1 GHz (the trimmed offsets of tt samples 1 and 2 within 6 uV of the 0.4
deck and within 9 uV of half these steps). phase1g's accurate step costs no
more than the old one. No row's windows, phases, corners, samples or blocks
changed.

The wall is met in both runs. The 150 core-minutes are met in the final run
(149.4) and missed in the run of 8d46460 (159.0), whose benches are the
same: the two runs differ by 6 %, more than the margin. Attempt 3 measured
the next cuts bench by bench, and each costs accuracy: phase1g, 38 % of the
final run, is held by its 0.03 % error, and the channel at 150 ps saves
about 5 core-minutes at up to 0.74 % of error (doc/failures.md, CI time 9).
`ci_budget` stays in `signoff/pending` with both figures. The same commit
of release 0.4 took 163.3 core-minutes on the review's machine and 195.2 on
the project's, so a figure here may read about a fifth lower or higher on
another machine (D21); 150 core-minutes are about 75 minutes on 2 cores at
full occupancy, inside CI's 120. Release 0.5's LO benches (about 50
core-minutes) would bring the run to about 200-209, at or over the 200 of
architecture section 5.

### What was run and what was not

- Run: `.ci/run` on a clean clone of 8d46460 with an empty HOME (and
  again on the final commit 2d31365, same tables), which
  runs the tests, `make antenna`, prints `signoff/pending`, runs `signoff
  run` on `signoff/lockin.toml` (every row at tt, ss_cold and ff_hot and on
  the 8 mismatch samples, the pair from its merged extraction, the model at
  each corner, three faults) and on `signoff/psd_pair.toml` (DRC, LVS,
  extraction, pair_flatness at tt, the layout fault), then `make
  datasheet`. After it, outside CI: the run's eleven phase1g runs at half
  their step (`make phase1g-steps STEP_RUNS=...`, the table above).
  Before it, outside CI: `make phase1g-steps` on 0469c14 (the pair with
  dantenna; every corner and samples 1 and 2 of each at h and h/2, errors
  0.0088-0.0279 %), the phase1g deck at other steps (doc/failures.md, CI
  time 7), single-bench runs of the channel, gain_error, start-up and
  offset decks at other steps and chgtol (CI time 8 and 9), diagnostic
  copies of the start-up deck with the diode models changed (antenna item
  3), `python3 sizing/check_psd_pair.py --only op` at tt and ff_hot, and
  the pair's sign-off and the start-up and channel benches at tt on the
  dpantenna drawing. After it: the offset bench at tt (samples 1 and 2) and
  pair_flatness at tt at half their steps on copies of the tree of
  060dd8b. `make trim` ran in the work tree of d0d1312 (release
  0.4) and was not run again.
- Not run for release 0.4.1: the crossing runs (`make crossings`, last run
  on release 0.3's pair), the R5 LO crossing run (its script now edits the
  smooth LO), the other block sizing checks, a layout of the biquad, DAC
  and bias (their schematics carry estimated wire loads), density rules
  (signoff does not run them on this cell), the step error of the model's
  pair transient (benches/model/pair_tran.sp) and of the 200 MHz benches at
  the other corners.
- The redrawn pair keeps R_L, R_D and C_1 in one column per cell (I at the
  west, Q at the east) with dummies, no longer interleaved between the
  cells as in release 0.3; each cell's R_L and R_D stand side by side, so a
  gradient largely cancels in each cell's R_L/R_D, but a gradient across
  the cell is not simulated (mismatch samples are random draws).
- Estimates: the noise row and the model's noise figure are estimates from
  .noise with static switches (ngspice has no periodic noise analysis),
  referred as R8 says; the noise row is a stretch row and gates nothing.
  The per-bench minutes above are spans of run folders, not measured CPU
  time. gain_error's figure carries about 1 % of numerical error
  (doc/failures.md, CI time 10).
- The IP has no logic in releases 0.1-0.4.1: the trim codes are static
  inputs from the host's trim register, so no logic fault and no logic flow
  apply.
- Everything still open is in `signoff/pending`, which CI prints: the
  noise stretch row, the CI budget (`ci_budget`), the antenna rules that
  `make antenna` runs in place of signoff (`psd_pair:drc:antenna`) and the
  parts of release 0.5 (`lockin_lo`, `lockin_top_lo`, `lo_benches`,
  `lo_faults`).

## Commands

- `make` runs the channel at typical (eight input phases) through the
  sign-off's simulator and prints its figures.
- `make test` is the test command, also CI's (`.ci/run` installs what it
  needs and calls it): the project's own tests (pytest), the list of open
  items `signoff/pending`, `signoff run` on each configuration in
  `signoff/` (the two side by side, each log printed after both), then
  `make datasheet`. It runs `make antenna` after the tests.
- `make datasheet` writes the datasheet's tables and curves
  (`doc/plot_datasheet.py`) from the last `signoff run` in build/signoff.
- `make trim` trims every process on the extracted pair and records the
  codes (`TRIM_JOBS` processes at once, 5 by default); `make codes` writes
  `trim/codes.inc` from `trim/codes.toml`.
- `make tables` rebuilds the gm/ID tables; `make blocks` runs each block's
  sizing check at typical outside the sign-off.
- `make antenna` runs the kit's antenna rules on every drawn cell and
  prints the errors of each (any error, a missing report or an unread count
  fails).
- `make phase1g-steps` runs phase1g at every corner and on samples 1 and 2
  of each, at its step and at half of it, and prints the numerical error of
  each run (outside CI, `STEP_JOBS` runs at once, 8 by default; on
  0469c14 about 45 core-minutes at the step and 83 at half of it); with `STEP_RUNS=build/signoff/lockin` it reruns that
  sign-off's own phase1g runs at half their step instead.
- `make layout` draws the detector pair, `make extract` extracts it,
  merges its fingers and prints the table of corresponding nets (the
  sign-off targets depend on it), and
  `make crossings` runs the crossing cases and rewrites doc/crossings.md.

The project needs the tool `signoff` (on PATH on this machine kind; it is
not part of this repository), ngspice 45, KLayout with its Python module
and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run` ends with one verdict line, and only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list `signoff/pending`, which CI prints. In this
release both configurations end SIGNOFF PASS; the pending list holds the
noise stretch row, which signoff prints and does not gate, the CI budget,
the antenna rules that `make antenna` runs ('tool:') and the parts of
release 0.5.

## Layout of the repository

| folder | what |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a file, sizes' reasons beside the devices: `lockin_psd_pair`, `lockin_ota`, `lockin_cmfb`, `lockin_biquad` (parent), `lockin_dac`, `lockin_bias`, `lockin_top` (parent) |
| `benches/` | plain ngspice decks of the sign-off's rows; `benches/include/` the LO (R5), carrier, channel and detector-pair fixtures; `benches/block/` block benches used by the sizing checks and the crossings; `benches/model/` the model's block decks |
| `layout/` | the detector pair's drawing script (`psd_pair.py`), the finger merge of its extraction (`merge_fingers.py`), the table of corresponding nets (`net_table.py`) and the kit's antenna rules on every drawn cell (`antenna.py`) |
| `sizing/` | gm/ID tables from ngspice sweeps (`gmid_tables.py`, generated `tables/`), look-up (`gmid.py`), per-block sizing (`size_*.py`), checks (`check_*.py`), the crossing runs (`run_crossings.py`) and the I/Q gain studies (`iq_contributors.py`, `iq_split.py`, `iq_channel.py`) |
| `lockin/` | product code: the channel model and its bench (`model.py`), measurement (`measure.py`, `post.py`), offset trim search (`trim.py`, `offset_bench.py`), production trim (`production_trim.py`, `trim_codes.py`), noise referral (`noise.py`), a plain ngspice runner (`ngspice.py`), bench minutes from the sign-off's run folders (`run_times.py`), phase1g's runs at half the step (`step_error.py`) |
| `trim/` | gain and offset trim codes per process (`codes.toml`) and the generated `codes.inc` |
| `signoff/` | `lockin.toml` (cells, benches, faults) and `psd_pair.toml` (the drawn pair), the locked `lockin.limits.toml` and `psd_pair.limits.toml`, `pending` |
| `doc/` | `datasheet.md` with its generator `plot_datasheet.py` and its PNGs, `design_review.rst` (review findings and the run covering each), `failures.md`, `crossings.md`, `phase1g_steps.md` (written by `lockin/step_error.py`), the layout picture |
| `tests/` | tests of the project's own code; `tests/cases/` inputs it writes; `tests/faults/` the planted faults' patches |
