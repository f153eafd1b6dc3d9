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
VDD 1.08-1.32 V, -40..105 C. This is release 0.1: every block on
transistors, first cuts at typical, every bench written.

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

All figures are from transistor-level simulation of the schematics with
estimated junction areas and wire loads (no layout yet: release 0.2 draws the
detector pair). Rows of the locked limits, as `signoff run` judged them:

Run: `.ci/run` (its `signoff run signoff/lockin.toml`) on a clean clone of commit f0e673f, 2026-12-23, 8 cores; verdict `SIGNOFF FAIL: offset_i missed and not yet listed as pending`; wall time about 48 min (spec 2323 s, faults 231 s). Values are the worst over the corners and samples each row names; "schematic" means the cells' SPICE with estimated parasitics.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole channel recovers 20 mV at 200 MHz through 50 ohm, each of 8 input phases, at typical | at least 0.9, at most 1.1 | 1.0042 | V/V | tt phase=0 | 1.0008 | 1.0042 | met on the schematic |
| magnitude gain sqrt(I2+Q2)/Vin at 200 MHz, after trim, 1 us after the carrier starts, 8 phases, extracted detector pair | at least 0.9, at most 1.1 | 0.9332 | V/V | ff_hot phase=225 | 0.9332 | 1.048 | met on the schematic |
| VDD current of the whole channel at 1.2 V, 27 C, running at 200 MHz | at most 3.5 | 2.0274 | mA | tt phase=45 | 2.0274 | 2.0274 | met on the schematic |
| magnitude variation over 8 input phases at 1 GHz, 25 mV, detector outputs averaged over 200 LO cycles, zero-input outputs subtracted, +-% | at most 3 | 0.018867 | % | ss_cold | 0.0039742 | 0.018867 | met on the schematic |
| the same under mismatch, fixed seeds, at typical | at most 3 | 0.64499 | % | tt sample 3 | 0.11427 | 0.64499 | met on the schematic |
| magnitude gain flatness 50 MHz to 1 GHz (max over min), extracted detector pair | at most 1.5 | 0.13332 | dB | tt | 0.13332 | 0.13332 | met on the schematic |
| I channel output offset referred to input, after the offset trim search at 27 C | at most 2 | 2.0257 | mV | tt sample 6 | 0.45298 | 2.0257 | missed on the schematic |
| Q channel output offset referred to input, after the offset trim search at 27 C | at most 2 | 1.6032 | mV | tt sample 7 | 0.37998 | 1.6032 | met on the schematic |
| I channel offset referred to input before trim (spread printed) | no limit | 4.2417 | mV | tt, sigma of 8 samples | 4.2417 | 4.2417 | measured on the schematic (stretch) |
| Q channel offset referred to input before trim (spread printed) | no limit | 5.1612 | mV | tt, sigma of 8 samples | 5.1612 | 5.1612 | measured on the schematic (stretch) |
| magnitude gain at 25 mV differential peak against the gain at 2.5 mV, 200 MHz | at most 3 | 0.90557 | % | ss_cold | 0.28196 | 0.90557 | met on the schematic |
| settling of the magnitude to 1% of the step after a 10 to 25 mV step on a 50 MHz carrier | at most 1 | 0.54357 | us | ff_hot | 0.48342 | 0.54357 | met on the schematic |
| phase margin of every common-mode feedback loop | at least 60 | 68.487 | deg | ss_cold | 68.487 | 75.186 | met on the schematic |
| magnitude gain 2 us after a 1 us supply ramp, 20 mV at 200 MHz: the channel powers up into its working state | at least 0.9, at most 1.1 | 0.93332 | V/V | ff_hot | 0.93332 | 1.0417 | met on the schematic |
| model against transistors on magnitude gain at 200 MHz, both made at this corner | at most 5 |  | % |  |  |  | not measured |
| magnitude gain flatness 50 MHz to 1 GHz from the model | at most 1.5 |  | dB |  |  |  | not measured |
| input-referred noise at 100 kHz baseband, an estimate from .noise with static switches | at most 30 | 43.754 | nV/rtHz | tt | 43.754 | 43.754 | missed on the schematic (stretch) |
| magnitude gain flatness 50 MHz to 2 GHz from the model | at most 1.5 |  | dB |  |  |  | not measured (stretch) |

After that run, the missed row offset_i (2.026 mV at tt sample 6, against
2 mV; doc/failures.md) was added to `signoff/pending` with its best figure;
the whole of CI was not run again after that change, which touches only the
pending list and the documents. Attempt 2 of the offset bench meets the row at
1.198 mV (offset_q 1.323 mV), both at tt with the 8 mismatch samples, and the
row is off the pending list (doc/failures.md, offset trim). The planted faults `cmfb_miller_small` and
`q_vcmref_grounded` were both caught (faults: 2 of 2 passed).

CPU time of that CI run (R9): about 48 minutes wall on 8 cores, against the
aim of 30. phase1g dominates: 11 runs of about 20 minutes each (230,000
timepoints of the whole channel at 1 GHz); cutting its load to the
architecture's smaller circuit is the next step.

![channel magnitude after the 10 -> 25 mV step](doc/settling_tt.png)

`doc/settling_tt.png` is made by `python3 doc/plot_settling.py` from the
settling run (tt) of that CI run.

Block figures at typical from the sizing checks (outside the sign-off; each
line names the command that made it, run on 2026-12-22 and 2026-12-23; the
biquad, DAC and bias cells have not changed since their runs):

