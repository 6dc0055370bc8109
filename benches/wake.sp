* Iriwake: wake-up, running clock, disable at an arbitrary phase and re-enable, 100 ohm and 30 pF
.include spice/iriwake.spice
.include spice/iw_core.spice
.include spice/iw_qualifier.spice
.include spice/iw_resonator.spice

* supplies, IREF with its compliance at VDD
VDD vdd 0 {vdd}
VIO vio 0 {vdd}
BIREF vio iref I=10u*(1-exp(-max(v(vio)-v(iref),0)/0.05))

* enable at 1 us, off at 21.03 us, on again at 26 us, 1 ns edges through 1 kohm
VEN en_drive 0 PWL(0 0 1u 0 1.001u {vdd} 21.03u {vdd} 21.031u 0 26u 0 26.001u {vdd})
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
