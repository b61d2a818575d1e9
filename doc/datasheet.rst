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
- Offset is untrimmed: 1.36 mV sigma at the input at maximum gain over 20 samples at tt.
- The IP draws 3.6 mW at tt, 1.2 V and 27 °C.

The last two figures are from the sign-off run at commit 1db2bb7 named below.

Gain control
------------

The gain rises with vc. Over the dB-linear window the slope is 51 dB/V at tt and moves with the
core's gain law over the corners (slope_mid, over -0.20 to +0.30 V: 44.3 dB/V at ff_hot to 62.0
dB/V at ss_cold). The generator's x-scale moves by -4.0 to +4.8 % of tt over the corners,
because the converter's cubic drifts with temperature, while x at the window's ends stays
inside its limits. The table is from ``signoff run signoff/borvga.toml`` at commit 1db2bb7
(gain_sweep and ac, vga_core extracted). Floor and top are the least and the greatest gain over
every vc that the control pins reach at that corner's supply (±0.56 V at 1.08 V, ±1.04 V at
1.32 V). Range is the rise of the best straight line over the ±1 dB window, its slope times the
window's width. The gain itself can move up to 2 dB less across the window, the tolerance at
each end.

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
     - -0.27 to +0.40
     - 34.2
     - 25.9
     - 51.1
     - 25.9
     - 283
     - -30.8
     - +27.4
   * - ss_cold
     - -0.20 to +0.37
     - 34.9
     - 24.3
     - 61.3
     - 25.4
     - 253
     - -35.6
     - +27.1
   * - ss_hot
     - -0.26 to +0.38
     - 32.6
     - 22.9
     - 50.9
     - 23.5
     - 222
     - -27.6
     - +25.4
   * - ff_cold
     - -0.28 to +0.40
     - 34.1
     - 27.6
     - 50.1
     - 27.6
     - 354
     - -28.5
     - +28.7
   * - ff_hot
     - -0.40 to +0.40
     - 33.9
     - 25.1
     - 42.4
     - 25.1
     - 310
     - -33.8
     - +26.5

At ff_hot with the supply held at 1.08 V the window spans 34.8 dB with a top of +22.1 dB
(the rows ending in ff_hot_low). The gain never falls while vc rises, at every corner and in every mismatch sample, over all of
that reach (gain_monotonic), and its least slope inside ±0.40 V is 12.7 dB/V (ss_cold). Past
the window the generator's limits hold it: below about -0.45 V the current squarer's K2
shifter cuts off before the parabola's vertex and the gain falls steeply to a flat floor, and
above about +0.40 V sinks of 5.5 I0 stop iexp and the gain flattens at its top, short of the
tail current at which the core's gain would fold back. The slope therefore changes sharply at
both ends of the window (about 16 dB/V over the last 40 mV above -0.40 V, 24 dB/V over the
next 40 mV and about 150 dB/V below -0.44 V at ss_cold), which a gain-control loop sized at
the mid-range slope should allow for.
A change of ibg moves the slope by the same percentage, so its untrimmed ±2 % is carried by
the gain-control loop.

Gain-control loop
-----------------

benches/agc.sp closes a first-order loop around borvga as the receiver does: a bench-side
envelope detector and integrator drive vcp and vcn, and the input steps by ±10 dB at a low, a
middle and a high level. From the same run: the loop settles within 1.19 µs of each step at
every corner (agc_settle, ff_hot worst), the spread of those times is at most 1.17 (ss_hot),
and starts from either rail of the control pins' reach end within 0.018 dB of each other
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

The rows that stand open (x_scale, gen_branch, dump_margin and dump_margin_mismatch,
squarer_branch, cur_squarer_branch) are listed in signoff/pending with their best figures, and
doc/failures.rst holds their attempts. Beyond the sign-off run's 20 mismatch samples, the
model's record of 200 samples at tt (doc/records.rst, made before the law's shape at commit
8e7692a) had one sample whose range fell to 29.84 dB. That record has not been made again for
the shaped law or the present core.

Curves
------

Every plot names the run that made it and its view. ``make plots`` makes them all, from the
sign-off run, from the model's long records (doc/records.rst) and from the layout.

.. figure:: plots/gain_vs_vc.png

   Gain against vc at every corner, with each corner's dB-linear window and its ±1 dB band.

.. figure:: plots/gain_error.png

   Gain minus the best line of each corner's window.

.. figure:: plots/gain_samples.png

   Gain against vc at ff_hot with its 20 mismatch samples, the sample with the least range
   drawn out.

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
