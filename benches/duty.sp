* Iriwake: CLK duty cycle after clock-ready, 100 ohm and 30 pF
.include benches/macro_fixture.spice
.param rs=100 cshunt=30p

* supplies and enable
VDD vdd 0 {vdd}
VIO vio 0 {vdd}
VEN en_drive 0 PWL(0 0 0.5u 0 0.501u {vdd})
REN en_drive en 1k

.control
set wr_singlescale
set wr_vecnames
save v(ready) v(clk)
tran 1n 30u
wrdata duty.txt ready clk
.endc
.end
