* Iriwake start-up control: reference start-up from 1 us and 100 us supply ramps and from an enable
.param tramp=1u flat=0 ten=0.2u tedge=1u

* supplies and enable; EN follows the supply through 1 kohm in the ramps
VDD vdd 0 PWL(0 {flat*vdd} 0.2u {flat*vdd} {0.2u + tramp} {vdd})
VIO vio 0 PWL(0 {flat*vdd} 0.2u {flat*vdd} {0.2u + tramp} {vdd})
VEN en_drive 0 PWL(0 0 {ten} 0 {ten + tedge} {vdd})
REN en_drive en 1k

* IREF with its compliance at the bench supply vio
BIREF vio iref I=10u*(1-exp(-max(v(vio)-v(iref),0)/0.05))

* bias and start-up control as in iw_core
Xbias vdd 0 iref ena nb pb iw_bias
Xdut vdd 0 en nb fire iptat ena iw_startup

* IPTAT into a copy of the limiter's input diode
VIPTAT iptat iptat_load 0
XMLOAD iptat_load iptat_load 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gate loads: NB of the I3 sink, its replica and the squarer tail, FIRE at the tail switch, ENA fan-out
XNBLOAD vdd nb 0 0 sky130_fd_pr__nfet_01v8 W=108 L=1 nf=27 ad=15.66 as=15.66 pd=123.66 ps=123.66
XFIRELOAD 0 fire 0 0 sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XG1 0 ena 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2 0 ena 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG3 0 ena 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG4 vdd ena vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG5 vdd ena vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG6 vdd ena vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.option method=gear

.control
save v(vdd) v(en) i(viptat)

* Each case: t0 is the later of enable and the supply reaching 1.62 V (its top when that is
* 1.62 V), the settled IPTAT is its mean over the last 2 us, and t_start_us runs from t0 to the
* last sample outside 5% of it. A reference still in its zero state prints no figure.

* 1 us ramp
tran 5n 16.2u 0 10n
meas tran settled avg i(viptat) from=14.2u to=16.2u
let supply = v(vdd)
let top = vecmax(supply)
let level = 1.62 - (top lt 1.621)*(1.621 - top)
let t_supply = vecmin(time + (supply lt level))
let t_enable = vecmin(time + (v(en) lt 0.5*supply))
let t0 = t_supply + (t_enable gt t_supply)*(t_enable - t_supply)
let outside = abs(i(viptat) - settled) gt 0.05*settled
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
meas tran settled avg i(viptat) from=113.2u to=115.2u
let supply = v(vdd)
let top = vecmax(supply)
let level = 1.62 - (top lt 1.621)*(1.621 - top)
let t_supply = vecmin(time + (supply lt level))
let t_enable = vecmin(time + (v(en) lt 0.5*supply))
let t0 = t_supply + (t_enable gt t_supply)*(t_enable - t_supply)
let outside = abs(i(viptat) - settled) gt 0.05*settled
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
meas tran settled avg i(viptat) from=15u to=17u
let supply = v(vdd)
let top = vecmax(supply)
let level = 1.62 - (top lt 1.621)*(1.621 - top)
let t_supply = vecmin(time + (supply lt level))
let t_enable = vecmin(time + (v(en) lt 0.5*supply))
let t0 = t_supply + (t_enable gt t_supply)*(t_enable - t_supply)
let outside = abs(i(viptat) - settled) gt 0.05*settled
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
