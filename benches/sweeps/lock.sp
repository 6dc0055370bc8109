* Iriwake: run to READY and on for the clock edge that the disable-phase sweep locks to
.include benches/macro_fixture.spice
.param rs=100 cshunt=30p

* supplies and enable, as in the disable-phase deck up to its EN fall
VDD vdd 0 {vdd}
VIO vio 0 {vdd}
VEN en_drive 0 PWL(0 0 1u 0 1.001u {vdd})
REN en_drive en 1k

.control
save v(en) v(ready) v(xmacro.clkraw)
tran 2n 22u
set wr_singlescale
set wr_vecnames
let en = v(en)
let clkraw = v(xmacro.clkraw)
wrdata lock.txt en ready clkraw
.endc
.end
