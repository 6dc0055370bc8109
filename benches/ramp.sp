* Iriwake: wake-up from 1 us and 20 us supply ramps, enable held high, 100 ohm and 30 pF
.include benches/macro_fixture.spice
.param rs=100 cshunt=30p tramp=1u
.csparam half={vdd/2}
.options klu

* supplies and enable
VDD vdd 0 PWL(0 0 0.2u 0 {0.2u + tramp} {vdd})
VIO vio 0 PWL(0 0 0.2u 0 {0.2u + tramp} {vdd})
REN vio en 1k

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(ready)

* Each run stops at READY, or 25.2 us after the supply crosses 1.62 V (by 1.2 us and 20.2 us)
* when READY is late, and then goes on 1 us, four clock periods, so that a READY that falls
* again is in the record. ngspice clears a stop once it fires, and every later stop is set afresh.
stop when v(ready) > $&half
stop when time > 26.4u
tran 5n 30u
let t_end = time[length(time)-1] + 1u
delete all
stop when time > $&t_end
resume
let supply = v(vdd)
wrdata ramp1.txt supply ready

alterparam tramp=20u
reset
delete all
stop when v(ready) > $&half
stop when time > 45.4u
tran 5n 50u
let t_end = time[length(time)-1] + 1u
delete all
stop when time > $&t_end
resume
let supply = v(vdd)
wrdata ramp20.txt supply ready
.endc
.end
