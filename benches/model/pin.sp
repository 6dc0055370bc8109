* Iriwake model parameters: pin impedance, D - DREF and G per pin ampere, 3 to 5 MHz, after FIRE
.include @HEADER@
.include @CELLS@
@CORE@
.include @ROOT@/benches/model/core.spice
.param cshunt=@CSHUNT@
VDD vdd 0 {vdd}
VEN en_drive 0 {vdd}
IAC 0 xtal dc 0 ac 1

.control
op
let fired = v(fire) gt 0.7 * v(vdd)
echo "fired = $&fired"
ac lin 201 3e6 5e6
let z_re = real(v(xtal))
let z_im = imag(v(xtal))
let d_re = real(v(d) - v(dref))
let d_im = imag(v(d) - v(dref))
let g_re = real(v(xcore.g))
set wr_singlescale
wrdata pin.txt z_re z_im d_re d_im g_re
.endc
.end
