* Iriwake model parameters: enable on a settled supply (start, hold, the FIRE step at XTAL with
* its shunt and no crystal) and the squarer's thresholds on a slow triangle, READY low and high
.include @HEADER@
.include @CELLS@
@CORE@
.include @ROOT@/benches/model/core.spice
.param cshunt=@CSHUNT@
VDD vdd 0 {vdd}
VEN en_drive 0 PWL(0 0 1u 0 1.001u {vdd})

* two more squarers on the core's bias, D from a triangle about a copy of DREF
EDREF dref_copy 0 dref 0 1
VTRIANGLE triangle dref_copy PWL(0 -60m 3u -60m 7.5u 60m 12u -60m)
Xwide vdd 0 triangle dref ena nb 0 clk_wide iw_squarer
Xnarrow vdd 0 triangle dref ena nb vdd clk_narrow iw_squarer
CWIDE clk_wide 0 20f
CNARROW clk_narrow 0 20f

.control
save v(en) v(fire) v(@STARTUP@ok_b) v(xtal) v(triangle) v(dref_copy) v(clk_wide) v(clk_narrow) v(vdd)
tran 2n 12u 0 5n
let en_level = v(en)
let fire_level = v(fire)
let ok_b = v(@STARTUP@ok_b)
let xtal_level = v(xtal)
let drive = v(triangle) - v(dref_copy)
let wide = v(clk_wide)
let narrow = v(clk_narrow)
let supply = v(vdd)
set wr_singlescale
wrdata sequence.txt en_level fire_level ok_b xtal_level drive wide narrow supply
.endc
.end
