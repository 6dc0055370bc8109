* Iriwake: CLK duty cycle after clock-ready, 100 ohm and 30 pF
.include spice/iriwake.spice
.include spice/iw_core.spice
.include spice/iw_qualifier.spice
.include spice/iw_resonator.spice

* supplies, IREF with its compliance at VDD
VDD vdd 0 {vdd}
VIO vio 0 {vdd}
BIREF vio iref I=10u*(1-exp(-max(v(vio)-v(iref),0)/0.05))
VEN en_drive 0 PWL(0 0 0.5u 0 0.501u {vdd})
REN en_drive en 1k

* macro and resonator
Xmacro vdd 0 xtal en iref clk ready iriwake
VXRES xtal xres 0
Xres xres 0 iw_resonator rs=100 cshunt=30p

* CLK and READY loads
XLOADCLK clk 0 0 vdd vdd clk_load sky130_fd_sc_hd__inv_1
XLOADREADY ready 0 0 vdd vdd ready_load sky130_fd_sc_hd__inv_1
CCLK clk 0 0.1p
CREADY ready 0 0.1p

.control
set wr_singlescale
set wr_vecnames
save v(ready) v(clk)
tran 1n 22u
wrdata duty.txt ready clk
.endc
.end
