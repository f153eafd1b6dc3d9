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
VDD 1.08-1.32 V, -40..105 C. This is release 0.5: every binding row at
the three corners and on the fixed-seed mismatch samples, the detector pair
drawn I/Q-symmetric with antenna diodes on its RF gates and simulated from
its extraction in every bench, the I/Q gain match of the two channels under
mismatch as a row of its own, a Python model of the channel checked against
the transistors at every corner, the production trim procedure (`make
trim`) and a datasheet ([doc/datasheet.md](doc/datasheet.md)). Release 0.5
adds the on-chip LO generator lockin_lo on transistors, which divides a
clock at twice the LO frequency into the four LO phases and starts them at
a fixed phase after a SYNCB launched on a falling edge of the clock (CKP),
and the internal-LO variant lockin_top_lo, with the benches lo, phase1g_lo
and channel_lo (design review D17, E2, E3 and E8-E10). Release 0.4.1
brought the kit's antenna rules on the drawn pair (`make antenna`) and
phase1g's numerical error within 0.03 %.

Release 0.6 is under way: lockin_lo is to get an on-chip quadrature loop,
so that the internal LO holds 0.5 deg on every mismatch sample at every
corner. Its actuator is sized (a footer under each latch's NMOS stacks,
`python3 sizing/size_lo_loop.py`), its detector, pump and hold are planned
in [doc/lo_loop.md](doc/lo_loop.md), and a first cut did not acquire
(doc/failures.md, LO generator 13). The loop, its rows and its fault, the
hold's margin at ff_hot and the 130 core-minute CI budget stand in
`signoff/pending`, which CI prints. Built in 0.6 so far: the bench clock
starts at its rails with the retimer's slave stated in hold (D25); `make
lo-static` reads the hold's forced latch nodes against their NAND
thresholds at every corner and on the 8 samples (D26); phase1g and
phase1g_lo step at 31.25 ps with chgtol 1e-13 (doc/failures.md, CI time
11). The run of the tree as it stands, from which the datasheet's tables
and curves come, is in "Run of f211b0c" below; the sections from "Results"
on describe release 0.5 and its run (8f1ae8a).

```
 RFP --Cc--+--------------+                 +--[biquad I]-- OIP/OIN
 RFN --Cc--+  Rb to VCMRF |  psd_pair       |   Gm1..Gm3,GmQ, CMFB per node
 (50 ohm   |   (replica)  |  I cell  IOP/ION+---[dac I]  (sinks on IOP/ION)
  source)  +--------------+  Q cell  QOP/QON+---[dac Q]
 LOIP/LOIN, LOQP/LOQN ---->  (rppd R_L,     +--[biquad Q]-- OQP/OQN
 (rail-to-rail square,       rppd R_D, MIM C1)
  pairs overlap high)
 IBIAS 10 uA --> [bias: mirrors, 4-bit gain trim on Gm1, VCMREF = VDD - I*R]

 lockin_top_lo: the same channel with lockin_lo on its LO pins
 CKP/CKN (2 f_LO) --> [lockin_lo: crossing receiver, retimed SYNCB, divide-by-2,
 SYNCB ------------->  overlapping NAND pairs, tapered drivers] --> LOIP/LOIN, LOQP/LOQN
