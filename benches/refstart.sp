* Iriwake start-up control: reference start-up from 1 us and 100 us supply ramps and from an enable.
* A template: benches/refstart.tcl splices an ammeter in series with the pfet that sources IPTAT,
* puts its current in place of the token in the control lines, and runs the whole core.
.param tramp=1u flat=0 ten=0.2u tedge=1u

* supplies and enable; EN follows the supply through 1 kohm in the ramps
VDD vdd 0 PWL(0 {flat*vdd} 0.2u {flat*vdd} {0.2u + tramp} {vdd})
VIO vio 0 PWL(0 {flat*vdd} 0.2u {flat*vdd} {0.2u + tramp} {vdd})
VEN en_drive 0 PWL(0 0 {ten} 0 {ten + tedge} {vdd})
REN en_drive en 1k

* IREF with its compliance at the bench supply vio
BIREF vio iref I=10u*(1-exp(-max(v(vio)-v(iref),0)/0.05))

* the core with the 30 pF shunt and the squarer's input and bias loads
Xcore vdd 0 xtal iref en d dref nb ena fire iw_core
CSH xtal 0 30p
CD d 0 20f
CDREF dref 0 20f
XSQNB 0 nb 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.option method=gear

.control
save v(vdd) v(en) v(fire) @IPTAT@

* Each case: t0 is the later of enable and the supply reaching 1.62 V (its top when that is
* 1.62 V), the settled IPTAT is its mean over the last 2 us, and t_start_us runs from t0 to the
* last sample outside 5% of it before FIRE starts to rise. A reference still in its zero state prints no
* figure. FIRE's step is left out because it charges the limiter's tail capacitor from IPTAT, a
* load step of normal operation that comes a whole hold time after the reference has started.

* 1 us ramp
tran 5n 16.2u 0 10n
meas tran settled avg @IPTAT@ from=14.2u to=16.2u
let supply = v(vdd)
let top = vecmax(supply)
let level = 1.62 - (top lt 1.621)*(1.621 - top)
let t_supply = vecmin(time + (supply lt level))
let t_enable = vecmin(time + (v(en) lt 0.5*supply))
let t0 = t_supply + (t_enable gt t_supply)*(t_enable - t_supply)
let fire_high = (v(fire) gt 0.1*supply)*(supply gt 1)
let t_fire = vecmin(time + 1*(1 - fire_high))
let outside = (abs(@IPTAT@ - settled) gt 0.05*settled)*(time lt t_fire)
let t_last = vecmax(time*outside)
let t_start_us = 0.5e6*((t_last - t0) + abs(t_last - t0))
let iptat_ua = 1e6*settled
if settled gt 1u
  echo "t_start_us = $&t_start_us"
  echo "iptat_ua = $&iptat_ua"
else
  echo "ramp 1 us: reference in its zero state (IPTAT $&iptat_ua uA), no figure"
end

* 100 us ramp
alterparam tramp=100u
alterparam tedge=100u
reset
tran 5n 115.2u 0 10n
meas tran settled avg @IPTAT@ from=113.2u to=115.2u
let supply = v(vdd)
let top = vecmax(supply)
let level = 1.62 - (top lt 1.621)*(1.621 - top)
let t_supply = vecmin(time + (supply lt level))
let t_enable = vecmin(time + (v(en) lt 0.5*supply))
let t0 = t_supply + (t_enable gt t_supply)*(t_enable - t_supply)
let fire_high = (v(fire) gt 0.1*supply)*(supply gt 1)
let t_fire = vecmin(time + 1*(1 - fire_high))
let outside = (abs(@IPTAT@ - settled) gt 0.05*settled)*(time lt t_fire)
let t_last = vecmax(time*outside)
let t_start_us = 0.5e6*((t_last - t0) + abs(t_last - t0))
let iptat_ua = 1e6*settled
if settled gt 1u
  echo "t_start_us = $&t_start_us"
  echo "iptat_ua = $&iptat_ua"
else
  echo "ramp 100 us: reference in its zero state (IPTAT $&iptat_ua uA), no figure"
end

* enable on a settled supply
alterparam tramp=1u
alterparam flat=1
alterparam ten=1u
alterparam tedge=1n
reset
tran 5n 17u 0 10n
meas tran settled avg @IPTAT@ from=15u to=17u
let supply = v(vdd)
let top = vecmax(supply)
let level = 1.62 - (top lt 1.621)*(1.621 - top)
let t_supply = vecmin(time + (supply lt level))
let t_enable = vecmin(time + (v(en) lt 0.5*supply))
let t0 = t_supply + (t_enable gt t_supply)*(t_enable - t_supply)
let fire_high = (v(fire) gt 0.1*supply)*(supply gt 1)
let t_fire = vecmin(time + 1*(1 - fire_high))
let outside = (abs(@IPTAT@ - settled) gt 0.05*settled)*(time lt t_fire)
let t_last = vecmax(time*outside)
let t_start_us = 0.5e6*((t_last - t0) + abs(t_last - t0))
let iptat_ua = 1e6*settled
if settled gt 1u
  echo "t_start_us = $&t_start_us"
  echo "iptat_ua = $&iptat_ua"
else
  echo "enable: reference in its zero state (IPTAT $&iptat_ua uA), no figure"
end
.endc
.end
