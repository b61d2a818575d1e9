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

Every figure below comes from one `signoff run signoff/borvga.toml` (make signoff) at commit 1db2bb7, at the five corners of
the limits (tt; ss and ff at 1.08 and 1.32 V, each at -20 and 85 °C) and 20 fixed-seed
mismatch samples at tt, at ff_hot for the gain sweep's own rows and at ss_cold for the
generator's. The run ended in SIGNOFF OPEN. vga_core is simulated extracted from its layout (capacitance only),
and the generator's blocks on the schematic with junction areas and estimated wire loads.
The Netlist column gives signoff's own label for the run, with the cells that every run of
the row's bench held extracted, read from the runs' netlists. The table is generated by
`make results` (borvga/report.py) from that run's report. A failed row stands in
signoff/pending with its reason, so the run ends in SIGNOFF OPEN. The rows after
model_agreement are the project's own, from the block benches and the model.

Every binding row is met at every corner and over the mismatch samples, on the extracted core,
and the model agrees with the transistors within 0.08 dB at every corner (doc/model.rst). The
gain law is shaped and placed with the model (doc/law.rst): the window spans 32.60 dB (ss_hot)
to 34.94 dB (ss_cold) within ±1 dB, with a top of +22.94 dB (ss_hot) to +27.64 dB (ff_cold),
and over the 20 samples at tt 32.57 dB and at ff_hot 31.98 dB at worst. Range is the rise of
the best straight line over the ±1 dB window, its slope times the window's width. The gain
itself can move up to 2 dB less across the window, the tolerance at each end. The placement's
aim of +23 dB at the top at every corner is missed at ss_hot (doc/failures.rst, Law placement
and shape). At ff_hot with the supply held at 1.08 V, where stage 1 has the least drain
headroom, the window spans 34.83 dB with a top of +22.15 dB and HD3 is -52.1 dBc (the rows
ending in ff_hot_low). The gain never falls while vc rises over every vc that the control pins
reach, at every corner and in every sample (gain_monotonic), and the AGC loop bench ends at the
same gain from either rail (agc_rail_gap). The planted faults (dump ratio, K2 ratio, the output
limit's ratio, the layout's sink gate) are each caught. Of our own rows, the x-scale's spread
over the corners, the dump at the window's top (gen_branch, dump_margin), the squarer's branch
at the low end of its wide sweep and the current squarer's K2 shifter at the end of its sweep
are open with their reasons (signoff/pending, doc/failures.rst), and the stretch rows are
missed. doc/crossings.rst has the block benches at the corners that CI does not run. The
datasheet (doc/datasheet.rst) gives every row from the schematic, the extracted core and the
model.

