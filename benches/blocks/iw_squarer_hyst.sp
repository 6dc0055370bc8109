iw_squarer hysteresis and offset, slow triangle of D with READY low then high

.param dc_level={vdd-0.45} swing=0.05 ramp=20u

* supplies and bias
Vsupply vdd 0 {vdd}
Vground vss 0 0
Ibias vdd nb 10u
XMdiode nb nb vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* inputs through their source impedances
Vd dsource 0 PWL(0 {dc_level-swing} 1u {dc_level-swing} {1u+ramp} {dc_level+swing}
+ {1u+2*ramp} {dc_level-swing} {1u+3*ramp} {dc_level+swing} {1u+4*ramp} {dc_level-swing})
Rd dsource d 1.8k
Vref refsource 0 {dc_level}
Rref refsource dref 36k
Ven en_drive 0 {vdd}
Ren en_drive en 1k
Vready ready_drive 0 PWL(0 0 {1u+2*ramp} 0 {1u+2*ramp+5n} {vdd})
Rready ready_drive ready 1k

* squarer, loaded by one inv_1 input and wiring
Xdut vdd vss d dref en nb ready clkraw iw_squarer
XMload_n load_out clkraw vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.17 as=0.17 pd=1.82 ps=1.82
XMload_p load_out clkraw vdd vdd sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 nf=1 ad=0.26 as=0.26 pd=2.52 ps=2.52
Cload clkraw 0 20f

.control
set wr_singlescale
tran 10n 81u
let threshold = 0.5 * v(vdd)[0]
let difference = v(d) - v(dref)

* READY low: first up and down sweep
meas tran t_wide_up when v(clkraw)=$&threshold rise=1
meas tran t_wide_down when v(clkraw)=$&threshold fall=1
* READY high: second sweep
meas tran t_narrow_up when v(clkraw)=$&threshold rise=2
meas tran t_narrow_down when v(clkraw)=$&threshold fall=2
meas tran wide_up find difference at=t_wide_up
meas tran wide_down find difference at=t_wide_down
meas tran narrow_up find difference at=t_narrow_up
meas tran narrow_down find difference at=t_narrow_down

let hyst_wide_mv = 1000 * (wide_up - wide_down)
let hyst_narrow_mv = 1000 * (narrow_up - narrow_down)
let offset_wide_mv = 500 * (wide_up + wide_down)
let offset_mv = 500 * (narrow_up + narrow_down)
echo "hyst_wide_mv = $&hyst_wide_mv"
echo "hyst_narrow_mv = $&hyst_narrow_mv"
echo "offset_wide_mv = $&offset_wide_mv"
echo "offset_mv = $&offset_mv"
.endc
.end
