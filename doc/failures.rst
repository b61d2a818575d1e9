Design failures
===============

Each entry is a failure met while designing, with its cause and fix. Figures are from the
schematic at the corner named, unless an entry says that vga_core was extracted.

Signal path (vga_core)
----------------------

- **Tail and dump mirrors read 25 to 30 % high in weak inversion.** The kit's lv NMOS keeps a
  large drain-voltage effect even at L = 2 um, and the diode sat about 0.2 V below the tail
  nodes. At the bottom of the range that cost 4.5 dB of span. Fix: long 7/2 um units, and the
  tail diode closed through a source-follower level shift biased by four dump units. The
  copies are still +3/-5 % at tt, -13 % at ss_cold and +22 % at ff_hot at the bottom, because
  the level shift tracks threshold the wrong way.
- **Finger count sets the mirror ratio.** One 24 um finger gave twice the current of twelve
  2 um fingers. Fix: every copy uses the reference's finger width and scales by finger count.
- **Stage gains fell short of the plan.** gm·ro is only 16 to 19 at Vds near 0.4 V for L of
  0.3 to 0.7 um, so ro takes about 3 dB from stage 1. Fix so far: load drops raised to 0.36
  and 0.37 V, as far as the stage 2 tail headroom at ss_hot and the follower sink allow. The
  core gives 21.9 dB at itail = 7.4 uA (tt, block_vga_core), against 23.7 dB in the plan.
- **Node capacitances were under-budgeted.** The gate-drain overlap is about 0.5 fF per um of
  width. Fix: neutralization capacitors of 7.9 fF (equal to the stage 2 overlap), follower
  narrowed from 100 to 70 um, stage 1 kept at 80 um.

- **The core's top gain was 20.85 dB at ss_hot against a budget of 22 dB** (block_vga_core,
  177 uA tails), and cutting stage 2's drop to the plan's 0.30 to 0.33 V took it to 19.9 dB.
  Stage 1 is held by ro, since gm·ro of the input pair is only 12 at ss_hot, where its Vds is
  0.12 V above saturation. Stage 2 ran at gm/Id 13, and the follower lost 2.3 dB to body
  effect (gmb/gm of 0.11) and the drain conductance of its L = 0.2 um sink. Steps, each a
  block_vga_core run at ss_hot:

  ============================================================  =========  ==========
  change                                                        gain (dB)  bw (MHz)
  ============================================================  =========  ==========
  first cut                                                     20.8       276
  stage 2 drop 0.37 to 0.315 V (load 260 to 221 um)             19.9       295
  follower 100 um, sinks 28 units at L = 0.4 um (0.53 mA)       20.4       272
  stage 2 at 24/0.2 um (gm/Id 16.4)                             21.6       276
  stage 1 at 120/0.3 um (gm/Id 21.8)                            22.0       259
  sinks at L = 0.8 um                                           22.1       258
  followers in isolated p-wells, body tied to source            23.0       289
  stage 2 drop 0.326 V (229 um)                                 23.2       287
  tail mirror at L = 1 um and the tail loop fixes below          22.7       280
  ============================================================  =========  ==========

  Tried without gain: stage 1 at L = 0.5 um (ro rose from 8.0 to 8.7 kohm, the stage 1 pole
  fell from 475 to 359 MHz), a lower stage 1 drop (0.5 dB lost for each 0.03 V, the higher
  Vds did not buy the ro back), stage 2 at L = 0.15 um (its Vt rises and starves the tail),
  a wider or longer follower (each 10 mV of Vgs cost about 40 MHz of stage 2 pole).
- **At ss_hot the outputs sat at 0.16 to 0.17 V and the sink left saturation at the negative
  peak** (hd3 bench, -36.8 dBc). Fix: stage 2 drop 0.326 V at 27 C, the follower at 28 sink
  units of 8/0.8 um (0.5 to 0.76 mA over the corners), and the isolated follower, whose Vgs is
  35 mV lower. The output common mode is now 0.30 to 0.32 V at ss_hot (cm bench) and the sink
  keeps 73 mV at the negative peak there (hd3 bench).
- **HD3 stayed at -40.5 dBc at ss_cold** (block_vga_core_noise) with a substrate-bulk
  follower. Stage 2 makes it, and its HD3 follows the square of its output swing over Id·R,
  and the drop is smallest at cold. Stage 2 width changed nothing (-40.2 to -40.4 dBc from 16
  to 32 um). The isolated follower gave -42.2 dBc and the 0.326 V drop -42.9 dBc. The whole
  amplifier now gives -41.1 dBc at ss_cold (hd3 bench), short of the -43 dBc target because
  the tail copies read 20 % low at ss_cold (next items).
  With the followers' bodies back on vss, the final sizes give 21.9 dB at ss_hot
  (block_vga_core) and -39.9 dBc at ss_cold (block_vga_core_noise), so the isolated wells
  are needed for both rows.
- **The tail reference loop had 20 degrees of phase margin at the top of the range**
  (Tian probe between the follower's source and the mirror gates, 150 fF on the itail pin,
  every corner). The mirror gates (3.8 pF) were driven by a follower on four dump units, 5 uA
  at the top. Fix: tail units of 3.5/1 um (gate area from 686 to 172 um²), the follower on
  three ifol units (60 uA), 120/0.5 um, and 63 fF on the pin. The margin is now 57 to 64
  degrees at maximum gain and 88 to 91 degrees at minimum gain with only 50 fF outside.
- **The loops bench found no crossover in the tail loop of the extracted core** (loops,
  ff_cold, extracted). Its loop gain read 0.94 at low frequency, so the row took the squarer
  loop's 107.5 degrees. Extraction names either end of each finger its drain, and the break
  moved only the follower fingers written drain first, so half of XMtshift still closed the
  loop. Fix: the break matches a finger in either orientation. With the gate of XMtshift
  broken the tail loop gives the margins below (loops bench, extracted core). A two-pole fit
  of the loop gain puts the itail pin pole at 2.0 to 6.8 MHz and the mirror gate pole at 129
  to 143 MHz, so the design is kept as it is.

  ========  ======================  ======================  ===============
  corner    margin at -0.4 V (deg)  margin at +0.4 V (deg)  crossover (MHz)
  ========  ======================  ======================  ===============
  tt        90.2                    70.6                    54
  ss_cold   89.6                    75.4                    54
  ss_hot    91.0                    75.3                    37
  ff_cold   89.5                    66.4                    75
  ff_hot    91.6                    71.9                    49
  ========  ======================  ======================  ===============

  The crossover is the one at +0.4 V. The schematic gives 65.8 (ff_cold) to 75.7 degrees
  (ss_cold) at +0.4 V. As a check outside the bench, an AC current into the itail pin of the
  closed loop (ff_cold, extracted, +0.4 V) shows no peaking at the mirror gates, which fall
  3 dB by 120 MHz. The step bench settles in 180 ns at ff_cold (extracted, down step).
- **The tail undershot by 37 % on a down step at ss_cold and took 149 ns to come within 6 %**
  (core alone with an ideal control-current step). The follower's bias came from the dump
  node, whose diode drives 73 units of gate (about 30 ns), and the follower's shift moved
  the reference drain and with it the copy ratio. Fix: the bias from ifol, 66 ns. The whole
  amplifier's down step is unchanged at 680 ns at ss_cold (step bench), because the
  generator sets it.
- **Output CM shift reached 57 mV at ss_cold** (cm bench) once the tail units were
  shortened. The dump copies read 7 to 8 % high at the bottom of the range at every corner,
  while the tail copies read 20 % low at ss_cold. Fix: 11 dump units per side against 12
  nominal. The shift is now 39 mV at ss_cold.
- **At ff, 1.08 V and 85 C the gain folded back above vc = +0.41 V** (gain_sweep and hd3
  with vga_core extracted, ff_hot at vdd = 1.08 V, at 5be3ea9). The range was 14.41 dB,
  the least slope -42.9 dB/V at +0.455 V and HD3 -39.46 dBc. The sign-off corners pair ff
  only with 1.32 V, so no whole-amplifier bench had run there. With 0.75 V on the gates the
  stage 1 pair (120/0.3 um) sat at a Vgs of 0.29 V, and the loads dropped 0.49 to 0.55 V,
  because iref grows as T/R. Its Vds - Vdsat was -50 mV at +0.40 V and -81 mV at +0.56 V,
  with stage 2's tail at -32 mV there. Past the window the tail kept rising while the dump
  stopped near 1.2 uA, so the drains fell further and the gain peaked. Attempts, schematic
  at that crossing and vc = +0.56 V (Vds - Vdsat of XM1 and of XMt2, least slope):

  =========================================================  =======  =======  ===========
  change                                                     XM1      XMt2     least slope
  =========================================================  =======  =======  ===========
  stage 1 at L = 0.15 um                                     -13 mV   -16 mV   -0.11 dB/V
  stage 1 at L = 0.13 um                                     +4 mV    -14 mV   +0.38 dB/V
  and stage 2 at 32 um, Cn 3.47 um square                    +4 mV    +2 mV    +0.42 dB/V
  and R1 at 235 um (kept, with R2 at 224 um)                 +32 mV   +27 mV   +0.81 dB/V
  and stage 2 at 40 um, Cn 3.89 um square                    +32 mV   +39 mV   +0.75 dB/V
  =========================================================  =======  =======  ===========

  At minimum length the pair's Vgs is 75 to 90 mV higher at an equal gm/Id. The shorter R1
  lowers stage 1's drop to 0.37 V at tt, and the wider stage 2 wins the gain back. The
  40 um stage 2 cost 3.7 % of bandwidth at ss_hot, and with R2 left at 229 um the output
  common mode at ss_hot fell 8 mV against a margin of 13 mV. With the core extracted
  (at 1db2bb7) the crossing now gives 34.83 dB of range, a top of 22.15 dB, a least slope of
  +0.73 dB/V and HD3 of -52.1 dBc. At fs, 1.08 V and 85 C (typical passives, a copy of the
  gain_sweep deck, schematic) the least slope went from -0.67 to +1.3 dB/V.
  At the sign-off corners (make signoff at 1db2bb7) every row that was met stays met. The
  bandwidth at ss_hot is 222.4 MHz (224.4 before), HD3 at ss_cold -46.3 dBc (-46.5) and the
  output common mode at ss_hot 0.285 V (0.278). The offset's sigma at tt rose from 0.93 to
  1.36 mV, because the pair's gate area fell from 36 to 15.6 um².

Converter (vi_conv)
-------------------

- **Plain L = 2 um mirrors made K1·Iin about 20 % high**, with a 0.9 uA offset at vc = 0. The
  diode sat at 0.30 V against 0.73 V at the copy. Fix: a low-voltage cascode on every mirror
  branch.
- **The fold PMOS went into triode** (Vsd 0.135 V) once the cascodes raised the pair drains,
  and the output slope fell to 71 % of the pair's current. Fix: folds of 36/1 um with the
  drains held 0.2 V below vdd by the cascode bias.
- **Linearity was 3.4 % at ss_cold** because the pair neared full steering at ±0.4 V. Fix:
  pair narrowed to 0.7 um and K1 raised to 12:8, so the pair carries 5 uA instead of 7.5 uA
  at ±0.4 V.
- **The diode-branch sink cascode was in triode at ss_hot.** Fix: unit L raised to 4 um. It is
  still marginal at ss_hot and shows as K2/K1 up to 1.426.
