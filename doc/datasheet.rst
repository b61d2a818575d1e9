borvga datasheet
================

borvga is a dB-linear variable-gain amplifier for the baseband of a wideband direct-conversion
receiver, on IHP SG13G2 at 1.2 V. Its gain follows the differential control voltage
vc = vcp - vcn in decibels over more than 30 dB, reaching above +20 dB, so the receiver's
gain-control loop sees one dB-per-volt slope at every signal level. A current-mode
Taylor-series exponential generator with a shaped argument sets the tail current of
two cascaded NMOS differential pairs with rsil loads, and NMOS source followers drive the ADC.
A complementary dump current holds the load current, and with it the output common mode,
fixed across the control range.

The IP is hand-written SPICE on sg13_lv MOS, rsil and cap_cmim. vga_core (both gain stages,
the tail and dump mirrors, the loads and the followers) is drawn, and every figure below marked
"extracted" was simulated with its capacitance-only extraction.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Range
   * - inp, inn
     - input
     - DC-coupled signal, common mode 0.75 V ± 0.05 V
   * - outp, outn
     - output
     - 300 mVppd differential at maximum gain into the ADC load, common mode 0.27 to 0.75 V
   * - vcp, vcn
     - input
     - vc from -0.40 V (minimum gain) to +0.40 V (maximum gain), common mode 0.80 V; up to
       2·(vdd - 0.80 V) either way the gain never falls as vc rises
   * - iref
     - input
     - 10 uA into the pin at tt and 27 °C, proportional to T/R of rsil (a constant-gm bias)
   * - ibg
     - input
     - 10 uA into the pin at tt and 27 °C, a bandgap voltage over rsil, untrimmed spread
       within ±2 %; a change of ibg moves the dB-per-volt slope by the same percentage
   * - vdd
     - supply
     - 1.08 to 1.32 V
   * - vss
     - ground
     -

Operating conditions
--------------------

- Supply 1.08 to 1.32 V, temperature -20 to 85 °C. The corners pair the slow process with
  1.08 V and worst-case passives, and the fast process with 1.32 V and best-case passives, at
  both ends of the temperature range.
- The signal is driven through 50 Ω per side.
- Each output drives an ADC sampling switch (sg13_lv_nmos, W = 20 um, L = 0.13 um, gate at vdd)
  in series with 1 pF.
- The control pins are driven through 1 kΩ per side with 5 ns edges.
- Offset is untrimmed: 0.99 mV sigma at the input at maximum gain over 20 samples at tt.
- The IP draws 2.9 mW at tt, 1.2 V and 27 °C.

The last two figures are from the sign-off run at commit 8e7692a named below.

Gain control
------------

The gain rises with vc. Over the dB-linear window the slope is 52 dB/V at tt and moves with
the core's gain law over the corners (slope_mid, over -0.20 to +0.30 V: 44.0 dB/V at ff_hot
to 61.4 dB/V at ss_cold), while the generator's x-scale holds within 4 % of tt. The table is
from ``signoff run signoff/borvga.toml`` at commit 8e7692a (gain_sweep and ac, vga_core
extracted). Floor and top are the least and the greatest gain over every vc that the control
pins reach at that corner's supply (±0.56 V at 1.08 V, ±1.04 V at 1.32 V).

.. list-table::
   :header-rows: 1

   * - Corner
     - Window (V)
     - Range (dB)
     - Top (dB)
     - Slope (dB/V)
     - Gain at vc = +0.4 V (dB)
     - Bandwidth (MHz)
     - Floor (dB)
     - Greatest gain (dB)
   * - tt
     - -0.33 to +0.29
     - 32.2
     - 23.0
     - 51.9
     - 26.8
     - 285
     - -29.2
     - +27.6
   * - ss_cold
     - -0.29 to +0.31
     - 36.3
     - 22.8
     - 60.5
     - 26.2
     - 257
     - -34.7
     - +27.0
   * - ss_hot
     - -0.32 to +0.29
     - 31.9
     - 21.1
     - 52.3
     - 24.5
     - 226
     - -32.0
     - +25.5
   * - ff_cold
     - -0.34 to +0.29
     - 31.9
     - 24.7
     - 50.7
     - 28.4
     - 355
     - -26.8
     - +29.3
   * - ff_hot
     - -0.40 to +0.26
     - 30.2
     - 22.3
     - 45.8
     - 26.2
     - 313
     - -32.1
     - +27.0

The gain never falls while vc rises, at every corner and in every mismatch sample, over all of
that reach (gain_monotonic), and its least slope inside ±0.40 V is 11.3 dB/V (ss_cold). Past
the window the generator's limits hold it: below about -0.45 V the current squarer's K2
shifter cuts off before the parabola's vertex and the gain falls steeply to a flat floor, and
above about +0.40 V sinks of 5.5 I0 stop iexp and the gain flattens at its top, short of the
tail current at which the core's gain would fold back. The slope therefore changes sharply at
both ends of the window (about 13 dB/V over the last 40 mV above -0.40 V and about 130 dB/V
below it at ss_cold), which a gain-control loop sized at the mid-range slope should allow for.
A change of ibg moves the slope by the same percentage, so its untrimmed ±2 % is carried by
the gain-control loop.

Gain-control loop
-----------------

benches/agc.sp closes a first-order loop around borvga as the receiver does: a bench-side
envelope detector and integrator drive vcp and vcn, and the input steps by ±10 dB at a low, a
middle and a high level. From the same run: the loop settles within 1.15 µs of each step at
every corner (agc_settle, ff_hot worst), the spread of those times is at most 1.30 (ss_cold),
and starts from either rail of the control pins' reach end within 0.019 dB of each other
(agc_rail_gap). The flat stretches beyond the window add time when the loop starts from a
rail; that time is not a row yet.

Results
-------

The table gives every row of the specification and of the project with its limit, and its
figure at the worst corner (or the worst mismatch sample) from three sources. The schematic
column is the same benches with vga_core as its schematic. The extracted column is the sign-off
run, with vga_core extracted and every other block as its schematic. The model column is the
model bench of that run (doc/model.rst), which fits its laws to the same netlists at each
corner. A row that a source does not give reads "not run" or "not modelled". The table is
generated by ``make datasheet`` from the runs named in its header.

.. include:: datasheet_results.rst

The rows that stand open (squarer_branch, x_scale_mismatch, gen_branch, vi_conv_linearity,
cur_squarer_branch) are listed in signoff/pending with their best figures, and doc/failures.rst
holds their attempts. Beyond the sign-off run's 20 mismatch samples, the model's record of 200
samples at tt (doc/records.rst) has one sample whose range falls to 29.84 dB, so about 0.5 % of
parts may miss the 30 dB range at tt.

Curves
------

Every plot names the run that made it and its view. ``make plots`` makes them all, from the
sign-off run, from the model's long records (doc/records.rst) and from the layout.

.. figure:: plots/gain_vs_vc.png

   Gain against vc at every corner, with each corner's dB-linear window and its ±1 dB band.

.. figure:: plots/gain_error.png

   Gain minus the best line of each corner's window.

.. figure:: plots/model_gain.png

   Gain error of the model against that of the transistors at every corner.

.. figure:: plots/mismatch.png

   The model's gain error over 200 mismatch samples at tt (make records).

.. figure:: plots/ac.png

   AC response at maximum and minimum gain.

.. figure:: plots/noise.png

   Input-referred noise at maximum gain, from the noise bench and from the model.

.. figure:: plots/step.png

   Output after a full-range control step up and down, 50 MHz tone.

.. figure:: vga_core_layout.png

   Layout of vga_core (layout/vga_core.py, make layout-plot).
