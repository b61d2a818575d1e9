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

The gain law over the control pins' reach
-----------------------------------------

The run with vga_core drawn and extracted met every locked row, and its gain sweep was then
read as the designer of the receiver's gain-control loop reads it, with the sweep widened to
every vc that the control pins reach with their 0.80 V common mode inside the supply (the
magnitude of vc up to 2·(vdd − 0.80 V): 0.56 V at 1.08 V, 1.04 V at 1.32 V). Cases A1 to A5
are that reading, G1 and G2 the cases worked by hand for the limit, each in our own words.
Their causes are traced to devices in the Design failures note, section "Control beyond the
window". The figures under "Fix" are from make signoff at 8e7692a (extracted core, schematic
generator).

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - The gain folds back above the window: −40 dB at +1.00 V at ff_hot, −6.4 dB at
       +0.80 V at tt. A loop whose integrator sits at its upper rail, as at power-up, latches
       the receiver at its least gain.
     - high
     - An output limit of 5.5 I0 on the current squarer's iexp, on its own copy of I0, keeps
       the tail under the 1.25 to 1.3 iconst where the core peaks. The gain is flat from
       about +0.5 V to the pins' reach (+27.5 dB at tt, +27.0 dB at ff_hot).
     - ``gain_monotonic`` at every corner and ``gain_monotonic_mismatch`` (0 dB/V);
       ``agc_rail_gap`` (starts from both rails); fault ``limit_ratio``
   * - A2
     - At ss_cold the gain reverses inside ±0.40 V (−14.0 dB at −0.34 V, −13.6 dB at
       −0.40 V), and tt sample 4 by 0.26 dB: the loop's feedback turns positive there.
     - high
     - The axis shift moved to the converter's n side at 2/17 of I0, so x at −0.40 V is −0.946
       at ss_cold and −0.983 in the worst of 20 samples at tt, short of the vertex.
     - ``slope_floor`` (11.3 dB/V at ss_cold) and ``slope_floor_mismatch`` (5.5 dB/V)
   * - A3
     - Below −0.50 V the gain steps down by 4 to 6 dB after rising from −0.40 V, where the
       K2 shifter cuts off before the K1 shifter.
     - medium
     - The K2 shifter's bias at 2.75 I0 cuts it off at x = −0.97, before the vertex, and the
       K1 shifter's at 2.5 I0 at x = −1.25, so the gain falls to a flat floor.
     - ``gain_monotonic``
   * - A4
     - The slope over −0.2 to +0.3 V runs from 47.3 (ff_hot) to 63.8 dB/V (ss_cold)
       against 55.0 at tt.
     - medium
     - Not met: 44.0 (ff_hot) to 61.4 dB/V (ss_cold) against 52.1 at tt, −15.6 to +17.9 %
       against the aim of ±8 %. At ff_hot the model's split has the ideal series alone
       bending by 2.1 dB and the core's gm law by 1.1 dB.
     - stretch row ``slope_mid``
   * - A5
     - The window rows' margins are thin: 31.75 and 21.13 dB at ss_hot.
     - medium
     - Not met: the least range is 30.22 dB (ff_hot) and the least top 21.08 dB (ss_hot)
       against aims of 33 and 21.5 dB; over the 20 samples 31.17 and 21.98 dB. The converter's
       compression helps the top (Design failures, "The fix").
     - ``db_linear_range``, ``db_linear_top`` and their mismatch rows; the model's records
   * - A6
     - Later, at ff, 1.08 V and 85 °C, stage 1 left saturation and the gain folded back past
       +0.41 V.
     - high
     - Stage 1 at minimum length, for 75 to 90 mV more Vgs.
     - ``db_linear_range_ff_hot_low``, ``gain_monotonic_ff_hot_low``, ``hd3_ff_hot_low``
   * - G1
     - A limit from the converter's own tail sits at icv over Gm, which moves ×0.82 to ×1.28
       over the corners, so it either passes the vertex at ff_hot or leaves a flat stretch
       inside ±0.40 V at ss_cold.
     - high
     - Not used. The limits are the shifters' bias sources, fixed multiples of I0 from the
       x_ref mirror, after x(−0.40 V) was held above −0.95.
     - ``gain_monotonic``, ``slope_floor``
   * - G2
     - A clamp on iexp from a copy of iconst moves as (iref/I0)²: the top falls to about
       +18.7 dB at ss_cold. At a 6 % high scale the top needs more tail than the dump floor
       leaves.
     - high
     - The top limit is referred to I0 (5.5 I0 on iexp). iconst was not raised (14 % more
       breaks output_cm_low), so the dump at the top runs down to 0.002 µA at ss_cold (F3).
     - ``db_linear_top``, ``gain_monotonic``; ``gen_branch`` in signoff/pending

