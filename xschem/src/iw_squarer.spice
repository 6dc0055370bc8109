* iw_squarer: comparator squarer, CLKRAW high while D is above DREF
.subckt iw_squarer VDD VSS D DREF EN NB READY CLKRAW

* tail
XM1 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ; one NB unit, 10 uA
XM2 COMMON EN TAIL VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ; long to cut leakage at fast

* input pair
XM3 LEFT D COMMON VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=4 ; weak inversion at 5 uA
XM4 RIGHT DREF COMMON VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=4

* diode loads
XM5 LEFT LEFT VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=0.15 nf=12 ; minimum L keeps Vsg low at slow
XM6 RIGHT RIGHT VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=0.15 nf=12

* hysteresis steering
XM7 LEFT CLKRAW STEER VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XM8 RIGHT GATE_OUT STEER VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XM9 STEER EN STEER_TAIL VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1
XM10 STEER_TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=6 nf=1 ; 0.55 uA, 10 mV
XM11 STEER_TAIL READY_B WIDE VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XM12 WIDE NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ; 1.4 uA more, 40 mV in all
XM13 READY_B READY VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
XM14 READY_B READY VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1

* gain stage
XM15 MIRROR_TOP LEFT VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=0.15 nf=12
XM16 OUT_TOP RIGHT VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=0.15 nf=12
XM17 MIRROR COMMON MIRROR_TOP VDD sky130_fd_pr__pfet_01v8 W=24 L=0.15 nf=12 ; COMMON sets Vsd near the diode's
XM18 OUT COMMON OUT_TOP VDD sky130_fd_pr__pfet_01v8 W=24 L=0.15 nf=12
XM19 MIRROR MIRROR VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XM20 OUT MIRROR VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XM21 OUT EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ; holds OUT high while off

* threshold stage
XM22 STAGE_TOP LEFT VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=6
XM23 STAGE_TOP RIGHT VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=6
XM24 STAGE COMMON STAGE_TOP VDD sky130_fd_pr__pfet_01v8 W=24 L=0.15 nf=12
XM31 STAGE OUT VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ; twin of XM19, trips at its Vgs

* output gate
XM25 GATE_OUT STAGE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
XM26 GATE_OUT EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
XM27 GATE_OUT STAGE GATE_MID VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XM28 GATE_MID EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XM29 CLKRAW GATE_OUT VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.25 nf=1 ; long to cut leakage while off
XM30 CLKRAW GATE_OUT VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1

* wire loads
CW_D D VSS 3f
CW_DREF DREF VSS 3f
CW_NB NB VSS 3f
CW_EN EN VSS 3f
CW_READY READY VSS 2f
CW_TAIL TAIL VSS 2f
CW_COMMON COMMON VSS 3f
CW_LEFT LEFT VSS 4f
CW_RIGHT RIGHT VSS 4f
CW_STEER STEER VSS 2f
CW_STEER_TAIL STEER_TAIL VSS 2f
CW_WIDE WIDE VSS 2f
CW_READY_B READY_B VSS 2f
CW_MIRROR_TOP MIRROR_TOP VSS 2f
CW_OUT_TOP OUT_TOP VSS 2f
CW_MIRROR MIRROR VSS 3f
CW_OUT OUT VSS 3f
CW_STAGE STAGE VSS 3f
CW_STAGE_TOP STAGE_TOP VSS 2f
CW_GATE_OUT GATE_OUT VSS 3f
CW_GATE_MID GATE_MID VSS 2f
CW_CLKRAW CLKRAW VSS 4f
.ends
