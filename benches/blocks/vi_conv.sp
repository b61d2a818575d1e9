vi_conv block bench: transfer, shape, ratio and headroom

.include benches/fixtures.spice

Vdd vdd 0 {vdd}

* T/R REFERENCE
Bptat ptat 0 v=0.30*(temper+273.15)/300.15
Vsense ptat rtop 0
XRref rtop 0 0 rsil w=2u l=864.4u
Ficv 0 icv Vsense 0.1

* CONTROL DRIVE
Vvc vc 0 0
Vcm cm 0 0.8
Edrive_p drvp cm vc 0 0.5
Edrive_n drvn cm vc 0 -0.5
Xcontrol vcp vcn drvp drvn control_source

* OUTPUTS HELD AT MID WINDOW
Vk1 ik1 0 0.5
Vk2 ik2 0 0.5

Xvi vcp vcn icv ix0 ik1 ik2 vdd 0 vi_conv

.control
save v(vc) v(vdd) v(icv) v(ix0) i(vk1) i(vk2) i(vdd) @n.xvi.xpair_p.nsg13_lv_nmos[vsat] @n.xvi.xpair_n.nsg13_lv_nmos[vsat]

* HEADROOM AND SUPPLY
destroy all
dc Vvc -0.5 0.5 0.01
let ok = 0
let ok = length(v(vc)) eq 101
if ok
  let sat = vecmin(@n.xvi.xpair_p.nsg13_lv_nmos[vsat])
  let sat_n = vecmin(@n.xvi.xpair_n.nsg13_lv_nmos[vsat])
  if sat_n < sat
    let sat = sat_n
  end
  let sat_margin_mv = 1e3 * sat
  let pin_high = v(vdd)[0] - 0.35
  set pin_high = "$&pin_high"
  let idd = -i(vdd)
  let idd_ua = 1e6 * idd[50]
  let idd_max_ua = 1e6 * vecmax(idd)
  let icv_pin_v = v(icv)[50]
  let ix0_pin_min_v = vecmin(v(ix0))
  let ix0_pin_max_v = vecmax(v(ix0))
  echo "sat_margin_mv = $&sat_margin_mv"
  echo "idd_ua = $&idd_ua"
  echo "idd_max_ua = $&idd_max_ua"
  echo "icv_pin_v = $&icv_pin_v"
  echo "ix0_pin_min_v = $&ix0_pin_min_v"
  echo "ix0_pin_max_v = $&ix0_pin_max_v"
end

* TRANSFER
destroy all
dc Vvc -0.5 0.5 0.01
let ok = 0
let ok = length(v(vc)) eq 101
if ok
  let x = v(vc)[10,90]
  let y1 = i(vk1)[10,90]
  let y2 = i(vk2)[10,90]
  let dx = x - mean(x)
  let slope1 = mean(dx * (y1 - mean(y1))) / mean(dx * dx)
  let slope2 = mean(dx * (y2 - mean(y2))) / mean(dx * dx)
  let k2_over_k1 = slope2 / slope1
  let ik1_pos_ua = 1e6 * i(vk1)[90]
  let ik1_neg_ua = 1e6 * i(vk1)[10]
  let ik2_pos_ua = 1e6 * i(vk2)[90]
  let ik2_neg_ua = 1e6 * i(vk2)[10]
  let ik1_offset_ua = 1e6 * i(vk1)[50]
  let slope_ua_per_v = 1e6 * slope1
  echo "ik1_pos_ua = $&ik1_pos_ua"
  echo "ik1_neg_ua = $&ik1_neg_ua"
  echo "ik2_pos_ua = $&ik2_pos_ua"
  echo "ik2_neg_ua = $&ik2_neg_ua"
  echo "k2_over_k1 = $&k2_over_k1"
  echo "ik1_offset_ua = $&ik1_offset_ua"
  echo "slope_ua_per_v = $&slope_ua_per_v"
  let ref = i(vk1)[10]
  set ref_k1_neg = "$&ref"
  let ref = i(vk1)[90]
  set ref_k1_pos = "$&ref"
  let ref = i(vk2)[10]
  set ref_k2_neg = "$&ref"
  let ref = i(vk2)[90]
  set ref_k2_pos = "$&ref"
  let full_scale = 0.4 * slope1
  set full_scale = "$&full_scale"
end

* K1 SHAPE
* Over the control window; the post script fits the shape
destroy all
dc Vvc -0.4 0.4 0.01
let ok = 0
let ok = length(v(vc)) eq 81
if ok
  wrdata k1_sweep.dat i(vk1)
end

* OUTPUT COMPLIANCE
* Both pins at the ends of the window, against the mid-window currents above
if $?pin_high and $?full_scale
  set worst = 0
  set ends = 0
  foreach pin 0.35 $pin_high
    alter Vk1 dc = $pin
    alter Vk2 dc = $pin
    destroy all
    dc Vvc -0.4 0.4 0.4
    let ok = 0
    let ok = length(v(vc)) eq 3
    if ok
      let change = abs(i(vk1)[0] - $ref_k1_neg)
      let other = abs(i(vk1)[2] - $ref_k1_pos)
      if other > change
        let change = other
      end
      let other = abs(i(vk2)[0] - $ref_k2_neg) / 1.4167
      if other > change
        let change = other
      end
      let other = abs(i(vk2)[2] - $ref_k2_pos) / 1.4167
      if other > change
        let change = other
      end
      if change > $worst
        set worst = "$&change"
      end
      let ends = $ends + 1
      set ends = "$&ends"
    end
  end
  if $ends = 2
    let compliance_pct = 100 * $worst / $full_scale
    echo "compliance_pct = $&compliance_pct"
  end
end

* REPLICA COMMON MODE
* The replica in expgen runs at vc = -0.2 V about 0.78 V, under the 0.80 V of the main
* converter, to leave its string's feed 0.2 V at the low supply
alter Vk1 dc = 0.5
alter Vk2 dc = 0.5
destroy all
dc Vvc -0.2 -0.1 0.1
let ok = 0
let ok = length(v(vc)) eq 2
if ok
  let main = i(vk1)[0]
  set main_k1 = "$&main"
  alter Vcm dc = 0.78
  destroy all
  dc Vvc -0.2 -0.1 0.1
  let ok = 0
  let ok = length(v(vc)) eq 2
  if ok
    let replica_gm_err_pct = 100 * (i(vk1)[0] / $main_k1 - 1)
    echo "replica_gm_err_pct = $&replica_gm_err_pct"
  end
end
.endc

.end
