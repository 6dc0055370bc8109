* Iriwake: power-down supply current after a run, averaged over a transient once the disable has ended
.include benches/macro_fixture.spice
.param rs=100 cshunt=30p

* supplies and enable: a run up to READY, then the power-down
VDD vdd 0 {vdd}
VIO vio 0 {vdd}
VEN en_drive 0 PWL(0 0 0.5u 0 0.501u {vdd} 26u {vdd} 26.001u 0)
REN en_drive en 1k

.control
save i(vdd) v(ready) v(xmacro.ena) v(vdd)
tran 10n 46u
meas tran ready_level max v(ready) from=0.5u to=26u
meas tran ena_level find v(xmacro.ena) at=36u
meas tran supply avg i(vdd) from=36u to=46u
let idd_ua = -1e6 * supply
let ran = ready_level gt 0.5 * v(vdd)[0]
let off = ena_level lt 0.1 * v(vdd)[0]
if ran
  if off
    echo "idd_ua = $&idd_ua"
  else
    echo "pd: ENA is still high 10 us after EN fell, no figure"
  end
else
  echo "pd: READY never rose before EN fell, so this is no power-down after a run; no figure"
end
.endc
.end