```

## Run of f211b0c

Run: `.ci/run` on a clean clone of f211b0c with an empty HOME and 8 cores,
2026-12-25: the tree of release 0.6 so far, whose cells and rows are
release 0.5's. It exits 0 in 4146 s (69.1 min) and takes 414.4
core-minutes (24741.7 s user, 122.3 s system of its children), 75 %
occupancy (core-minutes over 8 x wall). Both limits of the CI budget are
missed, 414.4 against 130 core-minutes and 69.1 against 30 minutes, and
ci_budget stands in `signoff/pending`. `signoff run signoff/lockin.toml`
ends `SIGNOFF OPEN` on lo_quad_mc alone (3.3323 deg at tt sample 6, in
`signoff/pending`), `signoff run signoff/psd_pair.toml` ends `SIGNOFF
PASS`, the six planted faults are caught with the readings of release 0.5
("Results" below), `make antenna` reads 0 errors and pytest passes (300).
No operating point of lo, channel_lo or phase1g_lo needed source stepping
or ngspice's transient fallback (their run logs). The rows read as in
release 0.5's tables below, but for the three of phase1g and phase1g_lo,
which step at 31.25 ps now:

| Row | Limit | Worst | Unit | Where | Least | Greatest |
|---|---|---|---|---|---|---|
| phase_var | at most 3 | 0.025868 | % | ss_cold | 0.014398 | 0.025868 |
| phase_var_mc | at most 3 | 0.63701 | % | tt sample 5 | 0.17202 | 0.63701 |
| phase_var_lo | at most 3 | 0.03668 | % | ss_cold | 0.030457 | 0.03668 |

and for three lo rows in their fifth figure (lo_quad 0.04599 deg,
lo_quad_mc's least 0.026007 deg, lo_quad_skew 0.057358 deg).

Numerical error. Each of the run's eleven phase1g runs and two phase1g_lo
runs was run again at half its step after the run (`python3 -m
lockin.step_error --runs build/signoff/lockin`, with `--bench phase1g_lo
--corners tt,ss_cold --samples 0` for the second, in the clone). The error
is the largest change of any of the eight window magnitudes and of the
complex 2phi component, times 4/3 (design review E7); each window's
magnitude at h and at h/2 is in [doc/phase1g_steps.md](doc/phase1g_steps.md)
and [doc/phase1g_lo_steps.md](doc/phase1g_lo_steps.md), written by that
command. phase1g:

| run | step, ps | phase_var at h, % | at h/2, % | error, % | window part | 2phi part | common gain h vs h/2, % | CPU at h/2, s | within 0.03 % |
|---|---|---|---|---|---|---|---|---|---|
| ff_hot | 31.25 | 0.0144 | 0.0148 | 0.0091 | 0.0091 | 0.0009 | +0.0726 | 881 | yes |
| ss_cold | 31.25 | 0.0259 | 0.0257 | 0.0072 | 0.0072 | 0.0014 | +0.1282 | 811 | yes |
| tt | 31.25 | 0.0178 | 0.0175 | 0.0086 | 0.0086 | 0.0030 | +0.1086 | 874 | yes |
| tt_sample_1 | 31.25 | 0.2109 | 0.2050 | 0.0085 | 0.0085 | 0.0082 | +0.1236 | 877 | yes |
| tt_sample_2 | 31.25 | 0.2650 | 0.2544 | 0.0216 | 0.0216 | 0.0175 | +0.0998 | 851 | yes |
| tt_sample_3 | 31.25 | 0.2289 | 0.2292 | 0.0113 | 0.0113 | 0.0057 | +0.1033 | 847 | yes |
| tt_sample_4 | 31.25 | 0.1720 | 0.1676 | 0.0095 | 0.0095 | 0.0075 | +0.1259 | 827 | yes |
| tt_sample_5 | 31.25 | 0.6370 | 0.6387 | 0.0266 | 0.0266 | 0.0220 | +0.1174 | 826 | yes |
| tt_sample_6 | 31.25 | 0.2961 | 0.2975 | 0.0101 | 0.0101 | 0.0055 | +0.1030 | 844 | yes |
| tt_sample_7 | 31.25 | 0.2286 | 0.2258 | 0.0103 | 0.0103 | 0.0030 | +0.1160 | 800 | yes |
| tt_sample_8 | 31.25 | 0.5166 | 0.5170 | 0.0203 | 0.0203 | 0.0159 | +0.1162 | 801 | yes |

phase1g_lo:

| run | step, ps | phase_var at h, % | at h/2, % | error, % | window part | 2phi part | common gain h vs h/2, % | CPU at h/2, s | within 0.03 % |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 31.25 | 0.0367 | 0.0360 | 0.0116 | 0.0116 | 0.0104 | -0.2078 | 1665 | yes |
| tt | 31.25 | 0.0305 | 0.0316 | 0.0156 | 0.0156 | 0.0152 | +0.1505 | 1651 | yes |

Every run reads within 0.03 %, the largest error 0.0266 % (phase1g, tt
sample 5, whose 0 deg window moves 0.0199 % re the mean). The common gain
moves 0.07-0.13 % between h and h/2 in phase1g and 0.15-0.21 % in
phase1g_lo, which the phase_var rows do not see. The lo bench at its step
and at half of it on this tree ([doc/lo_steps.md](doc/lo_steps.md)): every
LO crossing of the window moves at most 0.049 ps at tt and ss_cold at both
clocks, within E10's 0.1 ps, and the quadrature error at 1 GHz moves by
0.023 deg at tt and 0.028 deg at ss_cold, so lo_quad's 1 GHz figures carry
about 0.031 and 0.038 deg of numerical error (4/3 of the change), against
its 0.5 deg.

CPU time. The minutes of each bench are the spans of its run folders
(`python3 lockin/run_times.py build/signoff/NAME`, printed by CI), with up
to eight runs at once on the 8 cores, so they include time spent waiting
for a core; a bench's span runs from its first run's start to its last
run's end, and the cores it held on average are its run minutes over that
span:

| bench | runs | run minutes | longest run, minutes | bench's span, minutes | cores it held on average | release 0.5 (8f1ae8a), run minutes |
|---|---|---|---|---|---|---|
| phase1g | 11 | 91.6 | 8.5 | 16.9 | 5.4 | 39.6 |
| offset | 8 | 73.1 | 12.1 | 19.3 | 3.8 | 23.1 |
| lo | 29 | 70.1 | 5.1 | 10.5 | 6.7 | 19.8 |
| channel | 24 | 51.6 | 2.3 | 6.5 | 7.9 | 18.1 |
| phase1g_lo | 2 | 27.6 | 14.0 | 15.7 | 1.8 | 11.4 |
| channel_lo | 7 | 25.3 | 5.5 | 6.2 | 4.1 | 10.2 |
| gain_error | 3 | 20.1 | 7.0 | 7.1 | 2.8 | 6.1 |
| startup | 3 | 10.9 | 3.8 | 4.2 | 2.6 | 2.9 |
| model | 3 | 10.3 | 3.5 | 6.4 | 1.6 | 3.0 |
| pair_flatness (psd_pair) | 1 | 6.4 | 6.4 | 6.4 | 1.0 | 2.1 |
| flatness | 1 | 5.4 | 5.4 | 5.4 | 1.0 | 1.7 |
| settling | 3 | 5.2 | 1.9 | 5.2 | 1.0 | 1.7 |
| iq_gain, stability, noise | 12 | 1.3 | 0.2 | | | 0.4 |
| all benches | 107 | 398.9 | | | | 140.1 |

The spec check of lockin took 3548 s and its five faults 486 s after it;
psd_pair (its checks' seconds summed, 430 s) ran beside lockin, and the
installs, the tests, `make antenna` and `make extract` took the first 2
minutes. The benches whose decks did not change ran 2.8 to 3.8 times their
run minutes of 8f1ae8a's run (channel 2.85, offset 3.16, gain_error 3.30,
pair_flatness 3.05, startup 3.76; 3.12 for their minutes summed), so this
machine ran about three times slower than that run's; at 8f1ae8a's speed
the run would come to about 133 core-minutes, still over the 130. phase1g
took 2.31 times its minutes of 8f1ae8a's run and phase1g_lo 2.42, that is
0.74 and 0.78 of what the unchanged benches' 3.12 predicts, where the
Newton iteration counts of the new step gave 0.74 and 0.86
(doc/failures.md, CI time 11). On 2 cores at this speed the run would take
over 200 minutes, past CI's 120.

What was run and what was not, for this run: `.ci/run` as above; after it,
outside CI, the step errors above, the lo bench at its step and half of it
(the two `signoff sim` runs that lockin/lo_steps.py names, then `python3
-m lockin.lo_steps --reuse`: `make lo-steps` as it stands stops when
signoff sim exits 1 for the rows of modes 1 and 2, which those runs leave
unmeasured) and runs of the lo_start fixture on the SYNCB release
at each corner (datasheet, internal LO; doc/failures.md, LO generator 14).
Not run on this tree: `make lo-static` (last run on commit 4315a5d, whose
cell and lo_static deck are this tree's), `make crossings`, `make trim`,
`make size-lo`, the channel_lo step errors on the final cell and the step
error of the model's pair transient.

## Results

Run: `.ci/run` on a clean clone of commit 8f1ae8a with an empty HOME,
2026-12-24, 8 cores. `signoff run signoff/lockin.toml` ends `SIGNOFF OPEN`
on one row, lo_quad_mc, which stands in `signoff/pending` with three
recorded attempts (below); `signoff run signoff/psd_pair.toml` ends
`SIGNOFF PASS`, and CI exits 0 in 1548 s. Every bench simulates the
detector pair from its merged extraction, and the other blocks, lockin_lo
among them, are schematics with estimated wire loads, which is why signoff
writes "met on the schematic". The model rows come from the model (bench
`model`), whose parameters come from block runs at the same corner, and
the noise row is an estimate from .noise with static switches. Values are
the worst over the corners and samples each row names. The tables are
signoff's own (build/signoff/NAME/spec/table.md of that run); from
iq_gain_mc on, the rows are the project's configuration.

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
| quadrature error of lockin_lo at the pair's pins, LO at 1 GHz and 50 MHz (clock 2 GHz and 100 MHz) | at most 0.5 | 0.045993 | deg | ss_cold f_ck=2000000000.0 mode=0 | 0.00051162 | 0.045993 | met on the schematic |
| the same under mismatch, fixed seeds, at typical | at most 0.5 | 3.3323 | deg | tt f_ck=2000000000.0 mode=0 sample 6 | 0.026006 | 3.3323 | missed on the schematic |
| crossing level of each LO pair at the pair's pins, the lower of the two, LO at 1 GHz and 50 MHz | at least 0.8 | 0.94618 | VDD | ff_hot f_ck=100000000.0 mode=0 | 0.94618 | 0.97745 | met on the schematic |
| change of the quadrature error with CKN 5 ps late and with CKP 5 ps late, the larger, LO at 1 GHz | at most 0.25 | 0.057357 | deg | tt mode=1 | 0.057357 | 0.057357 | met on the schematic |
| known answer: change of the quadrature error with the clock's crossings 255 and 245 ps apart (51 % duty), LO at 1 GHz | at least 1.5, at most 2.1 | 1.677 | deg | tt mode=1 | 1.677 | 1.677 | met on the schematic |
| CKP rise after the retiming edge on which LOIP first rises, SYNCB released 40 ps after and 40 ps before each clock edge (2 GHz clock; 100 MHz at tt) | at least 2, at most 2 | 2 | edges | tt mode=2 | 2 | 2 | met on the schematic |
| VDD current of lockin_lo at 1.2 V, 27 C, LO at 1 GHz driving the pair | at most 1.4 | 1.3164 | mA | tt f_ck=2000000000.0 mode=0 | 1.3164 | 1.3164 | met on the schematic |
| VDD current of lockin_lo, LO at 1 GHz and at 200 MHz (printed) | no limit | 1.3164 | mA | tt f_ck=2000000000.0 mode=0 | 0.23072 | 1.5282 | measured on the schematic (stretch) |
| clock-to-LO delay: CKP/CKN crossing to the LOIP/LOIN crossing it launches, LO at 1 GHz (printed) | no limit | 405.3 | ps | tt f_ck=2000000000.0 mode=0 | 300.16 | 630.92 | measured on the schematic (stretch) |
| magnitude gain of the internal-LO variant at 200 MHz, 20 mV, 2 phases, process's gain code, 1 us after the carrier starts | at least 0.9, at most 1.1 | 0.93015 | V/V | ff_hot phase=45 | 0.93015 | 1.0475 | met on the schematic |
| VDD current of the whole internal-LO variant at 1.2 V, 27 C, running at a 1 GHz LO (2 GHz clock), where lockin_lo draws most | at most 3.5 | 3.4307 | mA | tt f_lo=1000000000.0 phase=0 | 3.4307 | 3.4307 | met on the schematic |
| VDD current of the whole internal-LO variant at 1.2 V, 27 C, running at 200 MHz (printed beside the 1 GHz row) | no limit | 2.3113 | mA | tt phase=0 | 2.3113 | 2.3113 | measured on the schematic (stretch) |
| magnitude variation over 8 input phases at 1 GHz, 25 mV, LO from lockin_lo clocked at 2 GHz, detector outputs averaged over 200 LO cycles, zero-input outputs subtracted, +-% | at most 3 | 0.035084 | % | ss_cold | 0.031525 | 0.035084 | met on the schematic |

The drawn pair alone (`signoff/psd_pair.toml`):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| conversion gain flatness of the extracted detector pair alone, 50 MHz to 1 GHz (max over min), loaded by its offset DACs and biquad inputs, bias from the bench | at most 1.5 | 0.30472 | dB | tt | 0.30472 | 0.30472 | met |

In the same run DRC, LVS and extraction of the pair pass, the kit's antenna
rules find no error on it (`make antenna`: lockin_psd_pair 0 errors), and
the six planted faults are caught: `cmfb_miller_small` by stability (34.3
deg at ss_cold), `q_vcmref_grounded` by startup (0.596 at ff_hot),
`cc_typed_small` by flatness_model (4.97 dB at ff_hot, 3.46 dB at ss_cold),
`lo_hold_state_wrong` by lo_sync (1 at every corner), `lo_receiver_per_pin`
by lo_quad_skew (0.870 deg) and `layout_q_lo_swapped` by LVS. `make test`
catches the seventh, `antenna_diodes_left_out`, in a patched copy (240
antenna errors, `tests/test_antenna_fault.py`). gain_error prints both
phases: at 0 deg and 45 deg it reads 1.465 / 1.667 % at tt, 1.853 / 0.937 %
at ss_cold and 0.403 / 0.496 % at ff_hot, and the row takes the worse;
about 1 % of each is numerical error (the same deck at tt read 0.416 /
0.689 % on 0469c14, doc/failures.md, CI time 10). The noise stretch row
stays unmet at 44.04 nV/rtHz; it is marked out_of_reach in the locked
limits with its three attempts, stays in `signoff/pending`, is printed and
gates nothing.

The rows of release 0.4.1 read as in its CI run (8d46460), value for value:
no cell, deck or code of theirs changed, pair.inc only lost its include of
the bench LO, which the decks now include themselves (the flattened decks of
phase1g and flatness differ by that move alone). The magnitude variation at
1 GHz reads 0.0126-0.0216 % over the corners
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

The table is that of the eleven phase1g runs of 8d46460's CI run; the CI
run of this release gave the same phase_var figures to the last digit.
Every run reads within 0.03 %, the largest error 0.0249 % (tt sample 6),
so CI's figures are as accurate as the runs at half the step, and the
datasheet prints CI's own. The runs at half the step took 532-573 s of CPU
each (`python3 -m lockin.step_error --runs
/tmp/ci041/gorse-lockin/build/signoff/lockin --jobs 8` in the work tree of
8d46460, after the CI run, 2026-12-24). `make phase1g-steps` on 0469c14, with
samples 1 and 2 at every corner, read 0.0088-0.0279 %. Each window's
magnitude at h and at h/2 for every one of the eleven runs, with its change,
was in doc/phase1g_steps.md at commit ff958be (the file now holds the runs
of f211b0c), written by `python3 -m lockin.step_error --runs ... --reuse
--markdown doc/phase1g_steps.md` from the same runs; the largest change of a window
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
documents changed: the datasheet's generated tables and curves copied from
the run, the reasons in `signoff/pending`, doc/phase1g_lo_steps.md (the
run's phase1g_lo runs at half their step, as of ff958be) and the notes;
pytest was run after them.

## The LO generator and the internal-LO variant (release 0.5)

lockin_lo (`cells/lockin_lo.spice`, 102 devices, static CMOS) divides a
complementary clock at 2 f_LO into the four LO phases at the pair's pins.
A receiver of cross-coupled inverter pairs switches where CKP and CKN
cross, so a skew between the pins moves both clock edges alike. A
master-slave retimer takes SYNCB on the rising edge of CKP, and while it
is low force devices hold the I latch at 1 and the Q latch at 0 (no gate
sits in the divider's loop). Two latches, the I latch transparent on cp and
the Q latch on cn, divide by two; cross-coupled NANDs make each pair
overlap high, and tapered inverters (3u/6u, then 8u/16u) drive each pin's
99 fF. lockin_top_lo (`cells/lockin_top_lo.spice`) instantiates lockin_top
and lockin_lo with 10 fF of estimated wire on each LO line. The sizes come
from `make size-lo` (receiver P/N against a 5 ps skew of either pin, latch
and NAND widths against a 51 % duty clock; run on 53ade9d, 2026-12-24, its
figures stand beside the devices) and from the failures in doc/failures.md (LO generator 1-5).

```
 CKP, CKN (2 f_LO) --> [receiver: crossing] --cp/cn--> [I latch]<->[Q latch] --> [NAND pairs] --> [drivers] --> LOIP/LOIN, LOQP/LOQN
 SYNCB -------------> [retimer on CKP rising] --hold--> force devices on the latch nodes
