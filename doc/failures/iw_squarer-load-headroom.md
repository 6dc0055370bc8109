# iw_squarer: input pair in triode under long pfet loads

The first squarer used pfet_01v8 diode loads of W=3 L=1. In the hysteresis testbench
(benches/blocks/iw_squarer_hyst.sp, schematic, typical corner) the narrow hysteresis read 0.5 mV
instead of about 10 mV. The load nodes sat at 0.6 V with the pair's common source at 0.55 V, so the
input pair was in triode.

The cause is the pfet threshold. A W=3 L=1 pfet_01v8 needs about 1.2 V of Vsg at 5 uA (1.3 V at
ss and -40 C), while D sits only 0.45 V below VDD. We moved every load and mirror pfet to
L=0.15 with wide devices, which need 0.87 V at ss and -40 C and leave the pair about 0.27 V of
Vds at the slow corner.
