* Iriwake model parameters: enable on a settled supply with the bench resonator on XTAL, for its
* motional current after the pin's step at FIRE
.include @HEADER@
.include @CELLS@
@CORE@
.include @ROOT@/benches/model/core.spice
.param cshunt=@CSHUNT@
.options klu
VDD vdd 0 {vdd}
VEN en_drive 0 PWL(0 0 1u 0 1.001u {vdd})

* the bench resonator's motional branch beside the shunt, its current sensed at the ground end
LMOTIONAL xtal motional_a @L@
CMOTIONAL motional_a motional_b @C@
RMOTIONAL motional_b motional_sense @RS@
VMOTIONAL motional_sense 0 0

.control
save v(en) v(fire) i(vmotional)
tran 2n 12u 0 2n
let en_level = v(en)
let fire_level = v(fire)
let motional = i(vmotional)
set wr_singlescale
wrdata ring.txt en_level fire_level motional
.endc
.end