| Row | tt | Worst case, from signoff | Netlist | Status |
|---|---:|---|---|---|
| function_typical | 36.05 dB | 36.0531 dB (at least 30) at tt | vga_core extracted, the rest schematic | pass |
| function | 36.05 dB | 32.5453 dB (at least 30) at ff_hot; 5 values from 32.545 to 40.12 | vga_core extracted, the rest schematic | pass |
| db_linear_range | 34.22 dB | 32.5967 dB (at least 30) at ss_hot; 5 values from 32.597 to 34.944 | vga_core extracted, the rest schematic | pass |
| db_linear_top | 25.89 dB | 22.9375 dB (at least 20) at ss_hot; 5 values from 22.938 to 27.64 | vga_core extracted, the rest schematic | pass |
| db_linear_range_mismatch |  | 32.566 dB (at least 30) at tt sample 13; 20 values from 32.566 to 36.363 | vga_core extracted, the rest schematic | pass |
| db_linear_top_mismatch |  | 24.8989 dB (at least 20) at tt sample 16; 20 values from 24.899 to 26.484 | vga_core extracted, the rest schematic | pass |
| bandwidth | 282.9 MHz | 222.429 MHz (at least 200) at ss_hot; 5 values from 222.43 to 353.54 | vga_core extracted, the rest schematic | pass |
| noise | 3.521 nV/rtHz | 4.81477 nV/rtHz (at most 8) at ss_hot; 5 values from 2.6949 to 4.8148 | vga_core extracted, the rest schematic | pass |
| hd3 | -54.37 dBc | -46.288 dBc (at most -40) at ss_cold; 5 values from -57.389 to -46.288 | vga_core extracted, the rest schematic | pass |
| sink_saturation |  | 182.511 mV (at least 0) at ss_cold | vga_core extracted, the rest schematic | pass |
| gain_settling | 180 ns | 260 ns (at most 300) at ss_hot; 5 values from 140 to 260 | vga_core extracted, the rest schematic | pass |
| cm_shift | 6.985 mV | 40.7917 mV (at most 60) at ss_cold; 5 values from 6.9853 to 40.792 | vga_core extracted, the rest schematic | pass |
| power | 3.585 mW | 3.58479 mW (at most 4) at tt | vga_core extracted, the rest schematic | pass |
| stability | 67.25 deg | 61.2577 deg (at least 45) at ff_cold; 5 values from 61.258 to 74.558 | vga_core extracted, the rest schematic | pass |
| model_agreement | 0.05366 dB | 0.0746981 dB (at most 0.3) at ss_cold; 5 values from 0.041766 to 0.074698 | vga_core extracted, the rest schematic | pass |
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
| output_cm_low | 0.4304 V | 0.28482 V (at least 0.27) at ss_hot; 5 values from 0.28482 to 0.56244 | vga_core extracted, the rest schematic | pass |
| output_cm_high | 0.4374 V | 0.57901 V (at most 0.75) at ff_cold; 5 values from 0.30641 to 0.57901 | vga_core extracted, the rest schematic | pass |
| sink_margin | 212.3 mV | 61.7578 mV (at least 30) at ss_hot; 5 values from 61.758 to 351.61 | vga_core extracted, the rest schematic | pass |
| gain_top | 25.89 dB | 23.5445 dB (at least 22) at ss_hot; 5 values from 23.544 to 27.642 | vga_core extracted, the rest schematic | pass |
| gain_monotonic | 0 dB/V | 0 dB/V (at least 0) at tt; 5 values from 0 to 2.5417 | vga_core extracted, the rest schematic | pass |
| gain_monotonic_mismatch |  | 0 dB/V (at least 0) at tt sample 1; 20 values from 0 to 0 | vga_core extracted, the rest schematic | pass |
| slope_floor | 19.47 dB/V | 12.7483 dB/V (at least 1) at ss_cold; 5 values from 12.748 to 28.276 | vga_core extracted, the rest schematic | pass |
| slope_floor_mismatch |  | 18.437 dB/V (at least 1) at tt sample 11; 20 values from 18.437 to 23.415 | vga_core extracted, the rest schematic | pass |
| db_linear_range_ff_hot_mismatch |  | 31.9798 dB (at least 30) at ff_hot sample 5; 20 values from 31.98 to 35.02 | vga_core extracted, the rest schematic | pass |
| db_linear_top_ff_hot_mismatch |  | 24.3542 dB (at least 20) at ff_hot sample 3; 20 values from 24.354 to 25.407 | vga_core extracted, the rest schematic | pass |
| gain_monotonic_ff_hot_mismatch |  | 0 dB/V (at least 0) at ff_hot sample 1; 20 values from 0 to 0 | vga_core extracted, the rest schematic | pass |
| slope_floor_ff_hot_mismatch |  | 23.9082 dB/V (at least 1) at ff_hot sample 18; 20 values from 23.908 to 31.346 | vga_core extracted, the rest schematic | pass |
| db_linear_range_ff_hot_low |  | 34.8255 dB (at least 30) at ff_hot vdd=1.08 | vga_core extracted, the rest schematic | pass |
| db_linear_top_ff_hot_low |  | 22.1465 dB (at least 20) at ff_hot vdd=1.08 | vga_core extracted, the rest schematic | pass |
| gain_monotonic_ff_hot_low |  | 0.725244 dB/V (at least 0) at ff_hot vdd=1.08 | vga_core extracted, the rest schematic | pass |
| hd3_ff_hot_low |  | -52.107 dBc (at most -40) at ff_hot vdd=1.08 | vga_core extracted, the rest schematic | pass |
| agc_rail_gap | 0.01601 dB | 0.0179711 dB (at most 0.2) at ss_cold; 5 values from 0.0052009 to 0.017971 | vga_core extracted, the rest schematic | pass |
| agc_settle | 0.9928 us | 1.19369 us (at most 1.5) at ff_hot; 5 values from 0.82666 to 1.1937 | vga_core extracted, the rest schematic | pass |
| agc_settle_spread | 1.103  | 1.17438 (at most 1.5) at ss_hot; 5 values from 1.0863 to 1.1744 | vga_core extracted, the rest schematic | pass |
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
| db_linear_range_fine | | 27.92 dB at tt | vga_core extracted, the rest schematic | stretch, gates nothing |
| offset | | 1.357 mV at tt, sigma of 20 samples | vga_core extracted, the rest schematic | stretch, gates nothing |
| squarer_spread_bottom | | 0.2562 dB at tt, sigma of 20 samples | schematic | stretch, gates nothing |
| squarer_spread_top | | 0.238 dB at tt, sigma of 20 samples | schematic | stretch, gates nothing |
| slope_mid | | 52.91 dB/V at tt | vga_core extracted, the rest schematic | stretch, gates nothing |
| slope_mid | | 62.02 dB/V at ss_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| slope_mid | | 52.75 dB/V at ss_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| slope_mid | | 51.86 dB/V at ff_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| slope_mid | | 44.34 dB/V at ff_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| gen_range_db | | 19.39 dB at tt | schematic | stretch, gates nothing |
| gen_range_db | | 19.77 dB at ss_cold | schematic | stretch, gates nothing |
| gen_range_db | | 19.52 dB at ss_hot | schematic | stretch, gates nothing |
| gen_range_db | | 19.53 dB at ff_cold | schematic | stretch, gates nothing |
| gen_range_db | | 19.93 dB at ff_hot | schematic | stretch, gates nothing |
| model_range | | 34.22 dB at tt | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_range | | 34.98 dB at ss_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_range | | 32.59 dB at ss_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_range | | 34.1 dB at ff_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_range | | 33.94 dB at ff_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_top | | 25.94 dB at tt | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_top | | 24.33 dB at ss_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_top | | 22.95 dB at ss_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_top | | 27.71 dB at ff_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_top | | 25.13 dB at ff_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_noise | | 3.117 nV/rtHz at tt | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_noise | | 3.062 nV/rtHz at ss_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_noise | | 4.036 nV/rtHz at ss_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_noise | | 2.49 nV/rtHz at ff_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_noise | | 3.308 nV/rtHz at ff_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_bandwidth | | 270.4 MHz at tt | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_bandwidth | | 246.6 MHz at ss_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_bandwidth | | 211.3 MHz at ss_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_bandwidth | | 335 MHz at ff_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| model_bandwidth | | 289.1 MHz at ff_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_taylor | | 1.815 dB at tt | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_taylor | | 1.581 dB at ss_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_taylor | | 1.631 dB at ss_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_taylor | | 1.836 dB at ff_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_taylor | | 1.596 dB at ff_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_gm_law | | 1.135 dB at tt | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_gm_law | | 0.8474 dB at ss_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_gm_law | | 0.9897 dB at ss_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_gm_law | | 1.118 dB at ff_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_gm_law | | 1.424 dB at ff_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_balance | | 0.781 dB at tt | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_balance | | 0.9034 dB at ss_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_balance | | 0.9087 dB at ss_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_balance | | 0.7188 dB at ff_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_balance | | 0.7621 dB at ff_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_taylor_series | | 0.5831 dB at tt | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_taylor_series | | 0.6468 dB at ss_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_taylor_series | | 0.5086 dB at ss_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_taylor_series | | 0.5688 dB at ff_cold | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_taylor_series | | 1.98 dB at ff_hot | vga_core extracted, the rest schematic | stretch, gates nothing |
| split_mismatch | | 0.208 dB at tt, sigma of 20 samples | vga_core extracted, the rest schematic | stretch, gates nothing |