```

Three benches of the project's configuration measure it (architecture
section 9). `lo` runs lockin_lo on the extracted pair biased by lockin_bias:
30 LO periods after SYNCB's release at a 2 GHz and a 100 MHz clock, the
figures over the last 20 (lockin/lo.py: the quadrature error from the
first harmonics of the two pairs' differential waveforms, the lower
crossing level, lockin_lo's current and the delay from a CKP/CKN crossing
to the LO crossing it launches); in its mode 1 the run again with CKN and
with CKP 5 ps late and at 51 % duty; in its mode 2 four SYNCB releases, 40
ps after and before each clock edge, and lo_sync counts the CKP rises from
the one on which SYNCB was retimed to the one that launches LOIP's first
rise, so it does not show which edge retimed SYNCB. `phase1g_lo` is phase1g
with lockin_lo clocked at 2 GHz on the pair's LO pins, and `channel_lo` the
channel bench on lockin_top_lo.

From the CI run of 8f1ae8a (nominal devices at each corner; the rows'
worst values are in the table above):

| figure | tt | ss_cold | ff_hot | unit |
|---|---|---|---|---|
| quadrature error, LO 1 GHz / 50 MHz | 0.0035 / 0.0011 | 0.0460 / 0.0029 | 0.0041 / 0.0005 | deg |
| crossing level of the lower pair, LO 1 GHz / 50 MHz | 0.959 / 0.959 | 0.977 / 0.974 | 0.950 / 0.946 | VDD |
| change of quadrature with CKN / CKP 5 ps late | -0.007 / +0.057 | | | deg |
| change of quadrature at 51 % clock duty (1.80 ideal) | 1.677 | | | deg |
| CKP rise of LOIP's first rise after the retiming edge (four releases) | 2 (100 MHz) | 2 (2 GHz) | 2 (2 GHz) | |
| lockin_lo current, LO 1 GHz / 200 MHz | 1.316 / 0.265 | 1.137 / 0.231 | 1.528 / 0.308 | mA |
| clock-to-LO delay, LO 1 GHz | 405 | 631 | 300 | ps |
| phase_var_lo (phase1g with lockin_lo) | 0.0315 | 0.0351 | not a row | % |
| mag_gain_lo, phases 0 and 45 (200 MHz) | 1.0002, 1.0011 | 1.0420, 1.0475 | 0.9323, 0.9302 | V/V |
| supply current of lockin_top_lo, LO 1 GHz / 200 MHz | 3.431 / 2.311 | | | mA |

The LO pins' 20-80 % edges are 35/33 ps (rise/fall) at tt, 50/48 ps at
ss_cold and 28/27 ps at ff_hot with a 2 GHz clock (`signoff sim
signoff/lockin.toml lo` at each corner in a work tree of 31f98c2 whose cell
had the final devices, 2 ps step, 2026-12-24). The variant's supply row keeps 69 uA of margin at
1 GHz: lockin_lo adds 1.40 mA to the channel's 2.03 mA there and 0.28 mA at
200 MHz. mag_gain_lo's low end at ff_hot is the channel's own temperature
slope (review D16, D22), as with the bench LO (mag_gain 0.928).

The quadrature error under mismatch is the one row that is not met: on the
eight samples at a 1 GHz LO it reads 0.47 to 3.33 deg against 0.5 deg (at
50 MHz at most 0.19 deg). Section runs put 60 % of it in the clock
receiver, the rest in the NANDs, drivers and latches. Three recorded
attempts (doc/failures.md, LO generator 6) reach 1.07 deg only at
1.519 mA, over the 1.4 mA row, so `lockin:spec:lo_quad_mc` stands in
`signoff/pending` and signoff ends OPEN on it. We note that the row
deserves out_of_reach; a quadrature trim of the LO is the usual cure.

Numerical error. The lo bench steps at 4 ps with the 2 GHz clock and 10 ps
with 100 MHz. Against half the step every LO crossing of the window moves
by at most 0.049 ps at tt and ss_cold, at both clocks, within E10's 0.1 ps
(`python3 -m lockin.lo_steps`, doc/lo_steps.md). phase1g_lo steps at 25 ps,
ten steps to a quarter LO period, and measures its error as phase1g does
(the largest change of a window magnitude or of the complex 2phi component
between h and h/2, times 4/3): in the CI run's two runs again at half their step, 0.0030 % at tt and
0.0054 % at ss_cold, within phase1g's 0.03 % (doc/phase1g_lo_steps.md as of ff958be;
the common gain moved 0.15-0.18 % between the two steps, which phase_var
does not see). channel_lo steps at 70 ps at
200 MHz and 50 ps at 1 GHz; against half the step the first cut's figures
moved by at most 0.055 % (mag_gain) and 0.074 % (the 1 GHz supply
current), doc/lockin_top_lo.md.

The two planted faults of lockin_lo are caught in the CI run:
`lo_hold_state_wrong` (the Q latch forced to 1 while SYNCB is low) reads
lo_sync 1 at every corner, and `lo_receiver_per_pin` (the receiver's
cross-coupled pairs left out) reads lo_quad_skew 0.870 deg. With the clock
stopped the LO pins rest at the rails, lockin_lo draws no current and the
outputs read within 5 uV of zero; with SYNCB held low and the clock
running the pins sit in the hold state (`make lo-static`, datasheet).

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
extract` in the CI run on 8f1ae8a (the same table as in release 0.4.1):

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

