# Crossing runs

The locked corners pair each MOS corner with its own passives (ss with wcs
resistors and capacitors, ff with bcs) and put the low supply with the cold
end. Before the corners count as closed we run each block's shortest bench
once at the crossings that the specification's ranges allow, outside CI.
Every case runs at 1.08 V. Each case is trimmed with the gain code that
trim/codes.inc holds for its own process, a MOS corner with its resistor and
capacitor corners, found at 1.2 V and 27 C as a die is trimmed (R3). Cases 1
and 2 take the processes of the locked corners (process_id 1 and 2). Cases 3
and 4 are processes of their own, ss with bcs passives (process_id 3) and ff
with wcs passives (process_id 4), which no locked corner names.

| case | MOS | passives | temperature | why |
|---|---|---|---|---|
| 1 | ss | wcs | -40 C | slow and cold, the headroom corner of the stacks (the locked corner ss_cold) |
| 2 | ff | bcs | 105 C | fast and hot at low supply; the channel case of review finding D4 |
| 3 | ss | bcs | 105 C | lowest x, hot (R3) |
| 4 | ff | wcs | -40 C | highest x, cold (R3) |

Cases 3 and 4 are the crossings of R3. The gain of the detector goes as
x/(1+x) with x = gm R_D/2 (about 3.8), and the bcs resistors are 10 % below
typical and the wcs ones 10 % above (234 and 286 against 260 ohm/sq). A code
found with the case's own passives takes out the R_D part of x at 27 C, and
what is left at the case is the slope over temperature and supply. Heat
lowers gm at the fixed tail current and with it the gain (about 6.5 % from
27 C to 105 C, D4), and cold raises both. So ss with bcs passives runs hot
and ff with wcs passives runs cold, which gives the lowest and the highest x
of the cases. The headroom of the stacks is worst at ss and -40 C with wcs
loads, which is case 1.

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

Written by `python3 sizing/run_crossings.py` on 2026-12-23, from commit 9aca2b8 with uncommitted changes. The run folders are build/crossings/CASE/BENCH_RUN/. 40 ngspice runs, three at a time on one thread each, took 11.8 min of CPU (user and system) and 4.1 min of wall time.

The detector pair is simulated from build/merged/lockin_psd_pair.spice (its extraction, fingers merged). The other blocks are schematics with estimated wire loads.

| case | MOS | resistors and capacitors | VDD (V) | temperature (C) | process_id | gain code (view) | what |
|---|---|---|---|---|---|---|---|
| tt | tt | typ | 1.2 | 27 | 0 | 9 (extracted) | typical, for comparison |
| 1 | ss | wcs | 1.08 | -40 | 1 | 7 (extracted) | slow and cold |
| 2 | ff | bcs | 1.08 | 105 | 2 | 11 (extracted) | fast and hot at low supply (the channel case of D4) |
| 3 | ss | bcs | 1.08 | 105 | 3 | 11 (extracted) | slow transistors, low resistors, hot |
| 4 | ff | wcs | 1.08 | -40 | 4 | 7 (extracted) | fast transistors, high resistors, cold |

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
| node1_cm_err_mv | node 1 common mode - VCMREF (mV) |  | 0.2337 | 0.2887 | 0.03828 | -0.04754 | 0.4391 |
| out_cm_err_mv | output common mode - VCMREF (mV) |  | 0.3127 | 0.3318 | 0.1853 | 0.06084 | 0.5053 |
| idd_ua | supply current (uA) |  | 325.5 | 309.4 | 325.1 | 315.2 | 322.7 |
| gain_code8 | DC gain, IBG at code 8 | 2.73 (plan) | 2.763 | 2.801 | 2.717 | 2.723 | 2.795 |
| f3db_hz | -3 dB frequency (Hz) | 2e6 (plan) | 2.022e+06 | 2.247e+06 | 1.758e+06 | 1.686e+06 | 2.353e+06 |
| peaking_db | peaking (dB) |  | 0 | 0.0006427 | 0 | 0 | 6.949e-05 |
| q | Q | 0.707 (plan) | 0.7277 | 0.7494 | 0.7041 | 0.7041 | 0.7488 |
| span_low_pct | gain at code 0 against code 8 (%) | -12 (plan) | -13.07 | -13.19 | -13.07 | -13.14 | -13.09 |
| span_high_pct | gain at code 15 against code 8 (%) | +12 (plan) | 10.63 | 10.72 | 10.63 | 10.7 | 10.64 |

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
| ratio_ibgi_c8 | IBGI at code 8 / nominal | 1 | 1.01 | 0.9978 | 1.012 | 1.001 | 1.009 |
| vcmref_minus_vdd | VCMREF - VDD (V) | -0.24 (load drop) | -0.2397 | -0.2602 | -0.2193 | -0.2189 | -0.2606 |
| idd_own_ua | own supply current (uA) |  | 26.2 | 26.07 | 26.24 | 26.11 | 26.17 |
| ibg_ratio_c0 | IBG at code 0 / 10 uA |  | 0.8492 | 0.8395 | 0.8509 | 0.8418 | 0.8488 |
| ibg_ratio_c15 | IBG at code 15 / 10 uA |  | 1.211 | 1.197 | 1.214 | 1.2 | 1.21 |
| ibg_step_min_pct | smallest code step (%) |  | 2.385 | 2.338 | 2.403 | 2.352 | 2.376 |
| ibg_step_max_pct | largest code step (%) |  | 2.418 | 2.388 | 2.421 | 2.396 | 2.416 |
| ibg_monotonic | monotonic over the codes (1 yes) | 1 | 1 | 1 | 1 | 1 | 1 |

