* Iriwake: peak current into the resonator, 50 ohm, from enable until 5 us after enable falls
.include benches/macro_fixture.spice
.param rs=50 cshunt=30p

* supplies and enable
VDD vdd 0 {vdd}
VIO vio 0 {vdd}
VEN en_drive 0 PWL(0 0 1u 0 1.001u {vdd} 20.01u {vdd} 20.011u 0)
REN en_drive en 1k

.control
save i(vxres)
tran 2n 25.01u
meas tran top max i(vxres) from=1u to=25.01u
meas tran bottom min i(vxres) from=1u to=25.01u
let i_peak_ua = 1e6 * max(abs(top), abs(bottom))
echo "i_peak_ua = $&i_peak_ua"
.endc
.end
