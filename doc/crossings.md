# Crossing runs

The locked corners pair each MOS corner with its own passives (ss with wcs
resistors and capacitors, ff with bcs) and put the low supply with the cold
end. Before the corners count as closed we run each block's shortest bench
once at the crossings that the specification's ranges allow, outside CI.
Every case runs at 1.08 V. Each case is trimmed with the gain code recorded
in trim/codes.inc for its MOS process (process_id tt 0, ss 1, ff 2). That
code was found at 1.2 V and 27 C with the process's own passives, so cases 3
and 4 show what a code keyed by the MOS corner cannot see (R3).

| case | MOS | passives | temperature | why |
|---|---|---|---|---|
| 1 | ss | wcs | -40 C | slow and cold, the headroom corner of the stacks (the locked corner ss_cold) |
| 2 | ff | bcs | 105 C | fast and hot at low supply; the channel case of review finding D4 |
| 3 | ss | bcs | 105 C | lowest trimmed gain |
| 4 | ff | wcs | -40 C | highest trimmed gain |

Cases 3 and 4 take the temperature end where the channel gain moves furthest
from the trimmed 1.0. The gain of the detector goes as x/(1+x) with
x = gm R_D/2 (about 3.8), and the bcs resistors are 10 % below typical and
the wcs ones 10 % above (234 and 286 against 260 ohm/sq). The ss code was
set with wcs resistors, so bcs resistors lower x and the gain. Heat lowers gm
at the fixed tail current and lowers the gain further (about 6.5 % from 27 C
to 105 C, D4), so 105 C is the end that hurts. The ff code was set with bcs
resistors, so wcs resistors raise the gain, and cold raises gm on top. At the
other ends the two effects partly cancel. The headroom of the stacks is worst
at ss and -40 C with wcs loads, which is case 1.

The channel bench (benches/channel.sp) runs at every case at input phase 0.
Its run at case 2 is the point of D4 (ff, bcs, 1.08 V, 105 C), where the
schematic read 0.934. The detector pair runs its operating-point bench and
its conversion at 200 MHz (input phases 0 and 180 deg, so offset cancels). The
operating-point bench probes devices by their schematic names, so its run
folder holds a copy of the merged extraction in which those devices carry the
schematic's names and drain and source order. The copy is matched by nets
and fails when a device does not match exactly one.

A run that ends with an error, prints no figure or, for the biquad, DAC and
bias benches, falls back to a transient operating point is shown as failed.
Figures outside a row of the specification are marked "outside". A reference
marked "plan" or "budget" is a sizing target, given for comparison only.
Misses found here, with their causes, are kept in doc/failures.md.

<!-- Everything below this line is written by sizing/run_crossings.py. -->

## Results

Written by `python3 sizing/run_crossings.py` on 2026-12-23, from commit 278fef6 with uncommitted changes. The run folders are build/crossings/CASE/BENCH_RUN/. 40 ngspice runs, three at a time on one thread each, took 10.7 min of CPU (user and system) and 3.6 min of wall time.

The detector pair is simulated from build/merged/lockin_psd_pair.spice (its extraction, fingers merged). The other blocks are schematics with estimated wire loads.

| case | MOS | resistors and capacitors | VDD (V) | temperature (C) | gain code (view) | what |
|---|---|---|---|---|---|---|
| tt | tt | typ | 1.2 | 27 | 10 (schematic) | typical, for comparison |
| 1 | ss | wcs | 1.08 | -40 | 7 (schematic) | slow and cold |
| 2 | ff | bcs | 1.08 | 105 | 13 (schematic) | fast and hot at low supply (the channel case of D4) |
| 3 | ss | bcs | 1.08 | 105 | 7 (schematic) | slow transistors, low resistors, hot |
| 4 | ff | wcs | 1.08 | -40 | 13 (schematic) | fast transistors, high resistors, cold |

Note that trim/codes.inc does not hold the extracted view's gain codes alone, so the channel runs use the codes named above.

### Detector pair (lockin_psd_pair, extracted, fingers merged)

