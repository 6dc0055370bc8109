* Iriwake: wake-up, running clock, disable at an arbitrary phase and re-enable, 100 ohm and 30 pF
.include benches/macro_fixture.spice
.param rs=100 cshunt=30p

* supplies and enable
VDD vdd 0 {vdd}
VIO vio 0 {vdd}
VEN en_drive 0 PWL(0 0 1u 0 1.001u {vdd} 21.03u {vdd} 21.031u 0 26u 0 26.001u {vdd})
REN en_drive en 1k

.control
save v(en) v(xmacro.fire) v(ready) v(clk) i(vdd) v(xmacro.d) v(xmacro.dref) v(xtal)
tran 2n 44u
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
