* Iriwake start-up control: reference start-up from 1 us and 100 us supply ramps and from an enable.
* A template: benches/refstart.tcl splices an ammeter in series with the pfet that sources IPTAT,
* puts its current in place of the token in the control lines, runs the whole core and times
* each case from its table.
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
set wr_singlescale
set wr_vecnames

* 1 us ramp
tran 5n 16.2u 0 10n
let supply = v(vdd)
let en_level = v(en)
let fire_level = v(fire)
let iptat = @IPTAT@
wrdata refstart_ramp1.txt supply en_level fire_level iptat

* 100 us ramp
alterparam tramp=100u
alterparam tedge=100u
reset
tran 5n 115.2u 0 10n
let supply = v(vdd)
let en_level = v(en)
let fire_level = v(fire)
let iptat = @IPTAT@
wrdata refstart_ramp100.txt supply en_level fire_level iptat

* enable on a settled supply
alterparam tramp=1u
alterparam flat=1
alterparam ten=1u
alterparam tedge=1n
reset
tran 5n 17u 0 10n
let supply = v(vdd)
let en_level = v(en)
let fire_level = v(fire)
let iptat = @IPTAT@
wrdata refstart_enable.txt supply en_level fire_level iptat
.endc
.end
