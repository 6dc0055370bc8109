* Iriwake: wake-up, running clock, disable inside a CLK high phase and re-enable, 100 ohm and 30 pF
.include benches/macro_fixture.spice
.param rs=100 cshunt=30p
.csparam supply={vdd}
.csparam half={vdd/2}
.options klu

* supplies and enable; the control section adds EN's fall and second rise once READY has risen
VDD vdd 0 {vdd}
VIO vio 0 {vdd}
VEN en_drive 0 PWL(0 0 1u 0 1.001u {vdd})
REN en_drive en 1k

.control
set wr_singlescale
set wr_vecnames
save v(en) v(xmacro.fire) v(ready) v(clk) i(vdd) v(xmacro.d) v(xmacro.dref) v(xtal)

* Each enable period ends at READY, or 25.2 us after EN when READY is late, so that a late
* wake-up still leaves a window longer than the limit. ngspice clears a stop once it fires,
* and every later stop is set afresh. At the 5 ns step the trapezoidal rule reads the crystal's
* frequency up to 0.1% low (0.09% at slow), against a row 2.5% wide on either side.
stop when v(ready) > $&half
stop when time > 26.2u
tran 5n 70u

* EN falls 4.93 us after READY, some 19.2 clock periods, which holds the 16 periods measured
* after READY and puts the fall early in a CLK high phase at every corner, where the gate has to
* wait for CLKRAW to go low. 5 us of power-down follow.
let t_fall = time[length(time)-1] + 4.93u
let t_fall_end = t_fall + 1n
let t_on = t_fall + 5u
let t_on_end = t_on + 1n
alter @ven[pwl] = [ 0 0 1u 0 1.001u $&supply $&t_fall $&supply $&t_fall_end 0 $&t_on 0 $&t_on_end $&supply ]
delete all
stop when time > $&t_on
resume

let t_late = t_on + 25.2u
delete all
stop when v(ready) > $&half
stop when time > $&t_late
resume

* 1 us after the second READY holds the first released clock periods
let t_end = time[length(time)-1] + 1u
delete all
stop when time > $&t_end
resume

let en = v(en)
let fire = v(xmacro.fire)
let i_vdd = i(vdd)
let d = v(xmacro.d)
let dref = v(xmacro.dref)
let xtal = v(xtal)
wrdata wake.txt en fire ready clk i_vdd d dref xtal
.endc
.end
