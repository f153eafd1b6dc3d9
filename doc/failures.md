# Design failures of gorse-lockin

Each failure met while designing, with its cause and its fix. Figures name
the run (command and corner) that showed them.

## Offset DAC and bias (lockin_dac, lockin_bias)

1. **Self-cascode top too short.** With the top device of each self-cascode
   at 16 times the bottom's W/L and L = 0.5 um, the DAC step read 0.857 uA
   (+7 %) and the bias outputs +3 % (`python3 sizing/check_dac_bias.py
   --corner tt`). Cause: DIBL of the short top device; its VDS is about
   0.3 V in the diode and 0.6 V in the sinks, so the bottom devices sat at
   0.088 V against 0.101 V. Fix: top at L = 1 um and 32 times the W/L; step
   0.815 uA (+1.9 %), bias outputs +1.0 %.
2. **The DAC bench lost its vectors.** A bench that looped `alter`/`op` over
   the codes printed blank or wrong figures: each `op` starts a new plot and
   the earlier vectors are gone. Fix: one `dc` sweep of a code source,
   decoded into the bits by bench sources.
3. **A `>` inside `let` stopped a figure.** ngspice reads it as an output
   redirect ("ambiguous output redirect"), so a flag was never printed.
   Fix: the comparison operators `gt` and `and`.

