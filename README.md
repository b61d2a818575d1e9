# borvga

borvga is a dB-linear variable-gain amplifier for the baseband of a wideband direct-conversion
receiver, on IHP SG13G2 at 1.2 V (1.08 to 1.32 V, -20 to 85 °C). Its gain follows the
differential control voltage vc = vcp - vcn in decibels, so the receiver's gain-control loop
sees one dB-per-volt slope at every signal level. The gain comes from a current-mode
Taylor-series exponential generator with a shifted symmetrical axis, after Duong and Lee, "A
35 dB-Linear Exponential Function Generator for VGA and AGC Applications", Sections II and
III.

## Design

```
 vcp,vcn --> vi_conv --ik1,ik2--> cur_squarer --iexp--> squarer --itail,idump--+
                ^ icv, ix0            ^ i0                 ^ i01, iconst        |
 ibg --> x_ref --> vi_conv (replica) --+--> i0, ix0 --> i01_div --> i01        |
                                                      ^ k*iref                 |
 iref --> bias_gen --> icv, iconst, ifol, k*iref                               v
 inp,inn --> stage 1 --> stage 2 --> followers --> outp,outn             (vga_core)
```

- vi_conv is an NMOS pair linearized by a cross-gated auxiliary pair between its sources,
  folded through PMOS sources into cascoded NMOS mirrors. It gives K1·Iin and K2·Iin as signed
  currents with K1 = 12:8 and K2 = 17:8 units, so K2/K1 = 1.417.
- ix0 from bias_gen joins the converter's returned current ahead of both ratios and moves x
  towards the parabola's vertex. This is the shifted axis.
- cur_squarer is a Bult–Wallinga current squarer in an up-down loop. It forms
  iexp = 2 I0 + (K2·Iin)²/(8 I0) + K1·Iin.
- squarer is a weak-inversion PMOS translinear loop with each well on its own source. It forms
  itail = iexp²/(8 I01) as a product, so mismatch scales itail instead of adding to it. The
  tail output is a direct copy, and only the dump is formed as iconst minus a second copy.
- vga_core holds two NMOS pairs with rsil loads, the 1:24 tail and dump mirrors, neutralized
  stage 2, and NMOS source followers into the ADC load. Tail plus dump is held at
  24·iconst per stage, so the load current and the output common mode stay put.
- x_ref holds a replica of vi_conv at vc = -0.20 V with an rsil string fed by a copy of ibg,
  so V_x = ibg·R_x is a bandgap voltage times a ratio of rsil. The replica's output sets I0
  and ix0 (a fixed 3/17 of I0), so x = K1·Iin/(2 I0) goes as vc/V_x and holds over process,
  supply and temperature. The replica runs at a common mode of 0.78 V, where its Gm matches
  the main converter's at 0.80 V within 0.5 % at every corner, because the string's feed
  must keep 0.2 V at 1.08 V.
- i01_div forms I01 = I0²/(k·iref) in a weak-inversion PMOS translinear loop, so
  itail = (k·iref/2)·(1 + x + x²/2)² stays proportional to iref.
- bias_gen is a mirror tree from iref. iref is 10 uA at tt, proportional to T/R of rsil, and
  comes from the SoC's constant-gm bias (a bench fixture here).

| Port | Direction | Range |
|---|---|---|
| inp, inn | input | DC-coupled, common mode 0.75 V ± 0.05 V |
| outp, outn | output | 300 mVppd at maximum gain into the ADC load (20/0.13 um switch, 1 pF) |
| vcp, vcn | input | vc from -0.40 V (minimum gain) to +0.40 V (maximum gain), common mode 0.80 V |
| iref | input | 10 uA into the pin at tt, proportional to T/R |
| ibg | input | 10 uA into the pin at tt, a bandgap voltage over rsil; untrimmed spread within ±2 %, which moves the dB-per-volt slope one for one |
| vdd, vss | supply | 1.08 to 1.32 V |

The circuits are hand-written SPICE under circuits/, one leaf block a file, with the levels
expgen and borvga holding instances and wire loads only. The benches are plain ngspice decks
under benches/ (whole amplifier) and benches/blocks/ (one block each). borvga/ holds the
measurements that ngspice cannot make (the dB-linear window, gain settling, HD3) and the
report tables.

## Documents

| Document | Contents |
|---|---|
| [doc/datasheet.rst](doc/datasheet.rst) | the datasheet: pins, operating conditions, every row from the schematic, the extracted core and the model, and the main curves |
| [doc/model.rst](doc/model.rst) | the model of the gain law and noise, its parameters and its error split |
| [doc/records.rst](doc/records.rst) | the model's long records: gain curves, noise spectra and the mismatch spread |
| [doc/design_review.rst](doc/design_review.rst) | the design review's findings and the tests that cover them |
| [doc/failures.rst](doc/failures.rst) | design failures with their causes and fixes, and the attempts on the open rows |
| [doc/crossings.rst](doc/crossings.rst) | the block benches at the corners that CI does not run |
| [doc/time_constants.rst](doc/time_constants.rst) | the generator's and mirrors' node time constants at ss_hot |

