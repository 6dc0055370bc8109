iw_startup enable sequence: EN rise, fall, quick re-enable, long power-down

* supply and enable
Vdd vdd 0 {vdd}
Ven en_source 0 pwl(0 0 2u 0 2.001u {vdd} 10u {vdd} 10.001u 0 10.5u 0 10.501u {vdd} 20u {vdd} 20.001u 0)
Ren en_source en 1k

* NB from an ideal 10 uA into the iw_bias diode, on while ENA is high
Vbias bias_supply 0 {vdd}
Bnb bias_supply nb i=10u*(0.5+0.5*tanh((v(ena)-{vdd}/2)/0.05))
Bnb_off nb 0 i=v(nb)/1k*(0.5-0.5*tanh((v(ena)-{vdd}/2)/0.05))
XMB nb nb 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* device under test
Xdut vdd 0 en nb fire iptat ena xtal iw_startup

* the pin: a bench copy of one amplifier unit at half its current, so it settles a little above
* the interlock's replica level
XMX vdd vdd xtal 0 sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
IX xtal 0 5u
CX xtal 0 30p

* loads: limiter input diode, FIRE wiring, ENA fan-out
Viptat iptat iptat_load 0
XML iptat_load iptat_load 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cfire fire 0 50f
Cena ena 0 100f
XG1 0 ena 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2 0 ena 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG3 0 ena 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG4 vdd ena vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG5 vdd ena vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG6 vdd ena vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.option method=gear

.control
save v(vdd) v(en) v(ena) v(fire) i(vdd) i(viptat)
tran 2n 40u

* logic levels, sample steps and window sums
let half = v(vdd)/2
let en_high = v(en) gt half
let fire_high = v(fire) gt half
let ena_high = v(ena) gt half
let points = length(time)
let step = time[1,points-1] - time[0,points-2]
let later = time[1,points-1]
let idd = -i(vdd)
let iptat = i(viptat)

* first sample past each edge, after a start time
let t_en1 = vecmin(time + (1 - en_high*(time gt 1u)))
let t_fire1 = vecmin(time + (1 - fire_high*(time gt 1u)))
let t_en2 = vecmin(time + (1 - en_high*(time gt 10.3u)))
let t_fire2 = vecmin(time + (1 - fire_high*(time gt 10.3u)))
let t_off1 = vecmin(time + (1 - (1 - en_high)*(time gt 7u)))
let t_fire_off1 = vecmin(time + (1 - (1 - fire_high)*(time gt 7u)))
let t_off2 = vecmin(time + (1 - (1 - en_high)*(time gt 15u)))
let t_ena_off = vecmin(time + (1 - (1 - ena_high)*(time gt 15u)))

* FIRE rising edges in each enable period and in the power-down
let rising = fire_high[1,points-1] * (1 - fire_high[0,points-2])
let fire_edges = mean(rising * (later lt 10.3u)) * length(rising)
let fire_edges_reenable = mean(rising * (later gt 10.3u) * (later lt 20.3u)) * length(rising)
let fire_edges_off = mean(rising * (later gt 20.3u)) * length(rising)

* running and power-down currents, time-weighted
let run_window = step * (later gt 8u) * (later lt 9.5u)
let off_window = step * (later gt 35u)
let iptat_ua = 1e6 * mean(iptat[1,points-1] * run_window) / mean(run_window)
let idd_ua = 1e6 * mean(idd[1,points-1] * run_window) / mean(run_window)
let idd_own_ua = idd_ua - iptat_ua
let idd_off_ua = 1e6 * mean(idd[1,points-1] * off_window) / mean(off_window)

let t_fire_us = (t_fire1 - t_en1)*1e6
let t_fire_reenable_us = (t_fire2 - t_en2)*1e6
let fire_fall_ns = (t_fire_off1 - t_off1)*1e9
let ena_hold_us = (t_ena_off - t_off2)*1e6
let ena_min_reenable_v = vecmin(v(ena) + 10*((time lt 9.9u) + (time gt 11u)))

echo "t_fire_us = $&t_fire_us"
echo "t_fire_reenable_us = $&t_fire_reenable_us"
echo "fire_fall_ns = $&fire_fall_ns"
echo "fire_edges = $&fire_edges"
echo "fire_edges_reenable = $&fire_edges_reenable"
echo "fire_edges_off = $&fire_edges_off"
echo "ena_hold_us = $&ena_hold_us"
echo "ena_min_reenable_v = $&ena_min_reenable_v"
echo "iptat_ua = $&iptat_ua"
echo "idd_ua = $&idd_ua"
echo "idd_own_ua = $&idd_own_ua"
echo "idd_off_ua = $&idd_off_ua"
.endc
.end
