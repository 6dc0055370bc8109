# iw_startup: interlock latch at a metastable operating point

The first interlock switched its replica off once armed: a series nfet opened the replica's sink
and a pfet held xrep at VDD, and a pfet switch turned the comparator's tail off. In the zpin bench
on the extracted core, typical mismatch sample 5 then found an operating point with armed at
0.72 V, xrep partly pulled up to 1.03 V against XTAL at 0.94 V, and FIRE low, so the row printed
no figure. With the latch half set, the pulled-up replica told the comparator that XTAL was below
its level, which kept the latch half set. The switched-off branches also left nodes that only
leakage defined (the sink's drain, the comparator's tail), and 4 of 11 typical runs fell back to
ngspice's transient operating point.

The replica (now half an M3 unit at 5 uA) and the comparator's tail stay on while running. With
FIRE low, XTAL sits at its level and the comparator sets the latch, so the only operating point
with supply good is the latched one. The comparator's output is held low by an nfet once armed, so
it does not follow XTAL's swing.

That alone still left zpin at typical falling back to the transient operating point in the run
without mismatch. The zpin, core_zpin and kick benches now start from the settled state (.nodeset
in benches/core_settled.spice, and the squarer's latch on one side in the fixture), give every
node 1 Tohm to ground, and solve with KLU. They also print nothing unless the interlock is latched
and the tail switch is on, as well as FIRE high.

With that, none of these runs fell back to a transient operating point: zpin at typical and at
slow (nominal and ten samples each), zpin and kick at the three corners on the extracted core and
on the schematic, core_zpin in the core's configuration, and zpin and kick at the low-MIM corner.

Runs: `signoff sim signoff/iriwake.toml zpin --corner typical --samples 10` and `--corner slow
--samples 10`, `signoff sim signoff/iriwake.toml zpin kick --corner typical,slow,fast --samples 0`
with and without `--schematic`, `signoff run signoff/iw_core.toml`, and `signoff sim
signoff/iw_caplow.toml zpin kick`.
