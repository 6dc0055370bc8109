* iw_limiter: differential-pair limiter from D and DREF to G, PTAT tail steered by FIRE
.subckt iw_limiter VDD VSS D DREF G FIRE IPTAT EN NB
* enable inverter
XMI1 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XMI2 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
* RLS top switch, slow turn-on
XMT T0 PG VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=4 ; about 150 ohm when on
XMPG PG EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ; holds the switch off
XMPS PG NB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ; about 1 uA pulls PG down
XCPG PG VSS sky130_fd_pr__cap_mim_m3_1 W=40 L=40 ; 3.2 pF, so G ramps up over a microsecond or more
* level shift and loads
XRLS T0 T VSS sky130_fd_pr__res_high_po W=1.41 L=12 ; about 2.9 kohm, 0.3 V at I2
XR1A T G VSS sky130_fd_pr__res_high_po W=2.85 L=7.5 ; R1 near 1 kohm, A = R1 I2 / 2 near 50 mV
XR1B T GB VSS sky130_fd_pr__res_high_po W=2.85 L=7.5 ; twin of R1
* pair, weak inversion
XMA G D S VSS sky130_fd_pr__nfet_01v8 W=90 L=0.15 nf=18 ; W/L 600 keeps 50 uA in weak inversion
XMB GB DREF S VSS sky130_fd_pr__nfet_01v8 W=90 L=0.15 nf=18 ; twin of XMA
* dominant pole
XCC G VSS sky130_fd_pr__cap_mim_m3_1 W=60 L=60 ; 7.4 pF, its current returns through RLS, so tau_a = (R1 + RLS) Cc near 30 ns
* PTAT tail
XMD IPTAT IPTAT VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ; IPTAT diode
XMT2 S NT VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=1 nf=10 ; ten diodes, I2 near 100 uA at 27 C
* tail slew
XMF NT FIRE IPTAT VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ; under 1 kohm even cold, so the ramp sink drops well under a millivolt
XCNT NT VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 ; 5 pF, IPTAT charges it in about 300 ns
XMNS NT NB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; about 0.3 uA, ramps the tail down over a microsecond
XMNO NT ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ; tail off
* power-down
XMGD G ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; G ramps to VSS over microseconds
CW_G G VSS 20f
CW_GB GB VSS 10f
CW_S S VSS 20f
CW_T T VSS 10f
CW_NT NT VSS 5f
CW_PG PG VSS 5f
CW_IPTAT IPTAT VSS 10f
.ends
