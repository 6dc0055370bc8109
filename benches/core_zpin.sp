* Iriwake core alone: real part of the pin impedance at 4 MHz after enable and FIRE, 30 pF shunt
.include spice/iw_core.spice
.include benches/core_settled.spice

* supplies, IREF with its compliance at VDD, enable
VDD vdd 0 {vdd}
VIO vio 0 {vdd}
BIREF vio iref I=10u*(1-exp(-max(v(vio)-v(iref),0)/0.05))
VEN en_drive 0 {vdd}
REN en_drive en 1k

* the core, with copies of the squarer's input pair as the load on D and DREF
Xcore vdd 0 xtal iref en d dref nb ena fire iw_core
XLOADD 0 d 0 0 sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XLOADDREF 0 dref 0 0 sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
CSH xtal 0 30p
IAC 0 xtal dc 0 ac 1

.control
op
let fired = v(fire) gt 0.7 * v(vdd)
* a transient operating point can leave a latch anywhere, so the interlock and the tail switch
* are checked as well
let settled = v(xcore.xstartup.armed) gt 0.7 * v(vdd) and v(xcore.xlimiter.pg) lt 0.3 * v(vdd)
set fired_value = $&fired
set settled_value = $&settled
ac lin 1 4e6 4e6
let re_ohm = real(v(xtal))
if $fired_value
  if $settled_value
    echo "re_ohm = $&re_ohm"
  else
    echo "core_zpin: the interlock is not latched or the tail switch is off, no figure"
  end
else
  echo "core_zpin: FIRE is low at the operating point, no figure"
end
.endc
.end
