* Iriwake core: pin impedance from 1 to 10 MHz after enable and FIRE, 30 pF shunt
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
let iptat_volts = v(xcore.iptat)
set tail_value = $&tail
set fired_value = $&fired
set xtal_value = $&v(xtal)

* IPTAT from the copy of its diode at the same voltage; the tail mirror is ten diodes
alter vdcopy dc = $&iptat_volts
op
let iptat = abs(i(vdcopy))
let ratio = $tail_value / (10 * iptat)
let tail_on = ratio gt 0.5 and iptat gt 3e-6
set tail_on_value = $&tail_on

* the curve is written only from a fired operating point with the tail on
ac lin 181 1e6 10e6
let re_ohm = real(v(xtal))
let im_ohm = imag(v(xtal))
meas ac re_4mhz find re_ohm at=4e6
meas ac re_min min re_ohm
if $fired_value
  if $tail_on_value
    set wr_singlescale
    set wr_vecnames
    wrdata zpin_curve.txt re_ohm im_ohm
    echo "re_ohm = $&re_4mhz"
    echo "re_min_ohm = $&re_min"
    echo "xtal_dc_v = $xtal_value"
  else
    echo "zpin_curve: the tail is not fired (under half of ten times IPTAT), no curve"
  end
else
  echo "zpin_curve: FIRE is low at the operating point, no curve"
end
.endc
.end
