* Iriwake: peak current into the resonator, 50 ohm, from enable until 5 us after enable falls
.include benches/macro_fixture.spice
.param rs=50 cshunt=30p
.options klu

* supplies and enable
VDD vdd 0 {vdd}
VIO vio 0 {vdd}
VEN en_drive 0 PWL(0 0 1u 0 1.001u {vdd} 20.01u {vdd} 20.011u 0)
REN en_drive en 1k

.control
save i(vxres) v(xmacro.fire) v(vdd)
tran 2n 25.01u
meas tran top max i(vxres) from=1u to=25.01u
meas tran bottom min i(vxres) from=1u to=25.01u
meas tran fire_level max v(xmacro.fire) from=1u to=20.01u
meas tran t_fire when v(xmacro.fire)=0.9 rise=1
let i_peak_ua = 1e6 * max(abs(top), abs(bottom))
* a run that never fires has no running oscillator to measure
if fire_level gt 0.7 * v(vdd)[0]
  echo "i_peak_ua = $&i_peak_ua"
else
  echo "drive: FIRE never rose while EN was high, no figure"
end
.endc
.end
