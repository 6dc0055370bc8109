* Iriwake: wake-up, running clock, disable at an arbitrary phase and re-enable, 100 ohm and 30 pF
.include benches/macro_fixture.spice
.param rs=100 cshunt=30p

* supplies and enable
VDD vdd 0 {vdd}
VIO vio 0 {vdd}
* each enable leaves 25 us for READY, and the first 4.5 us more for 16 clock periods; the fall
* lands at an arbitrary clock phase
VEN en_drive 0 PWL(0 0 1u 0 1.001u {vdd} 31.03u {vdd} 31.031u 0 36u 0 36.001u {vdd})
REN en_drive en 1k

.control
save v(en) v(xmacro.fire) v(ready) v(clk) i(vdd) v(xmacro.d) v(xmacro.dref) v(xtal)
tran 2n 61.2u
set wr_singlescale
set wr_vecnames
let en = v(en)
let fire = v(xmacro.fire)
let i_vdd = i(vdd)
let d = v(xmacro.d)
let dref = v(xmacro.dref)
let xtal = v(xtal)
wrdata wake.txt en fire ready clk i_vdd d dref xtal
.endc
.end
