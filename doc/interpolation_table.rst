=================  ==========  ====  ======  =========  =========  ===============
run                error (C)   code  at (C)  dVBE (uV)  check (C)  full sweep
=================  ==========  ====  ======  =========  =========  ===============
tt_sample_1        0.0041         0     -25  0.826      0.0030     none
tt_sample_2        0.0016        31      15  0.443      0.0032     none
tt_sample_3        0.0027         0     -30  0.528      0.0035     none
ss_cold_sample_1   0.0012        16      90  0.394      0.0490     31 (0.055 C)
ss_cold_sample_2   0.0016        16      90  0.479      0.1088     31 (0.024 C)
ss_cold_sample_3   0.0009        16      90  0.336      0.0670     31 (0.031 C)
ff_hot_sample_1    0.0022         0       0  0.494      0.0031     none
ff_hot_sample_2    0.0015        31      80  0.406      0.0034     none
ff_hot_sample_3    0.0015         0      -5  0.345      0.0030     none
=================  ==========  ====  ======  =========  =========  ===============