- **Output cascodes at L = 1 um cut ik2 at +0.4 V by 11 %.** Reverted to 0.5 um.
- **Linearity was 1.79 % at ss_cold** (block_vi_conv, schematic of vi_conv) once the pair,
  folds and tails were widened for matching. The error had two parts. At the high-current end
  the NMOS mirror units (1/4 um at 1.1 uA) left saturation, because the low-voltage cascode
  held their taps near 0.18 V, and the diode's tap sat 10 mV under K1's, so the ratio rose
  with current. That gave an even-order error (1.79 % at -0.4 V, 0.95 % at +0.4 V). The rest
  is an expansion over the last 0.1 V at the cold corners, where the auxiliary pair's
  conductance grows faster than the input pair compresses. A weaker auxiliary pair made it
  worse (L = 12 um gave 1.93 %, 17 um 2.15 %), since the output then follows the auxiliary
  pair's own expanding conductance. Fix: the cascode_n diode lengthened from 6 to 9 um (taps
  0.19 V at ss_cold, 0.25 V at tt) and the auxiliary pair shortened from 10.5 to 9 um. The
  slope rises 7 % (21.8 uA/V at tt), which the replica follows. At ss_hot the diode-branch
  cascodes now sit in triode at their low-current end (89 mV short), which the linearity
  does not show. block_vi_conv, schematic:

  ==========  ==============  =============  =================
  corner      lin_err_pct     lin_err_pct    slope (uA/V)
              before          after          after
  ==========  ==============  =============  =================
  tt          0.85            0.58           21.8
  ss_cold     1.79            1.19           24.0
  ss_hot      0.82            0.39           17.1
  ff_cold     1.41            0.96           27.4
  ff_hot      0.24            0.11           19.5
  ==========  ==============  =============  =================

  The gain law holds (gain_sweep, extracted core, schematic generator, range and top in dB):
  tt 31.8 / 23.4 before and 32.5 / 23.6 after, ss_cold 34.7 / 22.3 and 34.9 / 22.2, ss_hot
  32.4 / 21.9 and 31.8 / 21.2, ff_cold 32.2 / 25.4 and ff_hot 35.2 / 23.4 after. The
  block_generator x-scale is 2.424 /V at tt and 2.502 /V at ss_cold (2.498 before), and the
  least generator branch at ss_cold moves from 0.458 to 0.450 uA. Over 20 mismatch samples at tt
  the output offset sigma is 0.157 uA against 0.146 uA, the same 1.8 % of full scale.

Squarers (cur_squarer, squarer)
-------------------------------

- **Weak-inversion copies gain 6 to 25 % from Vds of 0.2 to 0.7 V**, even at L of 4 to 8 um,
  which put iexp 35 to 45 % high at tt. Fix: long strong-inversion devices and self-cascoded
  pairs on the i0 line, the K1 path, the output fold and the squarer's iexp copies.
- **NMOS offset sinks on a low source node went into triode** and broke Ia - Ib = ik2. Fix: a
  dummy PMOS shifter puts the same 15 uA offset into the other source node.
- **At ss_cold and 1.08 V the loop's gate node reached 1.0 V** and the branch currents
  collapsed to a few nA. Fix: W/L = 1/2 loop devices, wider source sinks, a plain wide PMOS at
  the sum node.
- **A PMOS self-cascode at the sum node put the summing device in triode at ss.** Removed.
- **A fold diode of W/L = 1/4 starved its copy at ss_hot** by 15 %. Changed to 3/4.
- **The squarer's diode-on-diode source stack put the iexp pin at 0.25 V at ss_cold.** Fix: the
  top device's gate on the iexp pin, and two units in the divider device.
- **A drain-voltage mismatch in the iexp copy put one loop device 9.5 % above its twin.** Fixed
  with self-cascodes.
- **Fixed later:** the current squarer's source mirror saw the loop swing (±0.15 V) on its
  drain, which compressed the K2 term by about 10 % at tt, so K2/K1 acted as about 1.27. See
  the self-cascoded sinks under the generator scale below.
- **Open: the squarer's smallest branch is under 0.5 uA at the bottom of its wide sweep**
  (row squarer_branch, block_squarer, schematic). At every corner it is the tail device Qd at
  iexp = 4 uA, because Qd carries itail itself while the other loop devices carry iexp or
  I01. The bench scales iexp and I01 with the T/R reference, so itail = iexp²/(8 I01) follows
  the reference down and is least at ss_cold (0.242 uA, 0.247 uA by the law). For 0.5 uA
  there, I01 must fall to 3.4 uA or less at the typical reference, or the tail device must
  carry at least 2.1 times itail. The dump margin caps the tail at iconst - 0.83 uA at the
  top of the control range (iexp = 20.3 uA), so any branch that carries itail itself keeps at
  most (4/20.3)² of that, 0.26 uA at ss_cold. Attempts, each block_squarer and
  block_generator at the five corners (schematic), with the law error as block_squarer's
  law_err_pct:

  ====================================  ==========  ===========  ==========  ==============
  change                                squarer     dump_margin  law error   gen_branch
                                        branch      (uA)         (%)         (uA)
                                        (uA)
  ====================================  ==========  ===========  ==========  ==============
  as built                              0.242       1.168        2.1 to      0.443 (ss_hot)
                                        (ss_cold)   (ss_cold)    17.2
  Qd and Qdump at 1.93 units, so the    0.503       0.0002       111 to 141  0.0002
  loop acts as I01 = 3.3 uA             (ss_cold)   (ss_cold)                (ss_cold)
  Qd at 2.5 times itail into a 5 to 2   0.605       1.286        4.6 to      0.496 (ss_hot)
  NMOS divider and a PMOS copy          (ss_cold)   (ss_cold)    20.2
  standing current into Qc, removed     0.604       1.000        17 to 40    0.496 (ss_hot)
  from the tail and the dump            (ss_cold)   (ss_cold)
  ====================================  ==========  ===========  ==========  ==============

  The x-scale did not move in any of them (2.378 to 2.502 /V).

  * With the lower effective I01 the top tail doubles to 14 to 20 uA against iconst. The dump
    turns off at every corner, the steering clamps the tail, and the generator's least branch
    becomes the dump diode.
  * The divider uses ratios only, so mismatch still scales the tail (db_bottom sigma 0.32 dB
    against 0.26 dB, 20 samples at tt). The bench reads only the loop devices, though. The
    copy that feeds the pin carries 0.250 uA and Qdump 0.240 uA (ss_cold, iexp = 4 uA), so
    the squarer's smallest branch is unchanged. The divider also puts two mirrors at the
    tail's current in the tail path, which the step and loops benches would have to clear.
    gen_branch then reads the current squarer's M1, 0.496 uA at ss_hot.
  * A standing current a of 0.6 iconst (0.75 I01) in Qc's branch, fed back into the shared
    source so that Qb keeps I01, makes Qd carry iexp·(iexp + a)/(8 I01). Small copies of
    iexp remove the excess a·iexp/(8 I01) from the tail pin and from the dump node. The tail
    is then a difference (0.60 minus 0.21 uA at ss_cold, iexp = 4 uA), which the design
    review rules out. The removal copy read 36 % low, the law error rose to 40 %, and the
    generator's bottom tail came out 2.2 times its law at ff_hot, because I01 from i01_div
    does not track iconst over the corners.

  None is kept. The loop devices reached 0.605 uA at best (the divider), but its output copy
  still carries 0.250 uA, and the best figure for a branch that carries itail stays 0.242 uA
  (ss_cold).

Bias and generator scale (bias_gen, whole amplifier)
----------------------------------------------------

- **The bias copies read about 8 % high at tt.** With L = 1 um the error was 18 %, because the
  copies sit 0.2 V further from their diodes than the master. Fix so far: L = 2 um. The
  remaining error scales every generator current alike and is absorbed by the generator scale
  below.
- **The joined amplifier first spanned only 27.7 dB at tt** (gain_sweep: -5.2 dB at -0.4 V,
  +22.5 dB at +0.4 V, range_db 23.7 dB). Its slope fell from 39 to 27 dB/V towards the top,
  because the core compresses near moderate inversion and the generator did not curve the
  other way: ix0 pushed x positive, away from the parabola's vertex. Runs at tt, each a whole
  gain sweep, with the currents as delivered (about 8 % above their finger ratios):

  ========================================  =========  ========  ===============
  change                                    range_db   top_db    range_fine_db
  ========================================  =========  ========  ===============
  first join, ix0 = +0.75 uA, I0 = 5.4 uA   23.7       20.2      13.7
  ix0 removed                               24.2       20.1      14.2
  I0 lowered to 4.5 uA                      21.4       20.2      13.1
  ix0 moved to the sink side (x shifted     29.7       19.6      26.2
  negative), 0.75 uA
  the same with 2.25 uA                     30.0       16.8      30.0
  2.25 uA, I01 lowered to 6.3 uA            28.6       19.1      28.6
  I0 4.5 uA, I01 5.4 uA, ix0 0.9 uA         33.5       20.5      14.4
  ========================================  =========  ========  ===============

  Fix: ix0 now joins the p-side returned current in the converter, which moves x towards the
  vertex, and I0 and I01 were lowered in bias_gen. The last line is the design now.

Generator scale (x_ref, i01_div)
--------------------------------

- **The replica's Gm depends on its input common mode.** With V_x = 0.4 V the replica's inputs
  must sit at 0.8 ± 0.2 V, and a common mode lowered to 0.6 V to free the string's feed moved
  its Gm against the main converter's at 0.8 V by -2.3 % (ss_cold) to +9.5 % (ss_hot), from a
  common-mode sweep of vi_conv at every corner. Within 0.5 % the common mode must stay within
  about 20 mV of 0.8 V. Fix: V_x = 0.20 V about 0.78 V, so the top tap sits at 0.88 V and the
  feed keeps 0.2 V at 1.08 V. The vi_conv block bench prints the match (replica_gm_err_pct,
  -0.22 to -0.41 % over the five corners).
- **A plain copy of ibg put V_x 5 % apart between corners** (0.199 V at ss_cold, 0.220 V at
  ff_hot, block_generator), because the kit's DIBL read the 2:1 NMOS copy 8 % high and the
  PMOS feed another 1 % low. A self-cascoded PMOS feed then went into triode at the 0.2 V
  left to it (-5.6 % at ss_hot). Fix: a self-cascoded NMOS copy, a plain 96/8 um PMOS feed in
  weak inversion, and 0.1 V of rsil between the PMOS diode's drain and gate to bring its Vsd
  near the feed's. V_x is now 0.194 to 0.198 V over the corners.
- **The x-scale still fell 4.6 % at ff_hot** once V_x held, because the replica's outputs sat
  on the PMOS diode at 0.98 V while the main converter's outputs sit near 0.6 V, and the
  converter's output current moves with its pin voltage. Fix: rsil between the replica's
  outputs and the diode. 20 kohm gave -1.7 to +3.0 %, and 12 kohm centres the spread a little
  better. With the final converter and tuning the fitted x-scale is 2.360 (ff_hot) to
  2.495 /V (ss_cold) against 2.412 /V at tt, -2.2 to +3.4 %.
- **The i01_div feeds had no headroom** with its loop's top node near vdd, as in the squarer.
  Fix: a narrow top device (2/1 um), so the top node sits about 0.3 V below vdd and the
  ikref and I0 feeds keep 0.30 V at ss_cold.
- **The current squarer's level shifters starved at the bottom of the range** (ik2 at 0.1 uA at
  ss_hot, ik1 at 0.21 uA at ss_cold), because their offsets of 3·I0 and 2.5·I0 barely exceed
  K2·Iin and K1·Iin at x = -1.1. Fix: offsets raised to 4·I0 and 3·I0, with the dummy and the
  K1 cancel raised to match.
