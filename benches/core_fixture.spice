* Iriwake core enabled from a settled supply, with the squarer as its load on D and DREF
.include spice/iw_core.spice
.include benches/core_settled.spice

* supplies, IREF with its compliance at VDD, enable
VDD vdd 0 {vdd}
VIO vio 0 {vdd}
BIREF vio iref I=10u*(1-exp(-max(v(vio)-v(iref),0)/0.05))
VEN en_drive 0 {vdd}
REN en_drive en 1k

* core and squarer
Xcore vdd 0 xtal iref en d dref nb ena fire iw_core
Xsquarer vdd 0 d dref ena nb 0 clkraw iw_squarer
CCLKRAW clkraw 0 20f

* the squarer's latch on one side: D and DREF sit within its hysteresis at the operating point
.nodeset v(clkraw)={vdd} v(xsquarer.gate_out)=0 v(xsquarer.stage)={vdd}
