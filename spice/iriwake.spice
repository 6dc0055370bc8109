* iriwake: the macro, core with squarer and qualifier
.subckt iriwake VDD VSS XTAL EN IREF CLK READY
xcore VDD VSS XTAL IREF EN D DREF NB ENA FIRE iw_core
xsquarer VDD VSS D DREF ENA NB READY CLKRAW iw_squarer
xqualifier VDD VSS CLKRAW EN FIRE CLK READY iw_qualifier
.ends