| figure | meaning | reference | tt | 1 | 2 | 3 | 4 |
|---|---|---|---|---|---|---|---|
| idd_static_ma | supply current, LO static (mA) |  | 1.239 | 1.222 | 1.254 | 1.231 | 1.235 |
| out_cm | output common mode (V) |  | 0.9573 | 0.8193 | 0.8551 | 0.859 | 0.8166 |
| vcmrf | replica VCMRF (V) |  | 0.8118 | 0.8817 | 0.6961 | 0.793 | 0.794 |
| tail_margin | tail Vds - Vdsat (V) | above 0 (saturated) | 0.0993 | 0.1009 | 0.04623 | 0.01835 | 0.1316 |
| rf_margin | RF device Vds - Vdsat (V) | above 0 (saturated) | 0.2226 | 0.08231 | 0.1812 | 0.1181 | 0.142 |
| sw_margin | switch Vds - Vdsat, LO static (V) | above 0 (saturated) | 0.1441 | 0.2152 | 0.04043 | 0.1447 | 0.1142 |
| pmos_margin | replica PMOS Vds - Vdsat (V) | above 0 (saturated) | 0.2332 | 0.07096 | 0.2014 | 0.1032 | 0.1581 |
| rf_gm_ms | RF device gm (mS) |  | 3.467 | 3.752 | 3.059 | 2.975 | 3.865 |
| x | gm R_D/2 | about 3 (R1) | 3.814 | 4.488 | 3.08 | 2.995 | 4.585 |
| conv_gain_200m | conversion gain at 200 MHz, 2.5 mV, I | 0.367 (budget) | 0.3556 | 0.3766 | 0.3291 | 0.3323 | 0.3791 |
| conv_mag_200m | the same, sqrt(I^2+Q^2) |  | 0.3567 | 0.3778 | 0.3301 | 0.3332 | 0.3803 |
| idd_running_ma | supply current, LO at 200 MHz (mA) |  | 1.239 | 1.222 | 1.254 | 1.231 | 1.235 |
| tailvds_min | tail Vds, lowest over the LO cycle (V) |  | 0.2634 | 0.2377 | 0.2467 | 0.2204 | 0.2676 |
| rfvds_min | RF device Vds, lowest over the LO cycle (V) |  | 0.3423 | 0.1901 | 0.333 | 0.2699 | 0.2493 |

### Biquad (lockin_biquad with lockin_ota and lockin_cmfb), biquad_ac.sp

| figure | meaning | reference | tt | 1 | 2 | 3 | 4 |
|---|---|---|---|---|---|---|---|
| node1_cm_err_mv | node 1 common mode - VCMREF (mV) |  | 0.2957 | 0.3366 | 0.1233 | 0.03703 | 0.4882 |
| out_cm_err_mv | output common mode - VCMREF (mV) |  | 0.3126 | 0.3317 | 0.1853 | 0.06075 | 0.5052 |
| idd_ua | supply current (uA) |  | 322.4 | 306.4 | 322 | 312.2 | 319.6 |
| gain_code8 | DC gain, IBG at code 8 | 2.73 (plan) | 2.72 | 2.757 | 2.674 | 2.679 | 2.751 |
| f3db_hz | -3 dB frequency (Hz) | 2e6 (plan) | 2.025e+06 | 2.25e+06 | 1.762e+06 | 1.689e+06 | 2.356e+06 |
| peaking_db | peaking (dB) |  | -8.686e-07 | 0.0009293 | 0 | 0 | 0.0001824 |
| q | Q | 0.707 (plan) | 0.7286 | 0.7502 | 0.7053 | 0.7052 | 0.7497 |
| span_low_pct | gain at code 0 against code 8 (%) | -12 (plan) | -8.818 | -8.897 | -8.818 | -8.869 | -8.833 |
| span_high_pct | gain at code 15 against code 8 (%) | +12 (plan) | 7.345 | 7.407 | 7.341 | 7.388 | 7.35 |

### Offset DAC (lockin_dac), dac_dc.sp

| figure | meaning | reference | tt | 1 | 2 | 3 | 4 |
|---|---|---|---|---|---|---|---|
| step_ua | differential step (uA) | 0.8 (two 0.4 uA units) | 0.8152 | 0.8064 | 0.8202 | 0.8109 | 0.8166 |
| code15_diff_ua | difference at code 15 (uA) | 0 | -7.104e-08 | 2.826e-08 | 1.948e-06 | 8.722e-07 | 3.824e-07 |
| idiff_c00 | difference at code 0 (uA) |  | -12.23 | -12.1 | -12.3 | -12.16 | -12.25 |
| idiff_c31 | difference at code 31 (uA) |  | 13.04 | 12.9 | 13.12 | 12.97 | 13.07 |
| dnl_worst_abs_lsb | worst DNL (LSB) |  | 8.376e-06 | 1.392e-07 | 2.588e-06 | 1.536e-06 | 5.021e-07 |
| dnl_carry_lsb | DNL at the 01111/10000 carry (LSB) |  | 8.19e-06 | -5.387e-08 | -2.588e-06 | -1.536e-06 | -5.021e-07 |
| icm_ua | common-mode sink (uA) |  | 6.522 | 6.451 | 6.562 | 6.487 | 6.533 |
| b4_bottom_margin | bit 4 bottom Vds - Vdsat, code 31, held near 0 by the self-cascode (V) |  | -0.01999 | -0.01998 | -0.02656 | -0.0223 | -0.0251 |
| b4_top_vds_minus_vdss | bit 4 self-cascode top Vds - Vdsat (V) | above 0 (saturated) | 0.5407 | 0.3953 | 0.4596 | 0.3602 | 0.5054 |
| b4_switch_vds | bit 4 switch Vds (V) |  | 0.1601 | 0.2381 | 0.06335 | 0.1569 | 0.1337 |

