* Iriwake core: 10 mV kick in series with the 30 pF shunt, resonator removed
.include benches/core_fixture.spice


* kick with a 1 ns edge, in series with the shunt
CSH xtal kick 30p
VKICK kick 0 PWL(0 0 0.5u 0 0.501u 10m)

.control
save v(xtal) v(fire) v(vdd) v(xcore.xstartup.armed)
tran 1n 2.6u
meas tran fire_level find v(fire) at=0.5u
meas tran armed_level find v(xcore.xstartup.armed) at=0.5u
meas tran supply find v(vdd) at=0.5u
meas tran before find v(xtal) at=0.499u
meas tran after max v(xtal) from=0.5u to=0.52u
meas tran top max v(xtal) from=1.5u to=2.5u
meas tran bottom min v(xtal) from=1.5u to=2.5u
let step = after - before
let worst = max(abs(top - before), abs(bottom - before))
* a residual under a nanovolt is below the solver's tolerance, so it is floored there
let worst = max(worst, 1e-9)
let residual_db = 20 * log10(worst / abs(step))
print step worst
if fire_level lt 0.7 * supply
  echo "kick: FIRE is low at the kick, no figure"
else
  if armed_level lt 0.7 * supply
    echo "kick: the interlock is not latched at the kick, no figure"
  else
    if step lt 7e-3
      echo "kick: the pin's own step is under 7 mV, no figure"
    else
      echo "residual_db = $&residual_db"
    end
  end
end
.endc
.end
