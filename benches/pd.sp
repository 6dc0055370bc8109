* Iriwake: power-down supply current, enable low, averaged over a transient
.include benches/macro_fixture.spice
.param rs=100 cshunt=30p

* supplies and enable
VDD vdd 0 {vdd}
VIO vio 0 {vdd}
VEN en_drive 0 0
REN en_drive en 1k

.control
save i(vdd)
tran 10n 10u
meas tran supply avg i(vdd) from=5u to=10u
let idd_ua = -1e6 * supply
echo "idd_ua = $&idd_ua"
.endc
.end
