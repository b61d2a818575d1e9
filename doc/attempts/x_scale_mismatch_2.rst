x_scale_mismatch, attempt 2: pair, fold and tails at 4 times, units at 2 times the area
========================================================================================

Row: x_scale_mismatch, at most 0.0482 /V sigma over 20 samples at tt.

Change: the input pair, the fold sources and the tails of the converter at 4 times the area
and the unit mirrors at 2 times, each at the same W/L.

Run: block_vi_conv with 20 samples at tt (schematic) for the offset, and the step bench at
ss_cold for the settling that the larger mirror gates cost.

Result: offset sigma 0.123 uA against 0.203 uA; the down step at ss_cold took 300 ns against
280 ns, at the gain_settling row's limit of 300 ns.

Not kept, for the settling. doc/failures.rst, section "Generator scale".
