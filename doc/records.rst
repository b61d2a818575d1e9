Long records of the model
=========================

Some records take too long for CI on transistors: the gain curve at 1001 points at every corner,
the input noise from 100 kHz to 1 GHz, and the gain error at 200 mismatch samples. We take them
from the model (doc/model.rst) with ``make records``, which runs the model bench at the five
corners and at 200 mismatch samples at tt, and collects its runs into doc/records/ with
borvga/records.py. Each corner's model is fitted to the block simulations of that corner, with
vga_core extracted and the rest schematic. The run that made the files is named in
doc/records/run.txt. A run that failed is listed below and in doc/records/model_failures.txt,
and is not dropped.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - File
     - Contents
   * - model_gain_curves.csv
     - the model's gain against vc from -0.40 to +0.40 V in 0.8 mV steps, one column per corner
   * - model_noise_spectra.csv
     - the model's input noise at maximum gain, 100 kHz to 1 GHz, one column per corner
   * - model_mismatch_error.csv
     - over the samples, the mean, sigma and extremes of the gain error from each sample's best
       line over the tt window, every 8 mV
   * - model_mismatch_windows.csv
     - each sample's own ±1 dB window: its span, its top and its largest error

A mismatch sample of the model draws the generator's and the core's devices in separate decks,
so it is one draw of each block and not the same draw as a sample of the gain_sweep bench. The
spread is therefore statistical, and the samples are not compared one by one with the
transistors.

The files in doc/records/ come from ``make records`` at commit 8e7692a. Its stamp reads
"8e7692a-dirty" because the tree then held the regenerated doc/crossings.rst, which no bench
reads. The figures below are generated with them.

.. include:: records/summary.rst

One of the 200 samples spans less than 30 dB in its own ±1 dB window (29.84 dB, sample 191,
with its top at +24.6 dB), and the next two span 30.06 and 30.27 dB, while every one of the
sign-off run's 20 transistor samples spans at least 31.2 dB. The model's samples draw each
block independently, so this is an estimate of the yield of the range row and not a failed run:
about 0.5 % of parts would lose the range at tt, from the spread at the ends of the window (a
largest sigma of 0.275 dB, see doc/plots/mismatch.png). The curves at 1001 points find slightly
different windows from the 10 mV sweeps (32.03 against 32.18 dB at tt), because the window
search steps in 8 mV there.
