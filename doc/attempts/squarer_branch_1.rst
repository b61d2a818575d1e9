squarer_branch, attempt 1: Qd and Qdump at 1.93 units
=====================================================

Row: squarer_branch, the smallest branch current of the squarer over iexp of 4 to 24 uA, at
least 0.5 uA. As built it is the tail device Qd at iexp = 4 uA, 0.242 uA at ss_cold, because
Qd carries itail itself.

Change: Qd and Qdump at 1.93 units, so that the loop acts as I01 = 3.3 uA.

Run: block_squarer and block_generator at the five corners (schematic).

Result: squarer_branch 0.503 uA (ss_cold), but dump_margin 0.0002 uA at ss_cold and a law
error of 111 to 141 %: the top tail doubles to 14 to 20 uA against iconst, the dump turns off
at every corner and the generator's least branch becomes the dump diode (0.0002 uA).

Not kept. doc/failures.rst, section "Squarers".
