x_scale_mismatch, attempt 1: each part of the replica converter at 16 times the area
======================================================================================

Row: x_scale_mismatch, the sigma of the generator's x-scale over 20 samples at tt, at most
0.0482 /V (2 % of 2.412 /V).

Change: the fold sources, the tails, the input pair, the auxiliary pair and the unit mirrors
of the converter, one group at a time, at 16 times the area at the same W/L.

Run: block_vi_conv with 20 samples at tt (schematic), reading the sigma of the converter's
output offset, ik1_offset_ua, which sets I0's spread through the replica.

Result: offset sigma 0.174 uA (fold sources), 0.187 uA (tails), 0.200 uA (input pair),
0.205 uA (auxiliary pair) and 0.171 uA (unit mirrors, with 16 times the gate area on the
mirror nodes), against 0.203 uA as first built. No one group carries the spread.

Not kept. The record of the whole series is in doc/failures.rst, section "Generator scale",
entry "Open: the x-scale spread over mismatch".
