squarer block bench
.include benches/fixtures.spice

Vdd vdd 0 {vdd}

* T/R REFERENCE
Bptat ptat 0 v=0.30*(temper+273.15)/300.15
Vsense ptat rtop 0
XRref rtop 0 0 rsil w=2u l=864.4u
* i01 and iconst as the generator delivers them at tt: i01 8.56 uA from i01_div, iconst
* 10.08 uA from bias_gen, whose copies read 8 % over their finger ratio. iexp runs from the
* generator's at vc = -0.40 V to its at +0.40 V at tt (2 I0 f(x) with I0 = 5.24 uA, x from
* -0.83 to +1.00), then on to the output limit, 5.5 I0.
.param i01_ua = 8.56 iexp_bottom = 5.3 iexp_top = 26.2 iexp_limit = 28.8
.csparam i01_ua = {i01_ua}
.csparam iexp_bottom = {iexp_bottom}
.csparam iexp_top = {iexp_top}
.csparam iexp_limit = {iexp_limit}
Fi01 0 i01 Vsense {i01_ua / 100}
Ficonst 0 iconst Vsense 0.1008

* IEXP SINK
* The sweep is iexp in microamperes at the typical reference and scales with the reference,
* as the first squarer's output does.
Vsweep sweep 0 0
Bexp iexp 0 i=v(sweep)*0.01*i(Vsense)

* CORE DIODE PINS
Vtail itail 0 0.45
Vdump idump 0 0.45

Xdut iexp i01 iconst itail idump vdd 0 squarer

.control
save v(sweep) v(iexp) i(Vtail) i(Vdump) i(Vsense) @n.xdut.xqb.nsg13_lv_pmos[ids] @n.xdut.xqc.nsg13_lv_pmos[ids] @n.xdut.xqd.nsg13_lv_pmos[ids]

* LAW OVER THE CONTROL RANGE
dc Vsweep $&iexp_bottom $&iexp_top 0.2
let unit = 0.01*i(Vsense)
let i01 = i01_ua*unit
let iexp = v(sweep)*unit
let itail = i(Vtail)
let idump = i(Vdump)
let law = iexp*iexp/(8*i01)
let error = 100*abs(itail/law - 1)
let law_err_pct = vecmax(error)
let itail_min_ua = 1e6*itail[0]
let itail_max_ua = 1e6*itail[length(itail)-1]
let idump_top_ua = 1e6*idump[length(idump)-1]
let db_bottom = 20*log10(itail_min_ua)
let db_top = 20*log10(itail_max_ua)
let sum_bottom_ua = 1e6*(itail[0] + idump[0])
let i01_ua = 1e6*i01[0]
let span_err_db = db_top - db_bottom - 40*log10(iexp_top/iexp_bottom)
echo "itail_min_ua = $&itail_min_ua"
echo "itail_max_ua = $&itail_max_ua"
echo "law_err_pct = $&law_err_pct"
echo "idump_top_ua = $&idump_top_ua"
echo "db_bottom = $&db_bottom"
echo "db_top = $&db_top"
echo "sum_bottom_ua = $&sum_bottom_ua"
echo "i01_ua = $&i01_ua"
echo "span_err_db = $&span_err_db"

* BRANCHES OVER THE WIDE RANGE
* From under the window's bottom to the output limit, where the dump runs dry once the tail
* passes iconst
dc Vsweep 4 $&iexp_limit 0.1
let itail_limit_ua = 1e6*i(Vtail)[length(i(Vtail))-1]
let idump_limit_ua = 1e6*i(Vdump)[length(i(Vdump))-1]
echo "itail_limit_ua = $&itail_limit_ua"
echo "idump_limit_ua = $&idump_limit_ua"
let ib = abs(@n.xdut.xqb.nsg13_lv_pmos[ids])
let ic = abs(@n.xdut.xqc.nsg13_lv_pmos[ids])
let id = abs(@n.xdut.xqd.nsg13_lv_pmos[ids])
let low_bc = vecmin(ib) + vecmin(ic) - abs(vecmin(ib) - vecmin(ic))
let min_branch_ua = 0.25e6*(low_bc + 2*vecmin(id) - abs(low_bc - 2*vecmin(id)))
let viexp_min_v = vecmin(v(iexp))
let viexp_max_v = vecmax(v(iexp))
echo "min_branch_ua = $&min_branch_ua"
echo "viexp_min_v = $&viexp_min_v"
echo "viexp_max_v = $&viexp_max_v"
.endc
.end
