<!-- written by python3 -m lockin.step_error; do not edit -->
# phase1g_lo at its step and at half of it

Run: signoff sim signoff/lockin.toml phase1g_lo --corner tt, then --corner ss_cold, on 785091a, 2026-12-24; the runs at h/2 are the same decks with only the tran line at 12.5 ps, run by ngspice outside the sign-off in 684 s (tt) and 673 s (ss_cold) of CPU. The error is the largest change of a window's magnitude re the
mean of the eight, or of their complex 2phi component, between h and h/2, times 4/3.

| run | step, ps | phase_var at h, % | at h/2, % | error, % | window part | 2phi part | common gain h vs h/2, % | CPU at h/2, s | within 0.03 % |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 25 | 0.0336 | 0.0346 | 0.0053 | 0.0053 | 0.0020 | +0.0145 | - | yes |
| tt | 25 | 0.0272 | 0.0272 | 0.0039 | 0.0039 | 0.0023 | +0.0834 | - | yes |

Each window's magnitude (input phase 0 to 315 deg) at h and at h/2:

| run | | 0 deg | 45 deg | 90 deg | 135 deg | 180 deg | 225 deg | 270 deg | 315 deg |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | at h, V/V | 0.383859 | 0.383964 | 0.383786 | 0.383858 | 0.384044 | 0.383961 | 0.383789 | 0.383870 |
| | at h/2, V/V | 0.383803 | 0.383898 | 0.383733 | 0.383796 | 0.383999 | 0.383921 | 0.383733 | 0.383804 |
| | change re mean, % | +0.0002 | +0.0028 | -0.0009 | +0.0016 | -0.0029 | -0.0040 | +0.0002 | +0.0029 |
| tt | at h, V/V | 0.360605 | 0.360787 | 0.360801 | 0.360740 | 0.360740 | 0.360787 | 0.360801 | 0.360738 |
| | at h/2, V/V | 0.360301 | 0.360483 | 0.360497 | 0.360450 | 0.360436 | 0.360485 | 0.360495 | 0.360446 |
| | change re mean, % | +0.0009 | +0.0010 | +0.0008 | -0.0029 | +0.0007 | +0.0005 | +0.0015 | -0.0025 |

Largest error: 0.0053 %.