## Results

Every figure below comes from one `signoff run signoff/borvga.toml` at commit c2982eb, at the five corners of
the limits (tt; ss and ff at 1.08 and 1.32 V, each at -20 and 85 °C) and 20 fixed-seed
mismatch samples at tt. vga_core is simulated extracted from its layout (capacitance only),
and the generator's blocks on the schematic with junction areas and estimated wire loads.
The Netlist column gives signoff's own label for the run, with the cells that every run of
the row's bench held extracted, read from the runs' netlists. The table is generated by
`make results` (borvga/report.py) from that run's report. A failed row stands in
signoff/pending with its reason, so the run ends in SIGNOFF OPEN. The rows after
model_agreement are the project's own, from the block benches and the model.

Every binding row is met at every corner and over the mismatch samples, on the extracted
core, and the model agrees with the transistors within 0.03 dB at every corner
(doc/model.rst). The planted faults (dump ratio, K2 ratio, the layout's sink gate) are each
caught. Of our own rows, the x-scale's spread over mismatch, the least branch current of the
generator at the slow corners and the squarer's branch at the low end of its wide sweep are
still open after recorded attempts (doc/failures.rst), and the stretch rows are missed.
doc/crossings.rst has the block benches at the corners that CI does not run, where the
converter's linearity and the generator's least branch miss. The datasheet
(doc/datasheet.rst) gives every row from the schematic, the extracted core and the model.

| Row | tt | Worst case, from signoff | Netlist | Status |
|---|---:|---|---|---|
| function_typical | 33.59 dB | 33.5887 dB (at least 30) at tt | vga_core extracted, the rest schematic | pass |
| function | 33.59 dB | 33.1506 dB (at least 30) at ff_cold; 5 values from 33.151 to 37.091 | vga_core extracted, the rest schematic | pass |
| db_linear_range | 32.49 dB | 31.7541 dB (at least 30) at ss_hot; 5 values from 31.754 to 34.999 | vga_core extracted, the rest schematic | pass |
| db_linear_top | 23.55 dB | 21.1286 dB (at least 20) at ss_hot; 5 values from 21.129 to 25.749 | vga_core extracted, the rest schematic | pass |
| db_linear_range_mismatch |  | 30.6366 dB (at least 30) at tt sample 6; 20 values from 30.637 to 34.23 | vga_core extracted, the rest schematic | pass |
| db_linear_top_mismatch |  | 21.2892 dB (at least 20) at tt sample 16; 20 values from 21.289 to 24.794 | vga_core extracted, the rest schematic | pass |
| bandwidth | 274.8 MHz | 218.383 MHz (at least 200) at ss_hot; 5 values from 218.38 to 344.52 | vga_core extracted, the rest schematic | pass |
| noise | 3.997 nV/rtHz | 5.35207 nV/rtHz (at most 8) at ss_hot; 5 values from 3.0184 to 5.3521 | vga_core extracted, the rest schematic | pass |
| hd3 | -50.02 dBc | -42.1841 dBc (at most -40) at ss_cold; 5 values from -55.054 to -42.184 | vga_core extracted, the rest schematic | pass |
| sink_saturation |  | 186.812 mV (at least 0) at ss_cold | vga_core extracted, the rest schematic | pass |
| gain_settling | 180 ns | 260 ns (at most 300) at ss_hot; 5 values from 120 to 260 | vga_core extracted, the rest schematic | pass |
| cm_shift | 10.16 mV | 36.9568 mV (at most 60) at ss_cold; 5 values from 6.2021 to 36.957 | vga_core extracted, the rest schematic | pass |
| power | 2.883 mW | 2.88298 mW (at most 4) at tt | vga_core extracted, the rest schematic | pass |
| stability | 71.23 deg | 65.9352 deg (at least 45) at ff_cold; 5 values from 65.935 to 76.688 | vga_core extracted, the rest schematic | pass |
| model_agreement | 0.005036 dB | 0.0289164 dB (at most 0.3) at ff_hot; 5 values from 0.0050355 to 0.028916 | vga_core extracted, the rest schematic | pass |
| vi_conv_linearity | 0.6818 % | 1.26988 % (at most 1.5) at ss_cold; 5 values from 0.084183 to 1.2699 | schematic | pass |
| vi_conv_saturation | 244.4 mV | 111.176 mV (at least 0) at ss_hot; 5 values from 111.18 to 365.13 | schematic | pass |
| cur_squarer_branch | 0.9266 uA | 0.695571 uA (at least 0.5) at ss_cold; 5 values from 0.69557 to 1.1161 | schematic | pass |
| squarer_branch | 0.2851 uA | 0.241666 uA (at least 0.5) at ss_cold; 5 values from 0.24167 to 0.34551, 5 outside | schematic | fail |
| dump_margin | 1.591 uA | 1.16761 uA (at least 0.83) at ss_cold; 5 values from 1.1676 to 2.2032 | schematic | pass |
| dump_margin_mismatch |  | 0.971791 uA (at least 0.83) at tt sample 19; 20 values from 0.97179 to 1.9182 | schematic | pass |
| output_cm_low | 0.4409 V | 0.296052 V (at least 0.27) at ss_hot; 5 values from 0.29605 to 0.58188 | vga_core extracted, the rest schematic | pass |
| output_cm_high | 0.451 V | 0.588079 V (at most 0.75) at ff_cold; 5 values from 0.32022 to 0.58808 | vga_core extracted, the rest schematic | pass |
| sink_margin | 225.8 mV | 75.5144 mV (at least 30) at ss_hot; 5 values from 75.514 to 371.02 | vga_core extracted, the rest schematic | pass |
| gain_top | 24.32 dB | 22.2632 dB (at least 22) at ss_hot; 5 values from 22.263 to 26.135 | vga_core extracted, the rest schematic | pass |
| replica_gm_match | -0.3263 % | -0.393286 % (at least -0.5, at most 0.5) at ss_cold; 5 values from -0.39329 to -0.24187 | schematic | pass |
| string_headroom | 0.3332 V | 0.223741 V (at least 0.2) at ss_hot; 5 values from 0.22374 to 0.44934 | schematic | pass |
| x_scale | 2.423 /V | 2.50344 /V (at least 2.316, at most 2.508) at ss_cold; 5 values from 2.3682 to 2.5034 | schematic | pass |
| x_scale_mismatch |  | 0.1429183 /V (at most 0.0482) at tt, sigma of 20 samples | schematic | fail |
| gen_branch | 0.5799 uA | 0.444185 uA (at least 0.5) at ss_hot; 5 values from 0.44418 to 0.74169, 2 outside | schematic | fail |
| model_k2_ratio | 1.416  | 1.41258 (at least 1.39, at most 1.44) at ss_hot; 5 values from 1.4126 to 1.4166 | vga_core extracted, the rest schematic | pass |
| db_linear_range_fine | | 16.96 dB at tt | vga_core extracted, the rest schematic | stretch, gates nothing |
| offset | | 0.9362 mV at tt, sigma of 20 samples | vga_core extracted, the rest schematic | stretch, gates nothing |
| squarer_spread_bottom | | 0.2623 dB at tt, sigma of 20 samples | schematic | stretch, gates nothing |
| squarer_spread_top | | 0.261 dB at tt, sigma of 20 samples | schematic | stretch, gates nothing |
| gen_range_db | | 20.65 dB at tt | schematic | stretch, gates nothing |
| gen_range_db | | 21.22 dB at ss_cold | schematic | stretch, gates nothing |
| gen_range_db | | 20.4 dB at ss_hot | schematic | stretch, gates nothing |
| gen_range_db | | 21.11 dB at ff_cold | schematic | stretch, gates nothing |
| gen_range_db | | 21.69 dB at ff_hot | schematic | stretch, gates nothing |
| model_range | | 32.48 dB at tt | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_range | | 35.45 dB at ss_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_range | | 31.74 dB at ss_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_range | | 32.57 dB at ff_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_range | | 35 dB at ff_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_top | | 23.55 dB at tt | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_top | | 22.65 dB at ss_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_top | | 21.13 dB at ss_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_top | | 25.75 dB at ff_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_top | | 23.35 dB at ff_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_noise | | 3.944 nV/rtHz at tt | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_noise | | 3.809 nV/rtHz at ss_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_noise | | 5.279 nV/rtHz at ss_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_noise | | 2.98 nV/rtHz at ff_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_noise | | 4.185 nV/rtHz at ff_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_bandwidth | | 248.9 MHz at tt | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_bandwidth | | 232.8 MHz at ss_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_bandwidth | | 199.1 MHz at ss_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_bandwidth | | 309.7 MHz at ff_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_bandwidth | | 266.1 MHz at ff_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_taylor | | 1.732 dB at tt | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_taylor | | 1.535 dB at ss_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_taylor | | 1.622 dB at ss_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_taylor | | 1.722 dB at ff_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_taylor | | 1.535 dB at ff_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_gm_law | | 1.005 dB at tt | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_gm_law | | 0.8759 dB at ss_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_gm_law | | 0.9381 dB at ss_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_gm_law | | 0.9847 dB at ff_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_gm_law | | 1.357 dB at ff_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_balance | | 0.9099 dB at tt | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_balance | | 0.977 dB at ss_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_balance | | 0.8843 dB at ss_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_balance | | 0.9139 dB at ff_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_balance | | 0.8987 dB at ff_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_taylor_series | | 1.131 dB at tt | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_taylor_series | | 0.6359 dB at ss_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_taylor_series | | 1.089 dB at ss_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_taylor_series | | 1.174 dB at ff_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_taylor_series | | 4.573 dB at ff_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_mismatch | | 0.5625 dB at tt, sigma of 20 samples | vga_core extracted, the rest schematic | stretch, gates nothing |

## Gain at tt

Gain from the same run's gain_sweep at tt (extracted core), taken from two DC sweeps and held
within 0.05 dB of the AC gain at 1 MHz at -0.4, 0 and +0.4 V. The last column is
the distance from the least-squares line of the ±1 dB window that gives range_db, which here
spans vc from -0.23 to +0.38 V (53.3 dB/V).

| vc (V) | gain (dB) | from line (dB) |
|---:|---:|---:|
| -0.50 | -8.70 |  |
| -0.45 | -9.07 |  |
| -0.40 | -9.29 |  |
| -0.35 | -9.16 |  |
| -0.30 | -8.60 |  |
| -0.25 | -7.55 |  |
| -0.20 | -6.00 | +0.37 |
| -0.15 | -3.99 | -0.28 |
| -0.10 | -1.59 | -0.54 |
| -0.05 | 1.12 | -0.49 |
| -0.00 | 4.02 | -0.26 |
| +0.05 | 6.99 | +0.05 |
| +0.10 | 9.94 | +0.34 |
| +0.15 | 12.78 | +0.51 |
| +0.20 | 15.45 | +0.52 |
| +0.25 | 17.94 | +0.35 |
| +0.30 | 20.23 | -0.03 |
| +0.35 | 22.34 | -0.57 |
| +0.40 | 24.32 |  |
| +0.45 | 26.17 |  |
| +0.50 | 27.53 |  |

## Commands

| Command | What it does |
|---|---|
| `make run` | gain sweep and function benches at tt, printing gain against vc and the figures |
| `make check` | the tests, `signoff run` on every configuration in signoff/, the block benches at tt, then signoff/pending |
| `make sim BENCH=hd3 CORNER=ss_cold` | one bench at one corner |
| `make results` | the results table above, from the last `signoff run` |
| `make plots` | every plot of the datasheet in doc/: the run's curves from the last `make signoff` (`make run-plots`, with `PLOTS="ac step"` for only those), the mismatch plot from doc/records/ (`make records-plot`) and the layout picture (`make layout-plot`) |
| `make schematic-run` | every bench that a row uses, with vga_core as its schematic, into build/signoff/borvga-schematic (outside CI) |
| `make datasheet` | the datasheet's results table, doc/datasheet_results.rst, from the last `make signoff` and `make schematic-run` |
| `make records` | the model at every corner and at 200 mismatch samples, into doc/records/ (outside CI) |
| `make layout` | draws vga_core with layout/vga_core.py into build/layout/vga_core.gds |
| `make layout-plot` | the layout picture doc/vga_core_layout.png |
| `make crossings` | the block benches at the corners that CI does not run, into doc/crossings.rst |

CI runs `bash .ci/run`, which installs what it uses and runs `make check`.

## Sign-off

The project needs the `signoff` command, the sign-off tool installed on this machine
(`signoff help`). It runs every bench at the five corners of signoff/borvga.limits.toml, the
mismatch rows at 20 fixed-seed samples, and holds each figure to its limit. Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in signoff/pending, with its reason. No release is cut while a binding row
stands there.

The project also needs ngspice 45 with the IHP SG13G2 kit under PDK_ROOT, KLayout 0.30 with
its Python module for /usr/bin/python3, and Debian's python3-pytest, python3-numpy,
python3-matplotlib and python3-pil.

## Layout

vga_core (both gain stages, the tail and dump mirrors, the loads, the neutralization
capacitors and the followers) is drawn by layout/vga_core.py with the kit's PCells. The
pairs are common-centroid arrays with dummies, the mirrors are interdigitated, and each
follower sits in its own isolated p-well. The GDS is built by `make layout` and is never
committed. signoff/vga_core.toml runs DRC, LVS and extraction on it, the core's own gain
row, and borvga/rules.py, our own measurement of LU.b and of the wide-metal spacing rule.
Every row of signoff/borvga.toml is simulated with the extracted core (capacitance only)
and the rest of the amplifier on the schematic. Extraction gives no junction for the
followers' isolated wells, so the kit's isolbox model of each drawn well is placed on the
outputs at the borvga level.

![vga_core layout](doc/vga_core_layout.png)
