Front end of the accuracy sweep from fewer runs
===============================================

The ``accuracy`` bench judges the trimmed reading at 34 temperatures, -40 to 125 C in steps of
5 C. Each front-end operating point at a new temperature needs a ``reset`` of the deck, which
reloads the models and costs about 0.14 s, so the sweep's 34 points took 5 to 6 s of the 12 s
that a sample cost at tt. The bench now simulates the front end at the trimmed code at 8
temperatures (``FRONTEND_TEMPS`` in ``tsense/model_bench.py``: -40, -15, 10, 35, 60, 85, 110 and
125 C) and takes VBE1 and VBE2 at the other 26 from the cubic through the four runs nearest to
each (``blocks.cubic``). 30 C comes from the trim's own run. The model then converts at all 34
temperatures as before, so ``accuracy.error_c`` keeps its definition.

The ``interpolation`` bench (``make interpolation``, configuration
``sweeps/interpolation.toml``) runs the front end at all 34 temperatures at codes 0, 16 and 31
and compares each point with the cubic through the runs at the 8 temperatures, as the reading
of an ideal loop, A mu + B with alpha = 14. It ran on version 3e01617, three
mismatch samples at each corner, extracted front end and schematic bias cell.

.. include:: interpolation_table.rst

"error" is the largest miss on the reading of the codes that the bench interpolates, with the
code and temperature where it occurs and the largest miss on delta-VBE. Where the curve is
smooth it stays within 0.0041 C, the size of the operating points' own scatter: the misses do
not shrink with more temperatures (0.0013 to 0.0017 C at tt sample 1, code 19, from 7 to 18
temperatures), and printing VBE to 1 uV, as the deck did before, alone moved the reading by up
to 0.004 C. One LSB at N = 128 is 0.083 C.

At ss_cold, code 31 bends near 45 C, where the front-end units run out of headroom, and the
cubic misses the reading there by up to 0.055 C. The bench therefore predicts each of the six
inner runs from the cubic through the other seven ("check"). Smooth curves stay under 0.0035 C;
where a run is missed by more than 0.006 C (``SWEEP_CHECK_C``) the bench simulates the rest of
the sweep and interpolates nothing ("full sweep": the codes this sends there, with the miss
the cubic would have made). The bench prints the check as ``sweep_check_c`` and the number of
simulated sweep temperatures as ``frontend_runs``.

Against the bench with 34 runs, seven accuracy samples (tt samples 1 to 4, ss_cold samples 1 to
3) gave the same worst error, temperature, trim code and K. Five of their 238 codes moved by
one LSB, at 30, 70 and 125 C; 30 and 125 C are simulated in both versions, so those come from
the front end now printed to full precision.

``tests/test_interpolation.py`` checks the comparison on two of these runs, kept in
``tests/cases/``.
