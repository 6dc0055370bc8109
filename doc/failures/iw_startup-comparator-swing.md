# iw_startup: comparator output could not reach a logic low

With the reference at vref (about 1.2 V), the comparator's nfet pair sits with its sources
near 0.6 V. The simple mirror-loaded stage could then only pull comp_out down to about that
level, close to the threshold of the inverter after it. At fast the output sat at 0.4 to 0.7 V
while the divider was well below vref, and the trip sweep read 1.41 V instead of about 1.5 V.

The pair now drives two low-Vt pfet mirrors, and the vref side is folded through an nfet mirror
to the ground side, so comp_out swings between the rails. The low-Vt loads keep the pair in
saturation at 1.3 V and -40 C, where a standard pfet needs about 1.2 V of gate drive.

Run: a scratch trip sweep, slow and fast, schematic.