One fresh reviewer, who had no part in the change, read the specification, the plan, the
earlier reviews, the change's netlists and the Design failures note, and ran the generator's
block bench at four corners and a scratch copy of it swept over ±1.04 V (schematic). It ran no
gain sweep, step, common-mode, HD3, loop or mismatch bench. Its findings, with the row that
covers each or the plain statement that none does yet:

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Status
     - Covered by
   * - F1
     - At ff_hot the output limit holds the tail at 14.47 µA, 1.25 iconst, about 2 % under
       the 1.28 iconst where the core peaked; the plateau rises with the supply (iexp 2.73 to
       2.86 times 2 I0 from 1.08 to 1.32 V at tt), and the limit's reference is one device.
     - high
     - iconst is now 6.7 % higher, so the limit's tail is a smaller part of it. The fast
       corner's 20 samples are rows of their own (H1 to H3 below).
     - ``gain_monotonic`` at the corners, ``gain_monotonic_mismatch`` (tt) and
       ``gain_monotonic_ff_hot_mismatch``
   * - F2
     - Between +0.40 V and the rail the load current rises from 1.13 to 1.26 iconst at tt
       (1.20 to 1.34 at ff_hot), so the output common mode, the sink's saturation and HD3
       move at the gain where weak signals park the loop.
     - medium
     - Open. Every common-mode, HD3, sink and bandwidth row is taken inside ±0.40 V.
     - No row covers it yet: the same figures at the pins' reach.
   * - F3
     - The dump left at +0.40 V is 0.002 µA at ss_cold and 0.18 µA at tt, against the
       0.83 µA that dump_margin asks; dump_margin's own bench stops at iexp = 20.3 µA, under
       the generator's 23.7 µA.
     - high
     - Open. iconst is 6.7 % higher and the window's top sits under the knee, so the
       generator's dump at +0.40 V is 0.31 µA at ss_cold and 0.86 µA at tt. The squarer's
       bench now runs with the i01 and iconst that the generator delivers at tt to the
       window's top (26.2 µA), where dump_margin reads 0.44 µA at ss_cold and 0.70 µA at tt,
       and on to the limit (28.8 µA), where the dump runs dry (0.08 µA at tt). iconst 14 %
       higher took the output common mode at ss_hot under output_cm_low (doc/attempts/).
     - ``gen_branch``, ``dump_margin`` and ``dump_margin_mismatch`` in signoff/pending;
       block_squarer prints ``idump_limit_ua`` and ``itail_limit_ua``
   * - F4
     - The bottom knee sits at the window's edge: at ss_cold x(−0.40 V) is −0.946 against the
       cut at −0.97, and the gain's slope goes from about 13 dB/V over the window's last
       40 mV to about 130 dB/V in the next 40 mV, so the loop gain changes tenfold there.
     - medium
     - Met. x(−0.40 V) is −0.833 at tt and −0.880 at ss_cold, against −0.93, and about
       −0.915 at worst over 20 samples at ss_cold (block_generator, schematic).
     - ``x_floor`` at every corner, ``x_floor_mismatch`` over 20 samples at tt and
       ``x_floor_mismatch_ss_cold``; ``slope_floor`` and its mismatch rows
   * - F5
     - From either rail the loop crosses a flat band (about +0.46 to +1.04 V at 1.32 V)
       before the gain moves, about 1.5 µs at the AGC bench's rate.
     - medium
     - Open; the final gains from both rails agree within 0.02 dB.
     - ``agc_rail_gap`` (final gain only); no row on the time from a rail yet.
   * - F6
     - The output limit's gate carries about 3.2 pF on 37.6 µS (85 ns at tt), the slowest
       generator node, and the fold's swing couples into it.
     - medium
     - Open; gain_settling stays inside the window, so a step onto the plateau is not timed.
       The node is now in block_time_constants: 3.75 pF, 143 ns at ss_hot.
     - ``gain_settling`` (inside the window); doc/time_constants.rst
   * - F7
     - gain_monotonic now counts a fall of 10 nV of output difference as flat, which is
       0.14 dB/V at −30 dB and 0.43 dB/V at −40 dB, at the bottom plateau.
     - low
     - Open; the resolution comes from the sweep's solver noise (Design failures,
       "Measurement"). A coarser sweep or AC points at the bottom would tighten it.
     - ``gain_monotonic`` itself

