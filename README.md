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

RESULTS_TABLE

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
