# gorse-lockin datasheet

gorse-lockin is a quadrature lock-in receive channel for impedance-spectroscopy
sensor chips on IHP SG13G2, built from sg13_lv devices alone. It takes a
carrier of about 25 mV between 50 MHz and 1 GHz through a 50 ohm source and
gives an in-phase and a quadrature baseband voltage, each a differential pair,
whose magnitude sqrt(I^2 + Q^2) does not depend on the carrier's phase. The
gain trim sets the magnitude gain to 1.0 V/V at 1.2 V and 27 C, and a step
in the carrier settles well within a microsecond (the characteristics below
give both over the corners, with their run).

## Block diagram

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

- The detector pair (lockin_psd_pair) holds two doubly balanced Gilbert cells
  on one AC-coupled input (C_c 4 pF per side, R_b 5 k to a replica bias). Each
  cell has split 300 uA tails, rppd degeneration R_D between the RF sources,
  an NMOS switch quad driven by a rail-to-rail square LO, rppd loads R_L and a
  MIM first pole. Its conversion gain is (4/pi)(R_L/R_D) x/(1+x) with
  x = gm R_D/2, a ratio of like resistors. Two antenna diodes (dpantenna,
  NWell to VDD) sit on each RF gate, 0.23 fF each at tt (`python3
  sizing/check_psd_pair.py --corner tt --only op` on 0deb114), for the
  kit's antenna rules, which the drawn pair meets (`make antenna` in the
  run below: 0 errors).
- An offset DAC (lockin_dac) per channel sinks 5-bit binary currents on the
  detector outputs.
- A Gm-C biquad (lockin_biquad) per channel is the 2 MHz, Q 0.707 low-pass.
  Its DC gain is Gm1/Gm2, and the 4-bit gain trim moves Gm1's bias alone.
- The bias block (lockin_bias) hands out every current from the 10 uA at
  IBIAS and makes the common-mode reference VCMREF.

The detector pair is drawn I/Q-symmetric (below): its core is drawn twice,
the second time turned 180 deg with every I net exchanged for its Q net, so
corresponding nets of the two cells carry the same capacitance and the same
coupling to the LO and RF nets. Every figure of this sheet that involves the
pair uses its extraction. The biquad, DAC and bias are
schematics with estimated wire loads.

![layout of lockin_psd_pair](psd_pair_layout.png)

The layout picture is written by `layout/psd_pair.py` (`make layout`); the
other pictures of this sheet are written by `doc/plot_datasheet.py`.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| RFP, RFN | input | carrier, differential, AC-coupled inside the macro |
| LOIP, LOIN | input | I-channel LO, rail-to-rail square, the two phases overlapping high |
| LOQP, LOQN | input | Q-channel LO, as LOIP/LOIN, a quarter period later |
| IBIAS | input | bias current, 10 uA sourced into the pin |
| OIP, OIN | output | I channel, differential, common mode about VDD - 0.24 V |
| OQP, OQN | output | Q channel, as OIP/OIN |
| OSI4..OSI0 | input | I-channel offset code, static CMOS levels, 15 = zero |
| OSQ4..OSQ0 | input | Q-channel offset code, as OSI |
| GT3..GT0 | input | gain code, static CMOS levels, shared by both channels |

The trim codes are static inputs from the host's trim register. The macro has
no logic of its own.

## Operating conditions

| condition | value |
|---|---|
| supply VDD | 1.08 to 1.32 V |
| temperature | -40 to 105 C |
| carrier | 50 MHz to 1 GHz, up to 25 mV differential peak, 50 ohm per side |
| LO | square, 0 to VDD, 20-80 % edges of 30 ps or less through 50 ohm; the two phases of a pair cross at 0.8 VDD or above; Q lags I by a quarter period |
| bias | 10 uA into IBIAS |
| output load | 0.5 pF per output pin (the load of the benches) |
| trim | the gain code of the die's process and each channel's offset code, set by `make trim` at 1.2 V and 27 C |

