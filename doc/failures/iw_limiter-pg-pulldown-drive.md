# Limiter: a fast PG pull-down let 30 pF draw 308 uA from the resonator

With the interlock in place, PG was pulled down by two hold-stack units (W 4, L 1) in series,
about 5 uA into the 3.2 pF of CPG, so that the tail switch MT would turn on well before the
trip. In the CI run of revision fd769ef the drive bench failed peak_current at 30 pF: 307.6 uA
at typical and 303.9 uA at fast against 250 uA (extracted core). The peak came 0.71 us after
enable, not while running.

MT is a W 20 pfet, so once PG crosses its threshold it takes T0, and through RLS and R1 also G,
to VDD in about 0.1 us. M3 follows G, and XTAL rises about 0.9 V in that time, which 30 pF turns
into a current near 300 uA. With PG falling at 1.6 V/us, MT crossed its subthreshold range, about
150 mV of PG, in under 0.1 us. The old single minimum nfet (about 0.8 uA) spread the same
crossing over more than half a microsecond, which is why the drive bench never saw it.

The pull-down is now two W 4, L 4 units in series. That is the W/L of the hold's eight-unit
stack (W 4, L 1 each), so PG falls at about 1.2 uA over 3.2 pF and tracks the hold current. On a
scratch copy of the schematic core the peak at 30 pF fell from 318 to 154 uA at typical and from
314 to 181 uA at fast, while L = 2 units still gave 247 uA at typical. On the extracted core the
drive bench then read 145, 179 and 176 uA at typical, slow and fast with 30 pF (signoff sim, the
revision after fd769ef). FIRE moves 0.66 us later at typical, because the interlock waits for the
slower tail switch.
