* Iriwake: peak current into the resonator, 50 ohm, from enable until 5 us after enable falls
.include spice/iriwake.spice
.include spice/iw_core.spice
.include spice/iw_qualifier.spice
.include spice/iw_resonator.spice
.param cshunt=30p

* supplies, IREF with its compliance at VDD
VDD vdd 0 {vdd}
VIO vio 0 {vdd}
BIREF vio iref I=10u*(1-exp(-max(v(vio)-v(iref),0)/0.05))

* enable at 1 us, off at 20.01 us
VEN en_drive 0 PWL(0 0 1u 0 1.001u {vdd} 20.01u {vdd} 20.011u 0)
REN en_drive en 1k

* macro and resonator, current taken into the whole model
Xmacro vdd 0 xtal en iref clk ready iriwake
VXRES xtal xres 0
Xres xres 0 iw_resonator rs=50 cshunt={cshunt}

* CLK and READY loads
XLOADCLK clk 0 0 vdd vdd clk_load sky130_fd_sc_hd__inv_1
XLOADREADY ready 0 0 vdd vdd ready_load sky130_fd_sc_hd__inv_1
CCLK clk 0 0.1p
CREADY ready 0 0.1p

.control
save i(vxres)
tran 2n 25.01u
meas tran top max i(vxres) from=1u to=25.01u
meas tran bottom min i(vxres) from=1u to=25.01u
let i_peak_ua = 1e6 * max(abs(top), abs(bottom))
echo "i_peak_ua = $&i_peak_ua"
.endc
.end
