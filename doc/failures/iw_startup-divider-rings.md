# iw_startup: divider guard rings drawn over each other

The divider is drawn as three resistor arrays side by side (RA1, the halves of RA2 and RA3, and
the halves of RB1 to RB10), each with the generator's own guard ring. In the first drawing the
arrays sat so that neighbouring ring sides overlapped. The two rings' contact rows then merged
into odd shapes, and the kit's KLayout deck reported 389 licon.1, licon.2 and licon.3 errors
along the shared sides, with two licon.2 errors in Magic as well.

The arrays now stand 0.4 um apart, and short li bridges join their rings, so every contact keeps
its own rectangle. The guard-ring straps to the VSS rail also lined up badly with the rings' side
metal (a 0.03 um neck, m1.1), and now follow the side metal exactly.

Run: the drc check of a scratch analog configuration on build/layout/iw_startup.gds.
