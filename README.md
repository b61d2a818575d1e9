# borvga

borvga is a dB-linear variable-gain amplifier for the baseband of a wideband direct-conversion
receiver, on IHP SG13G2 at 1.2 V (1.08 to 1.32 V, -20 to 85 °C). Its gain follows the
differential control voltage vc = vcp - vcn in decibels, so the receiver's gain-control loop
sees one dB-per-volt slope at every signal level. The gain comes from a current-mode
Taylor-series exponential generator after Duong and Lee, "A 35 dB-Linear Exponential Function
Generator for VGA and AGC Applications", Sections II and III, whose argument is shaped with a
small even and an expansive cubic term in place of their shifted axis.

## Design

```
 vcp,vcn --> vi_conv --ik1,ik2--> cur_squarer --iexp--> squarer --itail,idump--+
                ^ icv                 ^ i0                 ^ i01, iconst        |
 ibg --> x_ref --> vi_conv (replica, x6) -+--> i0 --> i01_div --> i01          |
                                                      ^ k*iref                 |
 iref --> bias_gen --> icv, iconst, ifol, k*iref                               v
 inp,inn --> stage 1 --> stage 2 --> followers --> outp,outn             (vga_core)
```

- vi_conv is an NMOS pair with a cross-gated auxiliary pair between its sources, folded
  through PMOS sources into cascoded NMOS mirrors. It gives K1·Iin and K2·Iin as signed
  currents with K1 = 12:8 and K2 = 17:8 units, so K2/K1 = 1.417. Its transfer is shaped to
  x = s·(u + b·u² + c·u³) with u = vc/0.40 V, the law chosen with the model (doc/law.rst):
  s = 0.85, b = 0.10 from an auxiliary pair 1.47 times as wide on its p side, and an
  expansive c of about 0.08 at tt from the auxiliary pair's rising conductance. The law's
  axis is not shifted (x0 = 0). x runs from -0.83 to +1.00 over the window at tt and stays
  above -0.93 and under the output limit's knee (x = 1.12) at every corner.
- cur_squarer is a Bult–Wallinga current squarer in an up-down loop. It forms
  iexp = 2 I0 + (K2·Iin)²/(8 I0) + K1·Iin. Its limits hold the gain law monotonic over every
  vc that the control pins reach: the K2 level shifter's bias of 2.75 I0 cuts the square
  term off at x = -0.97, before the vertex, the K1 shifter's of 2.5 I0 stops iexp at
  x = -1.25, and sinks of 5.5 I0 under its output fold stop iexp near x = 1.12, short of the
  tail at which the core's gain would fold back. Each is a multiple of I0, the unit of x.
- squarer is a weak-inversion PMOS translinear loop with each well on its own source. It forms
  itail = iexp²/(8 I01) as a product, so mismatch scales itail instead of adding to it. The
  tail output is a direct copy, and only the dump is formed as iconst minus a second copy.
- vga_core holds two NMOS pairs with rsil loads, the 1:24 tail and dump mirrors, neutralized
  stage 2, and NMOS source followers into the ADC load. Tail plus dump is held at
  24·iconst per stage, so the load current and the output common mode stay put.
- x_ref holds a replica of vi_conv at vc = -0.20 V, six converters in one (every device six
  times as wide), with an rsil string fed by a copy of ibg, so V_x = ibg·R_x is a bandgap
  voltage times a ratio of rsil. The replica's output sets I0 (17/206 of it), so
  x = K1·Iin/(2 I0) goes as vc/V_x and holds over process, supply and temperature, and its
  size cuts its share of the x-scale's mismatch. The replica runs at a common mode of 0.78 V,
  where its Gm matches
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
| vcp, vcn | input | vc from -0.40 V (minimum gain) to +0.40 V (maximum gain), common mode 0.80 V; beyond that, up to 2·(vdd - 0.80 V) either way, the gain never falls as vc rises and stays flat at its floor and at its top |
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
| [doc/attempts/](doc/attempts/) | the three recorded attempts of each row that stands out of reach (out_of_reach in signoff/borvga.toml) |
| [doc/crossings.rst](doc/crossings.rst) | the block benches at the corners that CI does not run |
| [doc/time_constants.rst](doc/time_constants.rst) | the generator's and mirrors' node time constants at ss_hot |

## Results

Every figure below comes from one `signoff run signoff/borvga.toml` (make signoff) at commit 8e7692a, at the five corners of
the limits (tt; ss and ff at 1.08 and 1.32 V, each at -20 and 85 °C) and 20 fixed-seed
mismatch samples at tt. vga_core is simulated extracted from its layout (capacitance only),
and the generator's blocks on the schematic with junction areas and estimated wire loads.
The Netlist column gives signoff's own label for the run, with the cells that every run of
the row's bench held extracted, read from the runs' netlists. The table is generated by
`make results` (borvga/report.py) from that run's report. A failed row stands in
signoff/pending with its reason, so the run ends in SIGNOFF OPEN. The rows after
model_agreement are the project's own, from the block benches and the model.

