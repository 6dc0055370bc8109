* Iriwake model agreement: the whole circuit's wake-up on a settled supply, 100 ohm and 30 pF
@INCLUDES@
.options klu
.param rs=100 cshunt=30p
VDD vdd 0 {vdd}
VIO vio 0 {vdd}
VEN en_drive 0 PWL(0 0 1u 0 1.001u {vdd})
REN en_drive en 1k

.control
save v(en) v(xmacro.fire) v(ready) v(xmacro.d) v(xmacro.dref) v(xtal)
* a fixed length, so that the swing has settled for the window 10 to 14 us after FIRE
tran 2n 27u
let en_level = v(en)
let fire_level = v(xmacro.fire)
let ready_level = v(ready)
let swing = v(xmacro.d) - v(xmacro.dref)
let xtal_level = v(xtal)
set wr_singlescale
wrdata wake.txt en_level fire_level ready_level swing xtal_level
.endc
.end
