Time constants at minimum gain
==============================

The down step of the gain (vc from +0.4 to -0.4 V) ends at the smallest currents of the
generator, so its settling is set by the nodes that are slowest there. We list every
generator and mirror node with its capacitance, the current of the device that sets it and
its time constant, C over G, at vc = -0.4 V with the ss_cold currents.

The figures come from the operating point of the whole amplifier on the schematic (junction
areas and estimated wire loads, no layout), run as
``signoff sim signoff/borvga.toml block_time_constants --corner ss_cold --samples 0``
(benches/blocks/time_constants.sp). C is the sum of the gate capacitance (cgg) of every
device whose gate is on the node, the drain capacitance and junction (cdd, cjd) of every
drain on it, the source terms of the sources on it, and its wire load. G is the gm of the
diode that holds the node, or, for the squarer's top_source, the gm looking into the four
sources on it. For a self-cascoded diode the gm of its upper device is taken, which
overstates G a little.

Generator
---------

.. list-table::
   :header-rows: 1

   * - Node
     - Block
     - C (fF)
     - Current (uA)
     - tau (ns)
   * - ix0 (sink mirror gate)
     - vi_conv
     - 1213
     - 10.2
     - 11.7
   * - return_n
     - vi_conv
     - 411
     - 4.0
     - 6.2
   * - mirror (PMOS gate)
     - vi_conv
     - 1002
     - 4.0
     - 15.2
   * - gate_a
     - cur_squarer
     - 423
     - 4.5
     - 9.9
   * - gate_c
     - cur_squarer
     - 511
     - 4.5
     - 12.0
   * - sum
     - cur_squarer
     - 284
     - 4.2
     - 3.1
   * - fold
     - cur_squarer
     - 196
     - 4.3
     - 1.4
   * - ik1_diode
     - cur_squarer
     - 1033
     - 1.6
     - 18.2
   * - diode_source
     - cur_squarer
     - 11741
     - 23.1
     - 26.7
   * - iexp
     - squarer
     - 3163
     - 4.3
     - 20.7
   * - top_source
     - squarer
     - 695
     - 9.5
     - 2.0
   * - square_gate
     - squarer
     - 1956
     - 4.4
     - 12.2
   * - iexp_copy
     - squarer
     - 725
     - 4.3
     - 5.2
   * - source_gate
     - squarer
     - 1606
     - 4.4
     - 13.9
   * - dump_gate
     - squarer
     - 270
     - 7.4
     - 3.8

Core mirrors
------------

The core's tail and dump mirrors belong to vga_core and are listed for the sum only.

.. list-table::
   :header-rows: 1

   * - Node
     - C (fF)
     - Current (uA)
     - tau (ns)
   * - itail (reference drain, follower gate)
     - 173
     - 0.49
     - 10.8
   * - tail_gate (driven by the level-shift follower)
     - 1647
     - 27.2
     - 2.5
   * - idump
     - 1507
     - 7.4
     - 20.3

Notes
-----

- No generator node is slower than 27 ns at ss_cold. The first cut's slow nodes carried
  0.17 uA of tail current there. The x_ref replica now holds the tail at 0.49 uA at ss_cold,
  so the core's itail node is at 11 ns.
- The nodes of x_ref and i01_div (the replica's diode, the string's feed, the divider's loop)
  carry currents that do not depend on vc, so they take no part in a gain step and are not
  listed.
- The largest capacitance is the current squarer's source-sink gate (11.7 pF), whose
  weak-inversion sinks carry the level shifters' offsets. It carries 23 uA and stays at 27 ns.
- The down step at ss_cold settles in 280 ns on the schematic (step bench, settle_down_ns),
  against 680 ns on the first cut. The up step takes 100 ns. The sum of the listed time
  constants along the path from vcp to itail (ix0, mirror, ik1_diode, iexp, square_gate,
  itail) is about 90 ns, which is of the order of the 0.5 dB settling that the step bench
  measures, so the remaining settling comes from that chain rather than one slow node.
