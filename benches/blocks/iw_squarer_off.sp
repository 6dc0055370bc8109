iw_squarer with EN low, CLKRAW level and supply current

.param dc_level={vdd-0.45}

* bias from its own supply, left running
Vbias bias_supply 0 {vdd}
Ibias bias_supply nb 10u
XMdiode nb nb 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* inputs, D still carrying a 100 mV sine
Vd dsource 0 SIN({dc_level} 0.1 4meg)
Rd dsource d 1.8k
Vref refsource 0 {dc_level}
Rref refsource dref 36k
Ven en_drive 0 0
Ren en_drive en 1k
Vready ready_drive 0 0
Rready ready_drive ready 1k

* squarer and its load
Vsupply supply 0 {vdd}
Xdut supply 0 d dref en nb ready clkraw iw_squarer
XMload_n load_out clkraw 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.17 as=0.17 pd=1.82 ps=1.82
XMload_p load_out clkraw supply supply sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 nf=1 ad=0.26 as=0.26 pd=2.52 ps=2.52
Cload clkraw 0 20f

.control
tran 0.5n 2.5u
meas tran supply_avg avg i(vsupply) from=0.5u to=2.5u
meas tran clkraw_max max v(clkraw) from=0.5u to=2.5u
let idd_ua = -1e6 * supply_avg
let clkraw_mv = 1000 * clkraw_max
echo "idd_ua = $&idd_ua"
echo "clkraw_mv = $&clkraw_mv"
.endc
.end