### Bias (lockin_bias), bias_dc.sp

| figure | meaning | reference | tt | 1 | 2 | 3 | 4 |
|---|---|---|---|---|---|---|---|
| ratio_ibpsd | IBPSD / 10 uA | 1 | 1.011 | 0.999 | 1.012 | 1.002 | 1.01 |
| ratio_ibui | IBUI / 2 uA | 1 | 1.011 | 0.9992 | 1.013 | 1.002 | 1.011 |
| ratio_ibfi | IBFI / 10 uA | 1 | 1.011 | 0.999 | 1.012 | 1.002 | 1.01 |
| ratio_ibgi_c8 | IBGI at code 8 / nominal | 1 | 1.01 | 0.9984 | 1.012 | 1.001 | 1.01 |
| vcmref_minus_vdd | VCMREF - VDD (V) | -0.24 (load drop) | -0.2397 | -0.2602 | -0.2193 | -0.2189 | -0.2606 |
| idd_own_ua | own supply current (uA) |  | 24.19 | 24.07 | 24.22 | 24.11 | 24.16 |
| ibg_ratio_c0 | IBG at code 0 / 10 uA |  | 0.8896 | 0.8793 | 0.8914 | 0.8817 | 0.8891 |
| ibg_ratio_c15 | IBG at code 15 / 10 uA |  | 1.131 | 1.118 | 1.133 | 1.121 | 1.13 |
| ibg_step_min_pct | smallest code step (%) |  | 1.596 | 1.569 | 1.609 | 1.579 | 1.592 |
| ibg_step_max_pct | largest code step (%) |  | 1.612 | 1.593 | 1.617 | 1.598 | 1.611 |
| ibg_monotonic | monotonic over the codes (1 yes) | 1 | 1 | 1 | 1 | 1 | 1 |

### Bias start-up (lockin_bias with both lockin_dac), bias_startup.sp

| figure | meaning | reference | tt | 1 | 2 | 3 | 4 |
|---|---|---|---|---|---|---|---|
| ibpsd_2us_ua | IBPSD 1 us after the ramp (uA) | 10 | 10.11 | 9.99 | 10.12 | 10.02 | 10.1 |
| ibgi_2us_ua | IBGI at code 8 (uA) |  | 10.18 | 10.06 | 10.2 | 10.09 | 10.18 |
| ibui_2us_ua | IBUI (uA) | 2 | 2.024 | 2.001 | 2.027 | 2.007 | 2.023 |
| daci_diff_2us_ua | DAC I difference at code 15 (uA) | 0 | 1e-06 | 0 | 3e-06 | 1e-06 | 1e-06 |
| vcmref_minus_vdd_2us | VCMREF - VDD (V) |  | -0.2397 | -0.2602 | -0.2193 | -0.2189 | -0.2606 |
| startup_dev_worst_pct | worst output at 2 us against 3 us (%) |  | 0 | 0 | 0 | 0 | 0 |

### Channel (channel.sp, input phase 0, gain code of the MOS process)

| figure | meaning | reference | tt | 1 | 2 | 3 | 4 |
|---|---|---|---|---|---|---|---|
| mag_gain | magnitude gain at 200 MHz | 0.9 to 1.1 (row mag_gain) | 0.9968 | 1.041 | 0.9257 | **0.8783 outside** | **1.117 outside** |
| idd_ma | supply current (mA) | at most 3.5 (row supply_current, at tt only) | 2.027 | 1.94 | 2.061 | 1.971 | 2.027 |

### Runs

Every run ended normally and printed its figures.

CPU time of each run (s):

| bench run | tt | 1 | 2 | 3 | 4 |
|---|---|---|---|---|---|
| psd_pair op | 0.5 | 0.3 | 0.3 | 0.2 | 0.2 |
| psd_pair tran_0 | 11.4 | 11.8 | 10.9 | 10.8 | 11.3 |
| psd_pair tran_180 | 13.1 | 11.9 | 12.2 | 10.9 | 11.0 |
| biquad ac | 0.4 | 0.5 | 0.5 | 0.5 | 0.6 |
| dac dc | 0.3 | 0.3 | 0.4 | 0.3 | 0.3 |
| bias dc | 0.3 | 0.4 | 0.4 | 0.3 | 0.4 |
| bias_startup tran | 0.7 | 0.8 | 0.7 | 0.7 | 0.7 |
| channel channel | 98.0 | 107.0 | 104.6 | 105.0 | 101.6 |
