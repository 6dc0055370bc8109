v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {iw_bias: IREF mirror lines NB and PB, gated by the analog enable} -360 -560 0 0 0.5 0.5 {}
T {enable inverter} -300 -460 0 0 0.4 0.4 {}
T {IREF series switch, opens IREF when off} 60 -300 0 0 0.4 0.4 {}
T {nfet diode and off state} 60 200 0 0 0.4 0.4 {}
T {pfet line} 480 -460 0 0 0.4 0.4 {}
T {estimated wire loads (simulation only, left out of LVS)} 900 100 0 0 0.4 0.4 {}

N -360 -400 1200 -400 {lab=VDD}
N -360 400 1200 400 {lab=VSS}
C {iopin.sym} -360 -400 0 1 {name=p_VDD lab=VDD}
C {iopin.sym} -360 400 0 1 {name=p_VSS lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} -200 -280 0 0 {name=MI2 model=pfet_01v8 spiceprefix=X W=0.84 L=0.15 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} -200 -180 0 0 {name=MI1 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1}
N -180 -400 -180 -310 {lab=VDD}
C {lab_pin.sym} -180 -280 0 1 {name=l1 sig_type=std_logic lab=VDD}
N -180 -250 -180 -230 {lab=ENB}
N -180 -230 -180 -210 {lab=ENB}
N -180 -230 -120 -230 {lab=ENB}
C {lab_pin.sym} -120 -230 0 1 {name=l2 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -180 -150 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 -180 0 1 {name=l4 sig_type=std_logic lab=VSS}
N -220 -280 -260 -280 {lab=EN}
N -260 -280 -260 -230 {lab=EN}
N -260 -230 -260 -180 {lab=EN}
N -260 -180 -220 -180 {lab=EN}
N -320 -230 -260 -230 {lab=EN}
C {iopin.sym} -320 -230 0 1 {name=p_EN lab=EN}

N 100 -160 220 -160 {lab=IREF}
C {iopin.sym} 100 -160 0 1 {name=p_IREF lab=IREF}
N 220 -160 380 -160 {lab=IREF}
N 220 -160 220 -130 {lab=IREF}
N 380 -160 380 -130 {lab=IREF}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 2 1 {name=MS model=nfet_01v8 spiceprefix=X W=4 L=0.15 nf=1 mult=1}
T {W = 4 at minimum L: a few mV at 10 uA with full gate drive} 230 -90 0 0 0.2 0.2 {}
T {carries IREF above about 1.5 V} 20 -250 0 0 0.25 0.25 {}
C {lab_pin.sym} 180 -100 0 0 {name=l5 sig_type=std_logic lab=EN}
C {lab_pin.sym} 220 -100 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 1 {name=MSP model=pfet_01v8 spiceprefix=X W=8 L=0.15 nf=1 mult=1}
T {twice MS for the pfet, which carries it alone at low supply} 430 -90 0 0 0.2 0.2 {}
T {carries it at low supply, where the
nfet cannot pass the diode level} 410 -60 0 0 0.25 0.25 {}
C {lab_pin.sym} 420 -100 0 1 {name=l7 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 380 -100 0 0 {name=l8 sig_type=std_logic lab=VDD}
N 220 -70 220 -40 {lab=NB}
N 380 -70 380 -40 {lab=NB}
N 220 -40 280 -40 {lab=NB}
N 280 -40 380 -40 {lab=NB}

N 280 -40 280 0 {lab=NB}
N 280 0 280 30 {lab=NB}
N 220 0 280 0 {lab=NB}
N 160 0 220 0 {lab=NB}
N 220 0 220 60 {lab=NB}
N 220 60 240 60 {lab=NB}
C {sky130_fd_pr/nfet_01v8.sym} 260 60 0 0 {name=MN model=nfet_01v8 spiceprefix=X W=4 L=1 nf=1 mult=1}
T {the 10 uA unit of every sink} 230 130 0 0 0.25 0.25 {}
C {lab_pin.sym} 280 60 0 1 {name=l9 sig_type=std_logic lab=VSS}
N 280 90 280 400 {lab=VSS}
N 160 30 160 0 {lab=NB}
C {sky130_fd_pr/nfet_01v8.sym} 140 60 0 0 {name=MNO model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1}
T {NB to VSS} 60 130 0 0 0.25 0.25 {}
C {lab_pin.sym} 120 60 0 0 {name=l10 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 160 60 0 1 {name=l11 sig_type=std_logic lab=VSS}
N 160 90 160 400 {lab=VSS}

N 280 0 440 0 {lab=NB}
N 440 0 440 60 {lab=NB}
N 440 60 480 60 {lab=NB}
N 440 60 440 160 {lab=NB}
N 440 160 800 160 {lab=NB}
C {iopin.sym} 800 160 0 0 {name=p_NB lab=NB}
C {sky130_fd_pr/nfet_01v8.sym} 500 60 0 0 {name=MNP model=nfet_01v8 spiceprefix=X W=4 L=1 nf=1 mult=1}
T {one unit into the pfet diode} 540 110 0 0 0.25 0.25 {}
C {lab_pin.sym} 520 60 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 90 0 1 {name=l13 sig_type=std_logic lab=VSS}

N 520 30 520 -100 {lab=PB}
N 520 -100 520 -140 {lab=PB}
N 520 -140 520 -170 {lab=PB}
N 460 -140 520 -140 {lab=PB}
N 460 -200 460 -140 {lab=PB}
N 480 -200 460 -200 {lab=PB}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=MP model=pfet_01v8 spiceprefix=X W=8 L=1 nf=1 mult=1}
T {the 10 uA unit of every source} 430 -330 0 0 0.25 0.25 {}
N 520 -400 520 -230 {lab=VDD}
C {lab_pin.sym} 520 -200 0 1 {name=l14 sig_type=std_logic lab=VDD}
N 520 -100 700 -100 {lab=PB}
N 700 -100 800 -100 {lab=PB}
C {iopin.sym} 800 -100 0 0 {name=p_PB lab=PB}
N 700 -170 700 -100 {lab=PB}
C {sky130_fd_pr/pfet_01v8.sym} 680 -200 0 0 {name=MPO model=pfet_01v8 spiceprefix=X W=0.84 L=0.15 nf=1 mult=1}
T {PB to VDD when off} 720 -250 0 0 0.25 0.25 {}
N 700 -400 700 -230 {lab=VDD}
C {lab_pin.sym} 660 -200 0 0 {name=l15 sig_type=std_logic lab=EN}
C {lab_pin.sym} 700 -200 0 1 {name=l16 sig_type=std_logic lab=VDD}

C {capa.sym} 960 240 0 0 {name=CW_NB value=20f m=1 lvs_ignore=open}
T {runs to every block} 940 300 0 0 0.25 0.25 {}
C {lab_pin.sym} 960 210 0 0 {name=l17 sig_type=std_logic lab=NB}
N 960 270 960 400 {lab=VSS}
C {capa.sym} 1060 240 0 0 {name=CW_PB value=10f m=1 lvs_ignore=open}
C {lab_pin.sym} 1060 210 0 0 {name=l18 sig_type=std_logic lab=PB}
N 1060 270 1060 400 {lab=VSS}
C {capa.sym} 1160 240 0 0 {name=CW_ENB value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 1160 210 0 0 {name=l19 sig_type=std_logic lab=ENB}
N 1160 270 1160 400 {lab=VSS}