The LO must overlap high. A crossing at VDD/2 leaves both switches of a pair
off at the slow corner and 1.08 V, and the gain then depends on supply and
temperature.

## Internal LO (lockin_lo, lockin_top_lo)

lockin_lo makes the four LO phases on chip from a complementary clock at
twice the LO frequency, and lockin_top_lo is the channel with lockin_lo on
its LO pins. lockin_lo is static CMOS with no bias current. Its receiver
switches where CKP and CKN cross, two latches in a loop divide by two (the
I latch on the rising edge of CKP, the Q latch on its falling edge), and
cross-coupled NANDs with tapered inverters drive each pair of LO pins so
that the two phases overlap high. While SYNCB is low the divider is held in
one state, and after SYNCB rises, launched on a falling edge of CKP as
below, the LO starts at a fixed phase against the clock, so the sign of both
channels is the same after every start.

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | as the channel |
| CKP, CKN | input | complementary rail-to-rail clock at 2 f_LO, 100 MHz to 2 GHz |
| SYNCB | input | low: LO held (LOIP and LOQN high, LOIN and LOQP low); rising, launched on a falling edge of CKP: LO starts |
| LOIP, LOIN, LOQP, LOQN | output | the LO of the pair (inside lockin_top_lo, where they are not pins) |

lockin_top_lo has the pins of the channel, with CKP, CKN and SYNCB in place
of the four LO pins.

The clock must meet these conditions:

