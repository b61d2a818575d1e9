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
                +------------------ bias_gen <-- iref (bench)                  |
                                       | ifol                                   v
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
- bias_gen is a mirror tree from iref. iref is 10 uA at tt, proportional to T/R of rsil, and
  comes from the SoC's constant-gm bias (a bench fixture here).

| Port | Direction | Range |
|---|---|---|
| inp, inn | input | DC-coupled, common mode 0.75 V ± 0.05 V |
| outp, outn | output | 300 mVppd at maximum gain into the ADC load (20/0.13 um switch, 1 pF) |
| vcp, vcn | input | vc from -0.40 V (minimum gain) to +0.40 V (maximum gain), common mode 0.80 V |
| iref | input | 10 uA into the pin at tt, proportional to T/R |
| vdd, vss | supply | 1.08 to 1.32 V |

The circuits are hand-written SPICE under circuits/, one leaf block a file, with the levels
expgen and borvga holding instances and wire loads only. The benches are plain ngspice decks
under benches/ (whole amplifier) and benches/blocks/ (one block each). borvga/ holds the
measurements that ngspice cannot make (the dB-linear window, gain settling, HD3) and the
report tables.

## Results

RESULTS_TABLE

## Gain at tt

GAIN_TABLE

## Commands

| Command | What it does |
|---|---|
| `make run` | gain sweep and function benches at tt, printing gain against vc and the figures |
| `make check` | the tests, `signoff run` on every configuration in signoff/, the block benches at tt, then signoff/pending |
| `make sim BENCH=hd3 CORNER=ss_cold` | one bench at one corner |
| `make results` | the results table above, from the last `signoff run` |

CI runs `bash .ci/run`, which installs what it uses and runs `make check`.

## Sign-off

The project needs the `signoff` command, the sign-off tool installed on this machine
(`signoff help`). It runs every bench at the five corners of signoff/borvga.limits.toml, the
mismatch rows at 20 fixed-seed samples, and holds each figure to its limit. Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in signoff/pending, with its reason. No release is cut while a binding row
stands there.

The project also needs ngspice 45 with the IHP SG13G2 kit under PDK_ROOT, and Debian's
python3-pytest, python3-numpy and python3-matplotlib.
