squarer_branch, attempt 2: Qd at 2.5 times itail into a divider
===============================================================

Row: squarer_branch, at least 0.5 uA over iexp of 4 to 24 uA.

Change: Qd at 2.5 times itail into a 5 to 2 NMOS divider and a PMOS copy that feeds the pin.

Run: block_squarer and block_generator at the five corners (schematic), and 20 samples at tt.

Result: the loop devices reach 0.605 uA (ss_cold), dump_margin 1.286 uA, law error 4.6 to
20.2 %. The copy that feeds the pin still carries 0.250 uA and Qdump 0.240 uA, so the
squarer's smallest branch that carries itail is unchanged, and db_bottom's sigma rose from
0.26 to 0.32 dB. The divider also puts two mirrors at the tail's current in the tail path.

Not kept. doc/failures.rst, section "Squarers".
