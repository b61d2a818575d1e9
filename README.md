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

Every figure below comes from one `signoff run signoff/borvga.toml` (make signoff) at commit c72e8e4, at the five corners of
the limits (tt; ss and ff at 1.08 and 1.32 V, each at -20 and 85 °C) and 20 fixed-seed
mismatch samples at tt, at ff_hot for the gain sweep's own rows and at ss_cold for the
generator's. The run ended in SIGNOFF OPEN. vga_core is simulated extracted from its layout (capacitance only),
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
| function_typical | 34.83 dB | 34.8303 dB (at least 30) at tt | vga_core extracted, the rest schematic | pass |
| function | 34.83 dB | 31.5704 dB (at least 30) at ff_hot; 5 values from 31.57 to 38.905 | vga_core extracted, the rest schematic | pass |
| db_linear_range | 33.31 dB | 32.1687 dB (at least 30) at ss_hot; 5 values from 32.169 to 34.207 | vga_core extracted, the rest schematic | pass |
| db_linear_top | 26.13 dB | 22.6851 dB (at least 20) at ss_hot; 5 values from 22.685 to 28.253 | vga_core extracted, the rest schematic | pass |
| db_linear_range_mismatch |  | 31.8741 dB (at least 30) at tt sample 1; 20 values from 31.874 to 36.857 | vga_core extracted, the rest schematic | pass |
| db_linear_top_mismatch |  | 25.1848 dB (at least 20) at tt sample 13; 20 values from 25.185 to 26.787 | vga_core extracted, the rest schematic | pass |
| bandwidth | 284.7 MHz | 224.435 MHz (at least 200) at ss_hot; 5 values from 224.44 to 356.1 | vga_core extracted, the rest schematic | pass |
| noise | 3.569 nV/rtHz | 5.00388 nV/rtHz (at most 8) at ss_hot; 5 values from 2.6697 to 5.0039 | vga_core extracted, the rest schematic | pass |
| hd3 | -54.14 dBc | -46.5479 dBc (at most -40) at ss_cold; 5 values from -57.071 to -46.548 | vga_core extracted, the rest schematic | pass |
| sink_saturation |  | 182.662 mV (at least 0) at ss_cold | vga_core extracted, the rest schematic | pass |
| gain_settling | 180 ns | 260 ns (at most 300) at ss_hot; 5 values from 140 to 260 | vga_core extracted, the rest schematic | pass |
| cm_shift | 13.39 mV | 46.2507 mV (at most 60) at ss_cold; 5 values from 11.034 to 46.251 | vga_core extracted, the rest schematic | pass |
| power | 3.588 mW | 3.58808 mW (at most 4) at tt | vga_core extracted, the rest schematic | pass |
| stability | 67.36 deg | 61.3042 deg (at least 45) at ff_cold; 5 values from 61.304 to 74.673 | vga_core extracted, the rest schematic | pass |
| model_agreement | 0.05316 dB | 0.072545 dB (at most 0.3) at ss_cold; 5 values from 0.035642 to 0.072545 | vga_core extracted, the rest schematic | pass |
| gain_code_bench |  | there is no [[bench]] named gain_code yet |  | fail |
| gain_code_reset |  | there is no [[bench]] named gain_code yet |  | fail |
| gain_code_route |  | there is no [[bench]] named gain_code_flow yet |  | fail |
| gain_code_slack_slow |  | there is no [[bench]] named gain_code_flow yet |  | fail |
| gain_code_slack_fast |  | there is no [[bench]] named gain_code_flow yet |  | fail |
| vi_conv_linearity | 0.7453 % | 1.39389 % (at most 1.5) at ff_cold; 5 values from 0.74527 to 1.3939 | schematic | pass |
| vi_conv_saturation | 202.3 mV | 60.605 mV (at least 0) at ss_hot; 5 values from 60.605 to 330.39 | schematic | pass |
| cur_squarer_branch | 0.6047 uA | 0.454399 uA (at least 0.5) at ss_cold; 5 values from 0.4544 to 0.74416, 2 outside | schematic | fail |
| squarer_branch | 0.2267 uA | 0.191357 uA (at least 0.5) at ss_cold; 5 values from 0.19136 to 0.27619, 5 outside | schematic | fail |
| dump_margin | 0.7013 uA | 0.435118 uA (at least 0.83) at ss_cold; 5 values from 0.43512 to 1.6148, 3 outside | schematic | fail |
| dump_margin_mismatch |  | 0.226932 uA (at least 0.83) at tt sample 19; 20 values from 0.22693 to 1.0483, 19 outside | schematic | fail |
| output_cm_low | 0.424 V | 0.27783 V (at least 0.27) at ss_hot; 5 values from 0.27783 to 0.56146 | vga_core extracted, the rest schematic | pass |
| output_cm_high | 0.4373 V | 0.57249 V (at most 0.75) at ff_cold; 5 values from 0.3073 to 0.57249 | vga_core extracted, the rest schematic | pass |
| sink_margin | 212.2 mV | 62.5963 mV (at least 30) at ss_hot; 5 values from 62.596 to 350.61 | vga_core extracted, the rest schematic | pass |
| gain_top | 26.13 dB | 23.2745 dB (at least 22) at ss_hot; 5 values from 23.274 to 28.255 | vga_core extracted, the rest schematic | pass |
| gain_monotonic | 0 dB/V | 0 dB/V (at least 0) at tt; 5 values from 0 to 2.5256 | vga_core extracted, the rest schematic | pass |
| gain_monotonic_mismatch |  | 0 dB/V (at least 0) at tt sample 1; 20 values from 0 to 0 | vga_core extracted, the rest schematic | pass |
| slope_floor | 19.15 dB/V | 12.5863 dB/V (at least 1) at ss_cold; 5 values from 12.586 to 29.171 | vga_core extracted, the rest schematic | pass |
| slope_floor_mismatch |  | 18.0519 dB/V (at least 1) at tt sample 11; 20 values from 18.052 to 23.622 | vga_core extracted, the rest schematic | pass |
| db_linear_range_ff_hot_mismatch |  | 30.2636 dB (at least 30) at ff_hot sample 1; 20 values from 30.264 to 34.877 | vga_core extracted, the rest schematic | pass |
| db_linear_top_ff_hot_mismatch |  | 24.6367 dB (at least 20) at ff_hot sample 13; 20 values from 24.637 to 25.822 | vga_core extracted, the rest schematic | pass |
| gain_monotonic_ff_hot_mismatch |  | 0 dB/V (at least 0) at ff_hot sample 1; 20 values from 0 to 0 | vga_core extracted, the rest schematic | pass |
| slope_floor_ff_hot_mismatch |  | 25.5407 dB/V (at least 1) at ff_hot sample 1; 20 values from 25.541 to 30.949 | vga_core extracted, the rest schematic | pass |
| agc_rail_gap | 0.0157 dB | 0.0283874 dB (at most 0.2) at ff_hot; 5 values from 0.00054598 to 0.028387 | vga_core extracted, the rest schematic | pass |
| agc_settle | 1.044 us | 1.24598 us (at most 1.5) at ff_hot; 5 values from 0.85803 to 1.246 | vga_core extracted, the rest schematic | pass |
| agc_settle_spread | 1.102  | 1.15938 (at most 1.5) at ss_hot; 5 values from 1.0871 to 1.1594 | vga_core extracted, the rest schematic | pass |
| replica_gm_match | -0.3156 % | -0.372483 % (at least -0.5, at most 0.5) at ss_cold; 5 values from -0.37248 to -0.23921 | schematic | pass |
| string_headroom | 0.3292 V | 0.220445 V (at least 0.2) at ss_hot; 5 values from 0.22045 to 0.44533 | schematic | pass |
| x_scale | 2.231 /V | 2.3379 /V (at least 2.142, at most 2.32) at ss_cold; 5 values from 2.1412 to 2.3379, 2 outside | schematic | fail |
| x_scale_mismatch |  | 0.02134415 /V (at most 0.0482) at tt, sigma of 20 samples | schematic | pass |
| x_floor | -0.8327  | -0.880263 (at least -0.93) at ss_cold; 5 values from -0.88026 to -0.78885 | schematic | pass |
| x_floor_mismatch |  | -0.850217 (at least -0.93) at tt sample 4; 20 values from -0.85022 to -0.78814 | schematic | pass |
| x_floor_mismatch_ss_cold |  | -0.895873 (at least -0.93) at ss_cold sample 4; 20 values from -0.89587 to -0.83955 | schematic | pass |
| x_knee | 1  | 1.05139 (at most 1.121) at ss_cold; 5 values from 0.95037 to 1.0514 | schematic | pass |
| x_knee_mismatch_ss_cold |  | 1.07543 (at most 1.121) at ss_cold sample 1; 20 values from 1.0194 to 1.0754 | schematic | pass |
| gen_branch | 0.6114 uA | 0.310372 uA (at least 0.5) at ss_cold; 5 values from 0.31037 to 0.68638, 3 outside | schematic | fail |
| model_k2_ratio | 1.416  | 1.41599 (at least 1.39, at most 1.44) at ff_cold; 5 values from 1.415 to 1.416 | vga_core extracted, the rest schematic | pass |
| db_linear_range_fine | | 27.7 dB at tt | vga_core extracted, the rest schematic | stretch, gates nothing |
| offset | | 0.927 mV at tt, sigma of 20 samples | vga_core extracted, the rest schematic | stretch, gates nothing |
| squarer_spread_bottom | | 0.2562 dB at tt, sigma of 20 samples | schematic | stretch, gates nothing |
| squarer_spread_top | | 0.238 dB at tt, sigma of 20 samples | schematic | stretch, gates nothing |
| slope_mid | | 50.8 dB/V at tt | vga_core extracted, the rest schematic | stretch, gates nothing |
| slope_mid | | 59.89 dB/V at ss_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| slope_mid | | 50.73 dB/V at ss_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| slope_mid | | 49.96 dB/V at ff_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| slope_mid | | 42.61 dB/V at ff_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| gen_range_db | | 19.39 dB at tt | schematic | stretch, gates nothing |
| gen_range_db | | 19.77 dB at ss_cold | schematic | stretch, gates nothing |
| gen_range_db | | 19.52 dB at ss_hot | schematic | stretch, gates nothing |
| gen_range_db | | 19.53 dB at ff_cold | schematic | stretch, gates nothing |
| gen_range_db | | 19.93 dB at ff_hot | schematic | stretch, gates nothing |
| model_range | | 33.31 dB at tt | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_range | | 34.73 dB at ss_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_range | | 31.76 dB at ss_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_range | | 33.34 dB at ff_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_range | | 32.76 dB at ff_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_top | | 26.18 dB at tt | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_top | | 24.85 dB at ss_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_top | | 22.7 dB at ss_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_top | | 28.33 dB at ff_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_top | | 25.42 dB at ff_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_noise | | 3.176 nV/rtHz at tt | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_noise | | 3.071 nV/rtHz at ss_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_noise | | 4.241 nV/rtHz at ss_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_noise | | 2.455 nV/rtHz at ff_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_noise | | 3.446 nV/rtHz at ff_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_bandwidth | | 267.3 MHz at tt | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_bandwidth | | 246.6 MHz at ss_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_bandwidth | | 209.9 MHz at ss_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_bandwidth | | 331.9 MHz at ff_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_bandwidth | | 281.8 MHz at ff_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_taylor | | 1.842 dB at tt | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_taylor | | 1.628 dB at ss_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_taylor | | 1.669 dB at ss_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_taylor | | 1.864 dB at ff_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_taylor | | 1.541 dB at ff_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_gm_law | | 1.1 dB at tt | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_gm_law | | 0.8503 dB at ss_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_gm_law | | 0.9989 dB at ss_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_gm_law | | 1.13 dB at ff_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_gm_law | | 1.299 dB at ff_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_balance | | 0.7424 dB at tt | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_balance | | 0.9601 dB at ss_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_balance | | 0.8695 dB at ss_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_balance | | 0.7334 dB at ff_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_balance | | 0.6402 dB at ff_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_taylor_series | | 0.5463 dB at tt | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_taylor_series | | 0.6596 dB at ss_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_taylor_series | | 0.4939 dB at ss_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_taylor_series | | 0.5863 dB at ff_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_taylor_series | | 1.912 dB at ff_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_mismatch | | 0.2139 dB at tt, sigma of 20 samples | vga_core extracted, the rest schematic | stretch, gates nothing |