Every binding row is met at every corner and over the mismatch samples, on the extracted
core, and the model agrees with the transistors within 0.08 dB at every corner
(doc/model.rst). The gain law is shaped and placed with the model (doc/law.rst): the window
spans 32.17 dB (ss_hot) to 34.21 dB (ss_cold) within ±1 dB, with a top of +22.69 dB (ss_hot)
to +28.25 dB (ff_cold), and over the 20 samples at tt 31.87 dB and at ff_hot 30.26 dB at
worst. The placement's aims of +23 dB at the top at every corner and 31 dB over the ff_hot
samples are missed at ss_hot and at ff_hot (doc/failures.rst, Law placement and shape). The
gain never falls while vc rises over every vc that the control pins reach, at every corner
and in every sample (gain_monotonic), and the AGC loop bench ends at the same gain from
either rail (agc_rail_gap). The planted faults (dump ratio, K2 ratio, the output limit's
ratio, the layout's sink gate) are each caught. Of our own rows, the x-scale's spread over
the corners, the dump at the window's top (gen_branch, dump_margin), the squarer's branch at
the low end of its wide sweep and the current squarer's K2 shifter at the end of its sweep
are open with their reasons (signoff/pending, doc/failures.rst), and the stretch rows are
missed. doc/crossings.rst has the block benches at the corners that CI does not run. The
datasheet (doc/datasheet.rst) gives every row from the schematic, the extracted core and the
model.

| Row | tt | Worst case, from signoff | Netlist | Status |
|---|---:|---|---|---|
| function_typical | 35.69 dB | 35.687 dB (at least 30) at tt | vga_core extracted, the rest schematic | pass |
| function | 35.69 dB | 33.0318 dB (at least 30) at ff_hot; 5 values from 33.032 to 40.133 | vga_core extracted, the rest schematic | pass |
| db_linear_range | 32.18 dB | 30.2182 dB (at least 30) at ff_hot; 5 values from 30.218 to 36.301 | vga_core extracted, the rest schematic | pass |
| db_linear_top | 22.99 dB | 21.0818 dB (at least 20) at ss_hot; 5 values from 21.082 to 24.748 | vga_core extracted, the rest schematic | pass |
| db_linear_range_mismatch |  | 31.1727 dB (at least 30) at tt sample 6; 20 values from 31.173 to 33.563 | vga_core extracted, the rest schematic | pass |
| db_linear_top_mismatch |  | 21.9825 dB (at least 20) at tt sample 8; 20 values from 21.983 to 23.814 | vga_core extracted, the rest schematic | pass |
| bandwidth | 284.6 MHz | 226.473 MHz (at least 200) at ss_hot; 5 values from 226.47 to 355.3 | vga_core extracted, the rest schematic | pass |
| noise | 3.41 nV/rtHz | 4.60395 nV/rtHz (at most 8) at ss_hot; 5 values from 2.6318 to 4.604 | vga_core extracted, the rest schematic | pass |
| hd3 | -55.4 dBc | -47.9844 dBc (at most -40) at ss_cold; 5 values from -58.366 to -47.984 | vga_core extracted, the rest schematic | pass |
| sink_saturation |  | 183.386 mV (at least 0) at ss_cold | vga_core extracted, the rest schematic | pass |
| gain_settling | 200 ns | 280 ns (at most 300) at ss_hot; 5 values from 140 to 280 | vga_core extracted, the rest schematic | pass |
| cm_shift | 11.58 mV | 45.8446 mV (at most 60) at ff_hot; 5 values from 11.584 to 45.845 | vga_core extracted, the rest schematic | pass |
| power | 2.908 mW | 2.90819 mW (at most 4) at tt | vga_core extracted, the rest schematic | pass |
| stability | 66.2 deg | 60.9225 deg (at least 45) at ff_cold; 5 values from 60.922 to 72.874 | vga_core extracted, the rest schematic | pass |
| model_agreement | 0.01837 dB | 0.0767674 dB (at most 0.3) at ss_cold; 5 values from 0.016738 to 0.076767 | vga_core extracted, the rest schematic | pass |
| gain_code_bench |  | there is no [[bench]] named gain_code yet |  | fail |
| gain_code_reset |  | there is no [[bench]] named gain_code yet |  | fail |
| gain_code_route |  | there is no [[bench]] named gain_code_flow yet |  | fail |
| gain_code_slack_slow |  | there is no [[bench]] named gain_code_flow yet |  | fail |
| gain_code_slack_fast |  | there is no [[bench]] named gain_code_flow yet |  | fail |
| vi_conv_linearity | 1.594 % | 2.94029 % (at most 1.5) at ss_cold; 5 values from 0.4121 to 2.9403, 3 outside | schematic | fail |
| vi_conv_saturation | 223.5 mV | 84.2064 mV (at least 0) at ss_hot; 5 values from 84.206 to 349.23 | schematic | pass |
| cur_squarer_branch | 0.6047 uA | 0.454399 uA (at least 0.5) at ss_cold; 5 values from 0.4544 to 0.74416, 2 outside | schematic | fail |
| squarer_branch | 0.284 uA | 0.240406 uA (at least 0.5) at ss_cold; 5 values from 0.24041 to 0.34479, 5 outside | schematic | fail |
| dump_margin | 1.679 uA | 1.28418 uA (at least 0.83) at ss_cold; 5 values from 1.2842 to 2.248 | schematic | pass |
| dump_margin_mismatch |  | 1.06894 uA (at least 0.83) at tt sample 19; 20 values from 1.0689 to 2.01 | schematic | pass |
| output_cm_low | 0.4409 V | 0.296117 V (at least 0.27) at ss_hot; 5 values from 0.29612 to 0.56588 | vga_core extracted, the rest schematic | pass |
| output_cm_high | 0.4524 V | 0.588042 V (at most 0.75) at ff_cold; 5 values from 0.32557 to 0.58804 | vga_core extracted, the rest schematic | pass |
| sink_margin | 222.6 mV | 80.8452 mV (at least 30) at ss_hot; 5 values from 80.845 to 355.02 | vga_core extracted, the rest schematic | pass |
| gain_top | 26.75 dB | 24.4873 dB (at least 22) at ss_hot; 5 values from 24.487 to 28.423 | vga_core extracted, the rest schematic | pass |
| gain_monotonic | 0 dB/V | 0 dB/V (at least 0) at tt; 5 values from 0 to 0.77801 | vga_core extracted, the rest schematic | pass |
| gain_monotonic_mismatch |  | 0 dB/V (at least 0) at tt sample 1; 20 values from 0 to 0 | vga_core extracted, the rest schematic | pass |
| slope_floor | 18.17 dB/V | 11.3134 dB/V (at least 1) at ss_cold; 5 values from 11.313 to 22.125 | vga_core extracted, the rest schematic | pass |
| slope_floor_mismatch |  | 5.52352 dB/V (at least 1) at tt sample 20; 20 values from 5.5235 to 23.538 | vga_core extracted, the rest schematic | pass |
| agc_rail_gap | 0.01861 dB | 0.0186129 dB (at most 0.2) at tt; 5 values from 5.1374e-06 to 0.018613 | vga_core extracted, the rest schematic | pass |
| agc_settle | 1.031 us | 1.15199 us (at most 1.5) at ff_hot; 5 values from 0.91746 to 1.152 | vga_core extracted, the rest schematic | pass |
| agc_settle_spread | 1.209  | 1.29962 (at most 1.5) at ss_cold; 5 values from 1.1387 to 1.2996 | vga_core extracted, the rest schematic | pass |
| replica_gm_match | -0.3057 % | -0.369933 % (at least -0.5, at most 0.5) at ss_cold; 5 values from -0.36993 to -0.22508 | schematic | pass |
| string_headroom | 0.3292 V | 0.22043 V (at least 0.2) at ss_hot; 5 values from 0.22043 to 0.44527 | schematic | pass |
| x_scale | 2.392 /V | 2.32933 /V (at least 2.316, at most 2.508) at ff_hot; 5 values from 2.3293 to 2.494 | schematic | pass |
| x_scale_mismatch |  | 0.09986558 /V (at most 0.0482) at tt, sigma of 20 samples | schematic | fail |
| gen_branch | 0.1748 uA | 0.00197717 uA (at least 0.5) at ss_cold; 5 values from 0.0019772 to 0.64393, 4 outside | schematic | fail |
| model_k2_ratio | 1.416  | 1.41579 (at least 1.39, at most 1.44) at ff_cold; 5 values from 1.4145 to 1.4158 | vga_core extracted, the rest schematic | pass |
| db_linear_range_fine | | 16.35 dB at tt | vga_core extracted, the rest schematic | stretch, gates nothing |
| offset | | 0.9942 mV at tt, sigma of 20 samples | vga_core extracted, the rest schematic | stretch, gates nothing |
| squarer_spread_bottom | | 0.2633 dB at tt, sigma of 20 samples | schematic | stretch, gates nothing |
| squarer_spread_top | | 0.2598 dB at tt, sigma of 20 samples | schematic | stretch, gates nothing |
| slope_mid | | 52.1 dB/V at tt | vga_core extracted, the rest schematic | stretch, gates nothing |
| slope_mid | | 61.44 dB/V at ss_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| slope_mid | | 52.67 dB/V at ss_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| slope_mid | | 50.69 dB/V at ff_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| slope_mid | | 43.98 dB/V at ff_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| gen_range_db | | 22.94 dB at tt | schematic | stretch, gates nothing |
| gen_range_db | | 22.81 dB at ss_cold | schematic | stretch, gates nothing |
| gen_range_db | | 21.45 dB at ss_hot | schematic | stretch, gates nothing |
| gen_range_db | | 23.42 dB at ff_cold | schematic | stretch, gates nothing |
| gen_range_db | | 24.37 dB at ff_hot | schematic | stretch, gates nothing |
| model_range | | 32.18 dB at tt | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_range | | 34.82 dB at ss_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_range | | 31.07 dB at ss_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_range | | 31.93 dB at ff_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_range | | 30.24 dB at ff_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_top | | 22.97 dB at tt | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_top | | 21.81 dB at ss_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_top | | 20.68 dB at ss_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_top | | 24.73 dB at ff_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_top | | 22.33 dB at ff_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_noise | | 3.263 nV/rtHz at tt | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_noise | | 3.15 nV/rtHz at ss_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_noise | | 4.285 nV/rtHz at ss_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_noise | | 2.542 nV/rtHz at ff_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_noise | | 3.491 nV/rtHz at ff_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_bandwidth | | 262.4 MHz at tt | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_bandwidth | | 242.7 MHz at ss_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_bandwidth | | 208.4 MHz at ss_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_bandwidth | | 323.6 MHz at ff_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_bandwidth | | 278.6 MHz at ff_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_taylor | | 1.687 dB at tt | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_taylor | | 1.56 dB at ss_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_taylor | | 1.531 dB at ss_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_taylor | | 1.653 dB at ff_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_taylor | | 0.9901 dB at ff_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_gm_law | | 0.999 dB at tt | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_gm_law | | 0.8685 dB at ss_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_gm_law | | 0.9025 dB at ss_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_gm_law | | 0.9525 dB at ff_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_gm_law | | 1.087 dB at ff_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_balance | | 0.9237 dB at tt | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_balance | | 0.9151 dB at ss_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_balance | | 0.9259 dB at ss_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_balance | | 0.9099 dB at ff_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_balance | | 0.9698 dB at ff_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_taylor_series | | 1.239 dB at tt | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_taylor_series | | 0.7971 dB at ss_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_taylor_series | | 1.05 dB at ss_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_taylor_series | | 1.291 dB at ff_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_taylor_series | | 2.097 dB at ff_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_mismatch | | 0.2721 dB at tt, sigma of 20 samples | vga_core extracted, the rest schematic | stretch, gates nothing |

## Gain at tt

Gain from the same run's gain_sweep at tt (extracted core), taken from two DC sweeps and held
within 0.05 dB of the AC gain at 1 MHz at -0.4, 0 and +0.4 V. The last column is
the distance from the least-squares line of the ±1 dB window that gives range_db, which here
spans vc from -0.33 to +0.29 V (51.9 dB/V). Below -0.40 V the gain falls to its floor
(-29.2 dB from about -0.55 V), and above +0.40 V it rises to its flat top (+27.5 dB).

| vc (V) | gain (dB) | from line (dB) |
|---:|---:|---:|
| -0.50 | -19.74 |  |
| -0.45 | -11.44 |  |
| -0.40 | -8.95 |  |
| -0.35 | -7.86 |  |
| -0.30 | -6.30 | +0.38 |
| -0.25 | -4.33 | -0.24 |
| -0.20 | -1.99 | -0.50 |
| -0.15 | 0.62 | -0.48 |
| -0.10 | 3.41 | -0.28 |
| -0.05 | 6.29 | -0.00 |
| -0.00 | 9.16 | +0.27 |
| +0.05 | 11.95 | +0.46 |
| +0.10 | 14.59 | +0.51 |
| +0.15 | 17.06 | +0.39 |
| +0.20 | 19.34 | +0.07 |
| +0.25 | 21.43 | -0.43 |
| +0.30 | 23.36 |  |
| +0.35 | 25.16 |  |
| +0.40 | 26.75 |  |
| +0.45 | 27.43 |  |
| +0.50 | 27.52 |  |

## Commands

| Command | What it does |
|---|---|
| `make run` | the gain at tt from -0.50 to +0.50 V of vc in 50 mV steps (bench gain_table, held to the AC gain at -0.4, 0 and +0.4 V), printed as a table with each point's distance from the best line of the ±1 dB window on those points; draws the layout first when it is missing |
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