The reviewer also noted that the plan describes the axis shift as moving x towards the
vertex, while the built shift now moves it away (x = +0.084 at vc = 0 at tt).

The law's placement and shape
-----------------------------

The landed monotonic law was reviewed again with vga_core extracted, with mismatch samples at
ff_hot that CI did not run and with the step bench's waveforms read whole (H1 to H4). A fresh
reading of the revised plan found L1 to L4, and the project's own model on CI's block data
found L5. H4 belongs to the gain step and is not covered here. The figures in the third
column are gain_sweep with vga_core extracted and the generator on its schematic, and
block_generator and block_vi_conv on the schematic, with the circuits of commit 0cdb9a3 (the sign-off run).

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Status
     - Covered by
   * - H1
     - A mismatch sample at ff_hot spans 28.6 dB within ±1 dB, and 12 of CI's 20 seeds at
       ff_hot fell under 30 dB.
     - high
     - The specification's 30 dB is met. The shaped converter, the placement and a replica six
       converters in size give 32.76 dB at ff_hot and 30.26 to 34.88 dB over its 20 samples
       at 0cdb9a3 (31.15 to 35.24 dB with the replica as six separate converters, other
       draws), short of the 31 dB that the placement aimed at.
     - ``db_linear_range_ff_hot_mismatch``, ``db_linear_top_ff_hot_mismatch``
   * - H2
     - A sample at ff_hot loses gain just above the window (−1.7 dB/V at +0.46 V), where the
       output limit holds the tail past the core's gain peak.
     - high
     - Met in the sign-off run at 0cdb9a3, where no sample at ff_hot falls anywhere in the
       pins' reach. The window's top sits under the knee (x(+0.40 V) is 0.950 at ff_hot). Open
       all the same: with the replica as six separate converters (other draws), one of the
       20 samples lost 0.008 dB from +0.51 to +1.04 V on the plateau (−0.032 dB/V), where the
       limit holds the tail at 1.19 times the iconst delivered and the dump has run dry.
     - ``gain_monotonic_ff_hot_mismatch``
   * - H3
     - Samples at ff_hot and ss_hot have slopes of 1.9 and 4.1 dB/V inside ±0.40 V, where
       x(−0.40 V) nears the vertex.
     - high
     - Met. x(−0.40 V) is −0.789 at ff_hot and −0.880 at ss_cold; the least slope inside
       the window over the ff_hot samples is 25.54 dB/V.
     - ``slope_floor_ff_hot_mismatch``, ``x_floor``, ``x_floor_mismatch``,
       ``x_floor_mismatch_ss_cold``
   * - L1
     - A degenerated pair's cubic goes as (vc/Vov)², so c drifts over the corners, and with
       the top on the knee x would pass both limits at ss_cold.
     - high
     - The top is placed under the knee. The built c first fell to under half its design at
       the hot corners, so the law was searched again with the converter's own drift and
       the cubic raised: c now runs from 0.047 (ss_hot, ff_hot) to 0.114 (ff_cold) in the
       converter's bench, and x stays inside −0.93 and the knee at every corner, so the
       servo was not built. The drift costs the x-scale row its ±4 % at ss_cold and ff_hot
       (in signoff/pending).
     - ``block_vi_conv`` (``shape_b``, ``shape_c``, ``vi_conv_linearity``), ``x_scale``,
       ``x_floor``, ``gain_monotonic``
   * - L2
     - The top on the knee needs iconst 29 to 40 % higher, and every way to pay for that
       fails a row.
     - high
     - The top sits under the knee: x(+0.40 V) is 1.000 at tt and 1.051 at ss_cold, with
       iconst 6.7 % higher (9.33 µA by its finger ratio). The dump runs dry at the limit
       and is thin at the window's top (0.31 µA at ss_cold in the generator).
     - ``idump_limit_ua`` of block_squarer, ``dump_margin`` (in signoff/pending),
       ``output_cm_low``, ``db_linear_top``, ``gain_monotonic``, ``x_knee``
   * - L3
     - Neither DAC option of the first plan carries the shaped law.
     - medium
     - Open until the gain code is built, which follows the revised plan.
     - The code-mode gain rows of the gain code
   * - L4
     - A slope within ±10 % of tt cannot come from the law's shape.
     - medium
     - No slope target. slope_mid reads 42.6 (ff_hot) to 59.9 dB/V (ss_cold) against
       50.8 dB/V at tt.
     - ``slope_mid`` (printed), ``agc_settle``
   * - L5
     - The first arithmetic promised a range that the core's exponent cannot give.
     - high
     - Targets come from the model's search (doc/law.rst), which also gives the worst
       corner's range with the core's p scaled by 1.1 and 1.2.
     - doc/law.rst, ``db_linear_range``, ``model_range``

