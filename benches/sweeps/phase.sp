* Iriwake: EN falls at a chosen point of one clock period after READY, 100 ohm and 30 pF
.include benches/macro_fixture.spice
.param rs=100 cshunt=30p

* The fall is placed from the lock bench's CLKRAW edge and period. The run goes on 5 us, past
* the delayed enable's fall, so that the whole power-down is seen.
.param fall=20.5u
.csparam tstop={fall + 5u}

* supplies and enable
VDD vdd 0 {vdd}
VIO vio 0 {vdd}
VEN en_drive 0 PWL(0 0 1u 0 1.001u {vdd} {fall} {vdd} {fall + 1n} 0)
REN en_drive en 1k

.control
save v(en) v(xmacro.ena) v(ready) v(clk) v(xmacro.clkraw)
tran 2n $&tstop
set wr_singlescale
set wr_vecnames
let en = v(en)
let ena = v(xmacro.ena)
let clkraw = v(xmacro.clkraw)
wrdata phase.txt en ena ready clk clkraw
.endc
.end
