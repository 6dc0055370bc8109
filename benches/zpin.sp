* Iriwake core: real part of the pin impedance at 4 MHz after enable and FIRE, 30 pF shunt
.include benches/core_fixture.spice

CSH xtal 0 30p
IAC 0 xtal dc 0 ac 1

* bench copies of RLS and of the limiter's IPTAT diode, to read the tail and its input current
XRCOPY rcopy 0 0 sky130_fd_pr__res_high_po W=1.41 L=12
VRCOPY rcopy 0 1
XMCOPY dcopy dcopy 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
VDCOPY dcopy 0 0.7

.control
op
let rls = 1 / abs(i(vrcopy))
let tail = (v(xcore.xlimiter.t0) - v(xcore.xlimiter.t)) / rls
let fired = v(fire) gt 0.7 * v(vdd)
* FIRE high already needs the interlock latched; the latch and the tail switch are checked too,
* since a transient operating point can leave a latch anywhere
let settled = v(xcore.xstartup.armed) gt 0.7 * v(vdd) and v(xcore.xlimiter.pg) lt 0.3 * v(vdd)
let iptat_volts = v(xcore.iptat)
print v(fire) v(ena) v(xtal) v(d) v(dref) v(xcore.xlimiter.nt) v(xcore.xlimiter.s) tail iptat_volts
* vectors die with their plot, so the first operating point is kept in variables
set tail_value = $&tail
set fired_value = $&fired
set settled_value = $&settled

* IPTAT from the copy of its diode at the same voltage; the tail mirror is ten diodes
alter vdcopy dc = $&iptat_volts
op
let iptat = abs(i(vdcopy))
let ratio = $tail_value / (10 * iptat)
print iptat ratio
* an operating point in the reference's zero state has neither IPTAT nor a tail; the bench
* copies draw mismatch of their own, so the ratio is only held above one half
let tail_on = ratio gt 0.5 and iptat gt 3e-6
set tail_on_value = $&tail_on
ac lin 1 4e6 4e6
let re_ohm = real(v(xtal))
if $fired_value
  if $tail_on_value
    if $settled_value
      echo "re_ohm = $&re_ohm"
    else
      echo "zpin: the interlock is not latched or the tail switch is off, no figure"
    end
  else
    echo "zpin: the tail is not fired (under half of ten times IPTAT), no figure"
  end
else
  echo "zpin: FIRE is low at the operating point, no figure"
end
.endc
.end
