* Iriwake core and squarer for the model's parameter runs; each deck gives the supply
VIO vio 0 {vdd}
BIREF vio iref I=10u*(1-exp(-max(v(vio)-v(iref),0)/0.05))
REN en_drive en 1k
Xcore vdd 0 xtal iref en d dref nb ena fire iw_core
Xsquarer vdd 0 d dref ena nb 0 clkraw iw_squarer
CCLKRAW clkraw 0 20f
CSH xtal 0 {cshunt}
