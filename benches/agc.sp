borvga AGC loop, 10 MHz tone stepped by 10 dB at three levels, started from either rail
.include circuits/expgen.spice
.include circuits/borvga.spice
.include benches/fixtures.spice
.include benches/harness.spice
Xsrc inp inn srcp srcn signal_source
.options method=gear reltol=1e-4

* LOOP DESIGN
* A power detector in dB, an integrator and the amplifier's slope S in dB/V make a first-order
* loop whose gain error decays as exp(-t/tau) at every level, with tau = 1/(k*S). tau is
* 0.5 us at the 53 dB/V of the tt window, ten times the detector's 50 ns pole and about eight
* times the amplifier's own control time constant, so a 10 dB step comes within 1 dB in
* tau*ln(10) = 1.15 us.
.param tone=10meg tau_loop=0.5u slope=53
.param rate_per_db={1/(tau_loop*slope)}
.param reach={2*(vdd-0.8)}
.param side=-1 start={side*reach}
.csparam tone={tone}

* SET POINT AND LEVELS
* 30 mVppd out, 20 dB under the 300 mVppd range, so a +10 dB step's first periods stay 10 dB
* under it. The high level holds +8 dB of gain and -2 dB after its step up, the middle level
* +13 and +3 dB, the low level +18 and +8 dB. The starts run at the high level, whose gain
* lies about as far from either rail.
.param setpoint=30m
.param level_low={setpoint/2/10**(18/20)}
.param level_mid={level_low*10**(5/20)}
.param level_high={level_low*10**(10/20)}
.param up={10**(10/20)}
.param power_set={setpoint*setpoint/8}

* INPUT TONE
* Each change starts at a zero crossing of the tone and takes 5 ns.
Venv env 0 pwl(
+ 0 {level_high} 4u {level_high} 4.005u {level_high*up}
+ 6.5u {level_high*up} 6.505u {level_high}
+ 9u {level_high} 9.005u {level_mid}
+ 11u {level_mid} 11.005u {level_mid*up}
+ 13.5u {level_mid*up} 13.505u {level_mid}
+ 16u {level_mid} 16.005u {level_low}
+ 18u {level_low} 18.005u {level_low*up}
+ 20.5u {level_low*up} 20.505u {level_low})
Bd vd 0 v=v(env)*sin(2*pi*{tone}*time)

* DETECTOR
* AC-coupled at 1.6 MHz, so the untrimmed output offset does not read as signal. The reading
* floors at -40 dB, so the empty filter at the start does not read as a huge error.
Bdiff diff 0 v=v(outp)-v(outn)
Chp diff hp 100p
Rhp hp 0 1k
Bsquare square 0 v=v(hp)*v(hp)
Rlp square power 1k
Clp power 0 50p
Berr err 0 v=10*log10(max(v(power)/({power_set}), 1e-4))

* INTEGRATOR
* The output stops at the control pins' reach without winding up. At the operating point
* (time 0) the integrator is held at its start value.
Cint vctl 0 1n
Bint 0 vctl i=time > 0
+ ? -1n*({rate_per_db})*v(err)*(v(err) < 0 ? min(1, max(0, (({reach})-v(vctl))/1m)) : min(1, max(0, (v(vctl)+({reach}))/1m)))
+ : 1*(({start})-v(vctl))

.control
* STEPS, STARTED FROM THE LOWER RAIL
tran 2.5n 23u 0 2.5n
let vout = v(outp) - v(outn)
wrdata main.dat vout v(vctl) v(env)
echo "$&tone" > tone.dat

* START FROM THE UPPER RAIL
alterparam side=1
reset
tran 2.5n 4u 0 2.5n
let vout = v(outp) - v(outn)
wrdata rail.dat vout v(vctl) v(env)
.endc
.end
