* Iriwake: wake-up from 1 us and 20 us supply ramps, enable held high, 100 ohm and 30 pF
.include benches/macro_fixture.spice
.param rs=100 cshunt=30p tramp=1u

* supplies and enable
VDD vdd 0 PWL(0 0 0.2u 0 {0.2u + tramp} {vdd})
VIO vio 0 PWL(0 0 0.2u 0 {0.2u + tramp} {vdd})
REN vio en 1k

.control
* each run leaves 25 us after the supply crosses 1.62 V, which it does by 1.2 us and 20.2 us
* A run stops once READY is above 1.5 V. That needs a supply above 1.5 V, so a READY stuck high
* stops the run before the supply crosses 1.62 V, and the run fails. The stop is set again for
* the second run, since ngspice clears it after it fires.
set wr_singlescale
set wr_vecnames
save v(vdd) v(ready)
stop when v(ready) > 1.5
tran 2n 26.4u
let supply = v(vdd)
wrdata ramp1.txt supply ready
alterparam tramp=20u
reset
delete all
stop when v(ready) > 1.5
tran 2n 45.4u
let supply = v(vdd)
wrdata ramp20.txt supply ready
.endc
.end
