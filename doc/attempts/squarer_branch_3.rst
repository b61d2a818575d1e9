squarer_branch, attempt 3: a standing current into Qc
=====================================================

Row: squarer_branch, at least 0.5 uA over iexp of 4 to 24 uA.

Change: a standing current of 0.6 iconst (0.75 I01) in Qc's branch, fed back into the shared
source so that Qb keeps I01, so that Qd carries iexp·(iexp + a)/(8 I01); small copies of iexp
remove the excess from the tail pin and the dump node.

Run: block_squarer and block_generator at the five corners (schematic).

Result: 0.604 uA (ss_cold), dump_margin 1.000 uA, law error 17 to 40 %. The tail becomes a
difference (0.60 minus 0.21 uA at ss_cold, iexp = 4 uA), which the design review rules out;
the removal copy read 36 % low and the generator's bottom tail came out 2.2 times its law at
ff_hot.

Not kept. Why 0.5 uA is out of reach: the dump margin caps the tail at iconst - 0.83 uA at the
top of the control range (iexp = 20.3 uA), so any branch that carries itail itself keeps at
most (4/20.3)² of that at iexp = 4 uA, 0.26 uA at ss_cold. doc/failures.rst, section
"Squarers".