### Bias start-up (lockin_bias with both lockin_dac), bias_startup.sp

| figure | meaning | reference | tt | 1 | 2 | 3 | 4 |
|---|---|---|---|---|---|---|---|
| ibpsd_2us_ua | IBPSD 1 us after the ramp (uA) | 10 | 10.11 | 9.99 | 10.12 | 10.02 | 10.1 |
| ibgi_2us_ua | IBGI at code 8 (uA) |  | 10.42 | 10.3 | 10.44 | 10.33 | 10.41 |
| ibui_2us_ua | IBUI (uA) | 2 | 2.024 | 2.001 | 2.027 | 2.007 | 2.023 |
| daci_diff_2us_ua | DAC I difference at code 15 (uA) | 0 | 1e-06 | 0 | 4e-06 | 1e-06 | 0 |
| vcmref_minus_vdd_2us | VCMREF - VDD (V) |  | -0.2397 | -0.2602 | -0.2193 | -0.2189 | -0.2606 |
| startup_dev_worst_pct | worst output at 2 us against 3 us (%) |  | 0 | 0 | 0 | 0 | 0 |

### Channel (channel.sp, input phase 0, gain code of the case's process)

| figure | meaning | reference | tt | 1 | 2 | 3 | 4 |
|---|---|---|---|---|---|---|---|
| mag_gain | magnitude gain at 200 MHz | 0.9 to 1.1 (row mag_gain) | 1.007 | 1.053 | 0.9347 | 0.9441 | 1.059 |
| idd_ma | supply current (mA) | at most 3.5 (row supply_current, at tt only) | 2.034 | 1.946 | 2.067 | 2.004 | 2.007 |

### Runs

Every run ended normally and printed its figures.

CPU time of each run (s):

| bench run | tt | 1 | 2 | 3 | 4 |
|---|---|---|---|---|---|
| psd_pair op | 0.5 | 0.5 | 0.2 | 0.2 | 0.2 |
| psd_pair tran_0 | 10.6 | 11.7 | 11.6 | 11.7 | 16.8 |
| psd_pair tran_180 | 11.0 | 10.9 | 12.8 | 13.2 | 13.5 |
| biquad ac | 0.4 | 0.8 | 0.4 | 0.7 | 0.7 |
| dac dc | 0.6 | 0.6 | 0.4 | 0.5 | 0.4 |
| bias dc | 0.4 | 0.6 | 0.5 | 0.3 | 0.4 |
| bias_startup tran | 1.1 | 0.9 | 1.1 | 1.2 | 1.2 |
| channel channel | 95.6 | 101.3 | 110.2 | 153.1 | 107.2 |