## Gain at tt

Gain from the same run's gain_sweep at tt (extracted core), taken from two DC sweeps and held
within 0.05 dB of the AC gain at 1 MHz at -0.4, 0 and +0.4 V. The last column is the distance
from the least-squares line of the ±1 dB window on these 50 mV points. The sign-off's finer
sweep puts range_db's window at -0.27 to +0.40 V (51.1 dB/V). Below -0.40 V the gain falls to
its floor (-30.8 dB), and above +0.40 V it rises to its flat top (+27.4 dB).

| vc (V) | gain (dB) | from line (dB) |
|---:|---:|---:|
| -0.50 | -15.99 |  |
| -0.45 | -10.96 |  |
| -0.40 | -10.17 |  |
| -0.35 | -9.05 |  |
| -0.30 | -7.59 |  |
| -0.25 | -5.86 | +0.67 |
| -0.20 | -3.90 | +0.08 |
| -0.15 | -1.73 | -0.30 |
| -0.10 | 0.65 | -0.47 |
| -0.05 | 3.21 | -0.47 |
| +0.00 | 5.90 | -0.33 |
| +0.05 | 8.67 | -0.11 |
| +0.10 | 11.46 | +0.13 |
| +0.15 | 14.21 | +0.32 |
| +0.20 | 16.87 | +0.42 |
| +0.25 | 19.39 | +0.39 |
| +0.30 | 21.75 | +0.20 |
| +0.35 | 23.93 | -0.17 |
| +0.40 | 25.89 | -0.77 |
| +0.45 | 27.19 |  |
| +0.50 | 27.37 |  |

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
