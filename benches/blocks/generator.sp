generator block bench: bias_gen and expgen into diode loads, x-scale, tail range and branches
.include circuits/expgen.spice
.include benches/fixtures.spice

Vdd vdd 0 {vdd}

* REFERENCES
Xref iref ref_fixture
.param ibg_spread=1
Xbg ibg bg_fixture spread={ibg_spread}

* CONTROL DRIVE
Vvc vc 0 0
Vcm cm 0 0.8
Edrive_p drvp cm vc 0 0.5
Edrive_n drvn cm vc 0 -0.5
Xcontrol vcp vcn drvp drvn control_source

Xbias iref icv icv_replica iconst ifol ikref vdd 0 bias_gen
Xgen vcp vcn icv ix0 i0 i01 iconst itail idump ibg icv_replica ikref vdd 0 expgen

* CORE REFERENCE DEVICES
* The tail pin copies the core's, a diode under a follower, so the squarer's output sees
* the core's two Vgs (0.75 V at ss_cold) and not one
Vtail itail tail_diode 0
XMtail tail_diode tail_gate 0 0 sg13_lv_nmos w=3.5u l=1u
XMtail_shift vdd tail_diode tail_gate 0 sg13_lv_nmos w=120u l=0.5u ng=24
XMtail_bias tail_gate ifol 0 0 sg13_lv_nmos w=24u l=0.8u ng=3
Vdump idump dump_diode 0
XMdump dump_diode dump_diode 0 0 sg13_lv_nmos w=2u l=2u
XMfol ifol ifol 0 0 sg13_lv_nmos w=8u l=0.8u

.control
save v(vc) v(vdd) i(vdd) i(vtail) i(vdump) v(xgen.refp) v(xgen.refn) v(i01) v(ikref)
save @n.xgen.xsq1.xmref.nsg13_lv_nmos[ids] @n.xgen.xsq1.xpik1.nsg13_lv_pmos[ids] @n.xgen.xsq1.xsik1.nsg13_lv_pmos[ids]
save @n.xgen.xsq2.xqa.nsg13_lv_pmos[ids] @n.xgen.xdiv.xpout.nsg13_lv_pmos[ids]
save @n.xgen.xsq1.xm1.nsg13_lv_nmos[ids]
save @n.xgen.xsq1.xm2.nsg13_lv_nmos[ids]
save @n.xgen.xsq1.xm3.nsg13_lv_nmos[ids]
save @n.xgen.xsq1.xm4.nsg13_lv_nmos[ids]
save @n.xgen.xconv.xpair_p.nsg13_lv_nmos[ids]
save @n.xgen.xconv.xpair_n.nsg13_lv_nmos[ids]
save @n.xgen.xdiv.xnin.nsg13_lv_nmos[ids]
save @n.xgen.xsq1.xsik1.nsg13_lv_pmos[ids]
save @n.xgen.xsq1.xsik2.nsg13_lv_pmos[ids]
save @n.xgen.xsq2.xqa.nsg13_lv_pmos[ids]
save @n.xgen.xsq2.xqb.nsg13_lv_pmos[ids]
save @n.xgen.xsq2.xqc.nsg13_lv_pmos[ids]
save @n.xgen.xsq2.xqd.nsg13_lv_pmos[ids]
save @n.xgen.xsq2.xpdump.nsg13_lv_pmos[ids]
save @n.xgen.xdiv.xqa.nsg13_lv_pmos[ids]
save @n.xgen.xdiv.xqb.nsg13_lv_pmos[ids]
save @n.xgen.xdiv.xqc.nsg13_lv_pmos[ids]
save @n.xgen.xdiv.xqd.nsg13_lv_pmos[ids]
save @n.xgen.xref.xmprep.nsg13_lv_pmos[ids]
save @n.xgen.xref.xmpfeed.nsg13_lv_pmos[ids]

