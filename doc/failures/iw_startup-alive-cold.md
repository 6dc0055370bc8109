# iw_startup: false brown-out near 1.49 V when cold

At the slow corner the falling trip was 1.49 V instead of about 1.42 V. The reference-alive node compares one PTAT mirror unit against an NB-driven sink (W=1 L=8). At -40 C the PTAT unit carries about 0.43 uA, which is barely more than the sink. So the node sat near 0.7 V and dropped below the NAND threshold as VDD fell.

The alive and start-up sinks are now W=1 L=20 (about 0.15 uA). The slow falling trip moved to 1.42 V.

Run: benches/blocks/iw_startup_trip.sp, slow, schematic.