4. **Gain trim range -8.8 / +7.3 %, not +-12 %** (`python3
   sizing/check_biquad.py tt`, codes 0 and 15). Cause: Gm1 at gm/ID 20
   grows as about the 0.7 power of its current, and IBG spanned only
   0.88-1.12. The codes found at 1.2 V, 27 C were tt 10, ss 7 and ff 13, so
   ff had two codes left before the extracted view's loss is trimmed
   (review D5). Fix: IBG = 10 uA x (0.84 + 0.024 k), with a base of 21
   fingers of mirror A and trim fingers of 0.24 uA in mirror B (diode fed
   6 uA). The bias bench gives IBG at codes 0 / 8 / 15 of 0.849 / 1.042 /
   1.211 of 10 uA, steps 2.38-2.42 %, monotonic (`python3
   sizing/check_dac_bias.py bias_dc --corner tt`, 2026-12-23). The biquad
   alone reads a gain of 2.402 / 2.763 / 3.057 at codes 0 / 8 / 15, that is
   -13.1 / +10.6 % (benches/block/biquad_ac.sp at tt, 2026-12-23). The
   schematic's codes are now tt 8, ss 6 and ff 10 (`python3
   trim/find_gain_code.py --view schematic`, in trim/codes.toml with their
   runs), which leaves 7 / 9 / 5 codes above and 8 / 6 / 10 below. The
   extracted view's codes are tt 9, ss 7, ff 11, and 11 and 7 for the two
   crossing processes (trim/codes.toml), four codes or more from either end.

## Biquad, OTA and CMFB (lockin_biquad, lockin_ota, lockin_cmfb)

Figures from `python3 sizing/check_biquad.py tt` unless said.

1. **Single-stage CMFB left -29 mV (node 1) and -19 mV (output) of CM
   error.** Cause: the loop gain was only gm/g_out ~ 2 because the OTA
   outputs have low impedance (NMOS gm/gds 24-30), and the CMFB mirror diode
   (Vsd 0.46 V) carried ~9 % more current than the loads (Vsd 0.24 V). Fix:
   a two-stage CMFB (error amplifier into a high-impedance VCMFB line, the
   OTA loads as second stage, Miller capacitors); error now 0.3 mV.
2. **Miller capacitors inside lockin_cmfb.** Cause: a break between the CMFB
   and the loads left the path through the capacitors closed, so the
   stability bench would not open the whole loop. Fix: the capacitors sit in
   the biquad on the loads' gate line, behind the break.
3. **Input noise 24 nV/rtHz at 100 kHz.** Cause: flicker noise of the
   L = 0.5 um PMOS loads (~9.5 nV/rtHz each, input-referred). Fix: loads at
   L = 2 um; 12.8 nV/rtHz.
4. **CM phase margins fell to 52-54 deg after fix 3.** Cause: the CMFB
   mirror had been lengthened to L = 2 um as well, a mirror pole near
   23 MHz, with the loads' fT only ~45 MHz. Fix: mirror back to L = 0.5 um,
   Miller capacitors from 0.5 to 1 pF; margins 73-75 deg (tt, ss_cold,
   ff_hot).

## Detector pair (lockin_psd_pair)

Figures from `python3 sizing/check_psd_pair.py --corner C`.

1. **Tail nearly in triode.** With the tails' drains at 0.20 V the tail's
   margin (Vds - Vdsat) was 30 mV at tt and 3 mV at ff_hot, and its output
   resistance ~3.9 kohm. Cause: the replica VCMRF set too low. Fix: replica
   resistor 20 -> 25 kohm, tails' drains at 0.25 V; ss_cold margins tail
   0.094 V, RF device 0.091 V.
2. **Gain 8 % high** (0.398 with R_D = 2.0 kohm, tt). Cause: the input
   coupling is 0.975 at 200 MHz, not the 0.96 of the budget. Fix: R_D
   2.2 kohm (5 units in series plus 2 in parallel of the 400 ohm rppd unit
   that R_L also uses); gain 0.362 at tt.
3. **DC operating point fails by gmin stepping** at tt and ss_cold on the
   block bench; ngspice fell back to a transient operating point. Cause:
   Newton iteration through the self-biased replica loop. Fix on the block
   bench: a .nodeset (works at tt, not at ss_cold). On the whole channel
   ngspice's source stepping completes the operating point (channel bench,
   tt); the decks watch for a transient operating point in their logs.
4. **The channel did not start after a supply ramp** (bench `startup`, tt:
   startup_gain 1.8e-5, supply current 0.77 mA instead of 2.0 mA). Cause:
   the replica bias loop of the pair had a zero-current state: the replica
   mirror XMRN had a cascode XMCN with its gate at VCMRF, so with VCMRF at 0
   no current reached the PMOS mirror that lifts VCMRF. The DC operating
   point found the working state by source stepping, which hid it from the
   channel bench. Attempt 1: a start-up follower (VDD to VCMRF, gate on the
   starved pin): startup_gain 0.989 at tt, but the whole channel's operating
   point then failed at ss_cold (gmin and source stepping failed, one run
   of `signoff run` with no value at ss_cold, phase 315; the others only by
   ngspice's transient fallback). Fix: XMCN removed, XMRN's drain on the
   PMOS diode, follower removed: the bias has one state, the operating point
   converges by gmin stepping at tt, ss_cold and ff_hot; XMRN's larger Vds
   gives the replica ~20 % more current, so R_R went from 48.7 to 40.3 um
   (tails' drains 0.27 / 0.24 / 0.29 V at tt / ss_cold / ff_hot).
5. **Bench ran twice.** A netlist .tran plus `run` in .control under
   `ngspice -b` ran the transient twice, doubling the CPU time. Fix: the
   .control block alone starts the analysis.

## Detector pair layout (layout/psd_pair.py)

Figures from `signoff run signoff/psd_pair.toml --only drc,lvs` after
`make layout`, and from an operating point at tt outside the sign-off: the
stimulus of benches/block/psd_pair_op.sp on the schematic, on
build/extracted/lockin_psd_pair.spice and on its merged netlist (run folder
/work/runs/layout/opcheck).

1. **Off-grid shapes inside the rppd PCells** (DRC Offgrid on GatPoly, Cont,
   Metal1, pSD, SalBlock, EXTBlock and PolyRes, 52 to 180 each). Cause: the
   unit resistor of R_L and R_D was 2.824 um long, and the PCell draws its
   heads at the body's length, so every head fell 1 nm off the 5 nm grid.
   Row origins summed from that length (the RF row at y = 86.654) were off
   the grid as well. Fix: the unit is 2.825 um in the schematic, the sizing
   script and the layout (0.04 % more resistance, R_L/R_D unchanged), and
   every row and device origin is snapped to the grid.
2. **Open gate of XMCB and small Metal1 on single-finger straps** (LVS: a
   gate net at (116.65, 87.665) floating; DRC M1.d three times, M1.b once).
   Cause: the gate strap's Metal1 over one contact was 0.26 um square
   (0.068 um2, under the 0.09 um2 minimum), and XMCB's gate pad sat 10 nm
   short of it. Fix: the strap's Metal1 of a one-finger device is 0.36 um
   wide, which also reaches the pad.
3. **gp and gn shorted through R_B's via stack** (LVS: rppd 10 against 11,
   the two R_B in parallel; nets VCMRF, gp and gn unmatched; DRC V4.a at
   (4, 76.79)). Cause: both R_B stood with their tops on the VCMRF track,
   so their bottom heads landed on the gp track, and the Metal4 pad of the
   gn stack shorted the two gate nets. On the gp side a second Via4 overlapped
   the riser's. Fix: each R_B stands on its own gate track, its bottom pad
   on the track's centre line, and its top joins VCMRF by a Metal4 strap.
4. **Via4 of the Q R_D drop 0.12 um from a tail riser's** (DRC V4.b at
   (88.5, 75.4), both on sq2). Fix: the drop moved 0.3 um east.
5. **Floating dummy resistors stopped the extracted operating point**
   (the extraction's op at tt: "singular matrix" on a dummy's net, gmin and
   source stepping failed and ngspice fell back to a transient op, supply
   current 1.2409 mA against 1.2387 mA of the schematic). Cause: the end
   dummies of R_D and R_L had their two heads joined to each other and
   nothing else, so the net had no DC path. Fix: the R_D dummies are tied to
   the VSS rail and the R_L dummies to VDD. The extraction and its merged
   netlist now converge directly and read 1.2387 mA, the same as the
   schematic.

## LO interface (R5): a run outside CI with a VDD/2 crossing

`python3 sizing/run_lo_crossing.py` (2026-12-22, on the detector pair before
the replica change of commit f0e673f; not run again since): the channel at ss_cold
(ss, wcs passives, 1.08 V, -40 C, gain code 8, 200 MHz, 20 mV, phase 0),
magnitude gain with three LOs:

| LO | mag_gain |
|---|---|
| pairs overlapping high, crossing at 0.8 VDD, 30 ps edges (the interface) | 1.0643 |
| complementary, crossing at VDD/2, 30 ps edges | 1.0645 |
| complementary, crossing at VDD/2, 150 ps edges | 1.0595 |

What the VDD/2 crossing lost: nothing measurable with 30 ps edges, 0.45 %
with 150 ps edges, against the review's estimate of ~3 %. The switch quad's
common source here sits high enough (the replica puts the tails' drains at
0.25 V and the switches carry gm/ID 14) that the dip at a VDD/2 crossing
leaves the RF device saturated for most of an edge. The overlapping LO stays
the interface: it costs nothing, and the loss grows with edge time, which a
host's LO buffer does not guarantee.

## Crossing runs (outside CI)

Figures from `make crossings` (sizing/run_crossings.py, doc/crossings.md),
detector pair extracted, channel at input phase 0, gain codes of
trim/codes.inc.

1. **Trimmed gain outside the mag_gain row at two crossings (fixed).** On
   commit 278fef6 (schematic codes ss 7, ff 13, IBG span 0.88-1.12) the
   channel read 0.8783 at ss with bcs passives, 1.08 V, 105 C (case 3) and
   1.117 at ff with wcs passives, 1.08 V, -40 C (case 4), against 0.9 to
   1.1. Case 2 (ff, bcs, 1.08 V, 105 C, the point of D4) read 0.9257
   against the schematic's 0.934. Cause: each code was found with its process's own
   passives, so a die whose resistors sit at the other corner keeps the R_D
   part of x = gm R_D/2, and at these ends the temperature slope of x adds to
   it in the same direction. The channel was stepped from each trim point to
   the case with one-off runs of the same decks through lockin/ngspice.py,
   outside the script:

   | step | ss, code 7 | ff, code 13 |
   |---|---|---|
   | own passives, 1.2 V, 27 C (the trim point) | 0.9971 | 0.9947 |
   | other passives (bcs for ss, wcs for ff) | 0.9357 | 1.0622 |
   | then 1.08 V | 0.9340 | 1.0562 |
   | then 105 C (ss) or -40 C (ff) | 0.8783 | 1.117 |

   The passives move the gain by -6.2 % and +6.8 %, against the +-2.5 % of
   R3, and the temperature by -6.0 % and +5.8 %. The pair carries it all: its
   conversion gain at 200 MHz goes from 0.3664 to 0.3458 (ss, wcs to bcs) and
   from 0.3454 to 0.3668 (ff, bcs to wcs), while the biquad's DC gain holds
   within 0.1 %. With a code found at 1.2 V and 27 C with the case's own
   passives (ss with bcs: code 13, 0.9964; ff with wcs: code 7, 0.9973) the
   two cases read 0.9350 and 1.0476, inside the row. So the miss comes from
   the code keying, and the temperature slope alone stays within the row.
   Fix: each crossing is trimmed with its own process's code (R3, D4), as a
   die-by-die trim at 1.2 V and 27 C would do. The ss process with bcs
   passives is process_id 3 and ff with wcs passives process_id 4 (`--process ss_bcs`
   and `ff_wcs` of trim/find_gain_code.py, entries in trim/codes.toml and
   branches in codes.inc), and run_crossings.py runs cases 3 and 4 with
   them. The locked corners keep process_id 0, 1 and 2. The extracted
   view's codes were found on commit 9aca2b8's cells and layout:

   | process | codes tried | mag_gain at 1.2 V, 27 C | code kept |
   |---|---|---|---|
   | ss, bcs passives (3) | 10 / 11 / 12 | 0.99120 / 1.00613 / 1.02086 | 11 |
   | ff, wcs passives (4) | 6 / 7 / 8 | 0.99172 / 1.00823 / 1.02441 | 7 |

   With them `make crossings` (2026-12-23, commit 9aca2b8 with these changes
   uncommitted, build/crossings/) reads 0.9441 at case 3 and 1.059 at case
   4, inside the row with 4.9 % and 3.7 % to spare. The other cases read
   1.007 (tt), 1.053 (case 1) and 0.9347 (case 2), which is now the lowest.

## Open shortfalls of the first cut (no fix yet)

1. **Noise stretch row missed: 43.3 nV/rtHz against 30** (bench `noise`, tt,
   `signoff sim signoff/lockin.toml noise --corner tt`, an estimate, before
   the replica change of f0e673f; 43.75 in `.ci/run` on f0e673f). Of it,
   38.7 nV/rtHz are baseband sources, mostly the biquads' Gm1 pairs and
   their PMOS loads (12.8 nV/rtHz at the biquad input, divided by the
   detector's 0.36), and 19.5 nV/rtHz the input side (tails, R_D). Attempt
   1 (biquad loads from L = 0.5 to 2 um) took the biquad from 24 to
   12.8 nV/rtHz at its input; the plan's 8.5 nV/rtHz needs more Gm1 current
   or larger devices. A stretch row: printed, gates nothing.

   On the extracted pair (`signoff sim signoff/lockin.toml noise --corner
   tt`, 2026-12-23, commit 4f8c678) the estimate reads 43.97 nV/rtHz: 39.2
   from baseband sources and 19.8 from the input side. Of the baseband
   power, the four OTAs of the biquad give about 75 % (Gm1 24 %, Gm3 20 %,
   GmQ 16 %, Gm2 14 %; every OTA's noise current reaches the input through
   Gm1), R_L 19 % and the DAC 5 %. The two attempts below scale the whole
   biquad admittance by k (every OTA's units and the integrating MIM area
   times k, the bottom-plate estimates with them), which keeps its gain,
   f0 and Q and the channel's gain (1.0070 at tt, phase 0, in both).
   Neither was adopted.

   - Attempt 2, k = 2 (`signoff sim ... noise` and `... channel --at
     phase=0` at tt on a copy of 4f8c678 with cells/lockin_biquad.spice so
     changed, /work/runs/lead/noise_k2): 36.37 nV/rtHz, supply current
     2.635 mA, about 70 pF more MIM.
   - Attempt 3, k = 4 (same runs, /work/runs/lead/noise_k4): 31.89 nV/rtHz
     with 3.839 mA, which misses the supply_current row (3.5 mA).

   Analysis: the input side (19.8 nV/rtHz) and R_L stay whatever the
   biquad does, so even an ideal biquad leaves 27.9 nV/rtHz, and 30 needs
   k of about 6 (some 5 mA). Within the 3.5 mA row, k is at most about 3.4,
   which gives about 33 nV/rtHz. The stretch row is out of reach with this
   architecture and supply budget; its best figure is the 43.97 nV/rtHz of
   the design as it stands.

## Noise estimate on the extracted pair (review finding D8)

1. **The net classes named R_D's inner taps, which the extraction renames**
   (`signoff sim signoff/lockin.toml noise --corner tt`, 2026-12-23, on the
   merged extraction: "class R_D taps: no device on xdut.xpsd.rdi1, ...").
   Cause: the classes listed rdi1..rdi4 and rdq1..rdq4 by name, and Magic
   names some inner nets itself (net_73_5_83_525). The run failed, as a
   class with no device must. Fix: the taps are the nets that resistor
   bodies join to the common sources, found in the run's listing, and
   ground stops the walk (the extraction ties floating nets to it by
   1e15 ohm). The same run then read 43.8 nV/rtHz, with 14 sources among
   the common sources and 14 on the taps.

## CI time (review finding D1)

1. **phase1g averaged 100 LO periods where its row names 200** (`.ci/run`
   on a clean clone of cdfd264, 2026-12-23: phase_var 0.999 % at ss_cold,
   phase_var_mc 1.118 % at tt sample 5, 74.5 core-minutes). Cause: the
   windows were cut to 30 ns of settling and 100 periods to save CPU, on a
   comparison at tt of the last 100 against all 200 periods of one run, but
   the locked row reads "averaged over 200 LO cycles". Fix: the windows are
   30 ns and 200 periods again (2.07 us), at about 130 core-minutes.
2. **CI over its 30 minute aim: 56 min, 346 core-minutes** (`.ci/run` on a
   clean clone of 008ec0d, 2026-12-23, after the fix of item 1; 48 min and
   309 core-minutes in the run of item 1). Cause: phase1g 119.6
   core-minutes (the pair fixture with its DACs, biquad input stage and
   bias saved little against the whole channel, and 200 periods a window
   keep 2.07 us of 1 GHz a run), offset 98.5 (settled checks at three LO
   frequencies, offset trim 3 below), channel 47.3 (24 runs of the whole
   channel), gain_error 32.0 (five runs a corner), and the faults and
   psd_pair after the spec check (12 min). Not fixed in this release; the
   README lists the candidates.
3. **The smooth LO at phase1g's old 50 ps step read phase_var 1.046 %**
   where 12.5 ps read 0.842 % (phase1g at tt on release 0.3's netlists
   with KLU, ngspice runs of the bench's deck outside the sign-off,
   2026-12-23). Cause: the linear ramps of the former LO set 16 breakpoints
   a period, and ngspice's steps at each breakpoint held the error down at
   84 timepoints a nanosecond; the tanh edges have no breakpoints, so the
   50 ps limit alone set the step, and the error in the small differences
   between the eight magnitudes goes as the step squared (0.808 % at
   25 ps). Fix: 20 ps in phase1g (about 0.03 % of error, 1.25 times the
   CPU of 25 ps), 25 ps in the other 1 GHz runs, whose figures are single
   magnitudes (within 0.02 % of 12.5 ps) or offsets (50 ps read 21 uV off
   at 1 GHz in the offset deck, for no less CPU).
4. **A 200 ps step in the channel deck cost more than 100 ps** (channel at
   tt, phase 0, smooth LO and KLU: 72.2 s and 10,007 timepoints against
   56.2 s and 14,436; 1.00692 against 1.00762 and 1.00788 at 50 ps). Cause:
   the longer steps were rejected and iterated more often on the 30 ps LO
   edges. Fix: none needed; the 200 MHz decks keep 100 ps.
5. **The smooth LO at 20 ps reads phase_var about 0.12 % high on the
   symmetric pair** (`.ci/run` on a clean clone of bc429b0: 0.144 % at tt,
   0.233 % at ss_cold, 0.159 % at ff_hot, each a 2phi pattern). The tt
   deck of that run, rerun outside the sign-off, read 0.0196 % with the
   step at 10 ps (583 s of CPU), 0.034 % at 20 ps with reltol 5e-4
   (487 s), and 0.029 % with the former ramp LO and KLU at 20 ps, where the
   breakpoints set the step (589 s); the run at 20 ps takes about 270 s
   alone. Cause: without breakpoints the step at the I and Q edges follows
   the local truncation error, which depends on the carrier's phase at each
   edge, so the error has the 2phi shape of a quadrature error. The
   estimate of item 3 (0.03 % at 20 ps) came from the former drawing, whose
   own 0.85 % hid it. Not fixed: a step that reads within 0.02 % costs
   about as much as the ramp LO, and phase1g would take some 110
   core-minutes, over CI's budget (item 6). phase1g stays at 20 ps and its
   figures carry this error of about +-0.13 %; the row's limit is 3 %.
6. **CI at 30.2 minutes of wall against its 30 minute aim, and 195.2
   core-minutes against 200** (`.ci/run` on a clean clone of bc429b0 with
   an empty HOME, 8 cores: 1812 s of wall, 11710 s of CPU, an occupancy of
   81 %). Release 0.3 took 293 core-minutes in 48.0 minutes. This is the
   first attempt of release 0.4 at the budget (the smooth LO, KLU, the step
   limits of items 3 and 4 and the two configurations side by side). Cause:
   phase1g (57.2 core-minutes) and offset (59.7) are 61 % of the CPU, and
   eight runs at once stretch each run by about a quarter against the same
   run alone (phase1g at tt: 5.5 minutes in CI, 4.4 minutes alone). Not
   fixed: the 200 core-minutes leave no room for the about 40 of the LO
   generator's benches. The candidates are shorter settled checks of the
   offset bench at 1 GHz (133 s of each sample's 330-600 s) and the faults'
   reruns (5.6 minutes of wall after the rows).
7. **Item 5's cause was wrong: the 20 ps step put the Q edges half a step
   off the I edges' places on the time grid** (the tt deck of `signoff sim
   signoff/lockin.toml phase1g --corner tt` on da2b511, its step and windows
   edited, ngspice runs outside the sign-off, 2026-12-24). With no
   breakpoint the step stays at its limit, so the timepoints form a fixed
   grid. The Q edges come a quarter LO period (250 ps) after the I edges,
   12.5 steps of 20 ps, so each Q edge fell half a step off where its I
   edge fell, the step's error differed between the cells, and it read as
   an I/Q error with the 2phi shape. At 10 ps (25 steps) the places agree,
   which is why that run read 0.0196 %. Fix: a step of a twelfth of a
   quarter period, 20.833 ps, which read phase_var 0.0220 % (2phi part
   0.0091 %) in 445 s of CPU, 0.0206 % at half of it, an error of 0.0154 %
   by the half-step comparison of `lockin/step_error.py`. The window
   number and the carrier's amplitude still came from PWL sources, whose
   breakpoints at each window's start cut the step and moved the grid
   against the LO by a different amount in each window (89 steps off the
   grid). With those as smooth B-sources the grid holds through the whole
   run (9 steps off the grid, all in the first 14 ps and the last step):
   0.0159 % (2phi part 0.0063 %) against 0.0178 % at half the step, an
   error of 0.0101 %, and the common gain moved 0.010 %. A 25 ps step (ten
   to a quarter period) read 0.0514 % against 0.0267 % at 12.5 ps, an error
   of 0.042 %: at 25 ps the truncation-error control cut 132 steps and moved
   the grid; 22.73 ps (eleven) still cut 109, two of them inside the
   windows, and read an error of 0.0167 % with the common gain 0.051 %
   off, for no less CPU (563 s against 595 s for 20.833 ps, the machine
   equally loaded). The cure places no source at the
   LO pins: a clock at 2 f_LO from the bench has its edges every quarter LO
   period, so the LO generator's I and Q edges, which come from alternate
   clock edges, keep the same places on the grid in phase1g_lo too.

8. **Attempt 2 at the budget: the truncation test rejected a fifth of the
   steps of the 200 MHz decks** (channel, gain_error, startup and offset at
   tt, `signoff sim signoff/lockin.toml BENCH --corner tt` on 0469c14 with
   the decks edited, outside the sign-off, 2026-12-24). At the default
   chgtol (1e-14) the test on charges of a few fC cut the step at every LO
   edge (the channel deck at tt, phase 0: 14,415 timepoints and 3,182
   rejected in 56 s, against 10,551 and 2 in 46 s with chgtol 1e-13, both
   at 100 ps), so the cost followed the edges and hardly the step limit: the
   channel at 150 ps and 200 ps cost as much as at 100 ps. With chgtol 1e-13
   the step stays at its limit, and the LO edges (30 ps, 20-80 %) are
   resolved only as far as the limit allows. Channel at tt, the eight
   phases against the default at 50 ps: the 0.4 deck (default, 100 ps)
   within 0.32 %; chgtol 1e-13 at 100 ps within 0.20 %, at 150 ps 0.74 %
   off, at 156.25 ps (a 32nd of the period, so every edge fell on the same
   place of the grid) 1.27 % off. CPU of phases 0 and 90, the decks side by
   side: 123 s at the default and 100 ps, 98 s with chgtol 1e-13 at 100 ps,
   77 s at 150 ps. The channel keeps 100 ps with chgtol 1e-13. gain_error
   is a difference of two gains: at tt it read 1.063 / 0.225 % (0 / 45 deg)
   at the default and 50 ps, 0.416 / 0.689 % with chgtol 1e-13 at 150 ps
   (181 s against 366 s of CPU), and 1.005 / 1.273 % in the CI run of
   release 0.4 at 100 ps, so its figure carries about 1 % of numerical
   error at any of these steps, against its 3 % row; it takes 150 ps. The
   offset decks at zero input: chgtol 1e-13 with 150 ps and 42 ps at 1 GHz
   read the trimmed figures of tt samples 1 and 2 within 6 uV and the
   pre-trim ones within 29 uV of the 0.4 deck, in 402 s of CPU against
   642 s. Against half these steps (75 ps, 21 ps at 1 GHz; `signoff sim
   signoff/lockin.toml offset --corner tt --samples 2` on 060dd8b's tree
   and on a copy with the step halved) the trimmed figures moved by at
   most 8.8 uV (sample 1: 1.5937 mV against 1.6025 mV) and the pre-trim
   ones by 33 uV, in 487 s against 696 s of CPU for the two samples. Steps
   of a whole fraction of the LO period (156.25 ps, 41.7 ps)
   moved the pre-trim figures by up to 0.33 mV, as the channel's 156.25 ps
   did. The start-up deck takes 150 ps: its row asks whether both channels
   come up (a dead one reads 0.71); at tt it read 0.99879 in 101 s of CPU
   against 1.0004 in 170 s at the default and 100 ps (on the pair with
   dpantenna, antenna item 3). Result: `.ci/run` on a clean clone of
   8d46460 with an empty HOME, 8 cores, 2026-12-24, took 1430 s (23.8 min)
   of wall and 159.0 core-minutes (user 9487 s, system 51 s), an occupancy
   of 83 %: offset 35.8 (59.7 in attempt 1), gain_error 11.3 (17.8),
   startup 6.1 (8.5), phase1g 55.4 (57.2), channel 27.6 (26.8) minutes of
   run-folder spans; the wall is met, the 150 core-minutes are missed by 9.
   The final commit 2d31365, whose benches are the same (documents,
   comments, tests and the step-error script changed), took 1353 s and
   149.4 core-minutes on a clean clone an hour later, with identical
   tables: the two runs differ by 6 %, more than the margin to 150.
9. **Attempt 3: the next cuts, each measured on its bench, cost accuracy**
   (single-bench runs outside the sign-off, 2026-12-24; no CI run was made
   with further cuts). phase1g is 55.4 of the 159.0 core-minutes and is held by its
   0.03 % accuracy (E6): the next step of the cure's family, 25 ps (ten to
   a quarter period), read an error of 0.042 %, and 22.73 ps saved no CPU
   (item 7). The channel with chgtol 1e-13 at 150 ps saves about a fifth
   of its CPU, some 5 core-minutes, but reads up to 0.74 % off (item 8),
   against the 2.75 % that the mag_gain row has left at ff_hot (D22).
   The default chgtol with 150 ps or 200 ps saved nothing (item 8, and
   item 4). Steps of a whole fraction of the LO period moved the channel by
   1.27 % and the offsets by 0.33 mV. The remaining runs (model, settling,
   flatness, the faults and psd_pair's checks, about 20 core-minutes
   together) hold no cut of 9 core-minutes. Not fixed: the run stays at
   159.0 core-minutes (149.4 in the final run of the same benches);
   `ci_budget` stays in `signoff/pending` with both figures. With release
   0.5's about 50 core-minutes the run would take about 200-209 against
   200, so release 0.5 needs a cheaper accurate phase1g
   (or phase1g_lo) or a decision on the budget by the specification's owner.
   Release 0.5 ran at 147.5 core-minutes and 25.8 min with its LO benches
   (clean clone of 8f1ae8a) on a machine about 30 % faster than 0.4.1's run
   for the same benches, so `ci_budget` left the pending list; phase1g_lo
   costs 11.4 core-minutes at 25 ps, not 32 (LO from lockin_lo, item 1).
10. **gain_error's figure is mostly numerical error** (the runs of item 8
   and the CI run of attempt 2). The same deck at tt (chgtol 1e-13, 150 ps)
   read 0.416 / 0.689 % (0 / 45 deg) on 0469c14 and 1.465 / 1.667 % in the
   CI run on 8d46460, whose pair differs only by its antenna diodes; the
   default chgtol at 50 ps read 1.063 / 0.225 %. The figure is the
   difference between the gains at 25 mV and at 2.5 mV, and at 2.5 mV an
   error of some 25 uV in the averaged outputs is 1 %. The row (3 %) is
   met with about 1 % of this error at every step tried. Not fixed in this
   release: a measurement that holds the small-signal run's error under
   0.1 % (for example both amplitudes in one run on one time grid) is left
   for a later release.

11. **Release 0.6 budget: which cuts hold their figures** (single runs of the
   sign-off's decks with the step or option edited, and `python3 -m
   lockin.step_error` at the step and half of it, 2026-12-24). Taken:
   phase1g at 31.25 ps with chgtol 1e-13 (an eighth of a quarter LO period;
   with chgtol 1e-13 no step is cut, 66,248 timepoints, 224,802 Newton
   iterations against 302,713 at 20.833 ps), E7 errors 0.0072-0.0266 % on
   the eleven runs, so within 0.03 %, about 8.5 core-minutes less a CI run;
   phase1g_lo at 31.25 ps with chgtol 1e-13, errors 0.0156 % at tt and
   0.0116 % at ss_cold (0.0030 % and 0.0054 % at 25 ps), about 1.3
   core-minutes less. The earlier refusal of 31.25 ps for phase1g_lo (LO
   from lockin_lo 1) stood on the default chgtol, where the step was cut.
   Not taken, each for the reason given:
   - the channel at 125 ps: within 0.17 % of 62.5 ps where 100 ps holds
     0.08 %, and ff_hot at 135 deg, the thinnest point of mag_gain, moves
     0.92812 to 0.92602, for about 2.7 core-minutes;
   - the offset checks read at 0.3 us with the pre-trim lag taken off:
     up to 0.12 mV from the settled check at 1 GHz (sample 1), since the
     lag depends on the LO frequency and on the die;
   - the offset bench's 1 GHz check at 60 ps: 43 uV from 30 ps (sample 3);
   - looser reltol, abstol, vntol or bypass in the channel: 4.0 Newton
     iterations a timepoint in every case, and reltol 2e-3 moved mag_gain
     by 0.63 %;
   - gear in phase1g: as costly a timepoint as trap at a held step and
     twice the error;
   - phase1g at 41.67 ps: 0.0112 % at tt but a common gain shift of
     0.19 %, and sample 5 already reads 0.0266 % at 31.25 ps;
   - channel_lo at 97 ps (ss_cold -0.3 %, idd +0.5 %), startup at 190 ps
     (ff_hot +1.4 %), settling with chgtol 1e-13 (settle_us +3.4 % at
     ff_hot): each past its accuracy.
   CPU time here varied by about 30 % with the other work on the machine,
   so the savings come from Newton iteration counts and runs side by side.

## Offset trim (bench offset)

1. **offset_i missed by 1 %: 2.026 mV against 2 mV, tt mismatch sample 6**
   (`.ci/run` on a clean clone of commit f0e673f, 2026-12-23). Its check
   runs read -1.23 mV at 200 MHz, -1.07 mV at 50 MHz and -2.03 mV at 1 GHz
   with code 15 kept; the pre-trim run at the same code (0.5 us) read
   -0.91 mV, the 0.6 us check run -1.23 mV. Cause: the 0.5 us search runs
   end ~0.3 mV short of settled with the resistor mismatch of the sign-off's
   samples (the 0.4 us settling of the LO's shift was measured on a sample
   with MOS mismatch only), so the compare step kept 15 where 14 leaves
   about +0.6 mV at 200 MHz and -0.2 mV at 1 GHz; and the trim is made at
   200 MHz while the row takes the worst of 50 MHz, 200 MHz and 1 GHz (review
   case C2), which adds up to 0.8 mV here. Attempt 1 of 3. Next: search and
   compare runs long enough to settle (about 1 us), and the compare step
   judging the kept code on the worst of the three frequencies. Listed in
   signoff/pending with its best figure until attempt 2 met the row.
2. **Attempt 2 met both rows, at 110 core-minutes** (`signoff sim
   signoff/lockin.toml offset --corner tt --samples 8 -j 4 --out
   /work/runs/trim/offset_a2`, 2026-12-23, schematic). The search runs end
   at 0.3 us and are corrected by the pre-trim run's lag, its output at
   0.8 us less its output at 0.3 us. The check runs last 0.8 us at 200 MHz,
   50 MHz and 1 GHz, and the compare's other code is checked too wherever
   the 200 MHz step between c and c+1 predicts a smaller worst of the three
   (samples 1 and 7 of 8). Worst offset_i 1.186 mV at sample 1 (code 16,
   read at 50 MHz), worst offset_q 1.321 mV at sample 7 (code 20, at
   50 MHz). Sample 6, attempt 1's worst, now reads 0.647 mV. Over the 16
   channels the 1 GHz check sits -0.96 to +0.94 mV from the 200 MHz one and
   the 50 MHz check -0.18 to +0.18 mV, against a DAC step of 1.9 mV as read.
   The runs used gain code 10 from trim/codes.inc, which still carries the
   old span's tt code: the channel gain is about 1.03, and the figures,
   referred by 1.0, read about 3 % high.
3. **Attempt 2 took 43 % more CPU than attempt 1** (110 against 77
   core-minutes, run of item 2). Cause: the 1 GHz check is about 40 % of a
   sample (263 of 640 s on sample 8), the two compare runs repeated codes
   that the search had already run, and a second set of checks adds three
   settled runs. Measured on sample 1 (decks in /work/runs/trim/settle_exp):
   at 200 MHz the window ending at 0.7 us reads 0.017 mV and the one at
   0.8 us 0.029 mV from the one at 1.2 us (0.6 us: 0.135 mV); the lag at
   0.3 us moves 9 uV between codes 15 and 17/14, but 0.29 mV at 0.2 us, so
   the search runs stay at 0.3 us; at 1 GHz a 50 ps step reads within
   0.3 uV of the 25 ps step in 244 s against 281 s. Fix: the compare reads
   c and c+1 from the search's own runs (both are among its trials whenever
   c >= 1), the 1 GHz runs take a 50 ps step, and the settled runs end at
   0.7 us. With the first two, the same figures took 101 core-minutes
   (`--out /work/runs/trim/offset_a2b`; a busier machine than item 2's run).
   With all three, the bench as it stands: worst offset_i 1.198 mV at
   sample 1, worst offset_q 1.323 mV at sample 7, every sample on the same
   codes as in item 2, 94 core-minutes (`--out
   /work/runs/trim/offset_a2c`). The ten 1 GHz checks are about half of
   that, so the bench still runs above attempt 1's 77 core-minutes.

## Channel model (lockin/model.py, bench model)

1. **The input coupling fit lost its high-pass term** (first run of
   `signoff sim signoff/lockin.toml model --corner tt -j 1 --out
   /work/runs/model/tt`: "input coupling fit gave ... c = -2.077e-31", exit
   1). Cause: the least-squares columns of the coupling fit, w R_S C_g and
   1/(w C_c R_b), span about 16 decades between 1 MHz and 2 GHz, and the
   solver's cut-off dropped the small one. Fix: each column is scaled to
   unit norm before the solve. The same records then give C_c = 3.99 pF,
   C_g = 0.129 pF and a misfit of 0.18 % over the points.
2. **R_b and C_c could not both come from the coupling's .ac.** On the
   records of the run of item 1 the fitted in-band loss is 1.034, below the 1 + R_S/R_b + C_g/C_c
   = 1.040 that a purely capacitive gate load gives, so the quadratic for
   R_b had no real root. Cause: the gate load is not a pure capacitor (the
   degenerated pair and VCMRF add a real part). Fix: R_b is simulated on its
   own (one rppd of the pair's R_b geometry at the corner) and the loss is
   kept as a fitted parameter.
3. **A single RF pole could not describe the detector's droop.** The pair
   transients at tt (same run) give a gate-referred conversion gain of 0.3696 at
   100 MHz and 0.3767 at 1 GHz, a rise of 1.9 %. Cause: the source nodes'
   capacitance bypasses R_D. The .ac of the pair shows the RF sources'
   share of the gate difference falling with a corner of about 4 GHz at
   every corner. Fix: the detector carries a degeneration term with that
   corner (fitted from the .ac), and the RF pole is fitted from the ratio
   of the two transients after it. At ss_cold that ratio needs no pole
   (tau_rf_ps = 0; `--corner ss_cold --out /work/runs/model/ss_cold`).

The formula G_det = (4/pi)(R_L/R_D) x/(1+x) differs from the pair
transient at 100 MHz by -0.6 % (tt), -2.7 % (ss_cold) and +1.6 % (ff_hot),
which is most of model_err_pct at each corner (runs
/work/runs/model/tt, ss_cold and ff_hot). A version with the RF device's
gmb and the tails' gds from the operating point read 6-7 % high at every
corner (the pair_ac deck with those probes added, run once on each of
those runs' header and netlist), so the formula is kept as it stands.

## Production trim (make trim)

1. **startup read 1.310 at tt after its offset bits came from codes.inc**
   (`signoff sim signoff/lockin.toml startup --corner tt -j 1 --out
   /work/runs/trim/sim_startup`, 2026-12-23, vi 26.1 mV and vq -2.3 mV at
   45 deg). The bench drives each offset bit as a B-source that follows the
   ramping supply, written `v = {floor(osi_trim/1) - 2*floor(osi_trim/2)}*v(vdd)`.
   Cause: in a B-source expression ngspice drops the braces without
   grouping what they held, so the line read 15 - 14 v(vdd) = -1.8 V for
   bit 0, and bit 3 read 1 V, so both DACs sat far from code 15. The
   static sources of the other decks evaluate braces as one value and were
   right. Fix: parentheses instead of braces in the B-sources; startup at
   tt reads 1.0017 (`--out /work/runs/trim/sim_startup_fixed`), as the
   deck before the change did (`--out /work/runs/trim/sim_startup_head`). A
   test now evaluates every deck's ten offset-bit sources in ngspice at
   codes 22 and 9 (tests/test_production_trim.py), which fails on the
   braced form.
2. **The gain search read the residual offset with the carrier** (first
   cut of `make trim`, found by reading it against a die rather than by a
   failing run: on the nominal channel the offset is 15 uV). Cause: at
   phase 0 the whole 20 mV sits in I, and a die trimmed to half a DAC step
   keeps up to 0.9 mV at I's output, about 4.5 % of the reading and some
   three gain codes. Fix: each trial code is also run at zero input and the
   gain is read from the difference (D12). `make trim` on a clean clone of
   742d934 then found the same codes, with search gains 0.07 % below the
   raw ones at tt; tests/test_production_trim.py plants residual offsets in
   both orders and gets the carrier's own code.

## Model fault and the pair's drawing script

1. **C_c drawn at 16.3 um would have opened the input** (planning the
   model fault, from the cmim PCell's layers at 51.5 and 16.3 um read with
   KLayout). Cause: the drawing script's TopMetal1 strips to gp and gn began
   40 um above the caps' corner and the RFP and RFN labels sat at the caps'
   centres, so a smaller C_c met neither, and the fault would have crashed
   the model's runs instead of moving a figure. Fix: strips from 10 um and
   labels near the corner (D11); the extraction of the pair is unchanged
   and the patched copy still matches its schematic in LVS.


## Detector pair redrawn I/Q-symmetric (release 0.4)

The core is drawn twice by layout/psd_pair.py, the second time turned
180 deg about the centre of the LO channel with every I net exchanged for
its Q net. Figures are from `make layout`, `signoff run
signoff/psd_pair.toml --only drc,lvs` and `make extract`, which prints the
corresponding-net table (layout/net_table.py).

1. **Centre tracks in two pieces** (LVS: sg13_lv_nmos 28 in the layout
   against 20, four gate nets of the lower switch row unmatched). Cause:
   each pass drew its centre-channel tracks only as far as its own row's
   stubs, and the gates of one LO net sit at other x in the turned row, so
   the two pieces of each track never met. Fix: every centre track spans
   the width of both switch rows.
2. **Outputs unequal after the first clean extraction** (IOP 74.82 against
   QOP 73.13 fF, ION 73.64 against QON 71.19 fF; coupling to the switching
   nets 7.89 against 6.24 fF and 7.91 against 5.92 fF). Cause: parts that
   are drawn once sat beside the I cell's lower C_1 with no image at the Q
   cell: the gp and gn joiners ran on alone to the C_c leads, the VDD
   joiner alone up to the bias band, and the gn TopMetal1 strip from the
   C_c passed 1.6 um under the C_1's top plate (ION). Fix: the ends of the
   gp, gn, IBPSD and VDD joiners are drawn in both passes and the core
   moved 4 um up; totals then agreed within 0.12 %, but ION still coupled
   0.883 fF to gn against 0.154 fF on QON (mapped difference 12 %).
3. **gn strip under the lower C_1** (the 0.883 fF above). Fix: the gn
   TopMetal1 strip and its TopVia1 stop east of the C_1 (x = 41.5 um),
   and a Metal4 line takes gn to its joiner; every pair is now within
   0.25 % in total and 0.11 % in mapped coupling.
4. **Via4 at the end of the gn Metal4 line** (DRC V4.c1 at (39.1, 57.82)
   and (41.5, 57.82), LVS: gp and gn open). Cause: with the TopVia1 moved
   east of the joiner the line was drawn from its east end to its west end,
   so it covered neither via. Fix: the line spans from the western to the
   eastern via whatever their order.
5. **One-finger gates of the bias band too close to the near riser** (the
   script's own riser check: VCMRF and IBPSD touching on Metal3 at XMCB).
   Cause: in the bias band every riser runs down to the band's tracks, and
   the gate tap of a one-finger device sits 0.29 um from its near strip.
   Fix: one-finger gates are tapped over the far strip, whose riser starts
   below the gate.
6. **pair_flatness 0.666 dB against 0.282 dB on the 0.3 drawing**
   (`signoff run signoff/psd_pair.toml` at tt, with every pair already
   within 0.25 %). Cause: the tail channel held gp next to gn and gn next
   to si1, the si1 and si2 tracks and joiners ran side by side, and ai lay
   next to bi, so the gates coupled 29.8 fF to each other, si1 7.6 fF to
   the opposite gate and 12.4 fF across R_D, which bypassed the
   degeneration at 1 GHz. Fix: nets in phase stand side by side (gp, si1,
   sq1 and gn, si2, sq2 in the tail channel, ai with aq and bi with bq in
   the source channel), with a VSS track between the two sides of the RF
   pair, and the joiners in the order ai, VSS, bi, si1, gp, IBPSD, gn, si2,
   VDD. gp to gn is now 5.0 fF, si1 to si2 2.7 fF, and pair_flatness
   0.280 dB. The gp joiner then crossed the gn TopVia1 (LVS: gp and gn one
   net), so the TopVia1 moved to x = 43.5 um.

## I/Q gain match (review finding D15)

Figures from `signoff sim signoff/lockin.toml iq_gain --corner tt -j 2`
(the 8 fixed-seed samples at tt) unless said. The shares per device group
come from `python3 sizing/iq_contributors.py`, which reruns those decks with
one group's mismatch scaled to zero.

1. **The biquads' I/Q gain ratio read 0.98662-1.02186, over the 2 % row at
   sample 6.** Cause: each biquad's Gm1/Gm2 follows the current ratio of
   its two bias diodes to the OTA tails, and the diodes were two fingers of
   3.6/4 um (29 um2). Their Vt mismatch gave 0.82 % rms of the ratio, the
   OTA tails 0.41 %, lockin_bias 0.33 % and the CMFBs 0.21 %; the input
   pairs, loads and DACs less than 0.1 % each. Fix: every tail finger and
   both bias diodes at 7.2/8 um (the same W/L, four times the area). The
   diodes' and tails' shares halve and the ratio reads 0.99177-1.01200.
   The whole channel at phases 0, 90 and 180 reads -0.76 to +1.09 % on the
   same samples (`signoff sim signoff/lockin.toml channel --samples 8 --at
   phase=0,90,180 -j 2`, then `python3 sizing/iq_channel.py`), against
   -0.89 to +2.20 % in the review.
2. **Switching a group's mismatch off with mm_ok=0 moved every other draw**
   (first cut of sizing/iq_contributors.py). The groups' shares summed to
   several times the total, and the DACs alone seemed to move the ratio by
   3 %. Cause: the kit's agauss takes no draw when mm_ok is 0, so every
   later device gets another number. A copied model library was first
   ignored as well, because ngspice found the kit's files on its sourcepath
   before the copies. Fix: a copy of the MOS mismatch library in which every
   device draws and mm_ok scales the deviation, included by absolute path.
   The shares now add up to the total within 0.015 %.
3. **A static-LO split overstated the biquads' share** (sizing/iq_split.py,
   first reading). With the LO held in one state the RF pair's offset stays
   at DC on the biquads' inputs and changes sign with the state, and the
   biquads' gain moves with it: sample 1 read 2.92 and 2.86 in the two
   states, a ratio of +2.6 % against +0.47 % for the switching channel.
   Fix: only the pair's column of that script is used (the pair's outputs
   agree within 0.01 % between the states); the biquads' share of the
   channel is the channel's ratio over the pair's.
4. **The first iq_gain deck indexed a one-point ac result** (`gi[0]`), and
   ngspice refused to index a scalar, so every run failed. Fix: the vector
   itself.

## Antenna rules of the drawn pair (release 0.4.1)

1. **240 antenna errors on the RF gates** (the kit's KLayout deck with its
   antenna rules on the GDS of da2b511: 120 Ant.b on TopMetal1 and 120 on
   TopMetal2, one per gate finger of the RF pair in both passes). Cause:
   the C_c MIM plates sit on gp and gn, a cumulative metal-to-gate ratio of
   265.9 and 273.8 against 200 without a protection diode, and signoff's
   drc does not run antenna rules on a drawn analog cell, so release 0.4
   passed its sign-off. Fix: the smallest dantenna that the rules accept
   (0.48 x 0.48 um, 0.23 um2) on each gate in each pass, four in all,
   drawn and in the schematic, and `make antenna` in `make test`. `make
   antenna` on ebfab54 reads 0 errors; the planted patch that leaves the
   diodes out of the drawing reads 240 again.
2. **The project's own ngspice runner had no diode models**
   (`lockin/ngspice.py`, found by reading the deck header that signoff
   writes, before any run failed). signoff's header loads the kit's diode
   corner library, the project's runner for `make trim`, the crossings and
   the sizing checks did not, and the dantenna subcircuit would have been
   unknown there. Fix: the runner loads the diode library at the process's
   corner (70921a0); the pair's operating-point check runs with it.
3. **The start-up bench stalled on the dantenna diodes** (`signoff sim
   signoff/lockin.toml startup --corner tt` on 0469c14 ran over 26 minutes
   without finishing, where release 0.4 took 3). The transient stalls near
   0.627 us of the 1 us supply ramp, with VDD at about 0.75 V and the gates
   at about 0.07 V. Copies of that deck, stopped early, place it: 0.60
   us ran in 20 s of CPU, 0.65 us had not finished after 600 s, and 0.65 us
   with dpantenna in place of dantenna ran in 22 s. Cause, as far as the
   runs show it: the darea card of the kit's dantenna (diodes.lib), whose
   700 ns transit time sits behind a series resistance of 2.19e5 ohm over
   the area (about 950 kohm for 0.23 um2). Diagnostic copies outside the
   project ran 0.65 us in 21 s, as without any diode, with darea's tt or rs
   set to 0, without darea, with dpantenna (gate as anode, VDD as cathode),
   or with an off NMOS on each gate. Fix: the kit's dpantenna of the same
   size on each gate in each pass. The two diodes of a pass share one NWell
   with an ntap under the VDD joiner, which now runs down to it in both
   passes. `make antenna` reads 0 errors, the net table stays within 2 % on
   every pair (gp 79.82 fF, gn 91.53 fF), `signoff run
   signoff/psd_pair.toml` passes (pair flatness 0.305 dB), and the start-up
   bench finishes in 170 s of CPU with startup_gain 1.0004.

## Internal-LO variant (lockin_top_lo, bench channel_lo)

1. **channel_lo read its time step at 100 ps.** The first cut took the
   channel bench's fixed 100 ps step (chgtol 1e-13, so the truncation test
   never shortens it). `signoff sim signoff/lockin.toml channel_lo --corner
   tt` on that first deck (not committed) read mag_gain 1.0288 at phase 0
   and 1.0163 at 45, where 50 ps read 1.0013 and 1.0007, and at 1 GHz 0.832
   and 1.055 at the two phases, where 50 ps read 1.0020 at phase 0. Cause:
   in the bench LO the edges are sources, exact at every timepoint, while
   in lockin_lo they are solved by the integrator. At 100 ps the grid is
   locked to the 400 MHz clock (25 steps a period), so each edge is sampled
   at the same two points in every cycle and the error of that coarse
   sampling repeats instead of averaging out. Copies of the deck cut to
   200 ns (tt, phase 0, run through lockin/ngspice.py) against 25 ps show
   it: 100 ps is 2.8 % off, while 97 and 103 ps are within 0.01 % and
   0.13 %. Fix: 70 ps at 200 MHz, checked against 35 ps at each corner
   (0.055 % at tt, phase 0; 0.05 % at ss_cold and 0.02 % at ff_hot, phase
   45), and 50 ps at 1 GHz, where supply_current_lo reads 0.07 % below its
   value at 25 ps. A variable step (chgtol at its default or 3e-14, tmax 150
   or 200 ps) read 0.2 to 1.1 % off on the same short runs, for at most 15 %
   less CPU than 70 ps.

## LO generator (lockin_lo, bench lo)

Runs are `signoff sim signoff/lockin.toml lo` at the corner and mode named,
on copies of the cell with the change described, unless a commit is named.

1. **Pin feedback in the overlap NANDs.** The first overlap stage fed each
   NAND from the other pin's driver output. The loop ran through the 99 fF
   pins, so the clock-to-LO delay was 435 ps with 47 ps edges and the pairs
   crossed at 0.98 VDD, at tt and 2 GHz (copies of the first cut in a
   scratch work tree, not committed). Fix: cross-coupled NANDs on the
   predriver inputs, whose outputs are small nodes.
2. **Hold from gates on the latch data.** Holding the divider with NAND and
   NOR gates on each latch's data, fed from separate q and qb paths, let both
   outputs of a latch sit high after the release at ss_cold: the divider
   stuck and gave no LO. A second try derived each latch's inverted data
   through one more gate, which made the loop's data path 260 ps, more than
   the 250 ps half period of a 2 GHz clock (quadrature -5.65 deg at tt, no
   LO at ss_cold). Fix: no gates in the loop; force devices on the latch
   nodes hold the state, and an off device of the other type on each node
   keeps the four drain loads equal.
3. **Release too slow at ss_cold (lo_sync 3).** With a 0.5u/1u slave in the
   retiming flip-flop whose output hold and its inverter run also drove the
   force devices' gates (8u in all), hold fell slowly and run hung at
   0.55 V through a whole clock period at ss_cold. The Q latch's forces were
   still on when cn rose after the retiming edge, so the divider lost a
   cycle: mode 2 at ss_cold on 31f98c2 read 2, 3, 2, 2 for the four
   releases. Buffering the force gates from run alone made it worse (3 for
   all four), because the release then took one more stage. Fix: a 2u slave,
   the NMOS forces straight on hold and the PMOS forces on a buffer of their
   own (fr); mode 2 reads 2 for every release at ss_cold, ff_hot and tt.
4. **Retimer's clock load on one line (quadrature -0.48 deg).** The 2u
   slave put a 2u NMOS gate on cp and a 2u PMOS gate on cn, while its
   keeper stayed at 0.5u and 1u. The two clock lines then differed in load,
   the I and Q latches opened at different delays, and the quadrature at tt
   and 2 GHz read -0.48 deg (mode 1). Fix: the keeper's clocked devices at
   2u too, so each line sees one 2u NMOS and one 2u PMOS gate of the slave:
   +0.03 deg.
5. **Duty answer low (lo_duty_known 1.39 deg against 1.5 to 2.1).** With
   1.5u/3u latch stacks driving 3u/3u NANDs, the force devices and the other
   latch, a latch output took most of a half period at 2 GHz to settle, so
   the next latch opened on data still moving and its clock to q depended on
   how long the data had been there. A 51 % duty clock (crossings 255 and
   245 ps apart) then moved the quadrature 1.39 deg instead of 1.80 (mode 1
   at tt on 31f98c2); the delays of each stage (tt, 2 GHz, 50 and 51 % duty)
   put the difference in the latches' clock to q, +0.45 ps for I and
   -0.43 ps for Q. Fix: 2u/4u latch stacks and 2u/2u NANDs, 1.68 deg
   (sizing/size_lo.py; 1.52 deg with 2u/4u latches and 3u NANDs).
6. **Quadrature under mismatch (lo_quad_mc, open).** On the eight fixed-seed
   samples at tt the quadrature error at a 1 GHz LO reads 0.47 to 3.33 deg
   (sigma 2.05 deg, 5.7 ps), 7 of 8 over the 0.5 deg row; at 50 MHz it
   reads 0.03 to 0.18 deg, the same 6 ps of timing (`signoff sim
   signoff/lockin.toml lo --corner tt` on 2b41afa; the CI run of 8f1ae8a,
   with the 50 MHz runs at 10 ps, reads the same at 1 GHz and 0.03 to
   0.19 deg at 50 MHz). Runs of the same deck
   with mismatch left on in one section alone (the kit's mm_ok = 0 on every
   other device, seeds 1-6, lockin/ngspice.py) give an rms of 1.21 deg from
   the clock receiver, 0.60 from the NANDs, 0.49 from the drivers, 0.47
   from the divider latches and 0.03 from the retimer and force devices,
   against 2.02 with all. Cause: every I edge comes from cp and every Q
   edge from cn through about ten transitions of minimum-length devices,
   and the kit's mismatch model draws a length offset of 2 nm (1.5 % at
   L = 0.13 um) per instance whatever its width, besides a threshold offset
   of 3.9 mV um / sqrt(WL) for NMOS. The row asks for a timing match of
   about 0.5 ps (sigma) over a 400 ps path, about 0.1 % of each stage's
   delay. Attempts, each on the eight seeds 1-8 at tt and 2 GHz (with the
   nominal run's current):
   - attempt 1, as built: worst 3.33 deg, rms 2.0, 1.316 mA;
   - attempt 2, every receiver device doubled as a second instance: worst
     2.72 deg, rms 1.50, 1.435 mA, over the 1.4 mA row;
   - attempt 3, as 2 with the latches, NANDs, predrivers and drivers split
     into ng = 1 instances of the same total width (so that each finger
     draws its own offsets): worst 1.07 deg, rms 0.67, 1.519 mA, the split
     drains adding 0.08 mA.
   Within the 1.4 mA of lo_supply none reaches 0.5 deg. Reaching it needs
   the timing mismatch cut by about four from attempt 3, some sixteen times
   the gate area of the timing path, which the current row does not allow;
   a quadrature trim of the LO is the usual way out. The row stays open in
   signoff/pending with attempt 1's figure, since attempts 2 and 3 break the
   supply row; we note that it deserves out_of_reach, which only the
   specification's owner can set.

7. **The lo bench's 50 MHz runs moved with their step.** At 20 ps with the
   100 MHz clock the LO crossings moved by up to 0.41 ps against 10 ps at tt
   (0.09 ps at ss_cold), and the crossing level read 0.951 against 0.959;
   E10 asks for 0.1 ps. The 2 GHz runs at 4 ps moved 0.05 ps against 2 ps.
   Cause: between the sparse edges of a 100 MHz clock the step grows to its
   limit, and the truncation test does not shorten it enough at each edge.
   Fix: 10 ps at 100 MHz, 0.046 ps at tt and 0.049 ps at ss_cold against
   5 ps (doc/lo_steps.md), for about 8 core-minutes more in CI.
8. **CI stopped at the datasheet.** The clean-clone run of 7c5f1d4 passed
   its sign-off (lockin OPEN on lo_quad_mc alone, psd_pair PASS) and then
   failed in `make datasheet`: the LO curve looked for the run folder by
   the name that `signoff sim` gives (mode_0.0), and `signoff run` names
   it mode_0. Fix: the folder is matched by a pattern that takes both, with
   a test that builds a folder of the sign-off's naming.

9. **A narrow footer stops the divider at ss_cold** (the quadrature loop's
   actuator, `python3 sizing/size_lo_loop.py` on a8025ef, 2026-12-24). A
   footer under each latch's NMOS data stacks moves that latch's LO edges
   with its gate voltage. At 2u the divider gave no steady LO at ss_cold at
   any gate voltage up to VDD, and at 4u and 8u it lost the LO below 0.8 V
   and 0.7 V, while tt ran down to 0.5 V. Cause: at 1.08 V and -40 C the
   footer in series with the 2u/2u stack leaves the latch too weak to flip
   against its keeper within half a 2 GHz clock period. Fix for the loop's
   design: 8u footers with the control's common mode held well above the
   NMOS threshold, or a fixed footer part in parallel (doc/lo_loop.md).
10. **A loop pump of fixed current cannot cover 100 MHz to 2 GHz** (an
   analysis of the loop's plan, doc/lo_loop.md). The pump's ripple on the
   integrator is I T / (4 C) and its gain per LO period 8 I K / C, so a gain
   of 0.3 per period at 1 GHz with K = 150 ps/V leaves 1.25 V of ripple at a
   50 MHz LO. Fix in the plan: the pump current taken from the clock through
   a switched capacitor, so the charge per period stays fixed.

11. **Operating point only through the transient fallback (D25).** The
   bench clock tanh(k sin wt) starts at mid-rail, which leaves the receiver
   and the latches at their trip points, and at ss_cold gmin and source
   stepping failed for channel_lo and phase1g_lo. A clock started at its
   rails alone still left the retimer's slave (opaque while CKP is low) and
   the I latch metastable, and a .nodeset was lost in gmin stepping. Fix (commit
   4315a5d): the clock held at
   its rails until the first CKP rise, and .ic on hold and run in every deck
   with lockin_lo; every corner then converges through dynamic gmin
   stepping, with the same figures after the release at tt and ss_cold.
12. **The hold's Q latch node crosses its NAND's threshold at ff_hot (D26).**
   make lo-static on commit 4315a5d: with SYNCB low and a 400 MHz clock,
   q2 settles at 0.663 V against the NAND threshold of 0.641 V, because the
   forces fight the transparent Q latch's 4u/4u PMOS stack for a whole half
   period (0.465 V at tt). No LO pin moves, since the NAND's other input
   (aq) is low through the hold and q2b keeps 0.150 V of margin or more.
   Not fixed: a hold without contention (the divider's clock held in hold)
   or a stronger q2 force would restore q2's own margin.

13. **First cut of the quadrature loop: too little actuator gain, too much
   current, and a detector gate that fails at ss_cold** (copies of lockin_lo
   with the loop added, in a scratch folder, not committed; the lo bench
   run 40 LO periods after the release, 2 GHz clock, 2026-12-24). The cut
   had the XOR/XNOR detector on the four pins, a pump of 2.7 uA from a 6 fF
   clocked capacitor, sink devices on vx and vy for the common mode, a
   reset switch between vx and vy in hold, and a fixed 4u footer beside a
   16u footer on the control. Three faults showed:
   - The detector works at tt: its high-time difference reads 38 ps a
     period for 3.5 deg on sample 6 and -20 ps for -1.8 deg on sample 2.
     But with the fixed footer beside the controlled one the actuator
     gives only about 3 deg/V at a 0.7 V common mode, so in 40 periods
     sample 6 moved from 3.76 to 3.55 deg.
   - The control's common mode starts at 0 V after the operating point
     and takes about 20 ns to reach 0.7 V at tt, since the pump must charge
     the footer gates; without the fixed footer the divider would stop
     until then.
   - At ss_cold the XNOR's series PMOS pull-up reaches only 0.55 V in the
     narrow pulses that a 13 deg error leaves, the common mode collapses
     (vy 0.08 V) and the loop does nothing (12.8 deg).
   - lockin_lo drew 1.391 mA at tt against 1.316 mA, 75 uA more, mostly
     the detector gates on the pins and their crossover, which leaves no
     room in the variant's 3.5 mA.
   Not fixed. The next cut needs a footer without a fixed part and a
   common mode that cannot collapse (reset to VDD in hold, and a pump
   current that stops with the clock on both sides), faster and lighter
   detector gates, and a current budget of about 60 uA for the whole loop.

14. **The datasheet's SYNCB rule stood on the retimer's own boundary**
   (issue 25). The datasheet named the first rising edge of CKP 40 ps or
   more after SYNCB rises as the retiming edge, on the strength of lo_sync
   reading 2 for releases 40 ps before and after each edge. Cause: lo_sync
   counts from the CKP rise before hold fell, whichever rise that was, so a
   release retimed a clock period late reads 2 as well, and no run swept the
   release against the edge. Runs of the lo_start fixture with a 1 GHz LO on
   f211b0c (scratch copy, 4 ps step, 2026-12-25) put the setup at ss_cold
   between 38 and 37 ps: at 37 ps the LO starts a clock period late, both
   channels inverted; at tt and ff_hot a 15 ps release still starts on
   time. Fix: the datasheet states the host's launch on a falling edge of
   CKP, about half a clock period of setup, and the boundary as measured.
   lo_sync is unchanged, and no bench measures the setup time.

## LO from lockin_lo in the 1 GHz fixture (bench phase1g_lo)

1. **A 41.7 ps step read phase_var 0.54 % where 20.833 ps read 0.027 %**
   (the tt deck of `signoff sim signoff/lockin.toml phase1g_lo --corner tt`
   on 9e11998, its step edited, ngspice runs outside the sign-off,
   2026-12-24). Cause: at six steps to a quarter LO period the
   truncation-error control cut the step at nearly every edge inside
   lockin_lo (32,775 of 53,557 steps below the limit), so the time grid
   moved against the LO from edge to edge and the I and Q edges no longer
   fell on the same places of it. The error took the 2phi shape of a
   quadrature error (error 0.73 % against 20.833 ps, 2phi part 0.66 %). Fix:
   25 ps, ten steps to a quarter period. The step then stays at its limit
   after the LO's start (cut only between 10.5 and 15 ns at tt, never at
   ss_cold), and the error against 12.5 ps is 0.0039 % at tt and 0.0053 %
   at ss_cold, in 368 s and 382 s of CPU against 445 s and 441 s at
   20.833 ps. A step of 31.25 ps (eight to a quarter period) read an error
   of 0.0029 % at tt against 15.625 ps, with its cuts also inside the start
   (3.2 to 16 ns), in 351 s. It was not taken because it saves about 5 %
   and stands one step from the one at which the grid breaks; it was not
   run at ss_cold.
