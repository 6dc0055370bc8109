* Iriwake core: FIRE after 1 us and 20 us supply ramps, EN high, resonator removed, 30 pF
.include spice/iw_core.spice
.param tramp=1u

* supplies ramped from 0 V, IREF with its compliance at VDD, EN following the supply
VDD vdd 0 PWL(0 0 0.2u 0 {0.2u + tramp} {vdd})
VIO vio 0 PWL(0 0 0.2u 0 {0.2u + tramp} {vdd})
BIREF vio iref I=10u*(1-exp(-max(v(vio)-v(iref),0)/0.05))
REN vio en 1k

* the core, copies of the squarer's input pair on D and DREF, and the shunt alone on the pin
Xcore vdd 0 xtal iref en d dref nb ena fire iw_core
XLOADD 0 d 0 0 sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XLOADDREF 0 dref 0 0 sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
CSH xtal 0 30p

.control
* FIRE's first rise after the supply has passed half its final value, from the supply's crossing
* of 1.62 V less 0.1 mV; a FIRE that never rises reads about 1 s, which fails the row
save v(vdd) v(fire)
tran 5n 16.2u
let supply_up = v(vdd) ge 1.6199
let fired = (v(fire) gt 0.5 * v(vdd)) * (v(vdd) gt 0.5 * vecmax(v(vdd)))
let t_supply = vecmin(time + (1 - supply_up))
let t_fire = vecmin(time + (1 - fired))
let fire_us = (t_fire - t_supply) * 1e6
echo "fire_us = $&fire_us"
alterparam tramp=20u
reset
save v(vdd) v(fire)
tran 5n 35.2u
let supply_up = v(vdd) ge 1.6199
let fired = (v(fire) gt 0.5 * v(vdd)) * (v(vdd) gt 0.5 * vecmax(v(vdd)))
let t_supply = vecmin(time + (1 - supply_up))
let t_fire = vecmin(time + (1 - fired))
let fire_us = (t_fire - t_supply) * 1e6
echo "fire_us = $&fire_us"
.endc
.end
