* Iriwake: power-down supply current, enable low, averaged over a transient
.include spice/iriwake.spice
.include spice/iw_core.spice
.include spice/iw_qualifier.spice
.include spice/iw_resonator.spice

* supplies, IREF with its compliance at VDD on its own source
VDD vdd 0 {vdd}
VIO vio 0 {vdd}
BIREF vio iref I=10u*(1-exp(-max(v(vio)-v(iref),0)/0.05))
VEN en_drive 0 0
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
save i(vdd)
tran 10n 10u
meas tran supply avg i(vdd) from=5u to=10u
let idd_ua = -1e6 * supply
echo "idd_ua = $&idd_ua"
.endc
.end
