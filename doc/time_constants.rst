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

The first two figures are for the sizes on main. The others are for the squarer's
translinear devices at 7/0.7 um fingers, its loop source at 20/1 um and the current
squarer's K1 mirror at 5.6/5.6 um under 22.4/0.7 um (half the gate area at the same W/L,
a quarter for the loop source).

.. list-table::
   :header-rows: 1

   * - Node
     - Block
     - C (fF), main
     - tau (ns), main
     - C (fF)
     - Current (uA)
     - tau (ns)
   * - ix0 (sink mirror gate)
     - vi_conv
     - 1087
     - 13.8
     - 1087
     - 9.5
     - 13.8
   * - return_n
     - vi_conv
     - 413
     - 7.6
     - 413
     - 4.8
     - 7.6
   * - mirror (PMOS gate)
     - vi_conv
     - 978
     - 16.5
     - 978
     - 4.8
     - 16.5
   * - gate_a
     - cur_squarer
     - 687
     - 20.2
     - 687
     - 3.3
     - 20.2
   * - gate_c
     - cur_squarer
     - 900
     - 26.4
     - 900
     - 3.3
     - 26.4
   * - sum
     - cur_squarer
     - 631
     - 7.4
     - 629
     - 3.8
     - 7.3
   * - fold
     - cur_squarer
     - 198
     - 2.2
     - 198
     - 3.9
     - 2.2
   * - ik1_diode
     - cur_squarer
     - 1073
     - 15.8
     - 536
     - 2.8
     - 7.9
   * - diode_source
     - cur_squarer
     - 10023
     - 27.8
     - 10023
     - 17.1
     - 27.8
   * - iexp
     - squarer
     - 2981
     - 30.6
     - 1324
     - 3.9
     - 13.6
   * - top_source
     - squarer
     - 548
     - 2.5
     - 312
     - 8.7
     - 1.4
   * - square_gate
     - squarer
     - 1955
     - 19.1
     - 968
     - 4.0
     - 9.4
   * - iexp_copy
     - squarer
     - 689
     - 7.5
     - 674
     - 3.9
     - 7.3
   * - source_gate
     - squarer
     - 1432
     - 17.9
     - 1435
     - 4.0
     - 17.8
   * - dump_gate
     - squarer
     - 265
     - 4.5
     - 261
     - 7.7
     - 4.5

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
- With the extracted core the down step settles in 260 ns at ss_hot, 160 ns at ss_cold and
  180 ns at tt (step bench), against 360, 240 and 260 ns on main. The fast corners give
  240 ns (ff_hot) and 140 ns (ff_cold).
