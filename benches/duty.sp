* Iriwake: CLK duty cycle after clock-ready, 100 ohm and 30 pF
.include benches/macro_fixture.spice
.param rs=100 cshunt=30p
.csparam half={vdd/2}
.options klu

* supplies and enable
VDD vdd 0 {vdd}
VIO vio 0 {vdd}
VEN en_drive 0 PWL(0 0 0.5u 0 0.501u {vdd})
REN en_drive en 1k

.control
set wr_singlescale
set wr_vecnames
save v(ready) v(clk)
* the run stops 6 us after READY, which holds the 16 periods that are measured
stop when v(ready) > $&half
tran 5n 30u
let t_stop = time[length(time)-1]
if t_stop < 29.9u
  let t_end = t_stop + 6u
  delete all
  stop when time > $&t_end
  resume
end
wrdata duty.txt ready clk
.endc
.end
