qualifier in d_cosim: wake, disable inside a CLKRAW high phase, re-enable
.include spice/iw_qualifier.spice

.param en_phase_ns=20
.param en_phase={en_phase_ns}
.param t_steady=6.1u
.param t_off={t_steady + 40*250n + 1n + en_phase*1n}
.param t_on2={t_off + 2u}
.param t_fire2=20u

* supply
VDD vdd 0 {vdd}

* CLKRAW: chatter before FIRE, a slow and irregular burst, then 4 MHz
VBURST burst 0 pwl(0 0
+ 2.0u 0 2.002u {vdd} 2.3u {vdd} 2.302u 0
+ 4.4u 0 4.402u {vdd} 4.7u {vdd} 4.702u 0
+ 4.95u 0 4.952u {vdd} 4.97u {vdd} 4.972u 0
+ 5.2u 0 5.202u {vdd} 5.42u {vdd} 5.422u 0
+ 5.6u 0 5.602u {vdd} 5.75u {vdd} 5.752u 0
+ 5.9u 0 5.902u {vdd} 5.96u {vdd} 5.962u 0)
VSTEADY raw_src burst pulse(0 {vdd} {t_steady} 2n 2n 123n 250n)
RRAW raw_src clkraw 1k

* enable and FIRE
VEN en_src 0 pwl(0 0 0.5u 0 0.502u {vdd} {t_off} {vdd} {t_off+2n} 0 {t_on2} 0 {t_on2+2n} {vdd})
VFIRE fire_src 0 pwl(0 0 4u 0 4.002u {vdd} {t_off} {vdd} {t_off+2n} 0 {t_fire2} 0 {t_fire2+2n} {vdd})
REN en_src en 1k
RFIRE fire_src fire 1k

XDUT vdd 0 clkraw en fire clk ready iw_qualifier

* next stage
XLOADCLK clk 0 0 vdd vdd clk_b sky130_fd_sc_hd__inv_1
XLOADREADY ready 0 0 vdd vdd ready_b sky130_fd_sc_hd__inv_1
CCLK clk 0 0.1p
CREADY ready 0 0.1p
CCLKB clk_b 0 2f
CREADYB ready_b 0 2f

.control
save v(clkraw) v(en) v(fire) v(clk) v(ready) v(vdd)
tran 0.2n 30u
let vh = 0.5*v(vdd)[0]
let n = length(time)

* edge flags between samples
let clk_hi = v(clk) gt vh
let raw_hi = v(clkraw) gt vh
let clk_rise = clk_hi[1,n-1] gt clk_hi[0,n-2]
let clk_fall = clk_hi[0,n-2] gt clk_hi[1,n-1]
let raw_rise = raw_hi[1,n-1] gt raw_hi[0,n-2]
let t_edge = time[1,n-1]

* first enable
meas tran t_fire1 when v(fire)=vh rise=1
meas tran t_ready1 when v(ready)=vh rise=1
meas tran t_en_off when v(en)=vh fall=1
meas tran t_ready_off when v(ready)=vh fall=1
let t_ready_us = (t_ready1 - t_fire1)/1u
echo "t_ready_us = $&t_ready_us"
let win = (t_edge lt t_ready1 - 5n)
let clk_edges_early = mean(clk_rise*win)*length(win)
echo "clk_edges_before_ready = $&clk_edges_early"
let win = (t_edge gt t_fire1) and (t_edge lt t_ready1 + 5n)
let raw_edges = mean(raw_rise*win)*length(win)
echo "raw_edges_to_ready = $&raw_edges"
let t_to = t_ready1 - 5n
meas tran clk_max_before max v(clk) from=0 to=$&t_to
let clk_low_before = clk_max_before lt 0.1*vh
echo "clk_low_before_release = $&clk_low_before"
let t_close_ns = (t_ready_off - t_en_off)/1n
echo "t_close_ns = $&t_close_ns"
let t_td = t_ready1 - 10n
meas tran t_raw_first when v(clkraw)=vh rise=1 td=$&t_td
let clk_delay_ns = (t_ready1 - t_raw_first)/1n
echo "clk_delay_ns = $&clk_delay_ns"

* second enable
meas tran t_fire2 when v(fire)=vh rise=2
meas tran t_ready2 when v(ready)=vh rise=2
let t_ready_us = (t_ready2 - t_fire2)/1u
echo "t_ready_us = $&t_ready_us"
let win = (t_edge gt t_ready_off + 5n) and (t_edge lt t_ready2 - 5n)
let clk_edges_closed = mean(clk_rise*win)*length(win)
echo "clk_edges_while_closed = $&clk_edges_closed"
let win = (t_edge gt t_fire2) and (t_edge lt t_ready2 + 5n)
let raw_edges = mean(raw_rise*win)*length(win)
echo "raw_edges_to_ready = $&raw_edges"
let t_from = t_ready_off + 1n
let t_to = t_ready2 - 5n
meas tran clk_max_closed max v(clk) from=$&t_from to=$&t_to
let clk_low_closed = clk_max_closed lt 0.1*vh
echo "clk_low_while_closed = $&clk_low_closed"

* narrowest CLK phase
let rises = mean(clk_rise)*length(clk_rise)
let falls = mean(clk_fall)*length(clk_fall)
let min_pulse = 1
let k = 1
while k le falls
  meas tran t_up when v(clk)=vh rise=$&k
  meas tran t_down when v(clk)=vh fall=$&k
  let width = t_down - t_up
  if width lt min_pulse
    let min_pulse = width
  end
  if k lt rises
    let k_next = k + 1
    meas tran t_up when v(clk)=vh rise=$&k_next
    let width = t_up - t_down
    if width lt min_pulse
      let min_pulse = width
    end
  end
  let k = k + 1
end
let min_pulse_ns = min_pulse/1n
echo "clk_pulses = $&falls"
echo "min_pulse_ns = $&min_pulse_ns"
.endc
.end