`.ci/run` ran on a clean clone of 8f1ae8a with an empty HOME and 8 cores,
2026-12-24 (the run of the tables above). An earlier clean-clone run of
7c5f1d4 passed both sign-offs and then stopped in `make datasheet`
(doc/failures.md, LO generator 8); it took 148.4 core-minutes in 25.8 min
with the lo bench's 100 MHz runs at 20 ps.

| run | wall | core-minutes (user + system of `.ci/run`'s children) | occupancy (core-minutes over 8 x wall) |
|---|---|---|---|
| release 0.5, clean clone of 8f1ae8a | 1548 s (25.8 min) | 147.5 (8801.6 s + 46.1 s) | 71 % |
| release 0.4.1, clean clone of 2d31365 | 1353 s (22.6 min) | 149.4 | 83 % |
| release 0.4, clean clone of bc429b0 | 1812 s (30.2 min) | 195.2 | 81 % |
| release 0.3 | 48.0 min | 293 | 76 % |

Both limits of architecture section 5 hold: 147.5 of 200 core-minutes and
25.8 of 30 minutes of wall. Without the LO generator's three benches (41.4
run minutes) and its two faults (lo_sync at three corners and lo_quad_skew
at tt, about 3 run minutes) the run comes to about 103 core-minutes, within
the 150 of release 0.4.1. The LO generator's benches took 41.4 run
minutes against the 51 budgeted (lo 19.8 against about 10, phase1g_lo 11.4
against 32, channel_lo 10.2 against 9). The benches of release 0.4.1 took
98.7 run minutes here against 141.8 in that release's own run, with no
change to them, so this machine ran about 30 % faster than that run's
(D21: the same commit of 0.4 read 163.3 and 195.2 core-minutes on two
machines). At that run's speed this run would take about 209
core-minutes, over the 200, and about 105 minutes on 2 cores at full
occupancy; the margin rests on the machine. The occupancy fell to 71 % because the two phase1g_lo runs
(5.8 min each) and the offset bench's eight runs end the spec check with
few runs left to fill the cores.

