iw_startup PTAT output current into the limiter input diode

* supply and enable
Vdd vdd 0 {vdd}
Ven en_source 0 pwl(0 0 0.1u 0 0.101u {vdd})
Ren en_source en 1k

* NB from an ideal 10 uA into the iw_bias diode, on while ENA is high
Vbias bias_supply 0 {vdd}
Bnb bias_supply nb i=10u*(0.5+0.5*tanh((v(ena)-{vdd}/2)/0.05))
Bnb_off nb 0 i=v(nb)/1k*(0.5-0.5*tanh((v(ena)-{vdd}/2)/0.05))
XMB nb nb 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* device under test
Xdut vdd 0 en nb fire iptat ena xtal iw_startup

* the pin: a bench copy of one amplifier unit at half its current, so it settles a little above
* the interlock's replica level
XMX vdd vdd xtal 0 sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
IX xtal 0 5u
CX xtal 0 30p

* limiter input diode and other loads
Viptat iptat iptat_load 0
XML iptat_load iptat_load 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cfire fire 0 50f
Cena ena 0 100f

.option method=gear

.control
save v(iptat) i(viptat) v(xdut.emit1) v(xdut.rtop)
tran 5n 6u

* settled values at the end of the run
let last = length(time) - 1
let iptat_ua = i(viptat)[last]*1e6
let iptat_pin_v = v(iptat)[last]
let core_offset_mv = (v(xdut.rtop)[last] - v(xdut.emit1)[last])*1000
echo "iptat_ua = $&iptat_ua"
echo "iptat_pin_v = $&iptat_pin_v"
echo "core_offset_mv = $&core_offset_mv"
.endc
.end
