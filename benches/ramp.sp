* Iriwake: wake-up from 1 us and 20 us supply ramps, enable held high, 100 ohm and 30 pF
.include spice/iriwake.spice
.include spice/iw_core.spice
.include spice/iw_qualifier.spice
.include spice/iw_resonator.spice
.param tramp=1u

* every supply ramps from 0 V, EN follows through 1 kohm
VDD vdd 0 PWL(0 0 0.2u 0 {0.2u + tramp} {vdd})
VIO vio 0 PWL(0 0 0.2u 0 {0.2u + tramp} {vdd})
BIREF vio iref I=10u*(1-exp(-max(v(vio)-v(iref),0)/0.05))
REN vio en 1k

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
save v(vdd) v(ready)
tran 2n 24u
let supply = v(vdd)
wrdata ramp1.txt supply ready
alterparam tramp=20u
reset
tran 2n 44u
let supply = v(vdd)
wrdata ramp20.txt supply ready
.endc
.end
