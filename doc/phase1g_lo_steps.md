<!-- written by python3 -m lockin.step_error; do not edit -->
# phase1g_lo at its step and at half of it

Run: the two phase1g_lo runs of .ci/run on a clean clone of f211b0c, at half their step (python3 -m lockin.step_error --bench phase1g_lo --runs ... in that clone after the run), 2026-12-25. The error is the largest change of a window's magnitude re the
mean of the eight, or of their complex 2phi component, between h and h/2, times 4/3.

| run | step, ps | phase_var at h, % | at h/2, % | error, % | window part | 2phi part | common gain h vs h/2, % | CPU at h/2, s | within 0.03 % |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 31.25 | 0.0367 | 0.0360 | 0.0116 | 0.0116 | 0.0104 | -0.2078 | 1665 | yes |
| tt | 31.25 | 0.0305 | 0.0316 | 0.0156 | 0.0156 | 0.0152 | +0.1505 | 1651 | yes |

Each window's magnitude (input phase 0 to 315 deg) at h and at h/2:

| run | | 0 deg | 45 deg | 90 deg | 135 deg | 180 deg | 225 deg | 270 deg | 315 deg |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | at h, V/V | 0.380530 | 0.380598 | 0.380441 | 0.380535 | 0.380719 | 0.380592 | 0.380440 | 0.380533 |
| | at h/2, V/V | 0.381318 | 0.381417 | 0.381236 | 0.381297 | 0.381510 | 0.381418 | 0.381236 | 0.381297 |
| | change re mean, % | +0.0012 | -0.0068 | -0.0006 | +0.0080 | +0.0005 | -0.0087 | -0.0010 | +0.0074 |
| tt | at h, V/V | 0.359880 | 0.360047 | 0.360099 | 0.360058 | 0.360017 | 0.360048 | 0.360099 | 0.360055 |
| | at h/2, V/V | 0.359335 | 0.359466 | 0.359562 | 0.359559 | 0.359471 | 0.359466 | 0.359560 | 0.359555 |
| | change re mean, % | +0.0011 | +0.0112 | -0.0011 | -0.0117 | +0.0013 | +0.0113 | -0.0007 | -0.0114 |

Largest error: 0.0156 %.
