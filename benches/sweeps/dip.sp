* Iriwake: a supply dip while running, 100 ohm and 30 pF
.include benches/macro_fixture.spice
.param rs=100 cshunt=30p depth=150m

* The dip starts at 20 us, once READY has risen, and lasts 2 us at its bottom with 100 ns edges.
* The host's logic supply dips with it. The run ends 25.2 us after the supply is back, so that a
* second wake-up at the limit still gives a figure.
.param dip=20u
.csparam tstop={dip + 2.2u + 25.2u}

* supplies and enable
VDD vdd 0 PWL(0 {vdd} {dip} {vdd} {dip + 0.1u} {vdd - depth} {dip + 2.1u} {vdd - depth} {dip + 2.2u} {vdd})
VIO vio 0 PWL(0 {vdd} {dip} {vdd} {dip + 0.1u} {vdd - depth} {dip + 2.1u} {vdd - depth} {dip + 2.2u} {vdd})
VEN en_drive 0 PWL(0 0 1u 0 1.001u {vdd} {dip} {vdd} {dip + 0.1u} {vdd - depth} {dip + 2.1u} {vdd - depth}
+ {dip + 2.2u} {vdd})
REN en_drive en 1k

.control
save v(vdd) v(xmacro.fire) v(ready) v(clk)
tran 2n $&tstop
set wr_singlescale
set wr_vecnames
let supply = v(vdd)
let fire = v(xmacro.fire)
wrdata dip.txt supply fire ready clk
.endc
.end
