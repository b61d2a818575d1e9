Model of the gain law and noise
===============================

The model predicts borvga's gain against the control voltage, its input noise and its
bandwidth from a few block laws, each fitted at the corner in question. It is the ``model``
bench of signoff/borvga.toml (borvga/model.py, with the core's law in borvga/core_law.py). At
every corner the bench simulates the blocks, fits their laws, evaluates the model over the
control range and compares it with a gain sweep of the whole amplifier that it runs itself.
In every signoff run vga_core is its extracted layout and the other blocks are schematics.

Equations
---------

The generator follows the plan's equations, each with the departure terms that its block
shows.

- vi_conv gives K1·Iin and K2·Iin, each a fifth-order polynomial in vc. ix0 enters ahead of
  both mirror ratios, so the axis shift is in their offsets. x = K1·Iin/(2 I0), and the
  x-scale is the slope of the K1 output's straight line over 2 I0.
- cur_squarer gives iexp = 2 I0 (a0 + a2·u² + a3·u³ + a4·u⁴) + a1·K1·Iin with
  u = K2·Iin/(4 I0). The ideal Bult–Wallinga squarer has a0 = a1 = a2 = 1 and a3 = a4 = 0.
- squarer gives itail = iexp²/(8 I01)·exp(g(z)), with z = ln(iexp/2 I0) and g a cubic. The
  ideal translinear squarer has g = 0, and the drift of I01 with the squarer's pin voltage
  lands in g.
- vga_core gives a gain of A_f·gm1·r1·gm2·r2, where gm1 and gm2 are the pairs' measured gm at
  the tail current, r1 and r2 each output node's resistance (the rsil load in parallel with the
  pair's and the dump copy's output resistance), and A_f the followers' gain into the ADC load.
  Each factor is interpolated in log-log over a grid of 30 tail currents.
- The bandwidth is that of three real poles, one for each stage's output node and one for the
  followers, measured at the top of the grid.
- The input noise at maximum gain is S1 + S2/|A1|² + S3/|A1·A2|², where S1 is stage 1
  referred to the core's input and S2 and S3 are stage 2 and the followers referred to their own
  inputs.

Parameters
----------

Every parameter is read from simulations that the bench runs at the corner, through signoff's
header and netlist. Nothing is typed in.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameter
     - Simulation
   * - I0, ix0, I01, K1·Iin, K2·Iin, iexp, itail
     - the whole amplifier with 0 V sources at the block pins (benches/model/generator.sp), one
       DC sweep of vc from -0.5 to +0.5 V in 10 mV steps; I0, ix0 and I01 at vc = 0
   * - converter slope and departure, K2/K1
     - the same record, fitted over vc of -0.405 to +0.405 V
   * - a0 to a4, g
     - the same record, least squares over the same range
   * - gm1, gm2, r1, r2, A_f
     - vga_core alone (benches/model/core.sp) with bias_gen for ifol, its tail pin swept on a
       log grid and its dump pin fed with the measured itail + idump less the tail; two DC
       sweeps at ±1 mV for the gains, the pairs' gm and gds summed over their fingers
   * - poles
     - AC runs of the same deck at the bottom and top of the grid
   * - noise densities
     - three .noise runs of the same deck at the top of the grid, 100 kHz to 1 GHz

The pin currents are taken in place, with the whole amplifier as each block's load, because
a block bench's held pin voltages move the squarers' terms by more than the 0.3 dB budget.

Error split
-----------

The dB-linear error is split into three parts, each taken as the largest deviation from the
best straight line over the model's own ±1 dB window.

- Taylor truncation (``split_taylor``) is the generator as fitted through ideal gm cells, whose
  gain goes as itail^p with the core's best single exponent p over the window.
- gm-law departure (``split_gm_law``) is the core's measured law driven by an ideal exponential
  across the same tail currents.
- Mismatch (``split_mismatch``) is the spread over 20 samples of the model's deviation over the
  whole control range.

The balance (``split_balance``) is what is left of the Taylor and gm-law deviations added point
by point. The plan rests on their cancelling, and the balance shows how far they do. The ideal
series (1 + x + x²/2)² on the converter's straight line is reported beside them
(``split_taylor_series``), so that the part of the squarers' own departures can be read off.

A mismatch sample draws its devices anew in each ngspice deck, so the blocks and the whole
amplifier of one sample are different draws. The model is therefore compared with the
transistors at the corners only, and at the samples it reports its own figures.

Results
-------

The figures below are from ``signoff run signoff/borvga.toml`` at commit 8e7692a, the run
that the datasheet names, with vga_core extracted and the rest schematic. The model and the
transistors agree within 0.08 dB over the transistors' dB-linear window at every corner,
against the 0.3 dB of the specification (row ``model_agreement``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Agreement (dB)
     - Range, model / transistors (dB)
     - Taylor (dB)
     - gm law (dB)
     - Balance (dB)
     - Series alone (dB)
     - p
     - K2/K1
   * - tt
     - 0.018
     - 32.18 / 32.18
     - 1.69
     - 1.00
     - 0.92
     - 1.24
     - 1.46
     - 1.4156
   * - ss_cold
     - 0.077
     - 34.82 / 36.30
     - 1.56
     - 0.87
     - 0.92
     - 0.80
     - 1.61
     - 1.4151
   * - ss_hot
     - 0.062
     - 31.07 / 31.93
     - 1.53
     - 0.90
     - 0.93
     - 1.05
     - 1.48
     - 1.4145
   * - ff_cold
     - 0.017
     - 31.93 / 31.92
     - 1.65
     - 0.95
     - 0.91
     - 1.29
     - 1.42
     - 1.4158
   * - ff_hot
     - 0.024
     - 30.24 / 30.22
     - 0.99
     - 1.09
     - 0.97
     - 2.10
     - 1.34
     - 1.4151

Here p is the core's best single exponent of gain against itail. At ss_cold and ss_hot the
model's own ±1 dB window ends 15 to 25 mV sooner than the transistors', so its range
reads 0.9 to 1.5 dB narrower although the two gains agree within 0.08 dB; near the
window's ends the gain law bends sharply now that the generator's limits act there, and a
small error moves the window's end by a whole point. The Taylor term is 1.0 to 1.7 dB and the
gm-law term 0.9 to 1.1 dB, and added point by point they leave 0.91 to 0.97 dB, which is what
the ±1 dB window needs. The ideal series on the converter's line bends by 0.8 to 1.3 dB at
four corners and by 2.1 dB over ff_hot's wider window, and the current squarer's departures
(a constant term 0.99 to 1.12 of 2 I0 and a quartic term of -0.22 to -0.42) carry part of the
cancellation. The mismatch term is the spread of the model's deviation over the whole control
range at 20 samples (``split_mismatch``, 0.27 dB), and make records gives the spread over the
tt window at 200 samples (doc/records.rst).

The fits leave at most 0.13 % of full scale on the converter, 0.59 % on the current squarer
and 0.13 % on the squarer, at ss_cold in each case. The model's input noise at 10 MHz reads
3 to 7 % under the noise bench (4.28 against 4.60 nV/√Hz at ss_hot). Its three-pole
bandwidth reads low, 208 MHz at ss_hot against 226 MHz from the ac bench. Each pole is read
from one node's impedance with the rest of the core at rest, and a product of
real poles leaves out how the nodes load and feed one another through the neutralization
capacitors. The ``model_bandwidth`` row is a stretch row, so it is printed and gates nothing.