- **The current squarer lost a third of K2·Iin at the hot corners.** Its source sinks are a
  weak-inversion mirror, and the loop swings mirror_source 0.15 V either side of
  diode_source, so at the bottom of the range the mirror device sat at 0.08 to 0.10 V of Vds,
  in triode, and took 63 % (ff_hot) to 86 % (tt) of K2·Iin (op at vc = -0.4 V in the
  generator). The generator's f = iexp/(2 I0) at the bottom was 0.34 (ff_hot) and 0.38
  (ss_hot) against 0.48 at tt, and the bottom tail 0.26 and 0.28 uA. This was also the K2
  compression noted above. Attempts, each the generator bench at the five corners:

  ==================================================  ===============  ==================
  change                                              f at the bottom  f at the top,
                                                      (hot corners)    ss_cold, vs ideal
  ==================================================  ===============  ==================
  plain sinks (first cut)                             0.34 to 0.38     0.93
  self-cascoded sinks, cascode 16 times the lower     0.49 to 0.51     0.64 (collapse)
  the same, both devices twice as wide                0.41 to 0.46     0.80
  lower device four times wider                       0.36 to 0.42     0.86
  ratio 8, sum and fold diodes four times wider       0.43 to 0.48     0.89
  and the four loop devices at W/L 1                  0.57 (all five   0.95
                                                      corners 0.56 to
                                                      0.64)
  ==================================================  ===============  ==================

  Fix: the last line. The self-cascode holds both lower devices at one Vds, the wider sum
  diode keeps the loop drains 0.1 V higher, and W/L of 1 lowers gate_a by 0.07 V so XPa stays
  out of triode at ss_cold. The law now holds K2/K1 at the converter's 1.42, and f at the
  bottom sits 10 to 25 % above the ideal 0.50 at every corner (moderate inversion at the
  smallest loop current), which the generator's tuning absorbs.
- **With K2 held, the first tuning left the bottom of the range past the vertex.** The gain
  went flat and then fell again below vc = -0.25 V at tt and ss_cold (gain_sweep, 24.7 dB at
  ss_cold). Fix: I0, ix0 and I01 retuned over all five corners at once, with each corner's
  gain predicted from its own gain sweep through the core's gain against itail. The
  prediction agreed with the transistor sweep within 0.3 dB of range. The chosen point is
  I0 = 17/40 of the replica, ix0 = 2/17 of I0, the divider's output device 10.8 units.
- **Open: the bottom tail at ss_hot** is 0.45 uA at vc = -0.4 V (block_generator), under the
  0.5 uA floor, while iref alone would give 0.51 uA there. f at the bottom is 0.57 at ss_hot
  against 0.62 at tt.
- **Open: the x-scale spread over mismatch.** Over 20 samples at tt the x-scale had a sigma of
  0.22 /V (10 %) with the first converter, against 2 %. I0 ranged from 3.44 to 4.96 uA while
  V_x moved by under 1 %, so the spread comes from the replica's own offset: at V_x = 0.2 V its
  output is a quarter of the 5 uA halves that pass through the fold sources, tails and unit
  mirrors, so each percent of their mismatch becomes about 4 % of I0. Attempts, the
  converter's output offset sigma over 20 samples (block_vi_conv, ik1_offset_ua) against its
  first 0.203 uA, each area change at a fixed W/L:

  =====================================================  ==============  =================
  change                                                 offset sigma    note
  =====================================================  ==============  =================
  fold sources 16 times the area                         0.174 uA
  tails 16 times                                         0.187 uA
  input pair 16 times                                    0.200 uA
  auxiliary pair 16 times                                0.205 uA
  unit mirrors 16 times                                  0.171 uA        16 times the gate
                                                                         area on the
                                                                         mirror nodes
  pair, fold and tails 4 times, units 2 times            0.123 uA        step at ss_cold
                                                                         300 ns (280 ns)
  pair, fold and tails 4 times, units as they were       0.146 uA        kept
  =====================================================  ==============  =================

  The kept converter gives an x-scale sigma of 0.142 /V (5.9 %) over 20 samples. Each of the
  offset's sources gives a similar share, so 2 % needs about nine times the area of all of
  them, which puts the unit mirrors' gate nodes near 100 ns at ss_cold against the 300 ns
  settling row. Not yet tried: a trim of I0, or a replica at V_x = 0.4 V, which the common
  mode and the string's headroom at 1.08 V rule out as built.

- **The gain law bent differently at each corner although the x-scale held.** On the
  extracted core the ±1 dB window was 30.9 dB at tt but 23.6 dB at ss_cold, where the bottom
  ran into the parabola's vertex (gain_sweep, vc = -0.34 V), and the slope near vc = 0 ran
  from 46 dB/V (ff_hot) to 67 dB/V (ss_cold). The block_generator x-scale moved only -2.2 to
  +3.4 %. A fit of f = iexp/(2 I0) against x and of the squarer's law at every corner
  (block_generator, schematic) found four causes outside the x-scale:

  * The constant term of f ran from 0.97 (ss_cold) to 1.20 (ff_hot) against 1.00, because
    the current squarer's loop devices M1 and M3 had their drains on the sum node, which
    follows vdd, while their diode twins sat at their gate voltage (Vds 0.27 against 0.41 V
    at ss_cold, 0.78 against 0.30 V at ff_hot), and the kit's DIBL read that difference.
  * I01·ikref/I0² in i01_div ran from 0.53 (ss_cold) to 0.85 (ff_hot) against 0.69 at tt,
    because its plain NMOS copies of I0 and its output copy saw drain voltages that moved
    with the supply, so itail/iref at the top was 0.68 to 0.81 over the corners.
  * At ss_cold and 1.08 V the squarer's tail device had 85 mV of Vsd against 96 mV of Vdsat
    at vc = +0.4 V, because the core's tail pin sits two Vgs up (0.755 V). The generator
    bench loaded itail with a single diode and did not show it, and read the top tail 9 %
    higher than the core received.
  * The squarer's law itail·8 I01/iexp² fell by about 10 % between vc = 0 and +0.4 V at every
    corner, because its tail device, half a unit wide, was the densest device of the loop and
    reached moderate inversion at 7 uA. The product Qa·Qc/(Qb·Qd) rose from 7.7 to 8.4 at tt.
    This compression, with the core's own, set the top of every window near +0.35 V.

  Fix: self-cascoded loop devices in cur_squarer (constant term 0.99 to 1.13), self-cascoded
  copies in i01_div (I0²/(I01·iref) within ±4 %), the squarer's loop source at W/L 40 and a
  generator bench whose tail load copies the core's pin, then the squarer's tail device and
  its dump copy at about one unit with Qb at one unit (the law now rises 2 to 4 % towards the
  top). Qd is 0.92 of a unit so that block_squarer keeps its dump margin at ss_cold (1.17 uA).
  I0, ix0 and I01 were tuned over all five corners at once, with each corner's gain read from
  its own gain sweep through the core's gain against itail/iref. That prediction agreed with
  the transistor sweeps within 0.1 dB of range. Chosen: ix0 = 3/17 of I0 and the divider's
  output device at 10 units. gain_sweep on the extracted core, schematic generator:

  ==========  ==================  ======================  ==================
  corner      before (range/top)  first three fixes       all four fixes
  ==========  ==================  ======================  ==================
  tt          30.95 / 21.6        30.6 / 22.4             32.5 / 23.7
  ss_cold     23.6 / 20.3         32.9 / 21.0             36.0 / 22.9
  ss_hot      31.1 / 20.1         30.7 / 20.7             32.7 / 21.9
  ff_cold     30.7 / 23.3         30.2 / 24.3             32.7 / 25.7
  ff_hot      31.9 / 20.8         32.8 / 21.9             35.4 / 23.4
  ==========  ==================  ======================  ==================

  Over 20 mismatch samples at tt (gain_sweep, extracted core) every sample now passes, from
  30.1 to 34.0 dB with tops from +21.1 to +24.6 dB, against 18 of 20 before (the failing two
  gave 21.3 and 29.4 dB). The spread (sigma 1.07 dB of range, 47 to 60 dB/V of slope) comes
  mostly from the x-scale's own spread over mismatch, which is still 0.141 /V (5.9 %) in
  block_generator.

  The core's own exponent of gain against itail also differs by corner (1.80 falling to 1.41
  between vc = -0.3 and +0.3 V at ss_cold, 1.59 to 1.11 at ff_hot, gain_sweep with the tail
  current recorded), which the generator cannot follow. At ff_hot the current squarer keeps
  only 87 % of K2·Iin at vc = -0.4 V (its source sinks, 94 to 97 % elsewhere), which moves the
  vertex below -0.5 V there.

- **Open: the least generator branch is under 0.5 uA at the slow corners** (row gen_branch,
  block_generator, schematic). The final design gives 0.446 uA at ss_hot, the tail itself at
  vc = -0.4 V, and 0.458 uA at ss_cold, the tail at the vertex near vc = -0.3 V. Attempts, each block_generator at the five corners:

  =====================================================  ==================  ================
  change                                                 least branch        cost
  =====================================================  ==================  ================
  I01 lowered 9 %, more tail at every vc                 0.458 uA (ss_cold)  the dump at
                                                                             ss_cold allows
                                                                             8 % at most
  I0 at 18/40 of the replica (x-scale -5.5 %)            0.487 uA (ss_hot)   ff_cold window
                                                                             30.3 dB
  K2 at 16 units (vertex further out)                    0.336 uA (ff_hot)   tops under
                                                                             +21 dB
  =====================================================  ==================  ================

  The tail at the vertex is set by the ratio of the top current, which the dump margin caps
  at ss_cold, to the generator's span. Raising it needs either a smaller span or a larger
  iconst, which belongs to the core's load current.

