Time constants at minimum gain
==============================

The down step of the gain (vc from +0.4 to -0.4 V) ends at the smallest currents of the
generator, so its settling is set by the nodes that are slowest there. We list every
generator node with its capacitance, the current of the device that sets it and its time
constant, C over G, at vc = -0.4 V. The slowest corner is ss_hot, where weak-inversion gm/Id
is lowest.

The figures come from the operating point of the whole amplifier, run as
``signoff sim signoff/borvga.toml block_time_constants --corner ss_hot --samples 0``
(benches/blocks/time_constants.sp). The generator is the schematic (junction areas and
estimated wire loads) and the core is the extracted layout. C is the sum of the gate
capacitance (cgg) of every device whose gate is on the node, the drain capacitance and
junction (cdd, cjd) of every drain on it, the source terms of the sources on it, and its wire
load. G is the gm of the diode that holds the node, or, for the squarer's top_source, the gm
looking into the four sources on it. For a self-cascoded diode the gm of its upper device is
taken, which overstates G. The long lower device sets the composite's gm, so ik1_diode is
about four times slower than listed (the step run shows a lag of about 35 ns on main).

Generator at ss_hot
-------------------

From ``signoff sim signoff/borvga.toml block_time_constants --corner ss_hot --samples 0`` on
the circuits of commit 8e7692a, with the output limit's gate added to the bench (schematic
generator, extracted core).

.. list-table::
   :header-rows: 1

   * - Node
     - Block
     - C (fF)
     - Current (uA)
     - tau (ns)
   * - return_p
     - vi_conv
     - 2038
     - 10.21
     - 23.5
   * - ix0
     - vi_conv
     - 830
     - 6.13
     - 13.0
   * - mirror
     - vi_conv
     - 2000
     - 6.18
     - 29.0
   * - gate_a
     - cur_squarer
     - 938
     - 3.43
     - 31.3
   * - gate_c
     - cur_squarer
     - 1142
     - 3.43
     - 38.0
   * - limit_gate
     - cur_squarer
     - 3753
     - 3.44
     - 143.3
   * - sum
     - cur_squarer
     - 753
     - 3.89
     - 8.6
   * - fold
     - cur_squarer
     - 198
     - 3.95
     - 2.1
   * - ik1_diode
     - cur_squarer
     - 524
     - 2.45
     - 8.7
   * - diode_source
     - cur_squarer
     - 9572
     - 13.62
     - 32.2
   * - iexp
     - squarer
     - 1141
     - 3.96
     - 11.5
   * - top_source
     - squarer
     - 339
     - 8.92
     - 1.5
   * - square_gate
     - squarer
     - 1103
     - 4.10
     - 10.5
   * - iexp_copy
     - squarer
     - 675
     - 4.02
     - 7.1
   * - source_gate
     - squarer
     - 2872
     - 4.10
     - 35.1
   * - dump_gate
     - squarer
     - 269
     - 7.65
     - 4.6

limit_gate, the output limit's own copy of I0, is the slowest node on paper (3.75 pF of the
limit sinks' gates on one 4u/8u diode). Its current is I0, which does not change with vc, so
it only moves through the sinks' gate-drain capacitance as the fold swings. It is not in the
path of a step inside the window; a step onto the limit's plateau is not timed by any row.

Core tail
---------

The extracted core's devices carry layout names, so its nodes are not in the bench. Its
tail lag is read from the inner nodes of the step deck at ss_hot. With the sizes above, the
tail gate's residue is more than twice that of the squarer's output (Qd) 200 to 250 ns after
the down step, and both decay at about 50 ns, which fits a lag of 25 to 30 ns at 0.46 uA in
the core. On the schematic at ss_cold the bench gave 10.8 ns for the itail node (173 fF at
0.49 uA) before the layout.

Notes
-----

- On main the node that set the last 0.5 dB at ss_hot was the squarer's iexp node (2.98 pF
  of PMOS gate at 3.9 uA, 30.6 ns), followed by square_gate (19.1 ns) and the current
  squarer's K1 diode. With the core's tail in series they formed one mode of about 60 ns
  that the step run shows in iexp, square_gate, top_source, i01 and the core's tail gate
  alike.
- The current squarer's gate_c (26.4 ns) and diode_source (27.8 ns) are slow on paper, but
  the step run shows them within about 1 mV of final 150 ns after the step. diode_source
  carries a fixed 17 uA and hardly moves.
- The squarer's source_gate (17.8 ns) was left alone. Its pair copies iexp into the i01 node,
  and at 56/1.4 um the copy error bent the gain law.
- The nodes of x_ref and i01_div (the replica's diode, the string's feed, the divider's loop)
  carry currents that do not depend on vc, so they take no part in a gain step and are not
  listed. The current squarer's bias line (pgate, over 13,000 um² of PMOS gate) moves by
  0.15 mV in a step and recovers over microseconds, which is below 0.05 dB of gain.
- With the extracted core the down step settles in 280 ns at ss_hot, 180 ns at ss_cold,
  200 ns at tt, 220 ns at ff_hot and 140 ns at ff_cold (step bench, make signoff at 8e7692a),
  after the gain-law limits and the converter's larger mirrors (doc/failures.rst, Gain
  settling). The notes above are from the design before those limits, and the figures of its
  nodes there are no longer current.