The minutes of each bench are the spans of its run folders (`python3
lockin/run_times.py build/signoff/NAME`, printed by CI), with eight runs at
once on the 8 cores, so they include time spent waiting for a core. A
bench's span runs from its first run's start to its last run's end, and
the cores it held on average are its run minutes over that span:

| bench | runs | run minutes | longest run, minutes | bench's span, minutes | cores it held on average | release 0.4.1 (2d31365) |
|---|---|---|---|---|---|---|
| phase1g | 11 | 39.6 | 3.8 | 7.1 | 5.6 | 56.4 |
| offset | 8 | 23.1 | 3.7 | 6.1 | 3.8 | 34.1 |
| lo | 29 | 19.8 | 1.3 | 3.0 | 6.7 | |
| channel | 24 | 18.1 | 0.8 | 2.3 | 7.8 | 24.2 |
| phase1g_lo | 2 | 11.4 | 5.8 | 6.4 | 1.8 | |
| channel_lo | 7 | 10.2 | 2.2 | 2.5 | 4.1 | |
| gain_error | 3 | 6.1 | 2.1 | 2.7 | 2.3 | 9.6 |
| model | 3 | 3.0 | 1.0 | 1.1 | 2.7 | 4.7 |
| startup | 3 | 2.9 | 1.0 | 1.2 | 2.4 | 4.5 |
| pair_flatness (psd_pair) | 1 | 2.1 | 2.1 | 2.1 | 1.0 | 3.0 |
| flatness | 1 | 1.7 | 1.7 | 1.7 | 1.0 | 2.2 |
| settling | 3 | 1.7 | 0.6 | 1.7 | 1.0 | 2.6 |
| iq_gain, stability, noise | 12 | 0.4 | 0.1 | | | 0.7 |
| all benches | 107 | 140.1 | | | | 141.8 |

