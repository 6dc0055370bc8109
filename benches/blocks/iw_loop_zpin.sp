* amplifier and limiter with bias: pin impedance at 4 MHz, 30 pF shunt
VDD vdd 0 {vdd}
VEN ena 0 {vdd}
VFIRE fire 0 {vdd}
IREF vdd iref 10u
* bench stand-in for the start-up control's PTAT current
BIPT vdd iptat I=10u*(temper+273.15)/300.15
Xbias vdd 0 iref ena nb pb iw_bias
Xamp vdd 0 xtal g d dref nb ena iw_amp
Xlim vdd 0 d dref g fire iptat ena nb iw_limiter
CSH xtal 0 30p
IAC 0 xtal dc 0 ac 1
.control
op
print v(xamp.xr) v(xlim.nt) v(xtal) v(g) v(d) v(dref) v(xlim.s) v(xlim.t) v(iptat) v(nb)
print @m.xamp.xmir.msky130_fd_pr__nfet_01v8[id] @m.xamp.xm3r.msky130_fd_pr__nfet_01v8[gm] @m.xamp.xm3r.msky130_fd_pr__nfet_01v8[gmbs] @m.xamp.xm3r.msky130_fd_pr__nfet_01v8[id]
print @m.xlim.xmt2.msky130_fd_pr__nfet_01v8[id] @m.xlim.xma.msky130_fd_pr__nfet_01v8[gm] @m.xlim.xmns.msky130_fd_pr__nfet_01v8[id]
ac lin 5 2e6 6e6
print vr(xtal) vi(xtal) vr(d) vi(d) vr(g) vi(g)
meas ac re_ohm find vr(xtal) at=4e6
.endc
.end
