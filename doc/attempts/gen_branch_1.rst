gen_branch, attempt 1: iconst 14 % higher
=========================================

Row: gen_branch, the least branch current of the generator over vc of -0.40 to +0.40 V, at
least 0.5 uA. At commit 8e7692a it is the squarer's dump at vc = +0.40 V: 0.002 uA at ss_cold,
0.106 uA at ff_cold, 0.175 uA at tt, because the tail there (8.5, 14.0 and 10.6 uA) nearly
uses up iconst.

Change: bias_gen's XMpconst at eight fingers of 1.5 um in place of seven (iconst 10 uA at the
typical reference in place of 8.75 uA), so that tail plus dump, and the core's load current,
rise by 14 %.

Run: block_generator at the five corners, and gain_sweep, cm and power at ss_hot, with the
extracted core, in a scratch copy of commit 27da27f.

Result: the dump at +0.40 V is 0.43 uA at ss_cold, 0.92 uA at ff_cold and 1.12 uA at tt, and
gen_branch reads 0.328 uA at ss_cold and 0.472 uA at ss_hot (the tail at vc = -0.40 V), so the
row is still missed. At ss_hot db_linear_top falls from 21.08 to 20.58 dB, and the larger load
current takes the output common mode to 0.254 V, under the 0.27 V of output_cm_low.

Not kept: it breaks output_cm_low. A higher iconst needs the core's loads redrawn for the
larger current, which is a change to the drawn core.