## Gain at tt

Gain from the same run's gain_sweep at tt (extracted core), taken from two DC sweeps and held
within 0.05 dB of the AC gain at 1 MHz at -0.4, 0 and +0.4 V. The last column is the distance
from the least-squares line of the ±1 dB window on these 50 mV points. The sign-off's finer
sweep puts range_db's window at -0.28 to +0.40 V (49.0 dB/V). Below -0.40 V the gain falls to
its floor (-29.1 dB), and above +0.40 V it rises to its flat top (+27.7 dB).

| vc (V) | gain (dB) | from line (dB) |
|---:|---:|---:|
| -0.50 | -14.45 |  |
| -0.45 | -9.48 |  |
| -0.40 | -8.71 |  |
| -0.35 | -7.61 |  |
| -0.30 | -6.18 |  |
| -0.25 | -4.48 | +0.53 |
| -0.20 | -2.57 | -0.00 |
| -0.15 | -0.44 | -0.33 |
| -0.10 | 1.87 | -0.47 |
| -0.05 | 4.35 | -0.44 |
| +0.00 | 6.94 | -0.29 |
| +0.05 | 9.61 | -0.08 |
| +0.10 | 12.28 | +0.14 |
| +0.15 | 14.90 | +0.32 |
| +0.20 | 17.43 | +0.40 |
| +0.25 | 19.83 | +0.36 |
| +0.30 | 22.10 | +0.17 |
| +0.35 | 24.21 | -0.17 |
| +0.40 | 26.13 | -0.69 |
| +0.45 | 27.44 |  |
| +0.50 | 27.62 |  |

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
