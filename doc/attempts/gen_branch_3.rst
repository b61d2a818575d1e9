gen_branch, attempt 3: a smaller axis shift
===========================================

Row: gen_branch, at least 0.5 uA over vc of -0.40 to +0.40 V (the squarer's dump at +0.40 V,
0.002 uA at ss_cold at commit 8e7692a).

Change: x_ref's XMpx0 at one 3 um finger in place of two of 2 um, so that ix0 is about 1.5/17
of I0 in place of 2/17, and x at +0.40 V, with the tail there, falls.

Run: block_generator at the five corners and gain_sweep at ss_cold, with the extracted core, in
a scratch copy of commit 27da27f.

Result: the tail at +0.40 V falls by only 2 to 3 % (8.27 uA at ss_cold), and the dump there is
0.005 uA at ss_cold and 0.16 uA at ff_cold; the least branch is 0.005 uA. x at vc = -0.40 V
moves to -0.970 at ss_cold, onto the bottom limit's cut, while gain_monotonic stays at 0 and
slope_floor at 11.2 dB/V there.

Not kept: it moves the window's bottom onto the limit and does not help the dump.

Why 0.5 uA is out of reach as built: the window's top needs the tail that the core's gain
law asks for at +0.40 V (8.5 uA at ss_cold, 14.0 uA at ff_cold), and iconst, which the core's
loads and common mode set, leaves 0.002 to 0.11 uA above it there. Meeting the row needs
iconst about 20 % higher with the core's loads redrawn, or a lower top, which db_linear_top at
ss_hot (21.08 dB against 20 dB) does not allow.