In this run the spec check of lockin took 21.3 min and its five faults
3.7 min after it (each reruns its row at that row's corners;
`cc_typed_small` also redraws and extracts the pair); psd_pair (2.2 min,
its checks' seconds summed) ran beside lockin; the tests, `make antenna`
and `make extract` ran before them. The lo bench's cost is its 16
mismatch runs (two clocks on eight samples) and the 100 MHz runs at 10 ps,
which E10's 0.1 ps needs; no row's windows, phases, corners, samples or
blocks were cut.

### What was run and what was not

- Run: `.ci/run` on a clean clone of 8f1ae8a with an empty HOME, which runs
  the tests, `make antenna`, prints `signoff/pending`, runs `signoff run`
  on `signoff/lockin.toml` (every row at tt, ss_cold and ff_hot and on the
  8 mismatch samples, the pair from its merged extraction, the model at
  each corner, the LO benches, five faults) and on `signoff/psd_pair.toml`
  (DRC, LVS, extraction, pair_flatness at tt, the layout fault), then
  `make datasheet`. After it, outside CI: the run's two phase1g_lo runs at
  half their step (doc/phase1g_lo_steps.md as of ff958be). Before it, outside CI: the lo
  bench at its step and half of it (`python3 -m lockin.lo_steps`,
  doc/lo_steps.md), `make size-lo`, `make lo-static` at tt, the section
  and attempt runs of the mismatch study (doc/failures.md, LO generator 6),
  single-bench runs of lo, phase1g_lo and channel_lo on the cell's
  earlier versions (doc/failures.md, doc/lockin_top_lo.md) and
  `sizing/plot_lo_start.py` on the first cut of lockin_lo.
- Not run for release 0.5: `make phase1g-steps` (phase1g is unchanged, and
  its CI figures equal those of 8d46460, whose eleven runs were run at half
  their step), `make lo-static` and the LO start at ss_cold and ff_hot,
  lo_quad_skew and lo_duty_known at corners other than tt (their rows are
  at tt), the channel_lo step errors on the final cell (they were measured
  on the first cut), skews larger than 5 ps and clock frequencies between
  100 MHz and 2 GHz other than 400 MHz, the crossing runs (`make
  crossings`, last run on release 0.3's pair), a layout of lockin_lo
  (release 0.6) and of the biquad, DAC and bias (their schematics carry
  estimated wire loads), density rules, and the step error of the model's
  pair transient (benches/model/pair_tran.sp).
- The redrawn pair keeps R_L, R_D and C_1 in one column per cell (I at the
  west, Q at the east) with dummies; a gradient across the cell is not
  simulated (mismatch samples are random draws).
- Estimates: the noise row and the model's noise figure are estimates from
  .noise with static switches (ngspice has no periodic noise analysis),
  referred as R8 says; the noise row is a stretch row and gates nothing.
  The per-bench minutes above are spans of run folders, not measured CPU
  time. gain_error's figure carries about 1 % of numerical error
  (doc/failures.md, CI time 10). The mismatch of lockin_lo's multi-finger
  devices is one draw per instance, as the kit's model gives it.
- The trim codes are static inputs from the host's trim register, and
  lockin_lo's logic is a hand-written transistor netlist, so no RTL and no
  logic flow apply.
- Everything still open is in `signoff/pending`, which CI prints: the
  noise stretch row, the antenna rules that `make antenna` runs in place
  of signoff (`psd_pair:drc:antenna`) and lockin_lo's quadrature under
  mismatch (`lockin:spec:lo_quad_mc`).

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
- `make lo-steps` runs the lo bench at tt and ss_cold at its step and at
  half of it, at both clocks, and writes doc/lo_steps.md; `make
  phase1g-lo-steps` does for phase1g_lo what `make phase1g-steps` does for
  phase1g (with `STEP_RUNS=...`, a sign-off's own runs).
- `make size-lo` runs lockin_lo's sizing sweeps, `make lo-static` the
  variant with its clock stopped and with SYNCB held low (tt).
- `make layout` draws the detector pair, `make extract` extracts it,
  merges its fingers and prints the table of corresponding nets (the
  sign-off targets depend on it), and
  `make crossings` runs the crossing cases and rewrites doc/crossings.md.

The project needs the tool `signoff` (on PATH on this machine kind; it is
not part of this repository), ngspice 45, KLayout with its Python module
and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run` ends with one verdict line, and only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list `signoff/pending`, which CI prints. In this
release `signoff/psd_pair.toml` ends SIGNOFF PASS and `signoff/lockin.toml`
SIGNOFF OPEN on lo_quad_mc alone; the pending list also holds the noise
stretch row, which signoff prints and does not gate, and the antenna rules
that `make antenna` runs ('tool:').

## Layout of the repository

| folder | what |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a file, sizes' reasons beside the devices: `lockin_psd_pair`, `lockin_ota`, `lockin_cmfb`, `lockin_biquad` (parent), `lockin_dac`, `lockin_bias`, `lockin_top` (parent), `lockin_lo`, `lockin_top_lo` (parent) |
| `benches/` | plain ngspice decks of the sign-off's rows; `benches/include/` the LO (R5), the bench clock, carrier, channel, variant and detector-pair fixtures; `benches/block/` block benches used by the sizing checks and the crossings; `benches/model/` the model's block decks |
| `layout/` | the detector pair's drawing script (`psd_pair.py`), the finger merge of its extraction (`merge_fingers.py`), the table of corresponding nets (`net_table.py`) and the kit's antenna rules on every drawn cell (`antenna.py`) |
| `sizing/` | gm/ID tables from ngspice sweeps (`gmid_tables.py`, generated `tables/`), look-up (`gmid.py`), per-block sizing (`size_*.py`), checks (`check_*.py`), the crossing runs (`run_crossings.py`) and the I/Q gain studies (`iq_contributors.py`, `iq_split.py`, `iq_channel.py`), lockin_lo's sweeps (`size_lo.py`), the variant's bad inputs and start (`run_lo_static.py`, `plot_lo_start.py`) |
| `lockin/` | product code: the channel model and its bench (`model.py`), measurement (`measure.py`, `post.py`), offset trim search (`trim.py`, `offset_bench.py`), production trim (`production_trim.py`, `trim_codes.py`), noise referral (`noise.py`), a plain ngspice runner (`ngspice.py`), bench minutes from the sign-off's run folders (`run_times.py`), phase1g's and phase1g_lo's runs at half the step (`step_error.py`), the lo bench's figures (`lo.py`) and its runs at half the step (`lo_steps.py`) |
| `trim/` | gain and offset trim codes per process (`codes.toml`) and the generated `codes.inc` |
| `signoff/` | `lockin.toml` (cells, benches, faults) and `psd_pair.toml` (the drawn pair), the locked `lockin.limits.toml` and `psd_pair.limits.toml`, `pending` |
| `doc/` | `datasheet.md` with its generator `plot_datasheet.py` and its PNGs, `design_review.rst` (review findings and the run covering each), `failures.md`, `crossings.md`, `phase1g_steps.md` and `phase1g_lo_steps.md` (written by `lockin/step_error.py`), `lo_steps.md` (by `lockin/lo_steps.py`), `lockin_top_lo.md` (the variant's notes), the layout picture |
| `tests/` | tests of the project's own code; `tests/cases/` inputs it writes; `tests/faults/` the planted faults' patches |
