v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {iw_squarer: CLKRAW high while D is above DREF} -300 -480 0 0 0.5 0.5 {}
C {iopin.sym} -300 -380 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -300 -340 0 0 {name=p_VSS lab=VSS}
C {iopin.sym} -300 -300 0 0 {name=p_D lab=D}
C {iopin.sym} -300 -260 0 0 {name=p_DREF lab=DREF}
C {iopin.sym} -300 -220 0 0 {name=p_EN lab=EN}
C {iopin.sym} -300 -180 0 0 {name=p_NB lab=NB}
C {iopin.sym} -300 -140 0 0 {name=p_READY lab=READY}
C {iopin.sym} -300 -100 0 0 {name=p_CLKRAW lab=CLKRAW}

T {input pair, diode loads and tail} 40 -420 0 0 0.4 0.4 {}
N 120 -310 120 -340 {}
N 120 -340 380 -340 {}
N 380 -340 380 -310 {}
C {lab_pin.sym} 120 -340 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 -280 0 0 {name=M5 model=pfet_01v8 spiceprefix=X W=48 L=0.3 nf=12 mult=1}
C {lab_pin.sym} 120 -280 0 1 {name=l2 sig_type=std_logic lab=VDD}
T {L = 0.3 for matching:
1.0 V Vsg at slow
leaves the pair 0.2 V} -130 -250 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -280 0 1 {name=M6 model=pfet_01v8 spiceprefix=X W=48 L=0.3 nf=12 mult=1}
C {lab_pin.sym} 380 -280 0 0 {name=l3 sig_type=std_logic lab=VDD}
N 80 -280 60 -280 {}
N 60 -280 60 -230 {}
N 60 -230 120 -230 {}
N 120 -250 120 -230 {}
N 120 -230 120 -150 {}
C {lab_pin.sym} 120 -190 0 1 {name=l4 sig_type=std_logic lab=LEFT}
N 420 -280 440 -280 {}
N 440 -280 440 -230 {}
N 440 -230 380 -230 {}
N 380 -250 380 -230 {}
N 380 -230 380 -150 {}
C {lab_pin.sym} 380 -190 0 0 {name=l5 sig_type=std_logic lab=RIGHT}
C {sky130_fd_pr/nfet_01v8.sym} 100 -120 0 0 {name=M3 model=nfet_01v8 spiceprefix=X W=16 L=0.5 nf=8 mult=1}
C {lab_pin.sym} 80 -120 0 0 {name=l6 sig_type=std_logic lab=D}
C {lab_pin.sym} 120 -120 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {wide for gm and matching,
weak inversion at 5 uA} -140 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -120 0 1 {name=M4 model=nfet_01v8 spiceprefix=X W=16 L=0.5 nf=8 mult=1}
C {lab_pin.sym} 420 -120 0 1 {name=l8 sig_type=std_logic lab=DREF}
C {lab_pin.sym} 380 -120 0 0 {name=l9 sig_type=std_logic lab=VSS}
N 120 -90 120 -60 {}
N 120 -60 250 -60 {}
N 250 -60 380 -60 {}
N 380 -60 380 -90 {}
N 250 -60 250 -40 {}
C {lab_pin.sym} 250 -60 0 1 {name=l10 sig_type=std_logic lab=COMMON}
C {sky130_fd_pr/nfet_01v8.sym} 230 -10 0 0 {name=M2 model=nfet_01v8 spiceprefix=X W=2 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 210 -10 0 0 {name=l11 sig_type=std_logic lab=EN}
C {lab_pin.sym} 250 -10 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {long to cut leakage at fast} 300 -20 0 0 0.25 0.25 {}
N 250 20 250 60 {}
C {lab_pin.sym} 250 40 0 1 {name=l13 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/nfet_01v8.sym} 230 90 0 0 {name=M1 model=nfet_01v8 spiceprefix=X W=4 L=1 nf=1 mult=1}
C {lab_pin.sym} 210 90 0 0 {name=l14 sig_type=std_logic lab=NB}
C {lab_pin.sym} 250 90 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 250 120 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {one NB unit, 10 uA} 300 80 0 0 0.25 0.25 {}

T {hysteresis: current steered into the side that is low} 40 200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=M7 model=nfet_01v8 spiceprefix=X W=1 L=0.15 nf=1 mult=1}
T {minimum: steers under 2 uA} 170 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 270 0 1 {name=l17 sig_type=std_logic lab=LEFT}
C {lab_pin.sym} 80 300 0 0 {name=l18 sig_type=std_logic lab=CLKRAW}
C {lab_pin.sym} 120 300 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 1 {name=M8 model=nfet_01v8 spiceprefix=X W=1 L=0.15 nf=1 mult=1}
T {minimum, as M7} 430 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 270 0 0 {name=l20 sig_type=std_logic lab=RIGHT}
C {lab_pin.sym} 420 300 0 1 {name=l21 sig_type=std_logic lab=GATE_OUT}
C {lab_pin.sym} 380 300 0 0 {name=l22 sig_type=std_logic lab=VSS}
N 120 330 120 360 {}
N 120 360 250 360 {}
N 250 360 380 360 {}
N 380 360 380 330 {}
N 250 360 250 380 {}
C {lab_pin.sym} 250 360 0 1 {name=l23 sig_type=std_logic lab=STEER}
C {sky130_fd_pr/nfet_01v8.sym} 230 410 0 0 {name=M9 model=nfet_01v8 spiceprefix=X W=1 L=0.5 nf=1 mult=1}
T {L = 0.5 against leakage, as M2} 300 420 0 0 0.2 0.2 {}
C {lab_pin.sym} 210 410 0 0 {name=l24 sig_type=std_logic lab=EN}
C {lab_pin.sym} 250 410 0 1 {name=l25 sig_type=std_logic lab=VSS}
N 250 440 250 460 {}
N 250 460 250 480 {}
N 250 460 400 460 {}
N 400 460 400 480 {}
C {lab_pin.sym} 250 460 0 0 {name=l26 sig_type=std_logic lab=STEER_TAIL}
C {sky130_fd_pr/nfet_01v8.sym} 230 510 0 0 {name=M10 model=nfet_01v8 spiceprefix=X W=1 L=6 nf=1 mult=1}
C {lab_pin.sym} 210 510 0 0 {name=l27 sig_type=std_logic lab=NB}
C {lab_pin.sym} 250 510 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 250 540 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {0.55 uA, 10 mV} 60 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 510 0 0 {name=M11 model=nfet_01v8 spiceprefix=X W=1 L=0.15 nf=1 mult=1}
T {minimum: 1.4 uA drops a few mV} 450 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 510 0 0 {name=l30 sig_type=std_logic lab=READY_B}
C {lab_pin.sym} 400 510 0 1 {name=l31 sig_type=std_logic lab=VSS}
N 400 540 400 580 {}
C {lab_pin.sym} 400 560 0 1 {name=l32 sig_type=std_logic lab=WIDE}
C {sky130_fd_pr/nfet_01v8.sym} 380 610 0 0 {name=M12 model=nfet_01v8 spiceprefix=X W=1 L=2 nf=1 mult=1}
C {lab_pin.sym} 360 610 0 0 {name=l33 sig_type=std_logic lab=NB}
C {lab_pin.sym} 400 610 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 640 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {1.4 uA more until READY, 40 mV in all} 440 620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=M13 model=pfet_01v8 spiceprefix=X W=1 L=0.15 nf=1 mult=1}
T {minimum inverter, one gate load} 670 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 270 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 300 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 420 0 0 {name=M14 model=nfet_01v8 spiceprefix=X W=0.65 L=0.15 nf=1 mult=1}
T {minimum, as M13} 670 430 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 420 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 450 0 1 {name=l39 sig_type=std_logic lab=VSS}
N 620 330 620 390 {}
C {lab_pin.sym} 620 360 0 1 {name=l40 sig_type=std_logic lab=READY_B}
N 580 300 560 300 {}
N 560 300 560 420 {}
N 560 420 580 420 {}
C {lab_pin.sym} 560 360 0 0 {name=l41 sig_type=std_logic lab=READY}

