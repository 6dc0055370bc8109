iw_startup power-down current after a short run

* supply, EN high for 6 us then low
Vdd vdd 0 {vdd}
Ven en_source 0 pwl(0 {vdd} 6u {vdd} 6.001u 0)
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
save v(vdd) v(ena) i(vdd)
tran 5n 30u

* supply current averaged over 20 to 30 us, well after ENA has fallen
let points = length(time)
let step = time[1,points-1] - time[0,points-2]
let later = time[1,points-1]
let idd = -i(vdd)
let window = step * (later gt 20u)
let idd_ua = 1e6 * mean(idd[1,points-1] * window) / mean(window)
let ena_end_v = v(ena)[points-1]
echo "idd_ua = $&idd_ua"
echo "ena_end_v = $&ena_end_v"
.endc
.end
