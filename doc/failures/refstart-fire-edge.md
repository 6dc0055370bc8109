# refstart: the FIRE edge read as a late reference

After the hold reset was widened, the CI run of revision 2dab1de gave ref_startup = 5.21 us at
slow for the enable on a settled supply, against 1.18 us before. The reference had settled 1.2 us
after EN. The timing ended when FIRE passed 10% of the supply, and the FIRE driver's switching
pushed IPTAT up in the last few ns before that (7.28 uA at 6.201 us and 7.43 uA at 6.206 us,
against 7.00 uA settled, with FIRE dipping to -0.05 V), so the last sample outside 5% was the
one just before FIRE and the figure was the whole hold.

The same rule also read 0 for the 1 us ramp at slow without timing anything. FIRE floated above
10% of the supply near 0.8 us, while the supply was still ramping, so the timing ended before t0.

The timing now ends 20 ns before FIRE first crosses half the supply after t0, and it moved from
ngspice's control language into benches/refstart.tcl (refstart::start_time) with unit tests for
a blip just before FIRE and for FIRE high during the ramp. At slow the three cases read 0.72,
0 and 1.19 us (`signoff sim signoff/iriwake.toml refstart --corner slow`, extracted core).
