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

SIGNOFF_TABLE

Block figures at typical from the sizing checks (outside the sign-off; each
line names the command that made it, run on 2026-12-22):

| block | figure | value | run |
|---|---|---|---|
| detector pair | conversion gain, 200 MHz, from the RF pins (budget 0.367) | 0.3624 | `python3 sizing/check_psd_pair.py --corner tt` |
| detector pair | simulated / formula (4/pi)(R_L/R_D)x/(1+x), x from simulated gm (R1) | 1.014 (x = 3.81) | same |
| detector pair | flatness 50 MHz - 1 GHz | 0.128 dB | same |
| detector pair | supply current, LO at 200 MHz | 1.233 mA | same |
| biquad | DC gain at gain code 8 / -3 dB frequency / Q | 2.720 / 2.03 MHz / 0.729 | `python3 sizing/check_biquad.py tt` |
| biquad | gain at codes 0 and 15 | -8.8 % / +7.3 % | same |
| biquad | input-referred noise at 100 kHz | 12.8 nV/rtHz | same |
| offset DAC | step / worst DNL / difference at code 15 | 0.815 uA / ~1e-5 LSB / -7e-8 uA | `python3 sizing/check_dac_bias.py --corner tt` |
| bias | outputs / nominal; VCMREF - VDD; own current | 1.010-1.011; -0.2397 V; 24.2 uA | same |
| channel | gain code of tt, 1.2 V, 27 C: codes 8 / 9 / 10 | 0.98296 / 0.99360 / 1.00418 (code 10 kept) | `python3 trim/find_gain_code.py --process tt --codes 8,9,10` |
| channel | gain code of ss (wcs passives), 1.2 V, 27 C: codes 5 / 6 / 7 | 0.98107 / 0.99231 / 1.00351 (code 7 kept) | `python3 trim/find_gain_code.py --process ss --codes 5,6,7` |
| channel | gain code of ff (bcs passives), 1.2 V, 27 C: codes 12 / 13 / 14 | 0.99321 / 1.00322 / 1.01317 (code 13 kept) | `python3 trim/find_gain_code.py --process ff --codes 12,13,14` |
| channel | LO crossing at VDD/2 at ss_cold (R5), outside CI | see doc/failures.md | `python3 sizing/run_lo_crossing.py` |

### What was run and what was not

- Run: every bench of every row at tt, ss_cold and ff_hot and the
  mismatch samples, by `signoff run` in CI; the block sizing checks at
  typical (and once at ss_cold and ff_hot, figures in doc/failures.md);
  the R5 crossing run; the gain-code search at 1.2 V, 27 C for each of the
  three processes (tt 10, ss 7, ff 13, in `trim/codes.toml` with their runs).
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
