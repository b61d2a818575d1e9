vga_core law bench: pair transconductance, output resistance, stage gains, poles and noise over the tail pin current
.include benches/fixtures.spice
.options method=gear reltol=1e-4

Vdd vdd 0 {vdd}

* BIAS
Xref iref ref_fixture
Xbias iref icv icv_replica iconst ifol ikref vdd 0 bias_gen
XMcv icv icv 0 0 sg13_lv_nmos w=16u l=2u ng=4 ; converter bias diode
XMcv_replica icv_replica icv_replica 0 0 sg13_lv_nmos w=16u l=2u ng=4
XMconst iconst iconst 0 0 sg13_lv_nmos w=8u l=8u ng=1 ; squarer's constant diode
XMkref ikref ikref 0 0 sg13_lv_nmos w=4u l=2u ng=1

* TAIL AND DUMP PINS
* grid counts the points of a log grid of tail pin currents, and the dump pin takes what
* the squarer leaves, its tail plus dump being dump_s0 + dump_s1*itail + dump_s2*itail^2,
* held at 1 nA where the squarer's dump runs dry
Vgrid grid 0 0
Btail 0 itail i=exp(grid_low+grid_step*v(grid))
Bdump 0 idump i=max(dump_s0+(dump_s1-1)*exp(grid_low+grid_step*v(grid))+dump_s2*exp(2*(grid_low+grid_step*v(grid))),1e-9)
Xw1 itail 0 cparasitic c=10f
Xw2 idump 0 cparasitic c=10f
Xw3 ifol 0 cparasitic c=10f

* SIGNAL SOURCE
* Noiseless 50 ohm per side, so the densities are the core's own
Vcm cm 0 0.75
Vsp srcp cm dc 0 ac 0.5
Vsn cm srcn dc 0 ac 0.5
Rsp srcp inp 50 noisy=0
Rsn srcn inn 50 noisy=0

Xcore inp inn outp outn itail idump ifol vdd 0 vga_core

* FOLLOWER WELL JUNCTIONS
* Not extracted, so the kit's isolbox model of each drawn well stands on its output
Xiso_p outp vdd 0 isolbox w=18.4u l=10.8u
Xiso_n outn vdd 0 isolbox w=18.4u l=10.8u

* ADC LOAD
Xloadp outp vdd adc_load
Xloadn outn vdd adc_load

* NODE PROBES
* Differential current into one stage's output pair at a time gives its impedance
Iprobe1p 0 xcore.first_p dc 0 ac 0
Iprobe1n 0 xcore.first_n dc 0 ac 0 180
Iprobe2p 0 xcore.second_p dc 0 ac 0
Iprobe2n 0 xcore.second_n dc 0 ac 0 180

.end
