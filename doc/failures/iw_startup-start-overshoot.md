# iw_startup: reference overshoot and slow settling after start-up

In the first cut the start-up pfet (MP9) pulled cgate up until the kick node saw core current.
The pgate line has to fall by a pfet threshold (1.12 V at ss and -40 C) before any current
flows, so cgate overshot to about 1.15 V, IPTAT peaked near 59 uA against 6.9 uA settled, and the
amplifier needed about 1 us to slew cgate back down. The reference then rang once and settled
1.3 to 1.4 us after the supply reached 1.62 V. That lateness alone used most of the ramp
difference at slow.

Making the amplifier faster only moved the loop's crossover into the pgate and emitter poles.
With a 4x tail the phase margin fell to about 0 deg. The fix is a series resistor with the
dominant capacitor (RZ, 92 kohm, with C1 20x20 um). Its zero sits near the crossover, so the
loop keeps 62 deg at slow, 71 deg at typical and 74 deg at fast (our own probe at MN3's gate)
while C1 is small enough for a quick start. refstart now reads 0.82, 0.80 and 0.92 us at slow,
typical and fast, and the ramp difference at slow reads 0.82 us.

The kick threshold also matters. With a two-unit MP7 against a 0.625 uA sink, the cold
undershoot fell below the threshold and the start-up path fired again, which gave a relaxation
oscillation between 1.2 and 1.8 us. MN5 is now W=1 L=8 (0.31 uA).

Runs: benches/refstart.sp (slow, typical, fast, schematic) and the ramp bench at slow,
schematic; the relaxation in a scratch 1 us ramp at slow.
