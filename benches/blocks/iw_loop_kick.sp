* amplifier and limiter with bias: 10 mV kick in series with the 30 pF shunt, no resonator
VDD vdd 0 {vdd}
VEN ena 0 {vdd}
VFIRE fire 0 {vdd}
IREF vdd iref 10u
* bench stand-in for the start-up control's PTAT current
BIPT vdd iptat I=10u*(temper+273.15)/300.15
Xbias vdd 0 iref ena nb pb iw_bias
Xamp vdd 0 xtal g d dref nb ena iw_amp
Xlim vdd 0 d dref g fire iptat ena nb iw_limiter
CSH xtal kick 30p
VKICK kick 0 PWL(0 0 0.5u 0 0.501u 10m)
.control
tran 1n 3u
meas tran before find v(xtal) at=0.499u
meas tran after max v(xtal) from=0.5u to=0.51u
meas tran top max v(xtal) from=1.5u to=2.5u
meas tran bottom min v(xtal) from=1.5u to=2.5u
let step = after - before
let worst = max(abs(top - before), abs(bottom - before))
* below a nanovolt the residual is under the solver tolerance, so it is floored there
let worst = max(worst, 1e-9)
print step worst
print v(xtal)[100] v(xtal)[400] v(xtal)[800]
wrdata kick.txt v(xtal)
let db = 20*log10(worst/abs(step))
echo "residual_db = $&db"
.endc
.end