- **The tt window fell to 31.8 dB with the squarer's translinear devices at the settling
  sizes** (gain_sweep, extracted core, schematic generator), against 32.5 dB before, and
  sample 3 of the 20 mismatch samples at tt gave 29.83 dB. The nominal window ran from
  vc = -0.22 to +0.38 V and lost its top to the core's compression. Sample 3 has the lowest
  slope of the 20 (about 47 dB/V against 53 dB/V, the x-scale's spread over mismatch), so its
  window reaches +0.40 V and its bottom sets its range. A larger axis shift widens the nominal
  window and narrows that sample's, and a smaller one does the opposite. I0 stays at 17/40
  of the replica, because the x-scale row leaves 0.3 % above it at ss_cold (2.500 /V
  against 2.508 /V). Attempts, gain_sweep at tt, the nominal run and samples 1 to 3 (the same draws as
  the 20-sample run):

  ========================================================  =======  ========  ===========
  ix0 of I0, divider output device                          tt (dB)  sample 3  gen_branch,
                                                                     (dB)      ss_hot (uA)
  ========================================================  =======  ========  ===========
  3/17, 10 units (main)                                     31.77    29.83     0.455
  3.5/17, 10 units                                          32.64    29.44     0.444
  3.5/17, 9.72 units (tail +3 %)                            32.50    29.32     not run
  3/17, 10.3 units (tail -3 %)                              32.34    29.95     not run
  2.5/17, 10 units                                          31.76    30.58     0.456
  2.5/17, 10.3 units                                        32.33    30.33     not run
  2.5/17, 10.6 units (tail -6 %)                            32.46    30.45     0.435
  2.25/17, 10.3 units                                       31.89    30.71     not run
  2.25/17, 10.6 units                                       32.02    30.83     not run
  ========================================================  =======  ========  ===========

  The window moves in steps of one sweep point (about 0.5 dB), so the figures are not
  monotonic in ix0 (3.25/17 gave 32.21 dB at tt, 3.75/17 gave 32.22 dB). Less tail helps
  both the nominal window and sample 3, because the top compresses less, but it takes the
  bottom tail at ss_hot down with it. At 3.5/17 the least branch is the current squarer's
  M1 near the vertex (0.444 uA at ss_hot, 0.433 uA at ss_cold), and the divider does not
  move it.

  Not kept. The converter's linearity fix (Converter section) came in at the same time and
  raised the window with the ratios left at 3/17 and 10 units: 32.54 dB at tt and 30.80 dB
  on sample 3, with the 20 samples from 30.80 to 33.86 dB (gain_sweep at tt with 20 samples,
  extracted core, schematic generator). The trials above were run with the earlier converter.

Law placement and shape (vi_conv, x_ref, expgen, bias_gen)
----------------------------------------------------------

The law was chosen with the model first (doc/law.rst): x = s·(u + b·u² + c·u³) + x0 with
u = vc/0.40 V, at s = 0.875, b = 0.10, c = 0.05 and x0 = 0, the widest worst-corner range
whose x stays inside −0.93 and the output limit's knee (x = 1.121) when c drifts to 0.6 or
1.5 of its design. It was searched again with the converter's own drift once that was built
(the last entry below). Figures below are block_generator and block_vi_conv on the
schematic, and gain_sweep with vga_core extracted and the generator on its schematic.

- **The auxiliary pair at 9 um long spread the cubic from 0.011 to 0.087 over the corners.**
  Fix: 16 um, which gives 0.028 (ff_hot) to 0.085 (ff_cold), with the input pair at 3.5/4 um
  so that the auxiliary pair's rising conductance wins over the input pair's compression. The
  p side is 1.5 times as wide as the n side, which gives b = 0.108 at tt.
- **Four replicas in parallel left the x-scale's sigma at 0.054 /V** over 20 samples at tt,
  against 0.048 /V, from 0.100 /V with one. Fix: six replicas, their bias at 60 uA, the
  replica diode in x_ref at six times one replica's current and the pin drop at 2 kohm. The
  sigma is now 0.040 (ss_hot) to 0.046 /V (ff_cold) over the five corners.
- **Six replica converters made the sign-off run 35 minutes long** (2115 s for borvga's rows
  on 8 cores), because their 600 devices, more than the rest of the amplifier, sit in every
  whole-amplifier transient. Fix: one replica with every device six times as wide, at six
  times its fingers (vi_conv's ``copies``), which runs a gain sweep in 54 s against about
  2.4 minutes. Multipliers (m = 6) were tried first and left the x-scale's sigma at
  0.049 /V over 60 samples at tt, against 0.042 /V for six converters, because the kit's
  width error is absolute and a multiplier does not average it. The widths give 0.042 /V
  over 60 samples. CI's 20 seeds read 0.021 /V with this netlist, a favourable draw: the
  60-sample figure is the one to design to.
- **The replica diode at 240 fingers put s at 1.0**, with x(+0.40 V) near 1.15 at tt, past the
  knee. Fix: 210 fingers against I0's 17, so s = 0.875, x runs from −0.834 to +1.003 at tt,
  and the axis shift (XMpx0, 2/17 of I0) was removed with x0 = 0. ix0 stays a pin of the
  converter, open in the replicas and without a current in the main converter.
- **The x-scale's spread over the corners grew to −4.0 to +4.8 %** (2.141 /V at ff_hot and
  2.338 /V at ss_cold against 2.231 /V at tt, with the cubic raised as below), against −2.6
  to +4.3 % before the shape. The cubic drifts with temperature (c = 0.102 at ss_cold and
  0.047 at ss_hot in the block bench), and a straight-line fit over the window reads about
  0.6·c of it as slope. x at the window's ends stays inside its limits at every corner
  (−0.880 and +1.051 at ss_cold) and over the samples at ss_cold (x_floor_mismatch_ss_cold,
  x_knee_mismatch_ss_cold). Open: the x_scale row, whose ±4 % ss_cold and ff_hot miss,
  stays in signoff/pending.
- **iconst 6.7 % higher (9.33 uA by its finger ratio) leaves the dump thin at the window's
  top.** The generator's own dump at vc = +0.40 V is 0.31 uA at ss_cold, 0.35 uA at ff_cold
  and 0.86 uA at tt (against 0.002, 0.11 and 0.18 uA before). The squarer's block bench had
  stopped at iexp = 20.3 uA with i01 at 7 uA and iconst at its finger ratio, so dump_margin
  read 1.2 uA. It now takes the i01 and iconst that the generator delivers at tt (8.56 and
  10.08 uA, bias_gen's copies reading 8 % high) and runs to the window's top (26.2 uA) and
  on to the output limit (28.8 uA). The dump at the top reads 0.44 uA at ss_cold and
  0.70 uA at tt, and at the limit it runs dry (0.08 uA at tt). Open: dump_margin and
  dump_margin_mismatch stay in signoff/pending with gen_branch, since iconst 14 % higher
  took output_cm_low under its limit at ss_hot (doc/attempts/gen_branch_1.rst).
- **The built cubic fell to under half its design at the hot corners** (0.023 at ss_hot and
  0.019 at ff_hot against 0.05, the model's fit of the built x at c9db7d3), under the 0.6 of
  its design that the search allowed, and ss_hot gave 31.74 dB within ±1 dB and +22.47 dB at
  the top (gain_sweep at c9db7d3). The drift is closer to a constant offset over the corners
  (−0.025 hot, +0.025 cold) than to a factor. Fix: the search takes each corner's own built b
  and c less tt's (make law at c9db7d3 chose s = 0.85, b = 0.10, c = 0.075), and the converter
  was rebuilt for c about 0.022 higher. Trials, c in the block bench at tt, ss_cold, ss_hot,
  ff_cold and ff_hot:

  ==============================================  ================================  ========
  change                                          c                                 slope
                                                                                    (uA/V)
  ==============================================  ================================  ========
  as built at c9db7d3 (pair 3.5/4, aux 1.2/0.8)   .057 .079 .030 .085 .028          22.0
  pair 3/4.67 um                                  .009  not  −.002 .024 not         not run
  auxiliary pair 1.5/1 um                         .039  not  .016  .063 not         not run
  auxiliary pair 20 um long                       .064  not  .035  .096 not         19.4
  auxiliary pair 0.78/0.52 um                     .077 .116 .048 .105 .037          16.8
  pair 4.2/4.8 um                                 .068 .097 .039 .097 .033          not run
  pair 3.77/3.72 um, auxiliary 1.28/0.87 um       .080 .102 .047 .114 .047          22.5
  ==============================================  ================================  ========

  "not" marks a corner that was not run. A wider input pair runs at a lower Vgs, which leaves the auxiliary pair nearer its
  threshold, so it expands more. A narrower auxiliary pair also raises c but loses slope and
  widens the spread. The last line is kept, with the input pair's area unchanged (14 um²) and
  the replica diode at 206 fingers for s = 0.85. Every tried size moved ff_cold's c at least
  1.6 times as much as ff_hot's. Over 20 samples at tt the converter's offset sigma is
  0.118 uA (block_vi_conv). The bench judges the departure from the designed
  A·(u + 0.10·u² + 0.07·u³), 1.39 % at worst (ff_cold).

  gain_sweep (vga_core extracted, generator schematic), range and top in dB:

  ==========  ===================  ==================  ====================
  corner      c = 0.05, s = 0.875  cubic raised,       the same, replica
              (c9db7d3)            s = 0.85 (0cce679)  six times as wide
                                                       (0cdb9a3, sign-off)
  ==========  ===================  ==================  ====================
  tt          33.61 / 26.12        33.31 / 26.13       33.31 / 26.13
  ss_cold     34.68 / 24.51        34.21 / 24.44       34.21 / 24.44
  ss_hot      31.74 / 22.47        32.17 / 22.69       32.17 / 22.69
  ff_cold     33.58 / 28.20        33.33 / 28.25       33.33 / 28.25
  ff_hot      33.04 / 25.41        32.76 / 25.39       32.76 / 25.39
  tt, 20      32.32 to 35.57       32.03 to 36.31      31.87 to 36.86
  ff_hot, 20  31.40 to 35.21       31.15 to 35.24      30.26 to 34.88
  ==========  ===================  ==================  ====================

  The last column's samples are other draws of the same statistics, since the replica's
  devices changed.

- **Open: the least of the 20 samples at ff_hot spans 30.26 dB**, under the 31 dB that the
  placement aims at (the specification's 30 dB is met), in the sign-off run at 0cdb9a3. The
  same placement gave 31.40 and 31.15 dB on other draws (the two columns before). The ff_hot
  window spans the whole ±0.40 V with the lowest slope, so any sample's error cuts its range,
  and the model's worst-corner law keeps 31.18 dB at ff_hot at the spread's ends (doc/law.rst).
  The model names the core's exponent as the lever, as for ss_hot below.
- **Open: the top at ss_hot stays under the +23 dB that the placement aims at** (+22.69 dB,
  the specification's +20 dB is met). Three attempts: the law at c = 0.05 (+22.47 dB), the
  cubic raised with s = 0.85 (+22.69 dB), and the model's search of every law of its grid with
  the converter's own drift (doc/law.rst), whose widest law reads +23.18 dB at ss_hot in the
  model and is the one built. More s or c takes x(+0.40 V) past the knee at ss_cold over the
  samples' spread. The model puts the limit in the core's exponent at ss_hot: p 10 % higher
  gives 36.0 dB within ±1 dB there. The tail at the top is also only 0.81 of the iconst
  delivered at ss_hot (1.66 uA of dump left), against 0.92 at tt, because the current
  squarer's f(x) at the top is 5 % under its ideal there.

Control beyond the window
-------------------------

The gain sweep widened to the control pins' reach (the magnitude of vc up to 2·(vdd − 0.80 V))
showed the gain folding back above the window at the fast and typical corners, and reversing or
stepping near and below its bottom (the cases of the gain law's review in the Design review,
section "The gain law over the control pins' reach"). We traced each case to a block and a
device with two scratch variants of the block benches, both run at the corner of the case:

- the generator block bench (bias_gen and expgen on the schematic) with its sweep widened to
  −1.04 to +1.04 V in 10 mV steps, saving the current squarer's shifters and bias sources, the
  converter's pair and tails and the squarer's tail output. x is (I(XSik1) − I(XPik1))/(2 I0).
- the vga_core block bench on the extracted core (capacitance only), whose tail and dump pins
  are fed at each vc with the itail and idump that the generator gives at that vc and corner.
  A second run on the core's schematic reads each device's Vds − Vdsat.

The core fed in this way reproduces the gain sweep's figures within 0.3 dB at every point of
the cases that falls on its 20 mV grid (tt: +29.25 dB at +0.60 V, −6.6 dB at +0.80 V; ff_hot: −24.7 dB at +0.80 V, −40.0 dB
at +1.00 V; ff_cold: +31.9 dB at +0.70 V, +9.7 dB at +1.00 V; ss_cold: −14.0 dB at −0.34 V,
−13.6 dB at −0.40 V). The generator alone therefore sets every case, through the tail current
that it hands to the core. Each run takes about 3 s (generator, 209 points) or 4 s (core, two
sweeps of 105 points) of CPU per corner.

Fold-back at the top (ff_hot, tt, ff_cold)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cause: vga_core, stage 2's tail mirror XMt2 and stage 1's input pair XM1p leave saturation
once the tail outgrows iconst. The generator has no limit, so itail keeps rising past iconst
(28.5 µA at +1.00 V at tt against an iconst of 9.9 µA). Above the point where the dump runs
dry, each stage's load current follows its tail. Stage 1's rsil loads then drop more, its
output common mode falls (0.80 V at +0.40 V to 0.60 V at +0.60 V at tt), and stage 2's
sources follow it down until XMt2 leaves saturation. Its current then falls (310 µA at
+0.62 V to 55 µA at +0.80 V at tt) while stage 2's outputs rise towards vdd. A little later
XM1p's drain meets its source and stage 1 collapses too. The gain peaks where XMt2 leaves
saturation.

================================  =========  =========  =========
figure                            ff_hot     tt         ff_cold
================================  =========  =========  =========
iconst (itail + idump at vc = 0)  12.24 µA   9.90 µA    12.28 µA
dump below 5 % of its mid value   never      +0.45 V    +0.44 V
core's peak, vc                   +0.54 V    +0.62 V    +0.70 V
core's peak, itail                15.7 µA    17.0 µA    27.0 µA
the same over iconst              1.28       1.72       2.20
XMt2 leaves saturation            +0.57 V    +0.59 V    +0.67 V
XM1p leaves saturation            +0.57 V    +0.68 V    +0.79 V
itail at +1.00 V over iconst      3.25       2.88       2.82
converter pair 95 % steered       +0.95 V    +0.78 V    +0.72 V
================================  =========  =========  =========

With an ideal dump, max(iconst − itail, 0), the core bench put these peaks at 1.4, 1.6 and 2.2
times iconst. The generator's own dump moves ff_hot's down to 1.28, because it never runs dry
there. It holds 0.85 to 1.3 µA above +0.55 V, about 11 µA in each dump copy of the core, which
adds to the load current. We did not trace that floor to a device in the squarer.

The converter does not cause the fold-back. Its pair is fully steered only after the gain has
fallen at ff_hot and tt (+0.95 and +0.78 V, against peaks at +0.54 and +0.62 V). At ff_cold it
saturates just past the peak (+0.72 V), and x then flattens (1.78 at +0.80 V, 1.90 at
+1.00 V), which caps itail at 2.8 times iconst. This is why ff_cold falls only to +9.9 dB. The
converter's tail device Xtail_n leaves saturation at +0.62 V at ff_hot, with no visible effect
on x below +0.80 V. In the current squarer the loop device XM3 falls below 0.5 µA at +0.53 to
+0.56 V, so iexp grows linearly above that point (0.95 of the ideal series at +0.80 V at tt).
The squarer's tail output XQd stays saturated (58 mV left at +1.04 V at tt) and its law
compresses itail by 16 % at +0.80 V. Both only slow the tail's growth.

At ss_hot the core peaks at +0.56 V (26.2 dB), the end of the pins' reach at 1.08 V, so there
is no fold-back there, and also no margin. At ss_cold itail reaches 1.35 times iconst at
+0.55 V, under the core's peak.

Reversal inside the range (ss_cold) and at the bottom (tt, ff_cold)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cause: the generator's argument is past the parabola's vertex at the bottom of the range. x is
set by the converter's Gm against I0 from x_ref's replica, and by the axis shift ix0. At every
corner it passes x = −1 inside ±0.40 V. Past that point 1 + x + x²/2 rises again, so itail, and
with it the gain, rises as vc goes down. No device leaves its region here. The reversal follows
from the series once x is too large. The generator's own least tail lies at x = −0.99 at
ss_cold, −1.04 at ff_cold and −1.11 at tt, because f at the bottom stays 10 to 25 % above the
ideal series. So the reversal starts inside the range at ss_cold and at the very end of it at
tt and ff_cold.

===============================  =========  =========  =========  =========  =========
figure                           ss_cold    tt         ff_cold    ff_hot     ss_hot
===============================  =========  =========  =========  =========  =========
x at −0.40 V                     −1.153     −1.106     −1.095     −1.065     −1.124
x at vc = 0                      −0.137     −0.133     −0.128     −0.120     −0.139
x passes −1 at                   −0.343 V   −0.358 V   −0.363 V   −0.373 V   −0.351 V
least itail above the step       0.451 µA   0.580 µA   0.742 µA   none       none
 at vc                           −0.34 V    −0.40 V    −0.38 V
itail at −0.40 V                 0.464 µA   0.580 µA   0.743 µA   0.508 µA   0.444 µA
===============================  =========  =========  =========  =========  =========

At ss_cold the tail rises by 0.25 dB of current from −0.34 to −0.40 V (0.451 to 0.464 µA), and
the core's exponent of 1.8 there turns this into the 0.44 dB of gain between −14.0 and
−13.6 dB. ss_cold has the largest x at −0.40 V because its x-scale is 3.3 % above tt
(2.503 /V against 2.423 /V) with the same shift.

At the hot corners the tail does not reverse, although x passes the vertex there too. At
ff_hot iexp/(2 I0) is 0.42 at −0.50 V against 0.55 for the ideal series, so the current
squarer's quadratic term falls short below the vertex and hides the reversal. We did not trace
that shortfall to a device.

Step at the bottom (tt, ff_cold, and ss_cold inside reach)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cause: cur_squarer, the K2 level shifter XSik2 cuts off before the K1 shifter XSik1. The
converter's sink pulls K2·Iin out of the ik2 pin, which XPik2 biases with 4 I0. At
x = −1.42 (K2·Iin = −4 I0) the sink takes all of XPik2's current and XSik2 carries none. The
squarer's input then stays at −4 I0 and its square term at 2 I0, while K1·Iin keeps falling
until XSik1 cuts off at x = −1.51 (K1·Iin = −3 I0, XPik1's bias). Between the two, iexp falls
(5.60 to 4.69 µA at tt) and itail with it. Below, everything is frozen (iexp near I0), so the
gain is flat at its lower level. The converter's K1 and K2 sink cascodes drop into triode
there, as the pins fall to about 0.2 V. That is a result of the cut-off and not its cause.

=====================================  ==========  ==========  ==========
figure                                 tt          ff_cold     ss_cold
=====================================  ==========  ==========  ==========
XSik2 below 1 % of I0                  −0.522 V    −0.528 V    −0.496 V
 x there                               −1.422      −1.425      −1.414
XSik1 below 1 % of I0                  −0.558 V    −0.565 V    −0.529 V
 x there                               −1.509      −1.512      −1.497
itail before the step                  0.604 µA    0.794 µA    0.498 µA
itail below it                         0.432 µA    0.580 µA    0.371 µA
core's gain across the step            −8.7 to     −6.0 to     −12.5 to
                                       −13.7 dB    −10.7 dB    −17.1 dB
=====================================  ==========  ==========  ==========

The step is 2.9 dB of tail current at tt, and 5.0 dB of gain. At ss_cold it sits at −0.50 to
−0.55 V, inside the pins' reach of ±0.56 V at 1.08 V.

Flat bottom and reversal in the mismatch samples (tt, ff_cold)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cause: the sample spread of x, which comes from I0 and therefore from x_ref's replica
converter (see "Open: the x-scale spread over mismatch" above). We ran the generator bench
with 20 fixed-seed samples at tt and ff_cold and reran each sample's deck with the wide sweep.
x at −0.40 V matches the bench's x_bottom in every sample.

- Every sample is past the vertex at −0.40 V. At tt x(−0.40 V) runs from −1.017 to −1.270
  (mean −1.085, sigma 0.062), and the vertex from −0.392 to −0.303 V. At ff_cold it runs
  from −1.000 to −1.267 (mean −1.073, sigma 0.064).
- The tail's slope at −0.40 V (20·log10 itail per volt) runs from −4.7 dB/V (sample 4) to
  +3.3 dB/V (sample 19) at tt, and from −7.6 to +4.0 dB/V at ff_cold. The core multiplies it
  by about 1.7 (1.66 to 1.80 over −0.30 to −0.10 V at tt, ff_cold and ss_cold). Seven samples
  at tt (3, 6, 8, 10, 11, 15, 18) have a tail slope between −0.9 and +0.6 dB/V, which is a
  gain slope between −1.6 and +1 dB/V. We did not match this set against the gain sweep's
  five samples one by one.
- Over the 20 samples the x-scale has a sigma of 6.0 % at tt (6.3 % at ff_cold) and I0 5.6 %
  (5.8 %), while the product x-scale·I0, which goes with the main converter's K1·Gm, has 1.0 %
  (1.1 %).

Sample 4 at tt has I0 of 4.135 µA (−10.6 %), an x-scale of 2.729 /V (+12.6 %) and x of −0.173
at vc = 0. Its vertex lies at −0.303 V, and its least tail inside ±0.40 V is at −0.34 V
(x = −1.10), 0.16 dB of current below the tail at −0.40 V. The core's exponent of 1.7 gives the
0.26 dB of gain reversal. XSik2 and XSik1 cut off at −0.461 and −0.487 V in this sample, so its
step sits just below the window. In a scratch copy with the replica converter's devices set to
mm_ok=0, sample 4's I0 returns to 4.637 µA (tt 4.624 µA) and x(−0.40 V) to −1.146, while the
main converter's x-scale·I0 stays at 11.32 µA/V. Clearing x_ref's own devices moves I0 by
only 0.5 %. Clearing one group of the converter's devices at a time did not add up (the
groups' shares summed to three times the deficit), which suggests that a partial mm_ok=0
shifts the kit's draws for the devices that follow. The share of each device inside the
replica is therefore left open.

Sample 4 at ff_cold has the same x (−1.267 at −0.40 V). Its least tail at −0.34 V is 0.26 dB
of current below −0.40 V, about 0.45 dB of gain, so we expect a larger reversal there than at
tt.

The fix
~~~~~~~

Each case is answered in the generator, with limits that are fixed multiples of I0, the unit
of x, so that they follow the law at every corner and in every sample. The cases G1 and G2 of
the Design review ruled out a limit from the converter's own tail and a clamp on iexp from a
copy of iconst.

- **The bottom.** ix0 moved to the converter's n side at 2/17 of I0, so the axis shift now
  moves x away from the vertex (x at vc = 0 is +0.084 at tt against −0.133 before), and the
  x_ref string was retuned for the x-scale (2.392 /V at tt). x at −0.40 V is −0.885 at tt,
  −0.946 at ss_cold, −0.900 at ss_hot, −0.875 at ff_cold and −0.840 at ff_hot, and −0.983 to
  −0.817 over the 20 samples at tt. Past the window the current squarer's K2 shifter is the
  limit: its bias source XPik2 at 2.75 I0 cuts XSik2 off at x = −0.97, which freezes the square
  term before the vertex, and iexp then falls with K1·Iin alone until XSik1, biased at 2.5 I0,
  cuts off at x = −1.25. The gain then stays at its floor (−29.2 dB at tt, −34.7 dB at ss_cold
  at the pins' reach).
- **The top.** Equal sinks of 5.5 I0 under both sides of the current squarer's fold mirror,
  on their own copy of I0 from the bank, stop iexp near x = 1.12. The tail then stays under
  the 1.25 to 1.3 iconst where the core's gain peaks at the hot corners, and the gain is flat
  from about +0.5 V to the pins' reach (tt +27.5 dB, ff_hot +27.0 dB at +1.04 V).
- **The down step.** The limits slowed the down step at ss_hot (next section, "Gain settling").
- **Tried on the way and not kept.** A higher I0, a cap on iexp at 6 I0, a shorter auxiliary
  pair in the converter, the axis shift kept on the p side, and a clamp of itail against
  9/8 of iconst were each run in scratch copies at one or two corners before the limits
  above. Their figures were not kept, so they are only named here.

make signoff at 8e7692a (extracted core, schematic generator) then gave:

===========================  =======  =======  =======  =======  =======
figure                       tt       ss_cold  ss_hot   ff_cold  ff_hot
===========================  =======  =======  =======  =======  =======
gain_monotonic (dB/V)        0        0        0.78     0        0
slope_floor (dB/V)           18.2     11.3     22.1     18.8     19.9
db_linear_range (dB)         32.18    36.30    31.93    31.92    30.22
db_linear_top (dB)           22.99    22.78    21.08    24.75    22.34
slope_mid (dB/V)             52.1     61.4     52.7     50.7     44.0
gain_settling (ns)           200      180      280      140      220
agc_settle (us)              1.03     0.92     1.04     1.04     1.15
agc_rail_gap (dB)            0.019    0.016    0.017    0.011    0.000
===========================  =======  =======  =======  =======  =======

Over the 20 samples at tt gain_monotonic is 0 in every sample, slope_floor at least 5.5 dB/V,
db_linear_range 31.17 to 33.56 dB and db_linear_top 21.98 to 23.81 dB. The margins that the
law's review aimed for are not reached: the range is 30.22 dB at ff_hot against an aim of 33
dB, the top 21.08 dB at ss_hot against 21.5 dB, and slope_mid runs from −15.6 % (ff_hot) to
+17.9 % (ss_cold) of tt against ±8 %. At ff_hot the model's split has the ideal series alone
bending by 2.1 dB over the window and the core's gm law by 1.1 dB. The gain_sweep bench at
ff_hot with 20 samples, run once outside CI on the same commit, kept gain_monotonic at 0 dB/V
in every sample, but 12 of the 20 samples spanned less than 30 dB (28.81 to 31.12 dB): the
specification's mismatch rows are taken at tt, and the fast hot parts are where the range is
thinnest.

- **Open: the dump at the top of the window.** Moving the axis shift raised the tail at
  +0.40 V from 8.3 to 10.6 uA at tt (x at +0.40 V from 0.84 to 1.05), and iconst was kept,
  so the dump that is left there fell from 1.9 uA to 0.18 uA at tt, 0.11 uA at ff_cold and
  0.002 uA at ss_cold (block_generator, gen_branch). The core's load current then follows
  the tail for the last few tens of millivolts of the window at ss_cold. dump_margin, whose
  bench stops at iexp = 20.3 uA, does not see it (1.28 uA at ss_cold); cm_shift
  (42.9 mV at ss_cold, 45.8 mV at ff_hot, against 60 mV) and hd3 (−48.0 dBc at ss_cold) are
  met. Three attempts are recorded in doc/attempts/ (gen_branch_1 to _3): iconst 14 % higher
  lifts the dump at ss_cold to 0.43 uA but takes the output common mode at ss_hot to 0.254 V,
  under output_cm_low's 0.27 V; the tail 9 % lower costs 0.9 dB of db_linear_top at ss_hot;
  a smaller axis shift leaves the dump dry and puts the window's bottom on the limit. The row
  needs iconst about 20 % higher with the core's loads redrawn for it.
- **Open: the current squarer's K2 shifter at the end of its block sweep.** block_cur_squarer
  sweeps x to −0.94, where XSik2 carries 0.45 uA at ss_cold, because the bottom limit cuts it
  off at x = −0.97 on purpose. A bias that keeps 0.5 uA at x = −0.94 moves the cut to about
  x = −1.0, the vertex, where the gain would reverse.
- **Failure on the way: the output limit crept at ff_hot.** With the limit's sinks at 11/4 um
  the tail kept rising slowly past the core's peak at ff_hot (gain_sweep on the schematic:
  gain_monotonic −0.42 dB/V), because the sinks' DIBL let their current grow with
  the fold's drain voltage. A run with no limit at all gave the same range (30.37 dB), so the
  range loss at ff_hot is the core's. Fix: the sinks at 22/8 um (0 dB/V at ff_hot).
- **Failure on the way: a sweep stopped at the bottom limit.** A copy with the output limit
  drawn at 11 I0 (the planted fault limit_ratio) and a copy with the K2 mirror at 12 units
  (k2_ratio) could not converge at vc = −0.44 V at ss_cold in the DC sweeps of gain_sweep and
  of the model, where XSik2 cuts off, and the fault runs ended in errors and not in failed
  rows. Fix: the two sweeps allow 500 Newton iterations a point (itl2) and 1000 for the first
  (itl1); the tolerances are unchanged, and both copies then ran through.
- **Failure on the way: the converter's linearity.** The input pair at 2.8u/4u, twice the
  area of 1.4u/2u for the x-scale's spread (sigma 0.143 to 0.100 /V over 20 samples at tt),
  compresses more: vi_conv_linearity is 2.94 % at ss_cold, 1.99 % at ff_cold and 1.59 % at
  tt against 1.5 %. The compression at the top helps the window's top at ss_hot, which has the
  least margin. Attempts, block_vi_conv at the five corners and gain_sweep at ss_hot, both on
  the schematic:

  ==============================  ===================  ======================
  converter                       linearity, worst     db_linear_top, ss_hot
  ==============================  ===================  ======================
  as built (pair 2.8u/4u)         2.94 % (ss_cold)     20.99 dB
  pair at 1.4u/2u                 1.30 % (ss_cold)     20.55 dB
  auxiliary pair at 0.8u/9u       1.00 % (ss_cold)     20.30 dB
  auxiliary pair at 0.9u/9u       0.32 % (ss_cold)     20.05 dB
  ==============================  ===================  ======================

  None kept: each takes 0.4 to 0.9 dB from the least margin of a locked row for a row of our
  own. The row stands in signoff/pending. A converter whose expansive term is set by the
  model against the core's compression, as the law's review proposed, is the next step.

Gain settling
-------------

- **Gain settling was 340 ns at tt** (step, up step 340 ns, down step 300 ns), against 300 ns.
  Long-channel mirrors (L of 4 to 10 um) in the squarers carried 0.5 to 5 uA at the bottom of
  the range, with time constants of 35 to 45 ns each. The squarer's source-gate mirror lagged
  iexp after the up step, so its shared branch carried less than I01 and itail overshot by
  6 dB, which showed as a +2.2 dB gain overshoot near 240 ns. The slow dump mirror moved the
  load current, and with it the gain, for another 150 ns. Fix: those mirrors were shortened at
  the same W/L, in three steps, each a step run at tt:

  ==========================================================  ==========  ============
  change                                                       up (ns)     down (ns)
  ==========================================================  ==========  ============
  first cut                                                    340         300
  squarer dump and source-gate mirrors shortened               160         340
  and the squarer's iexp copy gate                             120         280
  and the current squarer's sum and fold mirrors               100         260
  ==========================================================  ==========  ============

  The translinear devices were left as they were, to keep the law. The price is a wider
  mismatch spread of 20·log(itail) in block_squarer (0.17 to 0.22 dB at the bottom, 0.14 to
  0.20 dB at the top). The slow corners still miss: 680 ns at ss_cold and 360 ns at ss_hot.

- **The down step took 360 ns at ss_hot** (step, extracted core, up step 160 ns), against
  300 ns. At vc = -0.4 V the generator's branches carry 2.8 to 4.3 uA, and at 85 C their
  gm/Id is lowest. A copy of the step deck that saved the inner nodes showed one slow mode
  of about 60 ns in the last 0.5 dB, shared by iexp, square_gate, top_source, i01 and the
  core's tail. The iexp node holds the gates of Qa, Qb, Qcopy and Ptop (1040 um² of PMOS,
  2.98 pF, 30.6 ns in block_time_constants at ss_hot), and square_gate those of Qc, Qd and
  Qdump (800 um², 19.1 ns). Attempts, each a run of the step and gain_sweep decks at ss_hot
  with the extracted core (the kept sizes also through signoff sim):

  ===================================================================  =========  ==========  ========
  change                                                               down (ns)  range (dB)  top (dB)
  ===================================================================  =========  ==========  ========
  main                                                                 360        31.1        20.1
  every translinear device, Ptop and the source-gate pair at area / 4  280        21.4        20.3
  only Qa, Qb, Qcopy at 160/0.5 um, Ptop at 20/1 um                    300        21.6        20.3
  Qa, Qb, Qcopy at 224/0.7 um, Ptop at 20/1 um                         320        31.0        20.2
  Qa to Qdump at 0.7 um (area / 2), Ptop at 20/1 um                    300        30.9        20.1
  and the source-gate pair at 56/1.4 um                                not run    21.7        20.2
  Qa to Qdump at 0.7 um, Ptop at 20/1 um, K1 mirror at area / 2, kept  260        30.8        20.1
  and the current squarer's M1 to M4 at 5.6/5.6 um                     280        30.8        20.1
  Qa, Qb, Qcopy at 224/0.7 um, Ptop at 20/1 um, K1 mirror at area / 2  300        30.9        20.2
  the K1 mirror at area / 2 alone                                      340        not run     not run
  ===================================================================  =========  ==========  ========

  At L = 0.5 um the gain rose by 0.42 dB at vc = -0.4 V and 0.19 dB at +0.4 V, a tilt and
  not a constant factor, and the ss_hot window, which sits at the edge of its cliff, lost
  the points below -0.07 V. The source-gate pair carries iexp into the i01 node, so its copy
  error lands on I01 in proportion to iexp and bends the law in the same way. With the
  squarer alone changed, the K1 diode of the current squarer (XMk1c over XMk1, 1073 fF on
  a composite diode whose long lower device sets its gm) lagged its input by about 35 ns and
  was the next slowest branch. The kept K1 mirror is XMk1 and XMk1out at 5.6/5.6 um under
  XMk1c and XMk1outc at 22.4/0.7 um. Halving M1 to M4 as well made the step slower
  (280 ns), so they were kept.

  The kept change halves the gate area at the same W/L and unit count. The translinear
  devices' Vt mismatch gives a constant factor on itail, which shifts the gain curve and
  does not bend it. The K1 mirror's mismatch grows by a factor of 1.4. With the kept sizes
  the down step takes 260 ns at ss_hot (up 180 ns), 180 ns at tt and 160 ns at ss_cold
  (up 120 ns at both), 240 ns at ff_hot (up 140 ns) and 140 ns at ff_cold (up 100 ns). The 0.7 um devices still tilt the law a little. gain_sweep gives
  these ranges and tops (main in parentheses): tt 30.6 and 21.7 dB (31.0 and 21.6),
  ss_hot 30.8 and 20.1 dB (31.1 and 20.1), ff_cold 30.2 and 23.5 dB (30.7 and 23.3),
  ff_hot 31.5 and 21.0 dB (31.9 and 20.8), and ss_cold 23.3 dB, where main already misses
  with 23.6 dB. Over the 20 mismatch samples at tt the range runs from 21.0 to 32.2 dB with
  three samples under 30 dB (main 21.3 to 31.9 dB, two under), and the top from 20.3 to
  23.5 dB (main 20.2 to 23.5 dB). Each sample moved by about the nominal tilt, so the
  spread did not grow. Keeping Qc, Qd and Qdump at 1 um takes 0.1 dB of the tilt back
  and costs 40 ns at ss_hot. The remaining lag is in the core's tail node (next item).
- **The core's tail node now sets the last 0.5 dB at ss_hot.** In the same saved-node run
  with the kept sizes, 250 ns after the down step Qa's current was 0.9 % above its final
  value (1.9 % on itail through the square law), Qd's output 2.2 % and the core's tail gate
  2.0 mV, about 5 % of tail current at n·Ut of 41 mV. At 200 ns the figures were 2.6 %,
  6.6 % and 5.5 mV (14 %). The tail's residue is more than twice that of Qd and decays at
  about 50 ns, which fits a lag of about 25 to 30 ns in the core at 0.46 uA. The itail
  pin carries the 24 gates of the level-shift follower (60 um²), the 63 fF pin capacitor and
  15 fF of extracted wiring, all on the reference's gm of about 11 uS. The tail mirror and
  its loop belong to vga_core and were not changed here. Reaching 200 ns at ss_hot needs
  both this lag and the iexp node's (Qa's current runs twice the current squarer's output
  residue at 200 ns) to shrink, and the iexp node cannot shrink further at the same W/L
  without the tilt above.

- **The gain-law limits slowed the down step at ss_hot to 440 to 480 ns** (step on the
  schematic, in a copy with the converter's unit mirrors at 2u/8u and 4u/4u for the x-scale's
  spread), against 300 ns. A copy of the step deck that saved every generator node showed a
  chain of poles of about 50 ns each, not one slow node: the converter's mirror gates (37
  gates, about 3 pF on each mirror node), the current squarer and the squarer's source gate.
  The limit's gate (pgate moved by 0.1 mV) and the K2 shifter alone were not the cause.
  Attempts, each the down step at ss_hot on the schematic:

  ==================================================================  =========
  change                                                              down (ns)
  ==================================================================  =========
  mirrors at 2u/8u and 4u/4u, first limits                            440 to 480
  mirrors 1.4u/5.6u, 2.8u/2.8u, XPik1 2.5 I0, own limit gate          320
  and XPik1 at 3 I0                                                   300
  mirrors back at 1u/4u and 2u/2u                                     300
  smaller output-limit devices                                        no change
  the current squarer's XPsum and XPfold at 40u/0.5u                  a few ns
  the squarer's NMOS copies at half the area                          a few ns
  the squarer's source pair XPsource, XPshared at 2 times the area    260
  the same at 2.25, 2.56 and 4 times                                  260, with an undershoot
                                                                      of 0, -0.26 and -1.7 dB
  ==================================================================  =========

  Kept: the mirrors at 1.4u/5.6u and 2.8u/2.8u, XPik1 at 2.5 I0, the output limit on its own
  copy of I0 and the squarer's source pair at 112u/2.8u (twice the area of 80u/2u). The
  slower source gate holds the squarer's shared branch while iexp falls, so the tail settles
  sooner; at four times the area it holds it too long and the gain undershoots. make signoff
  at 8e7692a (extracted core): 200 ns at tt, 180 ns at ss_cold, 280 ns at ss_hot, 140 ns at
  ff_cold and 220 ns at ff_hot, with 20 ns more on the extracted core than on the schematic
  at ss_hot.

Measurement
-----------

- **The least-slope figure read the solver's noise at the flat bottom as a fall.** Once the
  bottom limit held the gain flat at about −28.5 dB below the window (gain_sweep on the
  schematic, tt), gain_monotonic read about −0.02 dB/V there. The gain is the difference of
  two DC sweeps 2 mV apart at the input, so at −28.5 dB the output difference is 75 uV, and it
  moved by ±1.7 nV (±2e-4 dB) from point to point. A tighter reltol of 1e-8 did not converge.
  Fix: a step smaller than the sweep's resolution at the lower of its two gains counts as
  flat. The resolution is 1e-4 dB, or the change that 10 nV of output difference makes,
  whichever is larger (borvga/measure.py, gain_resolution_db, with tests that a fall of
  1e-2 dB a step at −30 dB is still caught and one of 5e-4 dB is not). At −40 dB this lets
  a fall of up to 0.43 dB/V pass as flat, which the Design review lists with the rows that
  cover it.

Layout (vga_core)
-----------------

The core is drawn by layout/vga_core.py. Each entry below was met with `signoff run
signoff/vga_core.toml --only drc` or `--only lvs`, or with block_vga_core at tt on the
extracted layout (`signoff extract`, capacitance only).

- **LVS refused the schematic** ("the schematic holds ideal elements, which can't be drawn"):
  the estimated wire loads (cparasitic) count as ideal elements. Fix: the wire loads were taken
  out of circuits/vga_core.spice, since the extraction now gives the wiring.
- **Cnt.c and Cnt.g2 on the substrate tie under the signal row.** The contact rows of the
  1.5 um tie were stepped up from its lower edge, so the top row ran 0.01 um inside the active.
  Fix: the contact array is counted to fit the active and centred in it.
- **V3.a, V3.b and M3.b at the track ends.** Two Metal3 drops of one net (vss, from two rails)
  took the same place, and their via arrays overlapped into shapes that are no via. Fix: a drop
  keeps its spacing from every other drop, of its own net too.
- **LVS found 2 cap_cmim in the layout and 3 in the schematic** after the core took a tail pin
  capacitor (Ctail). Fix: the capacitor is drawn over the tail mirror, beside its reference.
- **nmosi.b at the isolated follower wells** (nBuLay enclosure of active in an isolated p-well,
  1.24 um). The p+ tie inside each well ran 0.5 um from the n-well ring, 1.15 um inside the
  nBuLay. Fix: the tie stops 1.0 um short of the ring.
- **The extracted core lost half its bandwidth** (block_vga_core, tt): 173 MHz against 363 MHz
  on the schematic, with 262 fF on the stage 1 outputs against 116 fF. All nets shared one
  channel of Metal4 tracks 0.5 um apart across the full 150 um width, so first_n lay beside
  second_p (17.7 fF, multiplied by the stage 2 gain) and first_p beside first_n (21 fF). Fixes,
  each an extraction and a block_vga_core run at tt:

  ============================================================  ========  =========  =========
  change                                                        bw_mhz    c_s1_ff    c_s2_ff
  ============================================================  ========  =========  =========
  one channel, tracks 0.5 um apart                              173       262        217
  stage outputs 3 um from other tracks, drops 1 um apart,       228       193        161
  dump halves grouped by stage
  stage outputs in their own channel above the signal row,      255       166        148
  dump row above it
  outputs ordered so that only same-side nets neighbour,        259       164        145
  0.32 um wires
  loads and capacitors in one band over the dump row            264       160        142
  schematic, no wire loads                                      363       116        104
  ============================================================  ========  =========  =========

  With the core's later sizes (stage 1 at 120 um, stage 2 at 24/0.2 um, isolated followers,
  tail pin capacitor) the same runs gave:

  ============================================================  ========  =========  =========
  change                                                        bw_mhz    c_s1_ff    c_s2_ff
  ============================================================  ========  =========  =========
  the layout above, redrawn to the new sizes                    250       201        145
  straps on the stage outputs narrowed from 2.0 to 0.6 um       253       197        144
  stage-output tracks 2.4 um apart instead of 4.3 um            256       195        141
  the inner two parts of each A B B A share their drops         259       192        140
  schematic, no wire loads                                      353       141        98
  tail bias on ifol and dump copies of 11 units, redrawn        260       190        138
  the same schematic, no wire loads                             353       140        97
  ============================================================  ========  =========  =========

  About 40 fF of wiring remains on each stage output: 14 fF to vss from some 140 um of drops
  and 75 um of track, 9 fF to tail_first between the fingers of the input pair, and 5 fF
  between first_p and first_n.
- **Benches that read an operating point inside the core failed on the extracted netlist**
  ("no such device or model name n.xcore.xmsp.nsg13_lv_nmos"), because extraction renumbers
  the devices, one for each finger. Fix: block_vga_core, block_vga_core_noise and hd3 read the
  sink's saturation voltage and current off a copy of one sink in the bench, held by ideal
  sources at the sink's gate and drain voltages.
- **The isolated wells' junction to the n-well ring was missing from the extracted core,**
  since Magic gives no junction for nBuLay, and a junction model in the schematic would fail
  LVS. Fix: the kit's isolbox model of each drawn well (18.4 x 10.8 um outer ring) is placed
  on each output at the borvga level and in the core's block benches. It moved the bandwidth
  at ss_hot from 215.9 to 215.6 MHz (ac, extracted core).

Benches on the extracted core
-----------------------------

- **The gain sweep took 4 to 7 minutes a run on the extracted core** (gain_sweep, 101 AC
  points), because every AC point needs its own operating point and each one went through
  dynamic gmin stepping, with ten times the devices of the schematic core (one per finger).
  Fix: the sweep takes the gain from two DC sweeps 2 mV apart at the input, each point
  starting from the last, with reltol 1e-6, and the post script holds it within 0.05 dB of
  AC points at 1 MHz at vc = -0.4, 0 and +0.4 V. At tt the two agree within 0.0012 dB and the
  run takes 45 s. At reltol 1e-4 one point was 0.018 dB off.

Crossings
---------

- **The converter missed two of its rows at crossings that CI does not run** (make crossings,
  vi_conv on the schematic). At ff, 1.08 V and 85 C (ff_hot_low) the input pair left
  saturation by 43 mV at the ends of the block bench's sweep of vc from -0.5 to +0.5 V
  (vi_conv_saturation), and at ff, 1.32 V and -20 C with worst-case passives (ff_cold_wcs)
  its K1 output departed 1.66 % of full scale from a line (vi_conv_linearity). The saturation
  miss is mended. The linearity miss stays listed after three attempts, because the sizes
  that met it cost the whole amplifier dB-linear range or the replica its match.

  Figures below are block_vi_conv and block_generator on the schematic, from signoff sim on
  the crossings configuration (case conv) and on the sign-off configuration with no samples.
  Operating points come from a copy of the block bench deck that reads the devices.

  Saturation. The pair leaves saturation at the high-gate end of each half (pair_p at
  vc = +0.5 V, pair_n at -0.5 V), where its gate sits at 1.05 V, 30 mV under the supply. At
  ff_hot_low its drain was at 0.761 V against a Vdsat of 0.324 V. The fold cascodes (4/1 um)
  ran in strong inversion, so their Vsg followed the current that the pair leaves them (13.5
  down to 6.9 uA of the fold's 17.4 uA), and the pair drain fell by 81 mV across the sweep.
  The cascode diode (0.75/8 um) is strongly inverted too, so the drop from vdd to the drain at
  the low-gate end grew from 0.14 V at ss_cold to 0.24 V at ff_hot_low. At ss_cold the fold
  PMOS kept only 21 mV above its own saturation voltage at that end, so a plain shift of the
  cascode bias could not serve both corners. Attempts (pair margin at ff_hot_low and at the
  worst sign-off corner, ss_hot, and the fold's margin at ss_cold, vc = -0.5 V):

  ================================================  ==========  ======  ==============
  change                                            ff_hot_low  ss_hot  fold, ss_cold
                                                    (mV)        (mV)    (mV)
  ================================================  ==========  ======  ==============
  main                                              -43.4       56.0    21
  cascode diode 0.75/6 um                           16.0        105.7   -15
  cascode diode 0.75/4 um                           88.4        165.9   not read
  folds 88/2 um (5.5 times the fold diode)          5.4         105.7   -2
  fold cascodes 16/1 um, cascode diode 0.75/3.5 um  13.2        103.9   17
  ================================================  ==========  ======  ==============

  The 6 um diode put the folds into triode at ss_cold, and the slope fell by 2.8 % there
  (24.04 to 23.36 uA/V). At 4 um it fell by 17 % and replica_gm_match read -0.66 % at ss_cold.
  The wider folds raised the cascodes' least current, but the mirrors then carried more and
  the linearity read 1.76 % at ff_cold_wcs and 1.32 % at ss_cold. Kept: the fold cascodes at
  16/1 um sit in moderate inversion, where the drain moves 48 mV over the sweep at ff_hot_low
  instead of 81 mV, and the shorter diode lifts both drains. The pair keeps 13.2 mV at
  ff_hot_low and at least 13 mV at every crossing. The folds keep 17 mV at ss_cold, 32 mV at
  ss_hot and 26 mV at ff_cold_wcs at the low-gate end (21, 43 and 41 mV before).

  Linearity. The error at ff_cold_wcs is an expansion at both ends of the window (-1.63 % at
  -0.4 V, +1.66 % at +0.4 V), where the local slope is 1.10 times the fitted one against 0.985
  near zero. It is largest at the cold corners with worst-case passives and grows with the
  supply (1.19 % at ss_cold, 1.40 % at ss, 1.32 V and -20 C). Attempts, each on top of the
  kept fold cascodes (gain_sweep at tt with the extracted core, range and top):

  ==========================================  ===========  =======  ======  ========  =============
  change                                      ff_cold_wcs  ss_cold  ff_hot  slope tt  gain_sweep tt
                                              (%)          (%)      (%)     (uA/V)    (dB)
  ==========================================  ===========  =======  ======  ========  =============
  main                                        1.66         1.19     0.11    21.8      32.54 / 23.57
  fold cascodes and diode alone, kept         1.70         1.25     0.10    21.9      32.56 / 23.59
  auxiliary pair 0.5/10 um                    1.95         1.41     0.12    20.7      not run
  auxiliary pair 0.5/8 um                     1.37         1.03     0.16    23.4      31.80 / 23.26
  input pair 1.4/2.8 um, auxiliary 0.5/10 um  0.41         0.20     0.51    21.3      31.12 / 22.61
  ==========================================  ===========  =======  ======  ========  =============

  The weaker auxiliary pair made the expansion worse, as before (see Converter (vi_conv)).
  The stronger one met the row at ff_cold_wcs, but the amplifier lost 0.76 dB of range at tt
  and 0.30 dB at ff_cold (32.64 to 32.34 dB), the slope rose by 6.7 % and I0 with it, and
  gen_branch fell from 0.502 to 0.497 uA at ff_hot. The auxiliary pair at 0.5/7 um gave
  0.88 % at ff_cold_wcs on the main sizes with 14 % more slope, and was not taken further.
  The longer input pair raises its Vgs, so the sources sit about 30 mV lower and the tails
  enter triode at the replica's common mode of 0.78 V (tail_p 40 mV short at ss,
  1.08 V and 85 C with best-case passives), where replica_gm_match read 2.25 %. It also lost
  1.4 dB of range at tt. The same search gave 0.51 % with the pair at 1.4/2.4 um and the
  auxiliary pair at 0.5/8 um (replica_gm_match 0.96 % at that corner), and 0.21 % with the
  pair at 1.0/2 um and 0.5/10 um, which was not pursued because it cuts the pair's gate area
  by 29 % where x_scale_mismatch already misses. A wider pair (1.6/2 um with 0.5/7 um) gave
  1.78 %. The converter's expansion at the cold corners appears to be part of what the
  generator and the core's compression are balanced around, and we found no size in vi_conv
  that meets the row without costing the gain law or the replica's match. The kept sizes
  read 1.70 % at ff_cold_wcs, and 1.75 % once the bias tree was widened for the replica's
  match (below), which is the best figure that stays in the record.

  The kept change at the sign-off corners (main in parentheses):

  ========  ===========  ===========  ==============  =============  ===============
  corner    linearity    saturation   replica match   x_scale        gen_branch
            (%)          (mV)         (%)             (/V)           (uA)
  ========  ===========  ===========  ==============  =============  ===============
  tt        0.61 (0.58)  237 (184)    -0.26 (-0.26)   2.425 (2.424)  0.579 (0.579)
  ss_cold   1.25 (1.19)  206 (154)    -0.32 (-0.32)   2.504 (2.502)  0.451 (0.450)
  ss_hot    0.42 (0.39)  104 (56)     -0.16 (-0.16)   2.452 (2.450)  0.443 (0.443)
  ff_cold   1.00 (0.96)  358 (298)    -0.26 (-0.27)   2.402 (2.400)  0.740 (0.741)
  ff_hot    0.10 (0.11)  244 (179)    -0.18 (-0.17)   2.380 (2.378)  0.502 (0.502)
  ========  ===========  ===========  ==============  =============  ===============

  The slope rises by 0.7 % (21.95 uA/V at tt). string_headroom is unchanged (0.224 V at
  ss_hot) and gen_range_db moves by less than 0.03 dB (20.48 dB at ss_hot). x_scale at ss_cold
  now sits 4 mV/V under its 2.508 /V limit. Over the 20 mismatch samples at tt
  x_scale_mismatch reads 0.137 /V (0.138 /V). The wider cascodes add little to the converter's
  nodes (block_time_constants at ss_hot, ix0 12.36 ns against 12.29 ns, return_n 7.83 ns
  against 7.70 ns).
- **replica_gm_match read 0.60 % at ss, 1.08 V and 85 C with best-case passives**
  (ss_hot_bcs, block_vi_conv on the crossings configuration, schematic, main sizes), against
  0.5 %, and 0.58 % with the kept fold cascodes. At the replica's point (vc = -0.2 V, common
  mode 0.78 V) the tail under pair_p sat 9 mV into triode there, against 7 mV above saturation
  at 0.80 V, so the two converters' tails differ. The tails ran at a Vdsat of 172 mV with 7.1
  and 7.6 uA, and the 20 mV step of the common mode moved their difference, which reaches the
  output, by 0.04 uA of the 4.0 uA at that point. The sign-off corners read at most 0.32 %.
  It is mended by running the converter's bias mirrors at half their former current density,
  which brings the tails' Vdsat down to 154 mV, and tail_p keeps 17 mV at the replica's point.

  Figures are block_vi_conv from signoff sim on the crossings configuration (case rep, at
  ss_hot_bcs, ff_hot_low and ff_cold_wcs) and block_vi_conv with block_generator on the
  sign-off configuration, all schematic with no samples. Operating points come from a copy of
  the block bench deck that reads the devices. Attempts (replica match at ss_hot_bcs and at the
  worst sign-off corner, ss_cold, the pair's margin at ff_hot_low and the linearity at
  ff_cold_wcs):

  ==============================================  ===========  =======  ==========  ===========
  change                                          ss_hot_bcs   ss_cold  ff_hot_low  ff_cold_wcs
                                                  (%)          (%)      (mV)        (%)
  ==============================================  ===========  =======  ==========  ===========
  main                                            0.58         -0.32    13.2        1.70
  every icv mirror twice as wide                  0.26         not run  -4.2        1.39
  as above, tails 28/4 um (7 fingers)             -0.09        -0.39    0.6         1.73
  as above, fold cascode sink 3.5/2 um, kept      -0.09        -0.39    27.4        1.75
  ==============================================  ===========  =======  ==========  ===========

  The first attempt doubled the width of every device on icv (the bias diode at 32/2 um, the
  tails at 32/4 um in 8 fingers, the fold sink at 8/2 um, both cascode sinks at 4/2 um). The
  wider bias diode sits at a lower Vgs (icv at 0.261 V against 0.306 V at ss_hot_bcs), so
  the kit's DIBL lets the tails carry 7.5 % more than before. That current is taken from the
  fold cascodes, and the pair left saturation at ff_hot_low. Tails at 7/8 of the first size
  carry 5 % less than main, but the cascode bias (cascode_fold) fell by 30 mV at ff_hot_low,
  because its sink carries more at the lower icv, and the pair kept only 0.6 mV. The 3.5/2 um
  sink brings that node back to 0.418 V (0.415 V on main). The pair then keeps 27.4 mV at
  ff_hot_low, and the folds keep 21 mV at ss_cold and 28 mV at ss_hot at the low-gate end
  (17 and 32 mV on main).

  The kept change at the sign-off corners (main in parentheses):

  ========  ===========  ===========  ==============  =============  ===============
  corner    linearity    saturation   replica match   x_scale        gen_branch
            (%)          (mV)         (%)             (/V)           (uA)
  ========  ===========  ===========  ==============  =============  ===============
  tt        0.68 (0.61)  244 (237)    -0.33 (-0.26)   2.423 (2.425)  0.580 (0.579)
  ss_cold   1.27 (1.25)  210 (206)    -0.39 (-0.32)   2.503 (2.504)  0.451 (0.451)
  ss_hot    0.29 (0.42)  111 (104)    -0.29 (-0.16)   2.447 (2.452)  0.444 (0.443)
  ff_cold   1.09 (1.00)  365 (358)    -0.33 (-0.26)   2.401 (2.402)  0.742 (0.740)
  ff_hot    0.08 (0.10)  257 (244)    -0.24 (-0.18)   2.368 (2.380)  0.507 (0.502)
  ========  ===========  ===========  ==============  =============  ===============

  string_headroom is unchanged (0.224 V at ss_hot). The crossings read 0.39 % linearity at
  ss_hot_bcs (1.04 % before) and 1.75 % at ff_cold_wcs, where that row stays listed (see the
  entry above). The change costs the amplifier a little range. gain_sweep (extracted core)
  reads 32.49 / 23.55 dB at tt against 32.56 / 23.59 dB, 31.75 / 21.13 dB at ss_hot against
  31.85 / 21.24 dB and 32.57 / 25.75 dB at ff_cold against 32.64 / 25.78 dB, and gen_range_db
  falls by up to 0.13 dB (20.40 dB at ss_hot). Over the 20 mismatch samples at tt
  x_scale_mismatch reads 0.143 /V (0.137 /V). The converter's nodes settle slightly faster
  (block_time_constants at ss_hot, ix0 11.82 ns against 12.36 ns).
- **The least generator branch falls to 0.40 uA at ff, 1.32 V and 85 C with worst-case
  passives** and 0.43 uA at ff, 1.08 V and 85 C (block_generator), the same shortfall as
  gen_branch at ss_hot.

Model
-----

The model is borvga/model.py with the core's law in borvga/core_law.py, run as the ``model``
bench. The figures below are from `signoff sim signoff/borvga.toml model` at the corners named,
with vga_core extracted and the rest schematic.

- **The plan's equations alone miss the generator by several dB.** With the measured I0,
  K1·Iin and K2·Iin, iexp = 2 I0 + (K2·Iin)²/(8 I0) + K1·Iin reads 0.505 of 2 I0 at
  vc = -0.4 V at tt, where the current squarer gives 0.592 (the generator bench's f_bottom and
  f_ideal_bottom). Its constant term is 7.5 % high at tt and 13 % high at ff_hot, and its square
  compresses by up to 10 % where one loop device nears the end of its range. Fix: each block's
  law keeps the plan's form with departure terms fitted from its own pin currents in place
  (a0 to a4 of the current squarer, a cubic in ln(iexp/2 I0) on iexp²/(8 I01) for the squarer).
- **An even fit of the current squarer left 5.7 % at ss_cold.** The fit of a0 + a2·u² + a4·u⁴
  to (iexp - K1·Iin)/(2 I0) gave error_db of 1.49 dB at ss_cold and 0.57 dB at ff_cold. The K1
  sum inside the current squarer has a gain of 0.956 at ss_cold and 1.030 at ff_hot, and the
  loop has an odd term, which the even fit pushed into the square. Fix: a1 on K1·Iin and a3 on
  u³. The fit then leaves 0.02 to 0.16 % and error_db was 0.03 to 0.10 dB at the five corners.
- **The ideal series as the Taylor term did not balance the gm law.** Taken as
  (1 + x + x²/2)² on the converter's straight line, the Taylor term was 1.13 dB at tt and
  4.67 dB at ff_hot (whose window is 35.7 dB wide), and what was left of it added to the gm-law
  term was larger than either. The squarers' own departures carry part of the cancellation. Fix:
  the Taylor term is the generator as fitted, and the series alone is reported beside it as
  ``split_taylor_series``.
- **A constant dump sum cost agreement and failed 12 of 200 samples.** The core's bench first
  fed its dump pin with the mean of itail + idump less the tail. That sum rises from 9.64 to
  10.19 uA across the range (tt_sample_23), so the top of the core's grid left no dump in 12 of
  200 samples of make records, and error_db was 0.03 to 0.10 dB at the corners. Fix: the sum
  is fitted as a quadratic in the tail current, and the bench holds the dump at 1 nA where a
  sample's squarer runs it dry (tt_sample_20 of the sign-off run). error_db is now 0.005 to
  0.029 dB, and make records ran all 200 samples.
- **The gain sweep at ss_cold stopped converging** once the converter's fold cascodes were
  widened: the operating point at vc = -0.5 V failed at the sweep's tolerances (reltol 1e-6,
  abstol 1e-15) through gmin and source stepping and the transient fallback, in the gain_sweep
  bench and in the model's own sweep. With a looser abstol (1e-14), or with more gmin
  steps, the first point was still in the transient fallback after three minutes. Fix: both sweeps run down from +0.5 V, where the first point converges, and the post
  scripts sort the record. The figures at the other corners are unchanged.
- **The model's ±1 dB window holds its own deviation.** The spread of ``linearity_db`` over two
  mismatch samples was 0.006 dB, because the window is chosen to hold 1 dB. Fix: the
  ``split_mismatch`` row reads the deviation over the whole control range (``range_error_db``),
  and make records reads the spread of each sample's gain error over the tt window.
