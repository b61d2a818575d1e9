cur_squarer block bench
.include benches/fixtures.spice

Vdd vdd 0 {vdd}

* T/R REFERENCE
Bptat ptat 0 v=0.30*(temper+273.15)/300.15
Vsense ptat rtop 0
XRref rtop 0 0 rsil w=2u l=864.4u
Fi0 0 i0 Vsense 0.05

* CONTROL INPUTS
* The sweep is K1*Iin in microamperes at the typical reference and scales with the reference,
* as the converter's outputs do, so x stays fixed across corners.
Vsweep sweep 0 0
Bik1 0 ik1 i=v(sweep)*0.01*i(Vsense)
Bik2 0 ik2 i=1.4142*v(sweep)*0.01*i(Vsense)

* SQUARER LOAD
Vload vdd iexp 0.6

Xdut ik1 ik2 i0 iexp vdd 0 cur_squarer

.control
save v(sweep) v(ik1) v(ik2) i(Vload) i(Vsense) @n.xdut.xm1.nsg13_lv_nmos[ids] @n.xdut.xm3.nsg13_lv_nmos[ids] @n.xdut.xsik1.nsg13_lv_pmos[ids] @n.xdut.xsik2.nsg13_lv_pmos[ids] @n.xdut.xmk1.nsg13_lv_nmos[ids]

* LAW OVER THE CONTROL RANGE
dc Vsweep -7.5 7.5 0.25
let unit = 0.01*i(Vsense)
let i0 = 5*unit
let ik1 = v(sweep)*unit
let ik2 = 1.4142*ik1
let iexp = i(Vload)
let law = 2*i0 + ik2*ik2/(8*i0) + ik1
let error = 100*abs(iexp/law - 1)
let law_err_pct = vecmax(error)
let iexp_min_ua = 1e6*iexp[0]
let iexp_max_ua = 1e6*iexp[length(iexp)-1]
let i0_ua = 1e6*i0[0]
echo "iexp_min_ua = $&iexp_min_ua"
echo "iexp_max_ua = $&iexp_max_ua"
echo "law_err_pct = $&law_err_pct"
echo "i0_ua = $&i0_ua"

* BRANCHES AND PINS OVER THE WIDE RANGE
dc Vsweep -9.4 9.4 0.2
let ia = abs(@n.xdut.xm1.nsg13_lv_nmos[ids])
let ib = abs(@n.xdut.xm3.nsg13_lv_nmos[ids])
let ishift1 = abs(@n.xdut.xsik1.nsg13_lv_pmos[ids])
let ishift2 = abs(@n.xdut.xsik2.nsg13_lv_pmos[ids])
let branches = vecmin(ia) + vecmin(ib) - abs(vecmin(ia) - vecmin(ib))
let shifters = vecmin(ishift1) + vecmin(ishift2) - abs(vecmin(ishift1) - vecmin(ishift2))
let min_branch_ua = 0.25e6*(branches + shifters - abs(branches - shifters))
let low1 = vecmin(v(ik1))
let low2 = vecmin(v(ik2))
let high1 = vecmax(v(ik1))
let high2 = vecmax(v(ik2))
let vik_min_v = 0.5*(low1 + low2 - abs(low1 - low2))
let vik_max_v = 0.5*(high1 + high2 + abs(high1 - high2))
echo "min_branch_ua = $&min_branch_ua"
echo "vik_min_v = $&vik_min_v"
echo "vik_max_v = $&vik_max_v"
.endc
.end