| block | figure | value | run |
|---|---|---|---|
| detector pair | conversion gain, 200 MHz, from the RF pins (budget 0.367) | 0.3592 | `python3 sizing/check_psd_pair.py --corner tt --only op,gain,flat` on commit d453f24's cells |
| detector pair | simulated / formula (4/pi)(R_L/R_D)x/(1+x), x from simulated gm (R1) | 1.005 (x = 3.81) | same |
| detector pair | flatness 50 MHz - 1 GHz | 0.131 dB | same |
| detector pair | supply current, LO at 200 MHz | 1.239 mA | same |
| biquad | DC gain at gain code 8 / -3 dB frequency / Q | 2.763 / 2.02 MHz / 0.728 | benches/block/biquad_ac.sp at tt (the ac bench of `python3 sizing/check_biquad.py tt`), IBG 0.84 + 0.024 k |
| biquad | gain at codes 0 and 15 | -13.1 % / +10.6 % | same |
| biquad | input-referred noise at 100 kHz | 12.8 nV/rtHz | same |
| offset DAC | step / worst DNL / difference at code 15 | 0.815 uA / ~1e-5 LSB / -7e-8 uA | `python3 sizing/check_dac_bias.py --corner tt` |
| bias | outputs / nominal; VCMREF - VDD; own current | 1.010-1.011; -0.2397 V; 26.2 uA | `python3 sizing/check_dac_bias.py bias_dc --corner tt` |
| bias | IBG at codes 0 / 8 / 15, of 10 uA; step | 0.849 / 1.042 / 1.211; 2.38-2.42 % | same |
| channel | gain code of tt, 1.2 V, 27 C: codes 7 / 8 / 9 | 0.98294 / 0.99867 / 1.01448 (code 8 kept) | `python3 trim/find_gain_code.py --view schematic --process tt --codes 7,8,9 --jobs 3` |
| channel | gain code of ss (wcs passives), 1.2 V, 27 C: codes 5 / 6 / 7 | 0.98093 / 0.99777 / 1.01448 (code 6 kept) | `python3 trim/find_gain_code.py --view schematic --process ss --codes 5,6,7 --jobs 3` |
| channel | gain code of ff (bcs passives), 1.2 V, 27 C: codes 9 / 10 / 11 | 0.98299 / 0.99806 / 1.01302 (code 10 kept) | `python3 trim/find_gain_code.py --view schematic --process ff --codes 9,10,11 --jobs 3` |
| channel | LO crossing at VDD/2 at ss_cold (R5), outside CI | see doc/failures.md | `python3 sizing/run_lo_crossing.py`, before the replica change of f0e673f |

### What was run and what was not

- Run: every bench of every row at tt, ss_cold and ff_hot and the
  mismatch samples, by `signoff run` in CI; the block sizing checks at
  typical (and once at ss_cold and ff_hot, figures in doc/failures.md);
  the R5 crossing run; the gain-code search at 1.2 V, 27 C for each of the
  three processes (schematic: tt 8, ss 6, ff 10, in `trim/codes.toml` with their runs).
- Not run: the crossing runs of the corners (ss with bcs passives at 105 C, ff with wcs at -40 C); any
  layout, DRC, LVS or extraction (the detector pair is drawn in release
  0.2, and until then every figure is the schematic's: review case C3); the
  model, its rows and its fault (release 0.3); the production trim
  procedure as a make target (release 0.3); the datasheet (release 0.3).
- Estimates: the noise row is an estimate from .noise with static
  switches (ngspice has no periodic noise analysis), referred as R8 says;
  it is a stretch row and gates nothing.
- The IP has no logic in releases 0.1-0.3 (trim codes are static inputs
  from the host's register), so no logic fault and no logic flow apply.
- Everything still open is in `signoff/pending`, which CI prints.

## Commands

- `make` runs the channel at typical (eight input phases) through the
  sign-off's simulator and prints its figures.
- `make test` is the test command, also CI's (`.ci/run` installs what it
  needs and calls it): the project's own tests (pytest), the list of open
  items `signoff/pending`, then `signoff run` on each configuration in
  `signoff/`.
- `make tables` rebuilds the gm/ID tables; `make codes` writes
  `trim/codes.inc` from `trim/codes.toml`; `make blocks` runs each block's
  sizing check at typical outside the sign-off.

The project needs the tool `signoff` (on PATH on this machine kind; it is
not part of this repository), ngspice 45 and the IHP SG13G2 kit under
`$PDK_ROOT`. `signoff run` ends with one verdict line, and only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list `signoff/pending`, which CI prints; this
release ends OPEN.

## Layout of the repository

| folder | what |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a file, sizes' reasons beside the devices: `lockin_psd_pair`, `lockin_ota`, `lockin_cmfb`, `lockin_biquad` (parent), `lockin_dac`, `lockin_bias`, `lockin_top` (parent) |
| `benches/` | plain ngspice decks of the sign-off's rows; `benches/include/` the LO (R5), carrier and channel fixtures; `benches/block/` block benches used by the sizing checks |
| `sizing/` | gm/ID tables from ngspice sweeps (`gmid_tables.py`, generated `tables/`), look-up (`gmid.py`), per-block sizing (`size_*.py`) and checks (`check_*.py`) |
| `lockin/` | product code: measurement (`measure.py`, `post.py`), offset trim search (`trim.py`, `offset_bench.py`), noise referral (`noise.py`), a plain ngspice runner (`ngspice.py`) |
| `trim/` | gain trim codes per process (`codes.toml`) and the generated `codes.inc` |
| `signoff/` | `lockin.toml` (cells, benches), the locked `lockin.limits.toml`, `pending` |
| `doc/` | `design_review.rst` (review findings and the run covering each), `failures.md` |
| `tests/` | tests of the project's own code; `tests/cases/` inputs it writes |
