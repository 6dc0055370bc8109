# iw_startup: hold shortened by a rising supply

With the hold MIM to VSS and its node precharged to VDD, the hold lasted 3.4 us on the 1 us supply ramp and 2.4 us on the 20 us ramp. In the slow ramp VDD still rises by about 0.25 V during the hold. The Schmitt threshold follows VDD while the node does not, so the ramp difference was 1.8 us at typical.

The hold MIM now returns to VDD, so the node follows the supply and only the discharge sets VDD minus the node. The typical ramp difference fell to 1.3 us.

Run: benches/blocks/iw_startup_ramp.sp, typical, schematic.
