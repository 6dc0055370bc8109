iw_startup wake-up on 1 us and 20 us supply ramps with EN held high

* two copies, one for each ramp; EN follows each supply
Vdd1 vdd1 0 pwl(0 0 1u {vdd})
Vdd20 vdd20 0 pwl(0 0 20u {vdd})
Ren1 vdd1 en1 1k
Ren20 vdd20 en20 1k

* NB for each copy from an ideal 10 uA into the iw_bias diode, on while its ENA is high
Vbias bias_supply 0 1.98
Bnb1 bias_supply nb1 i=10u*(0.5+0.5*tanh((v(ena1)-v(vdd1)/2)/0.05))
Bnb1_off nb1 0 i=v(nb1)/1k*(0.5-0.5*tanh((v(ena1)-v(vdd1)/2)/0.05))
XMB1 nb1 nb1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Bnb20 bias_supply nb20 i=10u*(0.5+0.5*tanh((v(ena20)-v(vdd20)/2)/0.05))
Bnb20_off nb20 0 i=v(nb20)/1k*(0.5-0.5*tanh((v(ena20)-v(vdd20)/2)/0.05))
XMB20 nb20 nb20 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* devices under test
Xdut1 vdd1 0 en1 nb1 fire1 iptat1 ena1 xtal1 iw_startup
Xdut20 vdd20 0 en20 nb20 fire20 iptat20 ena20 xtal20 iw_startup

* the pin: a bench copy of one amplifier unit at half its current, so it settles a little above
* the interlock's replica level
XMX1 vdd1 vdd1 xtal1 0 sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
IX1 xtal1 0 5u
CX1 xtal1 0 30p
XMX20 vdd20 vdd20 xtal20 0 sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
IX20 xtal20 0 5u
CX20 xtal20 0 30p

* loads
XML1 iptat1 iptat1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML20 iptat20 iptat20 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cfire1 fire1 0 50f
Cfire20 fire20 0 50f
Cena1 ena1 0 100f
Cena20 ena20 0 100f
XG1 0 ena1 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2 0 ena1 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG3 0 ena1 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG4 vdd1 ena1 vdd1 vdd1 sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG5 vdd1 ena1 vdd1 vdd1 sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG6 vdd1 ena1 vdd1 vdd1 sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG7 0 ena20 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG8 0 ena20 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG9 0 ena20 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG10 vdd20 ena20 vdd20 vdd20 sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG11 vdd20 ena20 vdd20 vdd20 sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG12 vdd20 ena20 vdd20 vdd20 sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.option method=gear

.control
save v(vdd1) v(vdd20) v(fire1) v(fire20) v(xdut1.ok_b) v(xdut20.ok_b)
tran 2n 35u 0 5n

* the supply crossing 1.62 V (its top at the slow corner), the trip and FIRE
let top1 = vecmax(v(vdd1))
let top20 = vecmax(v(vdd20))
let cross1 = vecmin(time + (1 - ((v(vdd1) ge (top1 - 1m))*(1.62 ge top1) + (v(vdd1) ge 1.62)*(1.62 lt top1))))
let cross20 = vecmin(time + (1 - ((v(vdd20) ge (top20 - 1m))*(1.62 ge top20) + (v(vdd20) ge 1.62)*(1.62 lt top20))))
let good1 = v(xdut1.ok_b) lt (v(vdd1)/2)
let good20 = v(xdut20.ok_b) lt (v(vdd20)/2)
let trip1 = vecmin(time + (1 - good1*(v(vdd1) gt 1)))
let trip20 = vecmin(time + (1 - good20*(v(vdd20) gt 1)))
let fire1 = vecmin(time + (1 - (v(fire1) gt v(vdd1)/2)*(v(vdd1) gt 1)))
let fire20 = vecmin(time + (1 - (v(fire20) gt v(vdd20)/2)*(v(vdd20) gt 1)))
let trip1_v = vecmax(v(vdd1)*(time le trip1))
let trip20_v = vecmax(v(vdd20)*(time le trip20))

let fire_1us_us = (fire1 - cross1)*1e6
let fire_20us_us = (fire20 - cross20)*1e6
let diff_us = abs(fire_1us_us - fire_20us_us)
let hold_1us_us = (fire1 - trip1)*1e6
let hold_20us_us = (fire20 - trip20)*1e6
echo "fire_1us_us = $&fire_1us_us"
echo "fire_20us_us = $&fire_20us_us"
echo "diff_us = $&diff_us"
echo "trip_1us_v = $&trip1_v"
echo "trip_20us_v = $&trip20_v"
echo "hold_1us_us = $&hold_1us_us"
echo "hold_20us_us = $&hold_20us_us"
.endc
.end
