x_scale_mismatch, attempt 3: pair, fold and tails at 4 times the area (kept)
============================================================================

Row: x_scale_mismatch, at most 0.0482 /V sigma over 20 samples at tt.

Change: the input pair, the fold sources and the tails at 4 times the area, the unit mirrors
as they were.

Run: block_vi_conv and block_generator with 20 samples at tt (schematic).

Result: offset sigma 0.146 uA, x-scale sigma 0.142 /V (5.9 %). Kept.

Why 2 % is out of reach here: the replica's output is a quarter of the 5 uA halves that pass
through the fold sources, tails and unit mirrors, so each percent of their mismatch is about
4 % of I0, and each of the offset's sources gives a similar share. 2 % needs about nine
times the area of all of them, which puts the unit mirrors' gate nodes near 100 ns at ss_cold
against the 300 ns settling row, which the gain settling already uses (260 ns at ss_hot on the
extracted core). The converter's unit mirrors were later doubled in area again for the
gain-law limits' settling (doc/failures.rst, "Gain settling"); the figure of the current
design is in signoff/pending. A trim of I0, or a replica at V_x = 0.4 V, which the common mode
and the string's headroom at 1.08 V rule out as built, were not tried.
