* Iriwake model parameters: limiter transfer from D - DREF to G, D driven from a copy of DREF
.include @HEADER@
.include @CELLS@
@CORE@
.include @ROOT@/benches/model/core.spice
.param cshunt=@CSHUNT@
VDD vdd 0 {vdd}
VEN en_drive 0 {vdd}

* a slow ramp after the operating point, where FIRE is high: a DC sweep of the whole core
* takes minutes to converge point by point
EDREF dref_copy 0 dref 0 1
VDRIVE d dref_copy PWL(0 0 0.5u 0 1u -0.3 4u 0.3)

.control
op
let fired = v(fire) gt 0.7 * v(vdd)
echo "fired = $&fired"
tran 5n 4u 0 10n
let drive = v(d) - v(dref_copy)
let g = v(xcore.g)
set wr_singlescale
wrdata limiter.txt drive g
.endc
.end
