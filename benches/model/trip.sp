* Iriwake model parameters: supply trip thresholds on a slow supply sweep, EN following the supply
.include @HEADER@
.include @CELLS@
@CORE@
.include @ROOT@/benches/model/core.spice
.param cshunt=@CSHUNT@
VEN en_drive vdd 0
* the supply starts at 1.3 V, where the reference runs, and sweeps 20 mV/us up and down
.param top={max(vdd, 1.8)}
VSUPPLY vdd_sweep 0 PWL(0 0 1u 1.3 4u 1.3 {4u + (top - 1.3) / 20k} {top} {6u + (top - 1.3) / 20k} {top} {6u + (top - 1.3) / 10k} 1.3)
RSUPPLY vdd_sweep vdd 1

.control
save v(vdd) v(@STARTUP@ok_b)
tran 5n 80u 0 25n
let supply = v(vdd)
let ok_b = v(@STARTUP@ok_b)
set wr_singlescale
wrdata trip.txt supply ok_b
.endc
.end
