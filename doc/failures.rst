Design failures
===============

Each entry is a failure met while designing, with its cause and fix. Figures are from the
schematic, at the corner named.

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
- **Open:** the current squarer's source mirror sees the loop swing (±0.15 V) on its drain,
  which compresses the K2 term by about 10 %, so K2/K1 acts as about 1.27.
- **Open:** the squarer's tail branch carries 0.26 to 0.37 uA at iexp = 4 uA (vc = -0.5 V),
  under the 0.5 uA floor (row squarer_branch). The law itself gives iexp²/(8 I01) = 0.29 uA
  there at I01 = 7 uA. Inside the ports' ±0.4 V the tail stays above 0.5 uA at tt.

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
- **Open:** benches that read an operating point inside the core fail on the extracted netlist
  ("no such device or model name n.xcore.xmsp.nsg13_lv_nmos"). Extraction renumbers the
  devices (X0, X1, ...), one for each finger, so block_vga_core (sink vsat) and hd3 (sink
  vdss) need another way to read the sink's margin, or --schematic.
- **Open:** the isolated wells' junction to the n-well ring (about 150 fF on each output by the
  schematic's estimate) is not in the extraction, since Magic gives no junction for nBuLay, and
  the estimate itself cannot stay in the schematic that LVS compares.