- Each pin rail to rail, with 20-80 % edges of 30 ps or less through 50 ohm
  (the benches' clock).
- The two crossings of CKP and CKN spaced by half a clock period. A
  difference dT between the high and the low time of the clock moves the
  quadrature by 0.93 x 180 deg x f_LO x dT (1.68 deg for dT = 10 ps at a
  1 GHz LO, lo_duty_known in the characteristics below). For a quadrature error of 0.25 deg or less from
  the clock, dT must stay within 1.5 ps at a 1 GHz LO, and within
  1.5 ps x (1 GHz / f_LO) below it.
- A skew between CKP and CKN moves both crossings alike and is largely
  ignored: 5 ps on either pin moves the quadrature by 0.06 deg or less at
  tt (lo_quad_skew in the characteristics below). Larger skews were not simulated.

The host launches SYNCB on a falling edge of CKP, so that SYNCB rises about
half a clock period before the rising edge of CKP on which lockin_lo retimes
it. LOIP then rises on the second rising edge of CKP after the retiming
edge. At ss_cold with a 2 GHz clock the retimer's setup runs out between 38
and 37 ps: a release 38 ps or more before a rising edge of CKP started the
LO on time, with hold falling 301.5 ps after the edge at 45 ps of lead and
345.5 ps at 38 ps; at 37 ps hold fell 358.6 ps after it and the LO started a
clock period late, and at 35 ps SYNCB was retimed on the next edge, with the
same late start. A release 40 ps before a rising edge at ss_cold is thus
within 3 ps of that boundary, and a host can count on neither start; a late
start inverts both channels. At tt and ff_hot a release 15 ps before a
rising edge still started the LO on time. These figures come from runs of
the fixture of benches/block/lo_start.sp with a 1 GHz LO and SYNCB's
mid-point moved to the lead before a CKP rise (a scratch copy of the deck,
not committed) on commit f211b0c, 2026-12-25, at a 4 ps step; at ss_cold the
40 ps release started the LO on time also at 2 and 10 ps and with a linear
30 ps edge in place of the tanh edge (hold 310.2 ps after the edge). No
bench of the project measures the setup time, and none is stated as a limit.
The bench releases SYNCB 40 ps after and 40 ps before each edge of CKP, in
both halves of the clock period, at ss_cold and ff_hot with a 2 GHz clock
and at tt with 100 MHz (lo_sync), and in each release LOIP rises on the
second rising edge after the retiming edge; lo_sync counts from the rising
edge on which SYNCB was retimed, so it does not show which edge that was.
SYNCB falling holds the LO again from the next rising edge.

With a stopped clock (CKP high or low) the LO pins sit static at the rails,
every gate inside lockin_lo is at a rail, lockin_lo draws no current, and
the channel's outputs read within 5 uV of zero with or without a carrier,
so a stopped clock looks like a missing carrier at the outputs. With SYNCB
held low and a 400 MHz clock running, the LO pins sit in the hold state and
lockin_lo draws 0.43 mA, 0.17 mA more than with the LO running at 200 MHz:
no static state suits both latches of a running divider, so the hold
devices overdrive the Q latch in every half period in which it is
transparent (its output rises to 0.45 V there, and the NAND behind it
stays put). These figures come from `make lo-static` at tt on commit 61593dc.
With the clock at 2 GHz or 400 MHz, at every corner and on the eight
samples at tt, the pins stay in the hold state (`make lo-static`, 22 hold
runs; doc/lockin_top_lo.md). The Q latch's node held low comes within
17 mV of the threshold of the NAND it drives at ff_hot with a 2 GHz clock
and passes it by 22 mV with a 400 MHz clock; that NAND's other input is low
through the hold, so its output stays high, and the node held high keeps
0.15 V of margin or more everywhere.

<!-- lo per corner: generated by doc/plot_datasheet.py; do not edit -->

Run: signoff run on commit f211b0c, 2026-12-25, bench lo at each corner (nominal devices).

| figure | tt | ss_cold | ff_hot | unit |
|---|---|---|---|---|
| quadrature error, LO 1 GHz | 0.003543 | 0.04599 | 0.004087 | deg |
| quadrature error, LO 50 MHz | 0.001091 | 0.00287 | 0.0005116 | deg |
| crossing level, LO 1 GHz | 0.9592 | 0.9775 | 0.9498 | VDD |
| crossing level, LO 50 MHz | 0.9594 | 0.9744 | 0.9462 | VDD |
| lockin_lo current, LO 1 GHz | 1.316 | 1.137 | 1.528 | mA |
| lockin_lo current, LO 200 MHz | 0.2647 | 0.2307 | 0.3078 | mA |
| clock-to-LO delay, LO 1 GHz | 405.3 | 630.9 | 300.2 | ps |
| CKP rise of LOIP's first rise after the retiming edge | 2 | 2 | 2 | edges |

<!-- end of lo per corner -->

The 1 GHz figures of the internal LO carry these numerical errors, each
against a run at half the step. The lo bench's LO crossings move by at most
0.049 ps at tt and ss_cold, and its 1 GHz quadrature error by 0.023 deg at
tt and 0.028 deg at ss_cold, so the 1 GHz quadrature figures above carry
about 0.031 and 0.038 deg of numerical error, 4/3 of the change
(doc/lo_steps.md, on commit f211b0c). phase_var_lo's error is
0.0156 % at tt and 0.0116 % at ss_cold, the largest change of a window's
magnitude or of the 2phi component times 4/3, from the two phase1g_lo runs
of the CI run named above at 31.25 ps; each window's magnitude at both steps
is in doc/phase1g_lo_steps.md. supply_current_lo moved 0.074 % between 50 and
25 ps on the first cut of lockin_lo (doc/lockin_top_lo.md); it was not
measured again on the final cell.

![the four LO phases at the pair's pins, 1 GHz, ss_cold](datasheet_lo_phases.png)

The curve shows the four LO phases at the pins of the extracted pair and the
clock at lockin_lo's pins, at ss_cold with a 2 GHz clock, over the last two
LO periods of the lo bench's window. Under mismatch the quadrature error at
a 1 GHz LO reads up to 3.33 deg on the eight samples (0.19 deg at 50 MHz),
over the 0.5 deg of its row (signoff/pending, doc/failures.md).

## Characteristics

Every figure below comes from the sign-off's benches (`signoff run
signoff/lockin.toml` and `signoff run signoff/psd_pair.toml`) at the corners
tt (1.2 V, 27 C), ss_cold (ss MOS, wcs resistors and capacitors, 1.08 V,
-40 C) and ff_hot (ff MOS, bcs passives, 1.32 V, 105 C), and on eight
fixed-seed mismatch samples at tt where the row asks for them. The source
column says whether a figure comes from the model, from transistors with the
pair's extraction, or from schematics alone.

The tables of this sheet and its curves were written by `make datasheet`
(`doc/plot_datasheet.py`) at the end of `.ci/run` on a clean clone of commit
f211b0c with an empty HOME (2026-12-25), from that run's `signoff run`; the
run line above each table and on each curve names it. In that run
signoff/psd_pair.toml ended SIGNOFF PASS and signoff/lockin.toml SIGNOFF
OPEN on one row, lockin_lo's quadrature under mismatch (lo_quad_mc), which
stands in signoff/pending.

<!-- characteristics: generated by doc/plot_datasheet.py; do not edit -->

Run: signoff run on commit f211b0c, 2026-12-25. Min and max are taken over every corner, phase and sample that the row names; typ is the mean of the values at tt.

| Characteristic | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|
| whole channel recovers 20 mV at 200 MHz through 50 ohm, each of 8 input phases, at typical | 0.9969 | 1.002 | 1.006 | V/V | min 0.9, max 1.1 | transistors: pair from its extraction, other blocks schematic |
| magnitude gain sqrt(I2+Q2)/Vin at 200 MHz, after trim, 1 us after the carrier starts, 8 phases, extracted detector pair | 0.9281 | 1.002 | 1.053 | V/V | min 0.9, max 1.1 | transistors: pair from its extraction, other blocks schematic |
| VDD current of the whole channel at 1.2 V, 27 C, running at 200 MHz | 2.032 | 2.032 | 2.032 | mA | max 3.5 | transistors: pair from its extraction, other blocks schematic |
| magnitude variation over 8 input phases at 1 GHz, 25 mV, detector outputs averaged over 200 LO cycles, zero-input outputs subtracted, +-% | 0.0144 | 0.01781 | 0.02587 | % | max 3 | transistors: extracted pair with its schematic load |
| the same under mismatch, fixed seeds, at typical | 0.172 | 0.3194 | 0.637 | % | max 3 | transistors: extracted pair with its schematic load |
| magnitude gain flatness 50 MHz to 1 GHz (max over min), extracted detector pair | 0.3047 | 0.3047 | 0.3047 | dB | max 1.5 | transistors: extracted pair with its schematic load |
| I channel output offset referred to input, after the offset trim search at 27 C | 0.1062 | 1.003 | 1.594 | mV | max 2 | transistors: pair from its extraction, other blocks schematic |
| Q channel output offset referred to input, after the offset trim search at 27 C | 0.1523 | 0.8977 | 1.4 | mV | max 2 | transistors: pair from its extraction, other blocks schematic |
| I channel offset referred to input before trim (spread printed) | 3.825 | 3.825 | 3.825 | mV | none (stretch) | transistors: pair from its extraction, other blocks schematic |
| Q channel offset referred to input before trim (spread printed) | 4.231 | 4.231 | 4.231 | mV | none (stretch) | transistors: pair from its extraction, other blocks schematic |
| magnitude gain at 25 mV differential peak against the gain at 2.5 mV, 200 MHz | 0.4959 | 1.667 | 1.853 | % | max 3 | transistors: pair from its extraction, other blocks schematic |
| settling of the magnitude to 1% of the step after a 10 to 25 mV step on a 50 MHz carrier | 0.474 | 0.5207 | 0.5356 | us | max 1 | transistors: pair from its extraction, other blocks schematic |
| phase margin of every common-mode feedback loop | 68.27 | 72.7 | 75.78 | deg | min 60 | transistors: biquad schematic in the channel, extracted pair |
| magnitude gain 2 us after a 1 us supply ramp, 20 mV at 200 MHz: the channel powers up into its working state | 0.9255 | 0.9988 | 1.042 | V/V | min 0.9, max 1.1 | transistors: pair from its extraction, other blocks schematic |
| model against transistors on magnitude gain at 200 MHz, both made at this corner | 1.164 | 1.434 | 4.039 | % | max 5 | model against transistors (extracted pair) |
| magnitude gain flatness 50 MHz to 1 GHz from the model | 0.1532 |  | 0.2803 | dB | max 1.5 | model |
| input-referred noise at 100 kHz baseband, an estimate from .noise with static switches | 44.03 | 44.03 | 44.03 | nV/rtHz | max 30 (stretch) | estimate from .noise, static switches, extracted pair |
| magnitude gain flatness 50 MHz to 2 GHz from the model | 0.158 | 0.5372 | 0.8757 | dB | max 1.5 (stretch) | model |
| I/Q ratio of the channels' gain from the detector outputs to the outputs at 100 kHz, process's gain code, fixed seeds, at typical | 0.9918 | 1.001 | 1.012 | V/V | min 0.98, max 1.02 | transistors: biquad, DAC and bias schematics |
| quadrature error of lockin_lo at the pair's pins, LO at 1 GHz and 50 MHz (clock 2 GHz and 100 MHz) | 0.0005116 | 0.002317 | 0.04599 | deg | max 0.5 | transistors: lockin_lo schematic driving the extracted pair, lockin_bias schematic |
| the same under mismatch, fixed seeds, at typical | 0.02601 | 0.9404 | 3.332 | deg | max 0.5 | transistors: lockin_lo schematic driving the extracted pair, lockin_bias schematic |
| crossing level of each LO pair at the pair's pins, the lower of the two, LO at 1 GHz and 50 MHz | 0.9462 | 0.9593 | 0.9775 | VDD | min 0.8 | transistors: lockin_lo schematic driving the extracted pair, lockin_bias schematic |
| change of the quadrature error with CKN 5 ps late and with CKP 5 ps late, the larger, LO at 1 GHz | 0.05736 | 0.05736 | 0.05736 | deg | max 0.25 | transistors: lockin_lo schematic driving the extracted pair, lockin_bias schematic |
| known answer: change of the quadrature error with the clock's crossings 255 and 245 ps apart (51 % duty), LO at 1 GHz | 1.677 | 1.677 | 1.677 | deg | min 1.5, max 2.1 | transistors: lockin_lo schematic driving the extracted pair, lockin_bias schematic |
| CKP rise after the retiming edge on which LOIP first rises, SYNCB released 40 ps after and 40 ps before each clock edge (2 GHz clock; 100 MHz at tt) | 2 | 2 | 2 | edges | min 2, max 2 | transistors: lockin_lo schematic driving the extracted pair, lockin_bias schematic |
| VDD current of lockin_lo at 1.2 V, 27 C, LO at 1 GHz driving the pair | 1.316 | 1.316 | 1.316 | mA | max 1.4 | transistors: lockin_lo schematic driving the extracted pair, lockin_bias schematic |
| VDD current of lockin_lo, LO at 1 GHz and at 200 MHz (printed) | 0.2307 | 0.7906 | 1.528 | mA | none (stretch) | transistors: lockin_lo schematic driving the extracted pair, lockin_bias schematic |
| clock-to-LO delay: CKP/CKN crossing to the LOIP/LOIN crossing it launches, LO at 1 GHz (printed) | 300.2 | 405.3 | 630.9 | ps | none (stretch) | transistors: lockin_lo schematic driving the extracted pair, lockin_bias schematic |
| magnitude gain of the internal-LO variant at 200 MHz, 20 mV, 2 phases, process's gain code, 1 us after the carrier starts | 0.9302 | 1.001 | 1.047 | V/V | min 0.9, max 1.1 | transistors: lockin_lo schematic, pair from its extraction, other blocks schematic |
| VDD current of the whole internal-LO variant at 1.2 V, 27 C, running at a 1 GHz LO (2 GHz clock), where lockin_lo draws most | 3.431 | 3.431 | 3.431 | mA | max 3.5 | transistors: lockin_lo schematic, pair from its extraction, other blocks schematic |
| VDD current of the whole internal-LO variant at 1.2 V, 27 C, running at 200 MHz (printed beside the 1 GHz row) | 2.311 | 2.311 | 2.311 | mA | none (stretch) | transistors: lockin_lo schematic, pair from its extraction, other blocks schematic |
| magnitude variation over 8 input phases at 1 GHz, 25 mV, LO from lockin_lo clocked at 2 GHz, detector outputs averaged over 200 LO cycles, zero-input outputs subtracted, +-% | 0.03046 | 0.03046 | 0.03668 | % | max 3 | transistors: extracted pair with its schematic load, LO from the lockin_lo schematic |
| conversion gain flatness of the extracted detector pair alone, 50 MHz to 1 GHz (max over min), loaded by its offset DACs and biquad inputs, bias from the bench | 0.3047 | 0.3047 | 0.3047 | dB | max 1.5 | transistors: extracted pair with its schematic load |

<!-- end of characteristics -->

## Curves

![magnitude gain against carrier frequency](datasheet_gain_frequency.png)

The gain against carrier frequency is shown relative to 200 MHz: the model at
each corner from 50 MHz to 2 GHz, and the transistors at tt at the flatness
bench's five frequencies (the pair on its extraction with its real load).
The bench steps at 25 ps; at half of it the pair's flatness read 0.29787 dB
against 0.30472 dB, about 0.009 dB of numerical error (README, Results).

![magnitude against input phase](datasheet_phase_1g.png)

The magnitude over the eight input phases at 1 GHz comes from the phase1g
bench at each corner, the pair on its extraction. The row's figure is the
larger of the spread (max - min)/(max + min) and the amplitude of the
magnitudes' 2phi component, so a quadrature error reads the same whatever
the pattern's rotation against the eight phases. The bench steps at
31.25 ps, an eighth of a quarter LO period, with chgtol 1e-13, so that each
I edge and its Q edge fall on the same places of the time grid. Each run of
this curve and of the phase_var rows was run again at half its step, and
the largest change of any of the eight magnitudes or of their 2phi
component, times 4/3, is its numerical error: 0.0086 % at tt, 0.0072 % at
ss_cold and 0.0091 % at ff_hot, and 0.0085-0.0266 % on the 8 samples, all
within 0.03 % (README, run of f211b0c; each window at h and h/2 in
doc/phase1g_steps.md).

![settling step](datasheet_settling.png)

![offset before and after trim](datasheet_offset.png)

![I/Q gain match](datasheet_iq_gain.png)

The I/Q gain match is the ratio of the two channels' gain from the detector
outputs to the outputs at 100 kHz (bench iq_gain: both biquads, both DACs
and lockin_bias at the process's codes, the detector outputs as R_L to VDD
with a 300 uA sink per side), on the 8 fixed-seed mismatch samples at tt.
It must lie within 2 % of 1.

## Trim

The gain code of each process and the nominal offset codes are found by
`make trim` at 1.2 V and 27 C and recorded in `trim/codes.toml`. A die's
offset codes are found by the same search with its own mismatch, as the
sign-off's offset bench does on each sample.

## Model

`lockin/model.py` is a model of the channel for the figures that the
transistor benches cannot afford (flatness at the slow and fast corners and
up to 2 GHz). It runs as the sign-off's bench `model` at each corner. Its
parameters come from block simulations at that corner, never from the
figure that it is compared with:

| part | equation | parameters from |
|---|---|---|
| input coupling | 1/H = a + j(w R_S C_g - 1/(w C_c R_b)) | .ac of the extracted pair through 50 ohm per side (C_c, C_g, the loss a), R_b from one rppd of its geometry |
| detector at low frequency | G_det = (4/pi)(R_L/R_D) x/(1+x), x = gm R_D/2 | gm of an RF device at the operating point, the rppd unit simulated at the corner, R_L and R_D counted in units from the netlist |
| degeneration bypass | (1+x)/(1 + x/(1 + j f/f_deg)) | .ac of the RF sources' share of the gate difference |
| LO commutation | sinc(f t_sw) | the I switches' steering time in a 1 GHz pair transient |
| RF pole | 1/sqrt(1 + (2 pi f tau)^2) | ratio of the pair's conversion gain at 1 GHz and 100 MHz (short transients) |
| biquad | H(s) = Gm1 Gm3 / (C^2 s^2 + C(GmQ+G1+G2) s + Gm2 Gm3 + (GmQ+G1) G2) | each OTA's Gm and the nodes' conductances in their bias, C from the .ac's -90 deg point |
| I/Q errors | gain and phase of each channel from input phases 0 and 90 deg | pair transients at 1 GHz |
| offset | DAC step times R_L referred to the input, residual half a step | the DAC's DC currents at codes 15 and 16 |
| LO feedthrough | output ripple at the LO harmonics times the biquad's H | zero-input pair transient at 100 MHz |
| noise | pair (.noise, folded by pi/2) and biquad referred to the input | .noise of the pair with static switches and of the biquad (an estimate) |

The magnitude gain at carrier f is the product of the input coupling, the
detector's gain with its droop and the biquad's DC gain. The bench then runs
the whole channel once on transistors at 200 MHz, 20 mV and phase 0, and
prints the model's error against it (model_err_pct, a magnitude), the
flatness from 50 MHz to 1 GHz and to 2 GHz, and every parameter.

<!-- model parameters: generated by doc/plot_datasheet.py; do not edit -->

Run: signoff run on commit f211b0c, 2026-12-25, bench model at each corner.

| parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| mag_transistors | 1.006 | 1.052 | 0.9348 |
| mag_model | 0.9914 | 1.009 | 0.9456 |
| model_err_pct | 1.434 | 4.039 | 1.164 |
| flatness_db | 0.2192 | 0.2803 | 0.1532 |
| flatness_2g_db | 0.5372 | 0.8757 | 0.158 |
| gm_rf_ms | 3.49 | 3.749 | 3.113 |
| x | 3.84 | 4.485 | 3.135 |
| r_unit_ohm | 400.1 | 434.9 | 366.1 |
| g_det0 | 0.3673 | 0.3786 | 0.351 |
| cc_pf | 3.99 | 4.387 | 3.593 |
| cg_pf | 0.1472 | 0.1473 | 0.1487 |
| rb_ohm | 4993 | 5437 | 4565 |
| f_hp_mhz | 7.696 | 6.448 | 9.307 |
| f_deg_ghz | 4.241 | 4.22 | 4.36 |
| t_switch_ps | 6.695 | 6.51 | 7.14 |
| tau_rf_ps | 23.34 | 2.93 | 34.03 |
| gm1_us | 708.2 | 815.1 | 605.8 |
| gm2_us | 236.7 | 281 | 196.6 |
| gm3_us | 236.7 | 281 | 196.6 |
| gmq_us | 289.3 | 343.5 | 240.3 |
| g1_us | 57.17 | 53.11 | 64.51 |
| g2_us | 11.02 | 10.4 | 12.19 |
| c_int_pf | 18.8 | 20.57 | 17.07 |
| bq_gain | 2.801 | 2.756 | 2.811 |
| bq_f0_mhz | 2.07 | 2.23 | 1.92 |
| bq_q | 0.6843 | 0.7083 | 0.6494 |
| iq_gain_err_pct | -0.02148 | -0.02721 | -0.003866 |
| iq_phase_err_deg | 0.06146 | 0.01717 | 0.02376 |
| phase_var_model_pct | 0.0547 | 0.02024 | 0.02082 |
| dac_step_mv | 1.865 | 1.917 | 1.833 |
| offset_residual_mv | 0.9325 | 0.9585 | 0.9164 |
| lo_feedthrough_uv | 0.01145 | 0.01077 | 0.01191 |
| noise_model_nv | 43.83 | 37.24 | 53.18 |

<!-- end of model parameters -->
