Design review of gorse-lockin
=============================

The plan was reviewed before any design work by reviewers who had no part
in it; their findings R1-R9 hold and the plan carries each fix. A second
review of the plan gave cases C1-C3, and the review of release 0.1 gave
findings D1-D10; the work on release 0.3 added D11 and D12. The review of
releases 0.2 and 0.3 gave D13-D18 and that of the plan of release 0.4
E1-E5; D17, E2 and E3 concern the LO generator of release 0.5. The review
of release 0.4 gave D19-D22, and that of the plan of releases 0.4.1 and 0.5
E6-E10; release 0.4.1 took up E6-E8 and release 0.5 the LO generator's findings. Each row names the test or run of this
project that covers the finding; where that run is not built yet, the row
says so and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 26 25

   * - tag
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - R1
     - The detector gain formula was off by 2: (2/pi)(R_L/R_D)x/(1+x) gives
       0.19 where the split-tail cell gives (4/pi)(R_L/R_D)x/(1+x) = 0.382; a
       model from it reads 50 % low and R_L sized from it puts the switch
       quad in triode.
     - serious
     - Formula corrected; chain 0.96 x 0.382 x 2.73 = 1.00 at mid code.
     - ``sizing/check_psd_pair.py`` prints the simulated conversion gain at
       200 MHz beside the formula with x from the simulated gm; bench
       ``channel`` (row function_tt) at the tt gain code.
   * - R2
     - A sign-only offset search stops on one side of zero: the residual can
       reach a whole step (1.74 mV input-referred) and, with DNL at the
       01111/10000 carry, pass a sample near the 2 mV limit.
     - serious
     - After the search, codes c and c+1 are measured and the smaller
       magnitude kept.
     - ``lockin/trim.py`` search, tested in ``tests/test_trim.py`` on channels
       whose best code is known, with unequal channels in both orders and a
       wide carry; bench ``offset`` (rows offset_i, offset_q, 8 samples);
       ``make trim`` runs the same search, tested in
       ``tests/test_production_trim.py`` on a planted bench in both orders.
   * - R3
     - Gain codes keyed by MOS corner alone: the ss code set with wcs
       passives and reused with bcs at 105 C gives 0.899; R_D's absolute
       value moves x by +-2.5 %.
     - serious
     - Codes per process (MOS corner with its resistor and capacitor corners,
       and view), set at 1.2 V, 27 C, recorded with the run that found them.
     - ``trim/codes.toml`` keyed by process and view, read by every deck
       through ``trim/codes.inc``; each code found at 1.2 V, 27 C by
       ``make trim`` (``lockin/production_trim.py``) and recorded with its
       run (extracted view tt 9, ss 7, ff 11). The crossing runs (``make crossings``,
       doc/crossings.md) showed the passives moving the gain by about 6 %,
       not 2.5 %; see D4.
   * - R4
     - Several OTAs each with its own CMFB on one node: breaking one loop with
       the others closed never crosses 0 dB, so a bench prints a stale or
       absent margin; the node's real loop has 39 deg.
     - serious
     - One CMFB per node (``lockin_cmfb``) drives every OTA on the node.
     - Bench ``stability``: each node's common mode broken (Tian) with every
       loop closed, one pm_deg per loop; a failed measure fails the run.
       Planted fault ``cmfb_miller_small`` (node 1's Miller capacitors
       0.1 pF for 1 pF; a trial run read 37 deg at tt) must fail it.
   * - R5
     - A complementary LO crossing at VDD/2 leaves both switches of a pair
       off at ss_cold: the RF pair and tail fall into triode at every edge.
     - serious
     - LO pairs overlap high and cross at 0.8 VDD, 30 ps 20-80 % edges
       through 50 ohm.
     - ``benches/include/lo.inc``, used by every bench. The run outside CI
       with a VDD/2 crossing at ss_cold (``sizing/run_lo_crossing.py``) is
       recorded in doc/failures.md: no loss with 30 ps edges, 0.45 % with
       150 ps edges.
   * - R6
     - A start-up deck at 0 deg reads only I: a Q channel stuck at a rail
       passes.
     - minor
     - Start-up at 45 deg, where a dead channel reads 0.71.
     - Bench ``startup`` (row startup, every corner). Planted fault
       ``q_vcmref_grounded`` (the Q biquad's CM reference on VSS, a dead Q
       channel; a trial run read 0.674 at tt) must fail it.
   * - R7
     - At 150 uA tails and 25 uS / 2 pF the input noise is at least
       46 nV/rtHz, over the 30 nV stretch row.
     - serious (stretch row)
     - 300 uA tails, Gm1 ~0.6 mS with large devices, ~18 pF integrators.
     - Bench ``noise`` (stretch, estimate) at typical; row supply_current.
       The row stays unmet at 43.97 nV/rtHz: the biquad's four OTAs and
       R_L dominate, and three recorded attempts (doc/failures.md) show 30
       out of reach within the 3.5 mA supply row.
   * - R8
     - Referring .noise to an input high-passed at 8 MHz reads 49 times high,
       and counts Rb's 100 kHz noise that the running mixer moves to f_LO.
     - minor
     - Baseband sources at 100 kHz, input-side sources at f_LO times pi/2,
       all referred to the conversion gain; the bench says it is an estimate.
     - Bench ``noise``; the referral is tested on a resistor of known noise
       in ``tests/test_noise.py``.
   * - R9
     - The CPU count left out several benches and the faults.
     - minor
     - Every bench counted; tmax and windows cut rather than time-outs.
     - CI's wall and CPU time printed by ``.ci/run`` and recorded in the
       README: about 48 min on 8 cores for release 0.1, 56 min (346
       core-minutes) for release 0.2 and 47 min (283 core-minutes) for
       release 0.3, over the 30 min aim (phase1g and offset dominate;
       listed in the README and doc/failures.md).
   * - C1
     - Offsets printed signed pass a lone maximum: a sample left at -6 mV
       after the search (DAC out of range) prints -6 < 2. The model's error
       has the same hole.
     - serious
     - offset_i_mv and offset_q_mv are magnitudes; only the pre-trim figures
       are signed. model_err_pct is a magnitude too.
     - ``tests/test_offset_bench.py``: a channel left at -6 mV reads 6 mV.
       ``tests/test_model.py`` (test_model_error_is_a_magnitude): a model
       6 % low and one 6 % high both read 6.
   * - C2
     - Offset trimmed and checked only at 200 MHz grows with the LO
       frequency (switch-pair charge 2 f Cp Vos): a channel trimmed at
       200 MHz can read 3 mV at 1 GHz.
     - serious
     - With the kept codes, check runs at 200 MHz, 50 MHz and 1 GHz; the
       largest magnitude is the figure.
     - Bench ``offset`` (``lockin/offset_bench.py``); its worst-of-three is
       tested in ``tests/test_offset_bench.py`` with each channel worst at
       another frequency. It showed the case: offset_i reads 2.03 mV at
       1 GHz on one sample (pending, doc/failures.md).
   * - C3
     - Rows that require the extracted detector pair (mag_gain, phase_var,
       phase_var_mc, flatness) pass on its schematic: a layout's LO coupling
       would go unseen.
     - serious
     - From release 0.2 the channel, phase1g and flatness decks instantiate
       the pair's netlist extracted in the same CI run and fail if it is
       missing, printing the view with each figure.
     - ``signoff/lockin.toml`` gives the pair its layout and the merged
       extraction as its view (``make extract``), so every bench of the
       channel, phase1g and flatness simulates it, and a missing netlist
       fails the run. The README marks each figure with its view.
   * - D1
     - CI took 39.7 min and 280 core-minutes, phase1g 130 of them (11 runs
       of the whole channel at 1 GHz), offset 77; the extracted pair and the
       model would take it past 50 min.
     - serious (CI aim)
     - phase1g and flatness run on the detector pair with its real next
       stage (``benches/include/pair.inc``): both offset DACs, both biquads'
       input stage (``lockin_biquad_input``) and lockin_bias. phase1g's
       windows are 30 ns of settling and the row's 200 LO periods.
     - CI's wall and core-minutes per bench in the README, from the
       clean-clone run: 56 min and 346 core-minutes, so the aim is still
       missed (doc/failures.md, CI time).
   * - D2
     - offset_i read 2.026 mV at tt sample 6: the search runs ended short
       of settled, and the 1 GHz check sits 0.8 mV from the 200 MHz trim.
     - serious (binding row)
     - Attempts 2 and 3 in doc/failures.md.
     - Bench ``offset`` (rows offset_i, offset_q, 8 samples).
   * - D3
     - gain_error taken at 45 deg reads about half the error of 0 deg.
     - moderate
     - The bench runs 0 and 45 deg and prints the worse; the limit stays
       3 %.
     - Bench ``gain_error`` at every corner; it prints gain_error_ph0 and
       gain_error_ph45 beside the figure.
   * - D4
     - The trimmed gain falls to 0.934 at ff, 1.08 V, 105 C (schematic).
     - moderate (margin)
     - None for the row. The crossing runs record the point (0.935 on the
       extracted pair at code 11, ``make crossings`` on 9aca2b8) and found
       more: ss transistors with bcs passives at
       105 C and ff with wcs at -40 C left the row when trimmed with the
       code of their MOS corner, because the passives move x by about 6 %.
       Each such process is trimmed with its own code, as a die is.
     - ``make crossings`` (``sizing/run_crossings.py``), figures in
       doc/crossings.md; doc/failures.md.
   * - D5
     - Gain codes tt 10, ss 7, ff 13 on a span of -8.8/+7.3 % left ff two
       codes.
     - minor
     - IBG = 10 uA x (0.84 + 0.024 k): tt lands at code 8 on the schematic
       and 9 on the extracted pair; codes 0 and 15 move the gain about
       -13/+11 % from code 8.
     - ``trim/codes.toml`` with each code's run (extracted: tt 9, ss 7,
       ff 11); ``benches/block/bias_dc.sp`` (IBG at codes 0 and 15:
       0.849 and 1.211 of 10 uA, ``python3 sizing/check_dac_bias.py bias_dc
       --corner tt``); mag_gain at every corner.
   * - D6
     - Magic extracts one device per finger: 380 fingers against 22
       instances would make every channel bench about 2.7 times slower.
     - serious (CI)
     - ``layout/merge_fingers.py`` merges parallel fingers back into one
       instance (areas and perimeters summed, drain and source
       interchangeable), keeping every capacitor; signoff simulates that
       netlist (``extracted =``) after checking it against the schematic.
     - ``tests/test_merge_fingers.py``; one channel run at tt, phase 0:
       95 s of CPU on the merged extraction, 104 s on the schematic (README).
   * - D7
     - Codes keyed by view clashed with decks that see only process_id, and
       the finder simulated cells/.
     - serious
     - codes.toml keyed by process and view; codes.inc holds the extracted
       view alone; ``make trim`` simulates the merged extraction by default.
     - ``tests/test_production_trim.py``; ``trim/codes.inc`` and its header.
   * - D8
     - The noise split by instance name would count the renumbered
       extraction's input-side devices at baseband without an error.
     - moderate (stretch row)
     - Sources are classed by the nets of their devices in the run's
       flattened listing; R_D's inner taps are found through resistor
       bodies, since the extraction names some of them itself; a class with
       no device fails.
     - ``tests/test_noise_classes.py`` (a renumbered listing, and the pair
       renumbered and listed by ngspice); bench ``noise`` on the extracted
       pair.
   * - D9
     - Bench sources on the pair's bias pins would stand in for lockin_bias.
     - serious (rule)
     - The fixture holds lockin_bias fed 10 uA into IBIAS; the bench gives
       only the supply, IBIAS, the trim levels, the LO and the carrier.
     - ``benches/include/pair.inc``, used by phase1g, flatness and
       pair_flatness.
   * - D10
     - A model fault planted in the drawn pair's schematic alone moves
       nothing.
     - moderate (0.3)
     - The fault patches both the pair's schematic and its drawing script
       (C_c typed for 0.4 pF) and is rebuilt by ``make extract``; it aims at
       flatness_model, since the model reads C_c through an .ac run of the
       extraction.
     - Fault ``cc_typed_small`` in ``signoff/lockin.toml``, run by every
       ``signoff run``.
   * - D11
     - The drawing script wired C_c for 51.5 um squares alone: its
       TopMetal1 strips began 40 um above the caps' corner and the pin
       labels sat at their centres, so C_c drawn at 16.3 um (the model
       fault) would leave gp, gn, RFP and RFN open, and the fault would
       crash instead of moving a figure. Found from the cmim PCell's layers
       at both sizes.
     - minor
     - The strips start 9 um above the corner and the labels sit near it, so
       the wiring holds for any C_c side from 16 um up (the gn strip at
       x = 70 um must meet the cap's TopMetal1). The extraction of the
       pair is unchanged (merged netlist equal, byte for byte).
     - signoff's DRC and LVS of ``signoff/psd_pair.toml``; LVS of the
       patched copy matched (``signoff run signoff/psd_pair.toml --only lvs``
       in a copy with ``cc_typed_small`` applied); fault ``cc_typed_small``.
   * - D12
     - The gain code search at input phase 0 reads I's residual offset with
       the carrier: on a die trimmed to half a DAC step (0.9 mV at the
       output against 20 mV of carrier) the reading moves about 4.5 %, some
       three gain codes. On the nominal channel the offset is 15 uV, so the
       codes found there hide it.
     - serious (production trim)
     - Each gain trial is paired with a zero-input run at the same codes,
       and the gain is the magnitude of the difference. The verification
       run keeps the bench's own figure, offset included.
     - ``tests/test_production_trim.py`` (test_planted_codes_in_both_orders):
       residual offsets planted in both orders give the carrier's own code,
       which the raw reading would miss; ``make trim``.
   * - D13
     - The drawn pair added about 1.1 deg of I/Q quadrature error at 1 GHz:
       phase_var read 0.73-1.00 % on the extraction against 0.019 % on the
       schematic, with the sin 2phi shape of a quadrature error, and the
       merged extraction loaded corresponding nets unequally (LOIP 27.5 fF
       against 35.0-35.6 fF on the other LO nets, QON 66.1 against
       72.6-73.6 fF).
     - serious
     - The core is drawn twice, the second time turned 180 deg with every I
       net exchanged for its Q net, so the track order reverses under
       I<->Q and each device's image is its counterpart; nets in phase
       stand side by side in the tail and source channels, with a VSS
       track between the RF pair's two sides. Every corresponding pair is within 0.02 % in total capacitance and 0.10 % in mapped coupling (``make extract`` in the ``.ci/run`` on a clean clone of 8d46460).
     - Rows phase_var (every corner) and phase_var_mc (8 samples):
       0.0126-0.0216 % over the corners and at most 0.637 % on the samples
       (``.ci/run`` on a clean clone of 8d46460), each within 0.03 % of numerical error
       (D20). ``make extract`` prints the
       corresponding-net table (``layout/net_table.py``, tested in
       ``tests/test_net_table.py``).
   * - D14
     - CI took 48 min and 293 core-minutes, and a 2-core machine would need
       about 150 min against CI's 120-minute limit.
     - serious (CI)
     - The bench LO is made of tanh edges with the same 20-80 % time,
       50 % points and 0.8 VDD crossing, so it sets no breakpoints; KLU in
       every transient deck (not in .noise); step limits of 20 ps in
       phase1g and 25 ps in the other 1 GHz runs, where the smooth LO needs
       them (doc/failures.md, CI time 3 and 4); the two configurations run
       side by side. No row's windows, phases, corners, samples or blocks
       changed.
     - ``.ci/run`` on a clean clone of 8d46460: 159.0 core-minutes and 23.8 minutes of wall (83 % occupancy); on a clean clone of the final commit 2d31365, 149.4 and 22.6 (83 %), with the same tables; against 195.2 and 30.2 in release 0.4 and 293 and 48.0 in release 0.3. The 150 core-minutes of release 0.4.1 are met in one run and missed in the other, so ``ci_budget`` stands in ``signoff/pending`` with three recorded attempts (doc/failures.md, CI time 6, 8 and 9). Release 0.5 with its LO benches: 147.5 and 25.8 on a clean clone of 8f1ae8a, against its 200 core-minutes and 30 min, and ``ci_budget`` left the list.
   * - D15
     - The I and Q channels' gain match under mismatch was never simulated
       past the detector: the whole channel's I/Q gain ratio read -0.89 to
       +2.20 % off 1 on the 8 samples at tt, and no row saw it.
     - moderate
     - Bench ``iq_gain`` and row ``iq_gain_mc`` of the project's
       configuration (0.98 to 1.02 on the 8 samples). The biquads' bias
       diodes (0.82 % rms of the ratio) and OTA tails (0.41 %) set most of
       it, the pair under 0.1 % in that bench; every OTA and CMFB tail
       finger and both bias diodes went from 3.6/4 um to 7.2/8 um, four
       times the area at the same W/L.
     - Row iq_gain_mc: 0.9918 to 1.0120 on the 8 samples (``.ci/run`` on a clean clone of 8d46460). The whole channel's ratio
       (channel deck at tt, phases 0, 90 and 180 on the 8 samples,
       ``sizing/iq_channel.py``, before the pair was redrawn) read -0.76 to
       +1.09 %.
   * - D16
     - The trimmed gain falls to 0.93 at the hot corners and reads 1.05 cold:
       a +-6 % drift over temperature from x = gm R_D/2 ~3.8.
     - moderate (margin)
     - None for the rows. Holding the gain over temperature changes the
       architecture and is scheduled after release 0.6 with its own review.
     - Row mag_gain at every corner: 0.9281 at ff_hot to 1.0525 (``.ci/run`` on a clean clone of 8d46460).
   * - D17
     - The phase-independent magnitude is shown only with an ideal bench LO;
       on a chip the LO is divided down on chip.
     - serious for the product
     - lockin_lo (a crossing receiver, a retimed SYNCB with one forced hold
       state, a divide-by-two latch pair, overlapping NAND pairs and tapered
       drivers) and the variant lockin_top_lo, with the rows of architecture
       section 9 in the project's configuration (release 0.5).
     - ``.ci/run`` on a clean clone of 8f1ae8a: lo_quad 0.046 deg at worst over
       the corners at 1 GHz and 50 MHz, lo_cross 0.946 VDD at worst,
       phase_var_lo 0.0315 (tt) and 0.0351 (ss_cold) %, mag_gain_lo 0.930 to 1.048, supply_current_lo
       3.431 mA. Under mismatch lo_quad_mc reads 3.33 deg at 1 GHz
       against 0.5 and stands in ``signoff/pending`` with three recorded
       attempts (doc/failures.md, LO generator 6).
   * - D18
     - The stability bench biased the biquad from ideal sources in place of
       lockin_bias.
     - minor
     - The bench is the whole channel with the I biquad's loops broken out:
       lockin_bias fed 10 uA at IBIAS with the process's gain code, the pair
       on IBPSD, both DACs at their codes and the Q biquad.
     - Row stability at every corner: 68.27 deg worst, at ss_cold (``.ci/run`` on a clean clone of 8d46460); the fault reads 34.3 deg there; fault
       ``cmfb_miller_small``.
   * - E1
     - The CPU target did not add up: 240 core-minutes at 76 % occupancy
       still take 39 min on 8 cores.
     - serious (CI)
     - At most 200 core-minutes and 30 min of wall on 8 cores for the whole
       of ``.ci/run``, every row, sample and fault counted.
     - ``.ci/run`` on a clean clone of 8f1ae8a (release 0.5, with the LO
       benches): 147.5 core-minutes and 25.8 minutes of wall (71 %
       occupancy), within 200 and 30; release 0.4.1 took 149.4 and 22.6
       (2d31365), 0.4 195.2 and 30.2, 0.3 293 and 48.0. At the speed of
       0.4.1's own run the same benches would take about 209 core-minutes
       (README, CPU time of CI, D21).
   * - E2
     - The sync of lockin_lo held only from one hold state and outside a
       release race.
     - serious
     - SYNCB is retimed inside by a master-slave stage on CKP rising; while
       it is low force devices hold the I latch at 1 and the Q latch at 0,
       and the Q latch's forces are off before cn rises after the retiming
       edge at every corner (doc/failures.md, LO generator 3).
     - Row lo_sync: 2 for each of four releases (40 ps after and before each
       CKP edge) at ss_cold and ff_hot with a 2 GHz clock and at tt with
       100 MHz, counted from the CKP rise on which SYNCB was retimed, so the
       row does not show which edge that was; the planted fault
       ``lo_hold_state_wrong`` (Q latch held at 1) reads 1 at every corner
       and is caught (``.ci/run`` on a clean clone of 8f1ae8a).
   * - E3
     - A CKN skew moves both clock crossings alike; the duty was never varied.
     - moderate
     - A receiver that switches where CKP and CKN cross; rows lo_quad_skew
       and lo_duty_known; the datasheet states the spacing the host must
       hold (within 1.5 ps of half a period at a 1 GHz LO for 0.25 deg).
     - lo_quad_skew 0.057 deg, lo_duty_known 1.677 deg (1.80 ideal;
       the latches' clock to q takes up 0.12 deg, doc/failures.md, LO
       generator 5); the planted fault ``lo_receiver_per_pin`` reads
       lo_quad_skew 0.870 deg and is caught (``.ci/run`` on a clean
       clone of 8f1ae8a).
   * - E4
     - (max-min)/(max+min) of eight samples of cos(2phi - psi) reads as low
       as 0.71 of its amplitude when the pattern is turned.
     - moderate
     - phase1g reports the larger of the spread and the amplitude of the
       eight magnitudes' 2phi component, and prints both parts.
     - ``tests/test_post.py`` and ``tests/test_measure.py``: a pattern of
       4.2 % turned by 22.5 deg of input phase reads 2.97 % as a spread and
       4.2 % as the figure; rows phase_var and phase_var_mc.
   * - E5
     - A mirror takes I onto I, so no reflection gives LOIP the neighbours of
       LOQP, and a table of totals can pass while couplings differ.
     - moderate
     - The 180 deg turn with I and Q exchanged of D13; the table prints each
       net's coupling to the switching nets, the LO nets mapped I<->Q.
     - The corresponding-net table of ``make extract``; rows phase_var and
       phase_var_mc.
   * - D19
     - The drawn pair failed the kit's antenna rules: 240 Ant.b errors on
       TopMetal1 and TopMetal2 on every finger of the RF pair (gates gp and
       gn), a metal-to-gate ratio of 266 and 274 against 200, from the C_c
       MIM plates on those gates; signoff's drc does not run antenna rules
       on drawn analog cells.
     - serious
     - A protection diode on each gate in each pass of the drawing and in
       the schematic: the kit's dpantenna (0.48 x 0.48 um, NWell to VDD).
       The kit's dantenna, drawn first, stalled the start-up transient on
       its model and was replaced (doc/failures.md, antenna item 3).
       ``make antenna`` runs the kit's deck on every drawn cell in ``make
       test``; ``psd_pair:drc:antenna`` in ``signoff/pending`` says that
       signoff's drc leaves antennas out and that ``make antenna`` stands in.
     - ``make antenna`` in CI: 0 errors on lockin_psd_pair. The planted fault
       ``antenna_diodes_left_out`` (``tests/test_antenna_fault.py``) reads
       240 errors in its patched copy. The corresponding-net table stays
       within 0.02 % with gp 79.82 fF and gn 91.53 fF (``make extract``);
       pair_flatness 0.30472 dB (``.ci/run`` on a clean clone of 8d46460).
   * - D20
     - phase1g measured its own time step: at 20 ps the ss_cold deck read
       0.2326 % against 0.0253 % at 10 ps, with the 2phi shape of a
       quadrature error.
     - moderate
     - A step of a twelfth of a quarter LO period (20.833 ps), so that every
       I edge and its Q edge fall on the same places of the time grid, and
       window, amplitude and phase sources without breakpoints
       (doc/failures.md, CI time 7).
     - ``make phase1g-steps`` on 0469c14 (every corner and samples 1 and 2
       at each, at the step and at half of it): errors 0.0088-0.0279 %, all
       within 0.03 %. CI's own eleven runs at half their step
       (``make phase1g-steps STEP_RUNS=...``): errors 0.0074-0.0249 % on all eleven runs of the ``.ci/run`` on a clean clone of 8d46460, each within 0.03 % (``make phase1g-steps STEP_RUNS=...``).
   * - D21
     - CI's core-minutes moved by a fifth between machines (163.3 and 195.2
       for one commit), so release 0.5's LO benches would not fit in 200.
     - serious
     - chgtol 1e-13 in the 200 MHz and offset decks, whose truncation test
       had rejected a fifth of the steps at the LO edges, with steps chosen
       by their error against a finer run (doc/failures.md, CI time 8); no
       row's windows, phases, corners, samples or blocks changed.
     - ``.ci/run`` on a clean clone of 8d46460: 159.0 core-minutes and 23.8 minutes of wall; on a clean clone of the final commit 2d31365, with the same benches and tables, 149.4 and 22.6. The wall is met; the 150 core-minutes are met in the final run and missed in the other, a spread of 6 % between two runs on one machine, so ``ci_budget`` stands in ``signoff/pending`` with both figures and three recorded attempts (doc/failures.md, CI time 6, 8 and 9). The README states the spread between machines. Release 0.5 with its LO benches: 147.5 core-minutes and 25.8 min on a clean clone of 8f1ae8a; at the speed of 0.4.1's own run it would be about 209 (README).
   * - D22
     - The mag_gain margin at the hot end erodes with each release (0.9275
       at ff_hot in release 0.4), and a die at -1.8 % would read about 0.911.
     - moderate
     - None in this release: a gain held over temperature needs a bias whose
       gm tracks R_D, planned for a later release with its own review.
     - Row mag_gain at every corner: 0.9281 at ff_hot, phase 135, to 1.0525 (0.9275 in release 0.4) (``.ci/run`` on a clean clone of 8d46460).
   * - E6
     - Brute-force accuracy would break the CPU target: all eleven phase1g
       runs at 10 ps would cost about 126 core-minutes.
     - serious
     - The cure of D20 costs no more than the 20 ps step: phase1g's eleven
       runs took 55.4 core-minutes in CI (57.2 in release 0.4), so the
       datasheet's phase_var figures are CI's own, each with its error.
     - errors 0.0072-0.0266 % on all eleven runs of the ``.ci/run`` on a
       clean clone of f211b0c at 31.25 ps (doc/phase1g_steps.md), and
       0.0074-0.0249 % at 20.833 ps on those of 8d46460, each within 0.03 %
       (``python3 -m lockin.step_error --runs ...``); CI's core-minutes
       (README, Run of f211b0c and CPU time of CI).
   * - E7
     - A scalar half-step comparison hides an error at right angles to the
       true pattern, and f(h) - f(h/2) is 0.75 of an error in h^2.
     - serious
     - ``lockin/step_error.py`` takes the largest change of any of the eight
       window magnitudes (normalised to their mean) and of the complex 2phi
       component between h and h/2, times 4/3, and prints the common gain
       change apart.
     - ``tests/test_step_error.py`` (an error at right angles to a 0.64 %
       pattern is seen in full); the printout of ``make phase1g-steps``.
   * - E8
     - phase1g_lo cannot inherit a cure built on the bench LO's edges.
     - serious
     - No source at the LO pins: phase1g_lo steps at 31.25 ps with chgtol
       1e-13, eight steps to a quarter LO period (25 ps in release 0.5);
       41.7 ps broke the grid at lockin_lo's edges (doc/failures.md). Its
       error is measured as phase1g's, at half the step.
     - Errors against half the step 0.0156 % at tt and 0.0116 % at ss_cold
       on the two runs of the ``.ci/run`` on a clean clone of f211b0c
       (doc/phase1g_lo_steps.md), 0.0030 % and 0.0054 % at 25 ps on those
       of 8f1ae8a; phase1g_lo took 27.6 run minutes in the first run and
       11.4 in the second, whose machine ran about three times faster.
   * - E9
     - supply_current_lo judged at 200 MHz hides the variant's worst case at
       1 GHz, where lockin_lo draws most.
     - serious
     - supply_current_lo at tt with a 1 GHz LO (200 MHz printed), and
       lockin_lo's own current at most 1.4 mA at 1 GHz with its receiver,
       latches and crossover (row lo_supply).
     - supply_current_lo 3.431 mA at 1 GHz (2.311 mA at 200 MHz),
       lo_supply 1.316 mA (``.ci/run`` on a clean clone of 8f1ae8a).
   * - E10
     - The lo bench's rows are picosecond differences that its own time step
       could decide.
     - moderate
     - 4 ps with the 2 GHz clock and 10 ps with 100 MHz (20 ps moved a
       crossing by 0.41 ps at tt, doc/failures.md, LO generator 7).
     - doc/lo_steps.md (``python3 -m lockin.lo_steps`` on f211b0c): every
       LO crossing of the window within 0.049 ps of the run at half the
       step, at tt and ss_cold, at both clocks.
   * - D23
     - lockin_lo fails under mismatch: 0.47-3.33 deg at tt, 0.52-9.72 deg
       at ss_cold, 0.55-2.18 deg at ff_hot on the 8 samples at 1 GHz.
     - serious
     - Open. A quadrature loop in lockin_lo with its detector on the LO
       pins; the actuator (footers under the latch stacks) is sized and
       the plan stands in doc/lo_loop.md, the loop is not built.
     - lo_quad_mc (pending with three attempts); lo_quad_mc_corners and
       the loop in ``signoff/pending`` as not built.
   * - D24
     - CI's cost varies 1.55 times between machines, so 200 core-minutes
       on the project's machine do not protect landing.
     - serious
     - Open. The target is 130 core-minutes in the final clean-clone run;
       no cut has landed yet.
     - ci_budget in ``signoff/pending``; CI's core-minutes in the README.
   * - D25
     - channel_lo and phase1g_lo reach their operating points only through
       ngspice's transient fallback, because the bench clock starts at
       mid-rail.
     - minor
     - The bench clock starts at its rails (CKP low, CKN high) and each
       deck with lockin_lo states the retimer's slave in hold with .ic
       (doc/failures.md, LO generator 11).
     - No operating point of lo, channel_lo or phase1g_lo needed source
       stepping or the transient fallback (their run logs in the
       ``.ci/run`` on a clean clone of f211b0c).
   * - D26
     - The hold state is kept by contention, and its margin to the NAND's
       threshold is shown at tt only.
     - moderate
     - Open: the forced nodes' peak against the threshold at every corner
       and on the samples (make lo-static).
     - lo_hold_margin in ``signoff/pending``.
   * - E11
     - A loop given 1 us to acquire cannot be judged by benches that read
       10-30 LO periods after the release.
     - serious
     - Acquisition within 20 LO periods at every clock from 100 MHz to
       2 GHz. The plan's pump takes its current from the clock, so its gain
       per period in degrees and its ripple stay fixed over the clock range
       (doc/lo_loop.md); not built.
     - lo_start in ``signoff/pending``.
   * - E12
     - A correction drawing current at one end of its range could break the
       variant's 3.5 mA where no row looks.
     - serious
     - The planned actuator is a footer on the latch stacks, which adds no
       switched capacitance: 1.313-1.317 mA at tt over its whole control
       range (sizing/size_lo_loop.py, doc/lo_loop.md).
     - lo_supply_actuator_ends in ``signoff/pending``.
   * - E13
     - A one-time trim scaled by one factor leaves at least 0.87 deg at
       ss_cold.
     - serious
     - A loop with its detector on the LO pins, no tester step.
     - lo_quad_mc_corners in ``signoff/pending``.
   * - E14
     - 130 core-minutes cannot hold on the draft's terms.
     - serious
     - Open: the lo bench's step error to be stated in degrees (0.036 deg
       at each clock), which allows a coarser step at 100 MHz.
     - ci_budget in ``signoff/pending``.
   * - E15
     - No bench starts the loop after a real hold.
     - serious
     - The plan resets the control to the centre while hold is high, and
       the clocked pump current stops with the clock (doc/lo_loop.md).
     - lo_start in ``signoff/pending``.
