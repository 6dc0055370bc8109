* iw_amp: source-follower amplifier M3, drain resistor R2 and the DREF replica
.subckt iw_amp VDD VSS XTAL G D DREF NB EN
* enable inverter
XMI1 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XMI2 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
* amplifier, 25 units of two 3 um fingers
XM3_1 D G XTAL VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=2 ; 250 uA in all, gm/Id near 16
XM3_2 D G XTAL VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=2
XM3_3 D G XTAL VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=2
XM3_4 D G XTAL VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=2
XM3_5 D G XTAL VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=2
XM3_6 D G XTAL VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=2
XM3_7 D G XTAL VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=2
XM3_8 D G XTAL VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=2
XM3_9 D G XTAL VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=2
XM3_10 D G XTAL VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=2
XM3_11 D G XTAL VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=2
XM3_12 D G XTAL VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=2
XM3_13 D G XTAL VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=2
XM3_14 D G XTAL VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=2
XM3_15 D G XTAL VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=2
XM3_16 D G XTAL VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=2
XM3_17 D G XTAL VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=2
XM3_18 D G XTAL VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=2
XM3_19 D G XTAL VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=2
XM3_20 D G XTAL VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=2
XM3_21 D G XTAL VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=2
XM3_22 D G XTAL VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=2
XM3_23 D G XTAL VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=2
XM3_24 D G XTAL VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=2
XM3_25 D G XTAL VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=2
* drain resistor, five parallel 9 kohm units
XR2A VDD D VSS sky130_fd_pr__res_high_po W=1.41 L=38 ; unit segment
XR2B VDD D VSS sky130_fd_pr__res_high_po W=1.41 L=38
XR2C VDD D VSS sky130_fd_pr__res_high_po W=1.41 L=38
XR2D VDD D VSS sky130_fd_pr__res_high_po W=1.41 L=38
XR2E VDD D VSS sky130_fd_pr__res_high_po W=1.41 L=38
* I3 sink, 25 units
XMI3_1 XTAL NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ; 250 uA in all
XMI3_2 XTAL NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XMI3_3 XTAL NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XMI3_4 XTAL NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XMI3_5 XTAL NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XMI3_6 XTAL NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XMI3_7 XTAL NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XMI3_8 XTAL NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XMI3_9 XTAL NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XMI3_10 XTAL NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XMI3_11 XTAL NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XMI3_12 XTAL NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XMI3_13 XTAL NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XMI3_14 XTAL NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XMI3_15 XTAL NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XMI3_16 XTAL NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XMI3_17 XTAL NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XMI3_18 XTAL NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XMI3_19 XTAL NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XMI3_20 XTAL NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XMI3_21 XTAL NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XMI3_22 XTAL NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XMI3_23 XTAL NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XMI3_24 XTAL NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XMI3_25 XTAL NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
* replica at I3/25, same drain voltage
XM3R DREF G XR VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=2 ; one M3 unit, so XR sits at the XTAL level
XMIR XR NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ; one unit, 10 uA
* replica resistor, five units in series
XRRA VDD RR1 VSS sky130_fd_pr__res_high_po W=1.41 L=38 ; 25 R2 in all
XRRB RR1 RR2 VSS sky130_fd_pr__res_high_po W=1.41 L=38
XRRC RR2 RR3 VSS sky130_fd_pr__res_high_po W=1.41 L=38
XRRD RR3 RR4 VSS sky130_fd_pr__res_high_po W=1.41 L=38
XRRE RR4 DREF VSS sky130_fd_pr__res_high_po W=1.41 L=38
* power-down pull-down
XMPD XTAL ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ; a few uA, so XTAL ramps down over microseconds
CW_D D VSS 30f ; to the limiter and squarer
CW_DREF DREF VSS 20f
CW_XTAL XTAL VSS 100f ; pad route
CW_G G VSS 10f
CW_XR XR VSS 2f
.ends