* SWEEP
* vc from -0.5 to +0.5 V; index 10, 50 and 90 are -0.4, 0 and +0.4 V
dc Vvc -0.5 0.5 0.01
let ok = 0
let ok = length(v(vc)) eq 101
if ok
  let i0 = @n.xgen.xsq1.xmref.nsg13_lv_nmos[ids]
  let k1iin = @n.xgen.xsq1.xsik1.nsg13_lv_pmos[ids] - @n.xgen.xsq1.xpik1.nsg13_lv_pmos[ids]
  let x = k1iin / (2 * i0)
  let vcfit = v(vc)[10,90]
  let xfit = x[10,90]
  let dvc = vcfit - mean(vcfit)
  let x_scale = mean(dvc * (xfit - mean(xfit))) / mean(dvc * dvc)
  let x_span_scale = (x[90] - x[10]) / 0.8
  let x_shift = x[50]
  let x_bottom = x[10]
  let x_top = x[90]
  let itail_bottom_ua = 1e6 * i(vtail)[10]
  let itail_mid_ua = 1e6 * i(vtail)[50]
  let itail_top_ua = 1e6 * i(vtail)[90]
  let idump_top_ua = 1e6 * i(vdump)[90]
  let i0_ua = 1e6 * i0[50]
  let i01_ua = 1e6 * @n.xgen.xdiv.xpout.nsg13_lv_pmos[ids][50]
  let i01_change_pct = 100 * (@n.xgen.xdiv.xpout.nsg13_lv_pmos[ids][90] / @n.xgen.xdiv.xpout.nsg13_lv_pmos[ids][10] - 1)
  let iexp = @n.xgen.xsq2.xqa.nsg13_lv_pmos[ids]
  let i01 = @n.xgen.xdiv.xpout.nsg13_lv_pmos[ids]
  let f_bottom = iexp[10] / (2 * i0[10])
  let f_top = iexp[90] / (2 * i0[90])
  let f_ideal_bottom = 1 + x_bottom + x_bottom * x_bottom / 2
  let f_ideal_top = 1 + x_top + x_top * x_top / 2
  let law = i(vtail) * 8 * i01 / (iexp * iexp)
  let law_bottom = law[10]
  let law_top = law[90]
  let vx_v = v(xgen.refp)[50] - v(xgen.refn)[50]
  let replica_cm_v = 0.5 * (v(xgen.refp)[50] + v(xgen.refn)[50])
  let feed_headroom_v = v(vdd)[50] - v(xgen.refp)[50]
  let divider_headroom_v = v(vdd)[50] - v(ikref)[50]
  let gen_idd_ua = -1e6 * i(vdd)[50]

  * LEAST BRANCH
  let least = 1
  let branch = vecmin(abs(@n.xgen.xsq1.xm1.nsg13_lv_nmos[ids][10,90]))
  let least = (least + branch - abs(least - branch)) / 2
  let branch = vecmin(abs(@n.xgen.xsq1.xm2.nsg13_lv_nmos[ids][10,90]))
  let least = (least + branch - abs(least - branch)) / 2
  let branch = vecmin(abs(@n.xgen.xsq1.xm3.nsg13_lv_nmos[ids][10,90]))
  let least = (least + branch - abs(least - branch)) / 2
  let branch = vecmin(abs(@n.xgen.xsq1.xm4.nsg13_lv_nmos[ids][10,90]))
  let least = (least + branch - abs(least - branch)) / 2
  let branch = vecmin(abs(@n.xgen.xconv.xpair_p.nsg13_lv_nmos[ids][10,90]))
  let least = (least + branch - abs(least - branch)) / 2
  let branch = vecmin(abs(@n.xgen.xconv.xpair_n.nsg13_lv_nmos[ids][10,90]))
  let least = (least + branch - abs(least - branch)) / 2
  let branch = vecmin(abs(@n.xgen.xdiv.xnin.nsg13_lv_nmos[ids][10,90]))
  let least = (least + branch - abs(least - branch)) / 2
  let branch = vecmin(abs(@n.xgen.xsq1.xsik1.nsg13_lv_pmos[ids][10,90]))
  let least = (least + branch - abs(least - branch)) / 2
  let branch = vecmin(abs(@n.xgen.xsq1.xsik2.nsg13_lv_pmos[ids][10,90]))
  let least = (least + branch - abs(least - branch)) / 2
  let branch = vecmin(abs(@n.xgen.xsq2.xqa.nsg13_lv_pmos[ids][10,90]))
  let least = (least + branch - abs(least - branch)) / 2
  let branch = vecmin(abs(@n.xgen.xsq2.xqb.nsg13_lv_pmos[ids][10,90]))
  let least = (least + branch - abs(least - branch)) / 2
  let branch = vecmin(abs(@n.xgen.xsq2.xqc.nsg13_lv_pmos[ids][10,90]))
  let least = (least + branch - abs(least - branch)) / 2
  let branch = vecmin(abs(@n.xgen.xsq2.xqd.nsg13_lv_pmos[ids][10,90]))
  let least = (least + branch - abs(least - branch)) / 2
  let branch = vecmin(abs(@n.xgen.xsq2.xpdump.nsg13_lv_pmos[ids][10,90]))
  let least = (least + branch - abs(least - branch)) / 2
  let branch = vecmin(abs(@n.xgen.xdiv.xqa.nsg13_lv_pmos[ids][10,90]))
  let least = (least + branch - abs(least - branch)) / 2
  let branch = vecmin(abs(@n.xgen.xdiv.xqb.nsg13_lv_pmos[ids][10,90]))
  let least = (least + branch - abs(least - branch)) / 2
  let branch = vecmin(abs(@n.xgen.xdiv.xqc.nsg13_lv_pmos[ids][10,90]))
  let least = (least + branch - abs(least - branch)) / 2
  let branch = vecmin(abs(@n.xgen.xdiv.xqd.nsg13_lv_pmos[ids][10,90]))
  let least = (least + branch - abs(least - branch)) / 2
  let branch = vecmin(abs(@n.xgen.xref.xmprep.nsg13_lv_pmos[ids][10,90]))
  let least = (least + branch - abs(least - branch)) / 2
  let branch = vecmin(abs(@n.xgen.xref.xmpfeed.nsg13_lv_pmos[ids][10,90]))
  let least = (least + branch - abs(least - branch)) / 2
  let min_branch_ua = 1e6 * least

  echo "x_scale = $&x_scale"
  echo "x_span_scale = $&x_span_scale"
  echo "x_shift = $&x_shift"
  echo "x_bottom = $&x_bottom"
  echo "x_top = $&x_top"
  echo "itail_bottom_ua = $&itail_bottom_ua"
  echo "itail_mid_ua = $&itail_mid_ua"
  echo "itail_top_ua = $&itail_top_ua"
  echo "idump_top_ua = $&idump_top_ua"
  echo "i0_ua = $&i0_ua"
  echo "i01_ua = $&i01_ua"
  echo "i01_change_pct = $&i01_change_pct"
  echo "f_bottom = $&f_bottom"
  echo "f_ideal_bottom = $&f_ideal_bottom"
  echo "f_top = $&f_top"
  echo "f_ideal_top = $&f_ideal_top"
  echo "law_bottom = $&law_bottom"
  echo "law_top = $&law_top"
  echo "vx_v = $&vx_v"
  echo "replica_cm_v = $&replica_cm_v"
  echo "feed_headroom_v = $&feed_headroom_v"
  echo "divider_headroom_v = $&divider_headroom_v"
  echo "gen_idd_ua = $&gen_idd_ua"
  echo "min_branch_ua = $&min_branch_ua"

  * TAIL RECORD FOR THE WINDOW
  let k = 10
  while k < 91
    let vck = v(vc)[k]
    let itk = 1e6 * i(vtail)[k]
    echo "$&vck $&itk" >> itail.dat
    let k = k + 1
  end
end
.endc
.end
