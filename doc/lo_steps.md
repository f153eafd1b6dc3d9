<!-- written by python3 -m lockin.lo_steps; do not edit -->
# The lo bench at its step and at half of it

Run: python3 -m lockin.lo_steps --reuse after the two signoff sim runs that lockin/lo_steps.py names (2 GHz: 4p and 2p; 100 MHz: 10p and 5p), in a clean clone of f211b0c after its CI run, 2026-12-25. Each LO crossing of both pairs in the measured window is compared
between the two runs, at most 0.1 ps asked (design review E10).

| corner | clock | step h | largest crossing move h to h/2, ps | quadrature change, deg | crossing level at h, h/2 | within 0.1 ps |
|---|---|---|---|---|---|---|
| tt | 2000 MHz | 4p | 0.0480 | -0.02334 | 0.9592, 0.9593 | yes |
| tt | 100 MHz | 10p | 0.0464 | -0.00019 | 0.9594, 0.9597 | yes |
| ss_cold | 2000 MHz | 4p | 0.0489 | +0.02816 | 0.9775, 0.9774 | yes |
| ss_cold | 100 MHz | 10p | 0.0493 | +0.00064 | 0.9744, 0.9743 | yes |
