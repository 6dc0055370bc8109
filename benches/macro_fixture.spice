* Iriwake macro with its bench resonator, IREF source and CLK and READY loads
.include spice/iriwake.spice
.include spice/iw_core.spice
.include spice/iw_qualifier.spice
.include spice/iw_resonator.spice

* IREF with its compliance at the bench supply vio
BIREF vio iref I=10u*(1-exp(-max(v(vio)-v(iref),0)/0.05))

* macro and resonator, current taken into the whole model
Xmacro vdd 0 xtal en iref clk ready iriwake
VXRES xtal xres 0
Xres xres 0 iw_resonator rs={rs} cshunt={cshunt}

* CLK and READY loads
XLOADCLK clk 0 0 vdd vdd clk_load sky130_fd_sc_hd__inv_1
XLOADREADY ready 0 0 vdd vdd ready_load sky130_fd_sc_hd__inv_1
CCLK clk 0 0.1p
CREADY ready 0 0.1p
