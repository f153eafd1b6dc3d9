# lockin_lo quadrature loop: design study

Release 0.6 puts a loop around lockin_lo that measures the quadrature error on
the LO pins and corrects it early in the path. This note holds the loop's
plan and the actuator measurements made so far. The loop is not built yet,
so the rows that judge it are listed in `signoff/pending`.

## Actuator

The LO pin edges all start from falling latch outputs: LOIP rises when q1b
falls and LOIN rises when q1 falls, and likewise for the Q latch. A footer
device under each latch's NMOS data stacks, gated by a control voltage,
therefore moves every I edge (footer on vx) or every Q edge (footer on vy)
and adds no switched capacitance, so it costs no supply current.

The table comes from `python3 sizing/size_lo_loop.py --jobs 6` on a8025ef's
cell and lo bench (mode 0, 2 GHz clock, extracted pair, nominal devices,
2026-12-24). The Q footer's gate is held at 0.8 V and the I footer's gate
is swept, so a positive reading means the I path got faster than the Q path.

| footer W | corner | I footer gate, V | quadrature, deg | clock-to-LO delay, ps |
|---|---|---|---|---|
| 4u | tt | 0.6 | -37.63 | 542 |
| 4u | tt | 0.7 | -10.08 | 466 |
| 4u | tt | 0.8 | -0.00 | 438 |
| 4u | tt | 1.0 | +5.30 | 423 |
| 4u | tt | 1.2 | +6.89 | 418 |
| 4u | ss_cold | 0.8 | +0.08 | 702 |
| 4u | ss_cold | 1.0 | +16.82 | 656 |
| 4u | ss_cold | 1.08 | +18.82 | 651 |
| 8u | tt | 0.6 | -15.81 | 464 |
| 8u | tt | 0.7 | -3.12 | 428 |
| 8u | tt | 0.8 | +0.05 | 419 |
| 8u | tt | 1.0 | +2.00 | 413 |
| 8u | tt | 1.2 | +2.70 | 411 |
| 8u | ss_cold | 0.7 | -12.76 | 691 |
| 8u | ss_cold | 0.8 | +0.03 | 657 |
| 8u | ss_cold | 1.0 | +5.58 | 642 |
| 8u | ss_cold | 1.08 | +6.39 | 640 |

The supply current does not move with the control (1.313-1.317 mA at tt,
1.131-1.137 mA at ss_cold for 8u). A 2u footer stops the divider at ss_cold
at every gate voltage, and 4u and 8u lose a steady LO at ss_cold below
0.8 V and 0.7 V. So the footer must sit in parallel with a fixed part, or
its common-mode voltage must be held well above the NMOS threshold at every
corner. Around 0.75 V an 8u footer gives about 30 deg/V at tt (about
80 ps/V at 1 GHz) for one side alone, and the differential control moves
both sides. The range needed is +-40 ps at ss_cold (sample 6 of lo_quad_mc
needs about 27 ps), which 8u covers with the control within +-0.3 V of the
centre.

## Detector and integrator

A plain XOR of the I and Q pairs has a duty of exactly 1/2 + 2E/T for a
quadrature error E (in seconds, on the pairs' fundamentals), but the
complementary XOR gate on the overlapping pins is forced low during every
overlap, which shortens its high time by about one overlap per period. A
second gate with the Q pins exchanged (the XNOR) loses the same time. The
plan pumps up while the first gate is high and down while the second is
high, so the overlaps cancel and the systematic asymmetry of the gate
topology cancels with them. Only random mismatch between the two gates
remains, which has to be shown small on the samples at every corner.

A differential charge pump (one source and one sink, steered between the
two integrator nodes vx and vy) has no offset from a source-to-sink current
mismatch, since that mismatch moves only the common mode. Its common mode
is held by the sink devices, whose gates sit on vx and vy.

A pump of fixed current cannot serve the whole clock range: its ripple on
the integrator is I T / (4 C), while its gain per LO period is 8 I K / C
with K the actuator's ps/V. For a gain of 0.3 per period at 1 GHz and
K = 150 ps/V, the ripple at a 50 MHz LO is 1.25 V. The pump current is
therefore taken from the clock through a switched capacitor, so that the
charge per period, the ripple and the gain per period in degrees stay
fixed. Its gain per period then falls with frequency, but the open-loop
error in degrees falls the same way: with a gain of 0.5 per period at
1 GHz, the worst error left 20 LO periods after the release is about
0.36 deg at a 100 MHz LO on ss_cold's worst sample. A pump current taken
from the clock also stops with it, which holds the integrator while the
clock is stopped. While hold is high, a switch between vx and vy resets
the control to the centre, where the loop reads as the open-loop LO.

## First cut

A first cut with this detector and pump, and a fixed 4u footer beside a
16u controlled one, did not acquire (doc/failures.md, LO generator 13).
The detector read the quadrature with the right sign at tt, but the fixed
footer left the actuator with about 3 deg/V, the control's common mode
collapsed at ss_cold, and the loop added 75 uA to lockin_lo.

## Not built yet

The detector gates, the pump and its switched-capacitor current, the
reset switch and the footers are not in cells/lockin_lo.spice. The rows
lo_quad_mc, lo_quad_mc_corners, lo_quad_mc_open, lo_start and the
actuator-end supply rows, and the loop's planted fault, come with the loop
and stand in `signoff/pending` until then.