One fresh reviewer, who had no part in the change, read the specification, the plan, the
earlier reviews, the change and its notes, and ran block_generator and block_vi_conv at the
five corners, block_squarer at tt and ss_cold, and scratch copies of the generator bench
swept to the pins' reach and of the converter bench at the crossings (schematic). It ran no
gain sweep, step, common-mode or mismatch bench. Its findings:

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Status
     - Covered by
   * - P1
     - gain_monotonic_ff_hot_mismatch fails in sample 19 (−0.021 dB/V at the time), and
       signoff/pending did not list it.
     - high
     - Listed while it failed. With the replica drawn as one converter six times as wide the
       draws changed, and no sample falls at the final commit; the cause (H2) stays open.
     - ``gain_monotonic_ff_hot_mismatch``
   * - P2
     - The x_scale row was centred on the x-scale before the replica diode went to 206
       fingers, so its pending reason named the wrong corner.
     - medium
     - Fixed. The row is centred on tt's 2.231 /V, and pending lists ss_cold (2.338 /V) and
       ff_hot (2.141 /V).
     - ``x_scale``
   * - P3
     - The crossings record predates the change. At ff, 1.08 V, 85 °C the converter's pair
       leaves saturation past +0.48 V (−10 mV at +0.50 V), and its linearity reads 1.59 %
       there and 2.28 % at ff, 1.32 V, −20 °C with worst-case passives (c = 0.149).
     - medium
     - make crossings was run again (0cce679); its misses stand in the crossings row of
       signoff/pending.
     - doc/crossings.rst (outside CI)
   * - P4
     - At two crossings the window's top already has no dump (0.078 µA at ff, 1.32 V,
       −20 °C with worst-case passives and 0.011 µA at ss, 1.32 V, −20 °C), and the plateau's
       tail reaches 1.41 iconst, above what the sign-off corners show (1.34 at ff_cold).
     - medium
     - Open; the same at the previous commit. No gain sweep was run at those crossings.
     - None yet; the crossings run block benches only
   * - P5
     - x(−0.40 V) over the samples was judged at tt only, and no row held x(+0.40 V) under
       the knee.
     - medium
     - Fixed with rows at ss_cold, where both ends sit nearest their limits.
     - ``x_floor_mismatch_ss_cold``, ``x_knee``, ``x_knee_mismatch_ss_cold``
   * - P6
     - doc/law.rst and the notes described the law before the cubic was raised, and the
       built-drift choice fell back to every law when none kept 31 dB.
     - medium
     - Fixed. make law was run again (0cce679), and the choice reports that no law keeps
       31 dB instead of picking one (tests/test_law.py).
     - doc/law.rst
   * - P7
     - The squarer's bench took iconst at its finger ratio (9.33 µA) while the generator
       delivers 10.08 µA at tt, because bias_gen's copies read 8 % high, so dump_margin
       judged a thinner dump than the circuit has. iconst's source also has 1.6 um fingers
       against the 1.5 um of the other outputs.
     - low
     - The bench takes the delivered i01 and iconst at tt. The finger width stands, since
       seven units of 1.5 um would give 8.75 µA.
     - ``dump_margin``
