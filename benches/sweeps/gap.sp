* Iriwake: run to READY, EN low for a gap, re-enable, 100 ohm and 30 pF
.include benches/macro_fixture.spice
.param rs=100 cshunt=30p gap=1u

* The first enable leaves 20 us for READY and the disable lands at an arbitrary clock phase.
* The run ends 25.2 us after the re-enable, so that a wake-up at the limit still gives a figure.
.param fall=21.03u
.csparam tstop={fall + gap + 25.2u}

* supplies and enable
VDD vdd 0 {vdd}
VIO vio 0 {vdd}
VEN en_drive 0 PWL(0 0 1u 0 1.001u {vdd} {fall} {vdd} {fall + 1n} 0 {fall + gap} 0 {fall + gap + 1n} {vdd})
REN en_drive en 1k

.control
save v(en) v(xmacro.fire) v(xmacro.ena) v(ready) v(clk) v(xmacro.clkraw)
tran 2n $&tstop
set wr_singlescale
set wr_vecnames
let en = v(en)
let fire = v(xmacro.fire)
let ena = v(xmacro.ena)
let clkraw = v(xmacro.clkraw)
wrdata gap.txt en fire ena ready clk clkraw
.endc
.end
