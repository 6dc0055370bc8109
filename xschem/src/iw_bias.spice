* iw_bias: IREF mirror lines NB and PB, gated by the analog enable
.subckt iw_bias VDD VSS IREF EN NB PB
* enable inverter
XMI1 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XMI2 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
* IREF series switch, opens IREF when off
XMS NB EN IREF VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ; carries IREF above about 1.5 V
XMSP NB ENB IREF VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ; carries it at low supply, where the nfet cannot pass the diode level
* nfet diode
XMN NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ; the 10 uA unit of every sink
* pfet line
XMNP PB NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ; one unit into the pfet diode
XMP PB PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ; the 10 uA unit of every source
* off state
XMNO NB ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ; NB to VSS
XMPO PB EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ; PB to VDD
CW_NB NB VSS 20f ; runs to every block
CW_PB PB VSS 10f
CW_ENB ENB VSS 2f
.ends
