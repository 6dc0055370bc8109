iw_startup supply monitor: slow supply sweep up and down with EN high

* supply sweeps 1.2 V to 1.98 V and back, 200 us each way; EN follows it
Vdd vdd 0 pwl(0 1.2 10u 1.2 210u 1.98 220u 1.98 420u 1.2)
Ren vdd en 1k

* iw_bias fed from IREF with its compliance at the supply, switched by ENA as in iw_core
BIREF vdd iref I=10u*(1-exp(-max(v(vdd)-v(iref),0)/0.05))
Xbias vdd 0 iref ena nb pb iw_bias

* device under test
Xdut vdd 0 en nb fire iptat ena xtal iw_startup

* the pin: a bench copy of one amplifier unit at half its current, so it settles a little above
* the interlock's replica level
XMX vdd vdd xtal 0 sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
IX xtal 0 5u
CX xtal 0 30p

* loads
XML iptat iptat 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cfire fire 0 50f
Cena ena 0 100f
XG1 0 ena 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2 0 ena 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG3 0 ena 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG4 vdd ena vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG5 vdd ena vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG6 vdd ena vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.option method=gear

.control
save v(vdd) v(fire) v(xdut.ok_b)
tran 20n 420u 0 50n

* supply good is ok_b low; the supply at its first edge each way
let good = v(xdut.ok_b) lt (v(vdd)/2)
let fire_high = v(fire) gt (v(vdd)/2)
let t_rise = vecmin(time + (1 - good*(time gt 10u)))
let t_fall = vecmin(time + (1 - (1 - good)*(time gt 220u)))
let t_fire = vecmin(time + (1 - fire_high*(time gt 10u)))
let t_fire_off = vecmin(time + (1 - (1 - fire_high)*(time gt 220u)))
let trip_rise_v = vecmax(v(vdd)*(time le t_rise)*(time gt t_rise - 60n))
let trip_fall_v = vecmax(v(vdd)*(time le t_fall)*(time gt t_fall - 60n))
let hysteresis_mv = (trip_rise_v - trip_fall_v)*1000
let fire_after_trip_us = (t_fire - t_rise)*1e6
let fire_off_after_trip_ns = (t_fire_off - t_fall)*1e9

* FIRE rising edges over the whole sweep
let points = length(time)
let rising = fire_high[1,points-1] * (1 - fire_high[0,points-2])
let fire_edges = mean(rising) * length(rising)

echo "trip_rise_v = $&trip_rise_v"
echo "trip_fall_v = $&trip_fall_v"
echo "hysteresis_mv = $&hysteresis_mv"
echo "fire_after_trip_us = $&fire_after_trip_us"
echo "fire_off_after_trip_ns = $&fire_off_after_trip_ns"
echo "fire_edges = $&fire_edges"
.endc
.end
