* Iriwake model parameters: the pin's fundamental under a sine current of rising amplitude at the
* oscillation frequency, after FIRE, to find the running amplitude at D - DREF
.include @HEADER@
.include @CELLS@
@CORE@
.include @ROOT@/benches/model/core.spice
.param cshunt=@CSHUNT@ freq=@FREQ@ current=@CURRENT@
.options klu
VDD vdd 0 {vdd}
VEN en_drive 0 {vdd}

* half the current within 1 us, then a slow rise to 1.5 times it at 13 us
BDRIVE 0 sense I = current * (time < 1u ? 0.5 * time / 1u : 0.5 + (time - 1u) / 12u) * sin(6.283185307 * freq * time)
VSENSE sense xtal 0

.control
op
let fired = v(fire) gt 0.7 * v(vdd)
echo "fired = $&fired"
save v(xtal) v(d) v(dref) i(vsense)
tran 2n 13u 0 2n
let pin = v(xtal)
let drive = i(vsense)
let swing = v(d) - v(dref)
set wr_singlescale
wrdata swing.txt drive pin swing
.endc
.end
