<!-- written by python3 -m lockin.step_error; do not edit -->
# phase1g_lo at its step and at half of it

Run: the two phase1g_lo runs of .ci/run on a clean clone of 8f1ae8a, at half their step (python3 -m lockin.step_error --bench phase1g_lo --runs ... in that clone after the run), 2026-12-24. The error is the largest change of a window's magnitude re the
mean of the eight, or of their complex 2phi component, between h and h/2, times 4/3.

| run | step, ps | phase_var at h, % | at h/2, % | error, % | window part | 2phi part | common gain h vs h/2, % | CPU at h/2, s | within 0.03 % |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 25 | 0.0351 | 0.0365 | 0.0054 | 0.0054 | 0.0052 | -0.1756 | 675 | yes |
| tt | 25 | 0.0315 | 0.0301 | 0.0030 | 0.0028 | 0.0030 | -0.1510 | 691 | yes |

Each window's magnitude (input phase 0 to 315 deg) at h and at h/2:

| run | | 0 deg | 45 deg | 90 deg | 135 deg | 180 deg | 225 deg | 270 deg | 315 deg |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | at h, V/V | 0.380635 | 0.380724 | 0.380558 | 0.380627 | 0.380825 | 0.380724 | 0.380558 | 0.380626 |
| | at h/2, V/V | 0.381307 | 0.381408 | 0.381222 | 0.381285 | 0.381500 | 0.381410 | 0.381223 | 0.381280 |
| | change re mean, % | -0.0006 | -0.0037 | +0.0015 | +0.0031 | -0.0013 | -0.0041 | +0.0011 | +0.0040 |
| tt | at h, V/V | 0.358781 | 0.358918 | 0.359007 | 0.359000 | 0.358916 | 0.358918 | 0.359007 | 0.358997 |
| | at h/2, V/V | 0.359329 | 0.359465 | 0.359546 | 0.359538 | 0.359466 | 0.359465 | 0.359544 | 0.359532 |
| | change re mean, % | -0.0016 | -0.0013 | +0.0013 | +0.0013 | -0.0020 | -0.0014 | +0.0016 | +0.0021 |

Largest error: 0.0054 %.
