Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, with only the
requirements and the plan in hand. They worked cases through by hand and reported only faults
they could show. A second reading of the plan added two cases (S1, S2). Each finding below
was checked against the plan's numbers and the kit's device data before the plan was fixed.
No limit was eased.

After the first cut was simulated at every corner the references and the headroom chain were
revised, and the revision had a review of its own (R1 to R5 below), worked by hand against the
first cut's figures and the device data. No simulation was run for it.

The model and the K2 ratio fault were read the same way once the model bench ran (M1 to M4
below), against the model's figures at the five corners and the block currents in place.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The second squarer formed itail as (I1 + I2) - 2 I01, leaving 0.6 uA of 12.6 uA at
       vc = -0.4 V. A 0.8 % mismatch moves the bottom gain by 3 dB, so a mismatch sample is
       likely to lose the 30 dB span or the +20 dB top.
     - high
     - itail is formed as a product in a weak-inversion PMOS translinear loop, so mismatch
       scales it by a constant that the straight-line fit absorbs. The first squarer's K1
       summing path is sized for matching.
     - ``block_squarer`` at 20 mismatch samples (spread of ``db_bottom`` and ``db_top``);
       ``gain_sweep`` rows ``db_linear_range_mismatch`` and ``db_linear_top_mismatch``
   * - 2
     - A converter with Wilson or diode loads goes into triode at a control common mode of
       0.80 V. At ss_cold and vc = +0.4 V the gate is at 1.00 V and the ±1 dB range falls to
       about 24 dB.
     - high
     - The input pair is folded through PMOS current sources into NMOS output mirrors, with a
       plain mirror tail.
     - ``block_vi_conv`` at every corner, rows ``vi_conv_linearity`` and
       ``vi_conv_saturation``
   * - 3
     - The dump had no margin at the top and reversed with a realistic squarer, so the load
       current followed the tail past +0.43 V.
     - medium
     - iconst leaves at least 30 uA of dump per stage at +0.4 V at tt and 20 uA at every
       corner; I01 is 7 uA.
     - ``block_squarer`` row ``dump_margin`` (``idump_top_ua``); ``cm`` at every corner
   * - 4
     - The follower sink had 0.145 V of Vds at the negative peak at ss_cold against a 0.15 V
       saturation voltage.
     - medium
     - Stage 2 drops 0.30 V at 27 °C, the T/R reference shrinks the drop at cold, and the sink
       is short and runs at an inversion coefficient of 1.5 or less.
     - ``hd3`` at ss_cold, row ``sink_saturation`` (``sink_margin_mv``)
   * - 5
     - Once Miller, junction and rsil capacitance were counted the stage poles fell to 420 to
       550 MHz, and the bandwidth to about 200 MHz at ss_hot with a 10 um ADC switch.
     - medium
     - Stage 2 is neutralized, node capacitances are budgeted from the operating point, and
       the ADC switch is 20 um wide.
     - ``ac`` at every corner, row ``bandwidth``; ``block_vga_core`` node capacitances and
       poles
   * - 6
     - With an I·R-tracking reference the weak-inversion gain falls as 1/T, so the top of the
       window at hot corners missed +20 dB.
     - medium
     - The reference is proportional to T/R, which holds the weak-inversion gain over process
       and temperature.
     - ``gain_sweep`` at ss_hot and ff_hot, row ``db_linear_top``
   * - 7
     - Taylor truncation alone leaves about ±1.2 dB and the gm law +0.6/-1.1 dB of opposite
       sign. The ±1 dB window exists only because they cancel, and the ±0.5 dB window is short
       of 35 dB.
     - medium
     - ix0 and the inversion levels are chosen together. The stretch row stays printed with
       its best figure.
     - ``gain_sweep`` row ``db_linear_range_fine`` at tt; the ``model`` bench's rows
       ``split_taylor``, ``split_gm_law`` and ``split_balance`` at every corner
   * - 8
     - Taking the widest ±1 dB window can pick one low in the range that never reaches
       +20 dB.
     - medium
     - range_db and top_db come from the widest window that reaches +20 dB, and from the
       widest overall only where none does.
     - ``tests/test_measure.py``, two candidate windows in both orders
   * - 9
     - A dump-ratio slip of 1:19 or 1:18 moves the output common mode by 14 or 28 mV and
       passes the 60 mV row.
     - low
     - The planted fault copies the dump reference at half its ratio.
     - the fault ``dump_ratio`` against ``cm_shift``
   * - 10
     - The generator figures were off (23 dB of current, not 27), and a squarer branch
       carried 0.14 uA.
     - low
     - Figures corrected, I01 = 7 uA, no branch below 0.5 uA at any corner.
     - ``block_squarer`` and ``block_cur_squarer`` rows on ``min_branch_ua`` at every corner
   * - 11
     - The worst corners were named wrongly for HD3 and settling.
     - low
     - The budget table names the corner for each figure.
     - ``hd3`` and ``step`` at every corner
   * - S1
     - The steering formed the tail as iconst - idump. At vc = -0.4 V that is 8.75 - 8.25 uA,
       and a 1 % error in the dump copy moves the gain by about 2.7 dB.
     - high
     - The tail is a direct copy of itail; only the dump is formed as iconst minus another
       copy of itail, so the additive error lands on the load current, not on the gain.
     - ``block_squarer`` at 20 mismatch samples (``db_bottom``); ``gain_sweep`` mismatch rows
   * - S2
     - The window search accepted control voltages out to ±0.5 V, outside the ports'
       ±0.4 V, so a hot corner could pass with 28 dB of usable range.
     - medium
     - range_db, range_fine_db and top_db use only sweep points within ±0.40 V. The outer
       points stay in the record for plots.
     - ``tests/test_measure.py``, points outside the control range do not count
   * - R1
     - Cutting stage 2's drop from 0.37 to 0.30 V at a fixed load current costs 1.8 dB. With
       the first cut's 20.85 dB at ss_hot the top would be 19.0 dB there, and
       ``db_linear_top`` fails.
     - high
     - The core's top gain is budgeted at +22 dB at vc = +0.4 V at every corner, found with
       stage 2's gm/Id, stage 1's gm/Id and ro, a top dump of 20 uA per stage and a follower
       at lower current.
     - ``ac`` row ``gain_top`` (``gain_db``) at every corner; ``block_vga_core`` row
       ``core_gain_top`` in signoff/vga_core.toml; ``gain_sweep`` rows ``db_linear_top`` and
       ``db_linear_top_mismatch``
   * - R2
     - With the replica's inputs at 0.8 V ± 0.2 V referred to ground the string's top tap is at
       1.0 V, and the PMOS copy of ibg has 80 mV at 1.08 V. It loses about 7.5 % of its current
       at ss_hot, which moves the x-scale by 8 % at the low supply only.
     - high
     - The string's current source keeps at least 0.2 V at 1.08 V. V_x stays at 0.4 V for
       offset.
     - ``block_generator`` rows ``x_scale`` and ``string_headroom`` at every corner;
       ``block_vi_conv`` row ``replica_gm_match``; the crossings at 1.08 V (doc/crossings.rst)
   * - R3
     - itail goes as iref, which is 13 % low at the slow corners, so a 0.5 uA bottom at tt is
       0.43 uA at ss and settling comes within 30 ns of the row.
     - medium
     - The bottom tail is 0.58 uA at tt and at least 0.5 uA at every corner, and the gate area
       of every node that carries itail is cut from a time-constant table at ss_cold currents.
     - ``block_generator`` row ``gen_branch``; doc/time_constants.rst; ``step`` row
       ``gain_settling`` at every corner
   * - R4
     - A servo fallback needs the converter's tail to move from 0.67 to 1.63 of nominal, past
       the converter's linear range at ss_cold, and its node feeds the main converter, so each
       control step disturbs the loop.
     - medium
     - If the servo is used, the converter is sized for both ends and the main converter's
       tail comes from a filtered copy of the servo node.
     - ``block_vi_conv`` rows ``vi_conv_linearity`` and ``vi_conv_saturation``; ``loops``;
       ``step`` at every corner
   * - R5
     - The bench models ibg as exactly 0.30 V over rsil at every corner, while an untrimmed
       bandgap spreads by 1 to 2 %, which moves the x-scale one for one.
     - medium
     - ibg is an interface requirement with a ±2 % untrimmed spread, carried in the scale
       budget, and the crossings run the generator bench with ibg 2 % high and low.
     - doc/crossings.rst; ``block_generator``
   * - M1
     - A model on the plan's equations with the measured I0, I01 and converter currents gives
       iexp at 0.505 of 2 I0 at vc = -0.4 V (tt), where the current squarer gives 0.592, so
       the model misses the bottom of the range by several dB and model_agreement fails.
     - high
     - Each block's law keeps the plan's form with departure terms fitted from its pin
       currents in place (a0 to a4 of the current squarer, a cubic g on the squarer), and the
       fit residuals are printed at every corner.
     - ``model`` rows ``model_agreement`` at every corner; the figures
       ``cur_squarer_fit_pct``, ``squarer_fit_pct`` and ``converter_fit_pct``;
       ``tests/test_model.py``
   * - M2
     - Block benches hold their pins at fixed voltages, and the current squarer's constant
       term moves with the voltage on the sum node (-5 to +11 % over the corners), so
       parameters from the block benches alone would not hold 0.3 dB.
     - medium
     - The generator's pin currents are read in place, from the whole amplifier with 0 V
       sources at the block pins, and the core's law from vga_core with its real bias_gen.
     - ``model`` at every corner (benches/model/generator.sp and core.sp)
   * - M3
     - A mismatch sample draws its devices anew in each ngspice deck, so the blocks and the
       whole amplifier of one sample are different draws, and a per-sample comparison would
       report their difference as model error.
     - medium
     - The model is compared with the transistors at the corners. At the samples it reports
       its own figures, and the mismatch term is their spread.
     - ``model`` row ``split_mismatch`` (20 samples); make records (200 samples, doc/records.rst)
   * - M4
     - A K2 mirror drawn with the K1 mirror's 12 units gives K2/K1 = 1 and half the quadratic
       term. The range falls to about 17 dB, but the model fits the faulty converter and still
       agrees with the transistors within 0.05 dB, so model_agreement cannot catch it.
     - medium
     - The planted fault ``k2_ratio.patch`` is judged against ``db_linear_range`` and against
       ``model_k2_ratio``, the K2/K1 that the model fits from the converter's output currents
       in place (1.39 to 1.44).
     - faults ``k2_ratio_range`` and ``k2_ratio_model``
