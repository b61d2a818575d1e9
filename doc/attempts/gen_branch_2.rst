gen_branch, attempt 2: the tail 9 % lower
=========================================

Row: gen_branch, at least 0.5 uA over vc of -0.40 to +0.40 V (the squarer's dump at +0.40 V,
0.002 uA at ss_cold at commit 8e7692a).

Change: i01_div's output device XPout at 44 um in place of 40 um, so that I01 rises by 10 % and
the tail, iexp²/(8 I01), falls by 9 % at every vc, leaving more of iconst to the dump.

Run: block_generator at the five corners and gain_sweep at ss_hot, with the extracted core, in
a scratch copy of commit 27da27f.

Result: the dump at +0.40 V is 0.138 uA at ss_cold and 0.424 uA at ff_cold, and the least
branch 0.136 uA (ss_cold); the tail at vc = -0.40 V falls with the rest, to 0.432 uA at
ss_hot. db_linear_top at ss_hot falls from 21.08 to 20.20 dB.

Not kept: the row is still missed at both ends of the window, and the top of the window, the
least margin of a locked row, loses 0.9 dB.