T {gain stage: mirror to OUT} 820 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -280 0 0 {name=M15 model=pfet_01v8 spiceprefix=X W=48 L=0.3 nf=12 mult=1}
T {as M5: a 1:1 copy of LEFT} 970 -270 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -310 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -280 0 0 {name=l43 sig_type=std_logic lab=LEFT}
C {lab_pin.sym} 920 -280 0 1 {name=l44 sig_type=std_logic lab=VDD}
N 920 -250 920 -190 {}
C {lab_pin.sym} 920 -220 0 1 {name=l45 sig_type=std_logic lab=MIRROR_TOP}
C {sky130_fd_pr/pfet_01v8.sym} 900 -160 0 0 {name=M17 model=pfet_01v8 spiceprefix=X W=4 L=0.15 nf=2 mult=1}
T {cascode: small, so little capacitance at OUT} 970 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 -160 0 0 {name=l46 sig_type=std_logic lab=COMMON}
C {lab_pin.sym} 920 -160 0 1 {name=l47 sig_type=std_logic lab=VDD}
T {cascodes on COMMON hold each
copy's Vsd while OUT swings} 640 -130 0 0 0.25 0.25 {}
N 920 -130 920 -90 {}
N 920 -90 920 -50 {}
N 920 -90 1000 -90 {}
N 1000 -90 1000 -20 {}
N 1000 -20 1080 -20 {}
N 880 -20 860 -20 {}
N 860 -20 860 -90 {}
N 860 -90 920 -90 {}
C {lab_pin.sym} 1000 -90 0 1 {name=l48 sig_type=std_logic lab=MIRROR}
C {sky130_fd_pr/nfet_01v8.sym} 900 -20 0 0 {name=M19 model=nfet_01v8 spiceprefix=X W=1 L=1 nf=1 mult=1}
T {W = 1 L = 1: a few uA, some output resistance} 970 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -20 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 10 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -280 0 0 {name=M16 model=pfet_01v8 spiceprefix=X W=48 L=0.3 nf=12 mult=1}
T {as M6: a 1:1 copy of RIGHT} 1170 -270 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 -310 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 -280 0 0 {name=l52 sig_type=std_logic lab=RIGHT}
C {lab_pin.sym} 1120 -280 0 1 {name=l53 sig_type=std_logic lab=VDD}
N 1120 -250 1120 -190 {}
C {lab_pin.sym} 1120 -220 0 1 {name=l54 sig_type=std_logic lab=OUT_TOP}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -160 0 0 {name=M18 model=pfet_01v8 spiceprefix=X W=4 L=0.15 nf=2 mult=1}
T {cascode, as M17} 1170 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 -160 0 0 {name=l55 sig_type=std_logic lab=COMMON}
C {lab_pin.sym} 1120 -160 0 1 {name=l56 sig_type=std_logic lab=VDD}
N 1120 -130 1120 -90 {}
N 1120 -90 1120 -50 {}
N 1120 -90 1190 -90 {}
C {lab_pin.sym} 1190 -90 0 1 {name=l57 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -20 0 0 {name=M20 model=nfet_01v8 spiceprefix=X W=1 L=1 nf=1 mult=1}
T {as M19, so OUT is balanced at zero input} 1170 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 -20 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 10 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 60 0 0 {name=ROUT model=res_high_po spiceprefix=X W=0.35 L=84 mult=1}
C {lab_pin.sym} 1040 30 0 1 {name=l60 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1040 90 0 1 {name=l61 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 1020 60 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {80 kohm: OUT swings at most about 0.4 V each side of MIRROR, clear of the rails,
so it falls as fast as it rises} 1070 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -60 0 0 {name=M21 model=pfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1}
T {minimum: holds STAGE
high while off} 1640 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -90 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 -60 0 0 {name=l95 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1620 -60 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 -30 0 1 {name=l97 sig_type=std_logic lab=STAGE}

T {threshold stage} 1380 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -280 0 0 {name=M22 model=pfet_01v8 spiceprefix=X W=24 L=0.3 nf=6 mult=1}
T {half of M5: with M23 the mean of both sides} 1470 -270 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -310 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 -280 0 0 {name=l64 sig_type=std_logic lab=LEFT}
C {lab_pin.sym} 1420 -280 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -280 0 1 {name=M23 model=pfet_01v8 spiceprefix=X W=24 L=0.3 nf=6 mult=1}
T {half of M6} 1630 -270 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 -310 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 -280 0 1 {name=l67 sig_type=std_logic lab=RIGHT}
C {lab_pin.sym} 1580 -280 0 0 {name=l68 sig_type=std_logic lab=VDD}
N 1420 -250 1420 -230 {}
N 1420 -230 1500 -230 {}
N 1500 -230 1580 -230 {}
N 1580 -230 1580 -250 {}
N 1500 -230 1500 -190 {}
C {lab_pin.sym} 1500 -230 0 1 {name=l69 sig_type=std_logic lab=STAGE_TOP}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -160 0 0 {name=M24 model=pfet_01v8 spiceprefix=X W=4 L=0.15 nf=2 mult=1}
T {cascode, as M17, so every copy sits at one Vsd} 1550 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 -160 0 0 {name=l70 sig_type=std_logic lab=COMMON}
C {lab_pin.sym} 1500 -160 0 1 {name=l71 sig_type=std_logic lab=VDD}
N 1500 -130 1500 -50 {}
C {lab_pin.sym} 1500 -90 0 1 {name=l72 sig_type=std_logic lab=STAGE}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -20 0 0 {name=M31 model=nfet_01v8 spiceprefix=X W=1 L=1 nf=1 mult=1}
C {lab_pin.sym} 1460 -20 0 0 {name=l73 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1500 -20 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1500 10 0 1 {name=l75 sig_type=std_logic lab=VSS}
T {twin of M19, trips at its Vgs} 1540 20 0 0 0.25 0.25 {}

T {output gate, closed while EN is low} 1760 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -280 0 0 {name=M25 model=pfet_01v8 spiceprefix=X W=1 L=0.15 nf=1 mult=1}
T {minimum NAND gate with M26 to M28} 1870 -270 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -310 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 -280 0 0 {name=l77 sig_type=std_logic lab=STAGE}
C {lab_pin.sym} 1820 -280 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1960 -280 0 1 {name=M26 model=pfet_01v8 spiceprefix=X W=1 L=0.15 nf=1 mult=1}
C {lab_pin.sym} 1940 -310 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 -280 0 1 {name=l80 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1940 -280 0 0 {name=l81 sig_type=std_logic lab=VDD}
N 1820 -250 1820 -220 {}
N 1820 -220 1940 -220 {}
N 1940 -220 1940 -250 {}
N 1820 -220 1820 -150 {}
N 1940 -220 2040 -220 {}
N 2040 -220 2040 -200 {}
N 2040 -200 2080 -200 {}
N 2040 -200 2040 -80 {}
N 2040 -80 2080 -80 {}
C {lab_pin.sym} 2040 -140 0 0 {name=l82 sig_type=std_logic lab=GATE_OUT}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -120 0 0 {name=M27 model=nfet_01v8 spiceprefix=X W=1 L=0.15 nf=1 mult=1}
C {lab_pin.sym} 1780 -120 0 0 {name=l83 sig_type=std_logic lab=STAGE}
C {lab_pin.sym} 1820 -120 0 1 {name=l84 sig_type=std_logic lab=VSS}
N 1820 -90 1820 -50 {}
C {lab_pin.sym} 1820 -70 0 1 {name=l85 sig_type=std_logic lab=GATE_MID}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -20 0 0 {name=M28 model=nfet_01v8 spiceprefix=X W=1 L=0.15 nf=1 mult=1}
C {lab_pin.sym} 1780 -20 0 0 {name=l86 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1820 -20 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 10 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -200 0 0 {name=M29 model=pfet_01v8 spiceprefix=X W=2 L=0.25 nf=1 mult=1}
C {lab_pin.sym} 2120 -230 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 -200 0 1 {name=l90 sig_type=std_logic lab=VDD}
T {long to cut leakage while off} 2170 -190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -80 0 0 {name=M30 model=nfet_01v8 spiceprefix=X W=1 L=0.15 nf=1 mult=1}
T {minimum: one gate load in the qualifier} 2170 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 -80 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 -50 0 1 {name=l92 sig_type=std_logic lab=VSS}
N 2120 -170 2120 -110 {}
C {lab_pin.sym} 2120 -140 0 1 {name=l93 sig_type=std_logic lab=CLKRAW}

T {estimated wire loads, left out of the LVS netlist} 820 200 0 0 0.4 0.4 {}
C {capa.sym} 840 300 0 0 {name=CW_D value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 840 270 0 0 {name=l100 sig_type=std_logic lab=D}
C {lab_pin.sym} 840 330 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {capa.sym} 940 300 0 0 {name=CW_DREF value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 940 270 0 0 {name=l102 sig_type=std_logic lab=DREF}
C {lab_pin.sym} 940 330 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {capa.sym} 1040 300 0 0 {name=CW_NB value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 1040 270 0 0 {name=l104 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1040 330 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {capa.sym} 1140 300 0 0 {name=CW_EN value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 1140 270 0 0 {name=l106 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1140 330 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {capa.sym} 1240 300 0 0 {name=CW_READY value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 1240 270 0 0 {name=l108 sig_type=std_logic lab=READY}
C {lab_pin.sym} 1240 330 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {capa.sym} 1340 300 0 0 {name=CW_TAIL value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 1340 270 0 0 {name=l110 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1340 330 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {capa.sym} 1440 300 0 0 {name=CW_COMMON value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 1440 270 0 0 {name=l112 sig_type=std_logic lab=COMMON}
C {lab_pin.sym} 1440 330 0 0 {name=l113 sig_type=std_logic lab=VSS}
C {capa.sym} 1540 300 0 0 {name=CW_LEFT value=4f m=1 lvs_ignore=open}
C {lab_pin.sym} 1540 270 0 0 {name=l114 sig_type=std_logic lab=LEFT}
C {lab_pin.sym} 1540 330 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {capa.sym} 1640 300 0 0 {name=CW_RIGHT value=4f m=1 lvs_ignore=open}
C {lab_pin.sym} 1640 270 0 0 {name=l116 sig_type=std_logic lab=RIGHT}
C {lab_pin.sym} 1640 330 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {capa.sym} 1740 300 0 0 {name=CW_STEER value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 1740 270 0 0 {name=l118 sig_type=std_logic lab=STEER}
C {lab_pin.sym} 1740 330 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {capa.sym} 1840 300 0 0 {name=CW_STEER_TAIL value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 1840 270 0 0 {name=l120 sig_type=std_logic lab=STEER_TAIL}
C {lab_pin.sym} 1840 330 0 0 {name=l121 sig_type=std_logic lab=VSS}
C {capa.sym} 840 460 0 0 {name=CW_WIDE value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 840 430 0 0 {name=l122 sig_type=std_logic lab=WIDE}
C {lab_pin.sym} 840 490 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {capa.sym} 940 460 0 0 {name=CW_READY_B value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 940 430 0 0 {name=l124 sig_type=std_logic lab=READY_B}
C {lab_pin.sym} 940 490 0 0 {name=l125 sig_type=std_logic lab=VSS}
C {capa.sym} 1040 460 0 0 {name=CW_MIRROR_TOP value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 1040 430 0 0 {name=l126 sig_type=std_logic lab=MIRROR_TOP}
C {lab_pin.sym} 1040 490 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {capa.sym} 1140 460 0 0 {name=CW_OUT_TOP value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 1140 430 0 0 {name=l128 sig_type=std_logic lab=OUT_TOP}
C {lab_pin.sym} 1140 490 0 0 {name=l129 sig_type=std_logic lab=VSS}
C {capa.sym} 1240 460 0 0 {name=CW_MIRROR value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 1240 430 0 0 {name=l130 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 1240 490 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {capa.sym} 1340 460 0 0 {name=CW_OUT value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 1340 430 0 0 {name=l132 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1340 490 0 0 {name=l133 sig_type=std_logic lab=VSS}
C {capa.sym} 1440 460 0 0 {name=CW_STAGE value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 1440 430 0 0 {name=l134 sig_type=std_logic lab=STAGE}
C {lab_pin.sym} 1440 490 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {capa.sym} 1540 460 0 0 {name=CW_STAGE_TOP value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 1540 430 0 0 {name=l136 sig_type=std_logic lab=STAGE_TOP}
C {lab_pin.sym} 1540 490 0 0 {name=l137 sig_type=std_logic lab=VSS}
C {capa.sym} 1640 460 0 0 {name=CW_GATE_OUT value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 1640 430 0 0 {name=l138 sig_type=std_logic lab=GATE_OUT}
C {lab_pin.sym} 1640 490 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {capa.sym} 1740 460 0 0 {name=CW_GATE_MID value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 1740 430 0 0 {name=l140 sig_type=std_logic lab=GATE_MID}
C {lab_pin.sym} 1740 490 0 0 {name=l141 sig_type=std_logic lab=VSS}
C {capa.sym} 1840 460 0 0 {name=CW_CLKRAW value=4f m=1 lvs_ignore=open}
C {lab_pin.sym} 1840 430 0 0 {name=l142 sig_type=std_logic lab=CLKRAW}
C {lab_pin.sym} 1840 490 0 0 {name=l143 sig_type=std_logic lab=VSS}
