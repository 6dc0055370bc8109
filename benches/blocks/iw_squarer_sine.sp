iw_squarer duty cycle, delay and current with a 4 MHz sine on D

.param dc_level={vdd-0.45} freq=4meg

* one squarer with its own sources and load
.subckt channel supply nb clkraw amp=0.1 ready=1
Vd dsource 0 SIN({dc_level} {amp} {freq})
Rd dsource d 1.8k
Vref refsource 0 {dc_level}
Rref refsource dref 36k
Ven en_drive 0 PWL(0 0 100n 0 101n {vdd})
Ren en_drive en 1k
Vready ready_drive 0 {ready*vdd}
Rready ready_drive ready 1k
Xdut supply 0 d dref en nb ready clkraw iw_squarer
XMload_n load_out clkraw 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.17 as=0.17 pd=1.82 ps=1.82
XMload_p load_out clkraw supply supply sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 nf=1 ad=0.26 as=0.26 pd=2.52 ps=2.52
Cload clkraw 0 20f
.ends

* bias from its own supply
Vbias bias_supply 0 {vdd}
Ibias bias_supply nb 10u
XMdiode nb nb 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* READY high: 10, 50, 100 and 200 mV
Vs10 s10 0 {vdd}
Xc10 s10 nb clk10 channel amp=0.01
Vs50 s50 0 {vdd}
Xc50 s50 nb clk50 channel amp=0.05
Vs100 s100 0 {vdd}
Xc100 s100 nb clk100 channel amp=0.1
Vs200 s200 0 {vdd}
Xc200 s200 nb clk200 channel amp=0.2

* READY low: 10 and 50 mV
Vw10 w10 0 {vdd}
Xw10 w10 nb clkw10 channel amp=0.01 ready=0
Vw50 w50 0 {vdd}
Xw50 w50 nb clkw50 channel amp=0.05 ready=0

.control
set wr_singlescale
tran 0.1n 3.0625u 0 0.2n
let half = 0.5 * v(s100)[0]

* duty over 8 whole periods from 1.0625 us, a crest of D
meas tran high_10 avg v(clk10) from=1.0625u to=3.0625u
meas tran high_50 avg v(clk50) from=1.0625u to=3.0625u
meas tran high_100 avg v(clk100) from=1.0625u to=3.0625u
meas tran high_200 avg v(clk200) from=1.0625u to=3.0625u
meas tran high_wide_10 avg v(clkw10) from=1.0625u to=3.0625u
meas tran high_wide_50 avg v(clkw50) from=1.0625u to=3.0625u
let duty_pct = 50 * high_100 / half
let duty_10mv_pct = 50 * high_10 / half
let duty_50mv_pct = 50 * high_50 / half
let duty_200mv_pct = 50 * high_200 / half
let duty_wide_10mv_pct = 50 * high_wide_10 / half
let duty_wide_50mv_pct = 50 * high_wide_50 / half

* delay from D crossing DREF to CLKRAW crossing half supply
let input_50 = v(xc50.d) - v(xc50.dref)
let input_100 = v(xc100.d) - v(xc100.dref)
let input_200 = v(xc200.d) - v(xc200.dref)
meas tran rise_50 trig input_50 val=0 td=1.0625u rise=1 targ v(clk50) val=$&half td=1.0625u rise=1
meas tran fall_50 trig input_50 val=0 td=1.0625u fall=1 targ v(clk50) val=$&half td=1.0625u fall=1
meas tran rise_100 trig input_100 val=0 td=1.0625u rise=1 targ v(clk100) val=$&half td=1.0625u rise=1
meas tran fall_100 trig input_100 val=0 td=1.0625u fall=1 targ v(clk100) val=$&half td=1.0625u fall=1
meas tran rise_200 trig input_200 val=0 td=1.0625u rise=1 targ v(clk200) val=$&half td=1.0625u rise=1
meas tran fall_200 trig input_200 val=0 td=1.0625u fall=1 targ v(clk200) val=$&half td=1.0625u fall=1
let delay_ns = 1e9 * max(rise_100, fall_100)
let delay_skew_ns = 1e9 * (rise_100 - fall_100)
let delay_50mv_ns = 1e9 * max(rise_50, fall_50)
let delay_200mv_ns = 1e9 * max(rise_200, fall_200)

* supply current of the 100 mV squarer, bias branch excluded
meas tran supply_100 avg i(vs100) from=1.0625u to=3.0625u
let idd_ua = -1e6 * supply_100

echo "duty_pct = $&duty_pct"
echo "duty_10mv_pct = $&duty_10mv_pct"
echo "duty_50mv_pct = $&duty_50mv_pct"
echo "duty_200mv_pct = $&duty_200mv_pct"
echo "duty_wide_10mv_pct = $&duty_wide_10mv_pct"
echo "duty_wide_50mv_pct = $&duty_wide_50mv_pct"
echo "delay_ns = $&delay_ns"
echo "delay_skew_ns = $&delay_skew_ns"
echo "delay_50mv_ns = $&delay_50mv_ns"
echo "delay_200mv_ns = $&delay_200mv_ns"
echo "idd_ua = $&idd_ua"
.endc
.end
