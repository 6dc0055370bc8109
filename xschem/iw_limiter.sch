v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {iw_limiter: differential-pair limiter from D and DREF to G, PTAT tail steered by FIRE} -360 -760 0 0 0.5 0.5 {}
T {enable inverter} -300 -640 0 0 0.4 0.4 {}
T {minimum: drives only MNO and MGD} -300 -600 0 0 0.25 0.25 {}
T {RLS top switch} 160 -640 0 0 0.4 0.4 {}
T {level shift and loads} 540 -640 0 0 0.4 0.4 {}
T {pair, weak inversion} 340 -240 0 0 0.4 0.4 {}
T {PTAT tail} 760 80 0 0 0.4 0.4 {}
T {tail slew} 120 -60 0 0 0.4 0.4 {}
T {dominant pole and power-down} 1000 -300 0 0 0.4 0.4 {}
T {estimated wire loads (simulation only, left out of LVS)} 900 160 0 0 0.4 0.4 {}

N -360 -560 1400 -560 {lab=VDD}
N -360 560 1400 560 {lab=VSS}
C {iopin.sym} -360 -560 0 1 {name=p_VDD lab=VDD}
C {iopin.sym} -360 560 0 1 {name=p_VSS lab=VSS}
C {iopin.sym} -360 -200 0 1 {name=p_NB lab=NB}

C {sky130_fd_pr/pfet_01v8.sym} -200 -440 0 0 {name=MI2 model=pfet_01v8 spiceprefix=X W=0.84 L=0.15 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} -200 -340 0 0 {name=MI1 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1}
N -180 -560 -180 -470 {lab=VDD}
C {lab_pin.sym} -180 -440 0 1 {name=l1 sig_type=std_logic lab=VDD}
N -180 -410 -180 -390 {lab=ENB}
N -180 -390 -180 -370 {lab=ENB}
N -180 -390 -120 -390 {lab=ENB}
C {lab_pin.sym} -120 -390 0 1 {name=l2 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -180 -310 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 -340 0 1 {name=l4 sig_type=std_logic lab=VSS}
N -220 -440 -260 -440 {lab=EN}
N -260 -440 -260 -390 {lab=EN}
N -260 -390 -260 -340 {lab=EN}
N -260 -340 -220 -340 {lab=EN}
N -320 -390 -260 -390 {lab=EN}
C {iopin.sym} -320 -390 0 1 {name=p_EN lab=EN}

C {sky130_fd_pr/pfet_01v8.sym} 200 -480 0 0 {name=MPG model=pfet_01v8 spiceprefix=X W=0.84 L=0.15 nf=1 mult=1}
T {holds the switch off; W 0.84 at minimum length
lifts PG's 3.2 pF against the 5 uA pull-down
within tens of ns once ENA falls} 20 -560 0 0 0.25 0.25 {}
N 220 -560 220 -510 {lab=VDD}
C {lab_pin.sym} 220 -480 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -480 0 0 {name=l6 sig_type=std_logic lab=EN}
N 220 -450 220 -420 {lab=PG}
N 220 -420 220 -390 {lab=PG}
N 220 -420 320 -420 {lab=PG}
C {lab_wire.sym} 300 -420 0 0 {name=l7 sig_type=std_logic lab=PG}
C {sky130_fd_pr/nfet_01v8.sym} 200 -360 0 0 {name=MPS model=nfet_01v8 spiceprefix=X W=4 L=4 nf=1 mult=1}
C {lab_pin.sym} 180 -360 0 0 {name=l8 sig_type=std_logic lab=NB}
C {lab_pin.sym} 220 -330 0 1 {name=l9 sig_type=std_logic lab=PSM}
C {sky130_fd_pr/nfet_01v8.sym} 200 -250 0 0 {name=MPS2 model=nfet_01v8 spiceprefix=X W=4 L=4 nf=1 mult=1}
C {lab_pin.sym} 180 -250 0 0 {name=l8b sig_type=std_logic lab=NB}
C {lab_pin.sym} 220 -280 0 1 {name=l9b sig_type=std_logic lab=PSM}
C {lab_pin.sym} 220 -220 0 1 {name=l9c sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -250 0 1 {name=l10b sig_type=std_logic lab=VSS}
T {two W4 L4 units in series, the W/L of the hold's
eight-unit stack, so PG slews with the hold current
(about 1.2 uA). Faster, G and XTAL jump up in 0.1 us
and 30 pF draws over 300 uA from the resonator} -120 -200 0 0 0.25 0.25 {}
C {lab_pin.sym} 220 -360 0 1 {name=l10 sig_type=std_logic lab=VSS}
N 320 -420 320 -390 {lab=PG}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 -360 0 0 {name=CPG[3:0] model=cap_mim_m3_1 spiceprefix=X W=19.9 L=19.9 MF=1}
T {3.2 pF in four units (the kit's MIM stops at
30 um): PG falls about 1.4 V/us, so the tail
switch is on about 0.8 us after enable} 260 -300 0 0 0.25 0.25 {}
C {lab_pin.sym} 320 -330 0 1 {name=l11 sig_type=std_logic lab=VSS}
N 320 -420 420 -420 {lab=PG}
N 420 -420 420 -480 {lab=PG}
N 420 -480 460 -480 {lab=PG}
C {sky130_fd_pr/pfet_01v8.sym} 480 -480 0 0 {name=MT model=pfet_01v8 spiceprefix=X W=20 L=0.15 nf=4 mult=1}
T {about 150 ohm when on} 340 -530 0 0 0.25 0.25 {}
N 500 -560 500 -510 {lab=VDD}
C {lab_pin.sym} 500 -480 0 1 {name=l12 sig_type=std_logic lab=VDD}

N 500 -450 500 -410 {lab=T0}
C {lab_wire.sym} 500 -430 3 0 {name=l13 sig_type=std_logic lab=T0}
C {sky130_fd_pr/res_high_po.sym} 500 -380 2 0 {name=RLS model=res_high_po spiceprefix=X W=1.41 L=12 mult=1}
T {about 2.9 kohm, 0.3 V at I2} 580 -395 0 0 0.25 0.25 {}
C {lab_pin.sym} 520 -380 0 1 {name=l14 sig_type=std_logic lab=VSS}
N 500 -350 500 -300 {lab=T}
N 500 -300 620 -300 {lab=T}
N 620 -300 820 -300 {lab=T}
C {lab_wire.sym} 560 -300 0 0 {name=l15 sig_type=std_logic lab=T}
N 620 -300 620 -270 {lab=T}
N 820 -300 820 -270 {lab=T}
C {sky130_fd_pr/res_high_po.sym} 620 -240 2 0 {name=R1A model=res_high_po spiceprefix=X W=2.85 L=7.5 mult=1}
T {R1 near 1 kohm, A = R1 I2 / 2 near 50 mV} 580 -340 0 0 0.25 0.25 {}
C {lab_pin.sym} 640 -240 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 820 -240 2 0 {name=R1B model=res_high_po spiceprefix=X W=2.85 L=7.5 mult=1}
T {twin of R1} 880 -250 0 0 0.25 0.25 {}
C {lab_pin.sym} 840 -240 0 1 {name=l17 sig_type=std_logic lab=VSS}

N 620 -210 620 -180 {lab=G}
N 620 -180 620 -150 {lab=G}
N 560 -180 620 -180 {lab=G}
C {lab_pin.sym} 560 -180 0 0 {name=l18 sig_type=std_logic lab=G}
N 820 -210 820 -150 {lab=GB}
C {lab_wire.sym} 820 -180 3 0 {name=l19 sig_type=std_logic lab=GB}
C {sky130_fd_pr/nfet_01v8.sym} 600 -120 0 0 {name=MA[1:0] model=nfet_01v8 spiceprefix=X W=45 L=0.15 nf=9 mult=1}
T {W/L 600 keeps 50 uA in weak inversion;
two halves, common centroid with XMB} 380 -95 0 0 0.25 0.25 {}
C {lab_pin.sym} 620 -120 0 1 {name=l20 sig_type=std_logic lab=VSS}
N 380 -120 580 -120 {lab=D}
C {iopin.sym} 380 -120 0 1 {name=p_D lab=D}
C {sky130_fd_pr/nfet_01v8.sym} 840 -120 0 1 {name=MB[1:0] model=nfet_01v8 spiceprefix=X W=45 L=0.15 nf=9 mult=1}
T {twin of XMA} 870 -80 0 0 0.25 0.25 {}
C {lab_pin.sym} 820 -120 0 0 {name=l21 sig_type=std_logic lab=VSS}
N 860 -120 940 -120 {lab=DREF}
C {iopin.sym} 940 -120 0 0 {name=p_DREF lab=DREF}
N 620 -90 620 -40 {lab=S}
N 820 -90 820 -40 {lab=S}
N 620 -40 720 -40 {lab=S}
N 720 -40 820 -40 {lab=S}
C {lab_wire.sym} 680 -40 0 0 {name=l22 sig_type=std_logic lab=S}

N 720 -40 720 10 {lab=S}
C {sky130_fd_pr/nfet_01v8.sym} 700 40 0 0 {name=MT2[9:0] model=nfet_01v8 spiceprefix=X W=4 L=1 nf=1 mult=1}
T {ten units of the IPTAT diode, drawn in one
row with it, I2 near 100 uA at 27 C} 760 110 0 0 0.25 0.25 {}
C {lab_pin.sym} 720 40 0 1 {name=l23 sig_type=std_logic lab=VSS}
N 720 70 720 560 {lab=VSS}

N 140 130 200 130 {lab=IPTAT}
C {iopin.sym} 140 130 0 1 {name=p_IPTAT lab=IPTAT}
N 200 130 260 130 {lab=IPTAT}
N 260 130 420 130 {lab=IPTAT}
N 200 130 200 200 {lab=IPTAT}
N 200 200 220 200 {lab=IPTAT}
N 260 130 260 170 {lab=IPTAT}
C {sky130_fd_pr/nfet_01v8.sym} 240 200 0 0 {name=MD model=nfet_01v8 spiceprefix=X W=4 L=1 nf=1 mult=1}
T {IPTAT diode, a tail unit's size, drawn in
the tail's row, so the ten units copy it 10:1} 100 240 0 0 0.25 0.25 {}
C {lab_pin.sym} 260 200 0 1 {name=l24 sig_type=std_logic lab=VSS}
N 260 230 260 560 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MF model=nfet_01v8 spiceprefix=X W=8 L=0.15 nf=2 mult=1}
T {about 3.2 kohm at slow, where MNS's 0.3 uA
drops about 1 mV across it; short, to keep
FIRE's load small} 140 0 0 0 0.25 0.25 {}
C {lab_pin.sym} 420 100 0 1 {name=l25 sig_type=std_logic lab=VSS}
N 300 100 380 100 {lab=FIRE}
C {iopin.sym} 300 100 0 1 {name=p_FIRE lab=FIRE}
N 420 70 420 40 {lab=NT}
N 420 40 500 40 {lab=NT}
N 500 40 680 40 {lab=NT}
C {lab_wire.sym} 600 40 0 0 {name=l26 sig_type=std_logic lab=NT}
N 500 40 500 340 {lab=NT}
N 340 340 480 340 {lab=NT}
N 480 340 500 340 {lab=NT}
N 500 340 640 340 {lab=NT}
N 340 340 340 370 {lab=NT}
N 480 340 480 370 {lab=NT}
N 640 340 640 370 {lab=NT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 400 0 0 {name=CNT[3:0] model=cap_mim_m3_1 spiceprefix=X W=24.9 L=24.9 MF=1}
T {5 pF in four units, IPTAT
charges it in about 300 ns} 240 460 0 0 0.25 0.25 {}
N 340 430 340 560 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 400 0 0 {name=MNS model=nfet_01v8 spiceprefix=X W=0.42 L=4 nf=1 mult=1}
T {about 0.3 uA, ramps the tail
down over a microsecond} 400 490 0 0 0.25 0.25 {}
C {lab_pin.sym} 440 400 0 0 {name=l27 sig_type=std_logic lab=NB}
C {lab_pin.sym} 480 400 0 1 {name=l28 sig_type=std_logic lab=VSS}
N 480 430 480 560 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 620 400 0 0 {name=MNO model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1}
T {tail off: minimum, it clamps NT only
after ENA falls, once MNS has ramped
the tail down} 650 440 0 0 0.25 0.25 {}
C {lab_pin.sym} 600 400 0 0 {name=l29 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 640 400 0 1 {name=l30 sig_type=std_logic lab=VSS}
N 640 430 640 560 {lab=VSS}

N 1000 -200 1040 -200 {lab=G}
N 1040 -200 1200 -200 {lab=G}
N 1200 -200 1300 -200 {lab=G}
N 1300 -200 1380 -200 {lab=G}
C {lab_pin.sym} 1000 -200 0 0 {name=l31 sig_type=std_logic lab=G}
C {iopin.sym} 1380 -200 0 0 {name=p_G lab=G}
N 1040 -200 1040 -150 {lab=G}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 -120 0 0 {name=CC[3:0] model=cap_mim_m3_1 spiceprefix=X W=26 L=26 MF=1}
T {5.5 pF in four 26 um units, its current returns
through RLS, so tau_a = (R1 + RLS) Cc near 21 ns;
sized on Re(Zpin) at slow, with the kick at cold,
high resistors and low MIM still at the floor} 1000 -40 0 0 0.25 0.25 {}
N 1040 -90 1040 -60 {lab=VSS}
C {lab_pin.sym} 1040 -60 0 1 {name=l32 sig_type=std_logic lab=VSS}
N 1200 -200 1200 -150 {lab=G}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -120 0 0 {name=MGD model=nfet_01v8 spiceprefix=X W=0.42 L=4 nf=1 mult=1}
T {G ramps to VSS
over microseconds} 1230 -70 0 0 0.25 0.25 {}
C {lab_pin.sym} 1160 -120 0 0 {name=l33 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1200 -120 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1200 -90 0 1 {name=l35 sig_type=std_logic lab=VSS}

C {capa.sym} 940 300 0 0 {name=CW_G value=20f m=1 lvs_ignore=open}
C {lab_pin.sym} 940 270 0 0 {name=l36 sig_type=std_logic lab=G}
N 940 330 940 560 {lab=VSS}
C {capa.sym} 1010 300 0 0 {name=CW_GB value=10f m=1 lvs_ignore=open}
C {lab_pin.sym} 1010 270 0 0 {name=l37 sig_type=std_logic lab=GB}
N 1010 330 1010 560 {lab=VSS}
C {capa.sym} 1080 300 0 0 {name=CW_S value=20f m=1 lvs_ignore=open}
C {lab_pin.sym} 1080 270 0 0 {name=l38 sig_type=std_logic lab=S}
N 1080 330 1080 560 {lab=VSS}
C {capa.sym} 1150 300 0 0 {name=CW_T value=10f m=1 lvs_ignore=open}
C {lab_pin.sym} 1150 270 0 0 {name=l39 sig_type=std_logic lab=T}
N 1150 330 1150 560 {lab=VSS}
C {capa.sym} 1220 300 0 0 {name=CW_NT value=5f m=1 lvs_ignore=open}
C {lab_pin.sym} 1220 270 0 0 {name=l40 sig_type=std_logic lab=NT}
N 1220 330 1220 560 {lab=VSS}
C {capa.sym} 1290 300 0 0 {name=CW_PG value=5f m=1 lvs_ignore=open}
C {lab_pin.sym} 1290 270 0 0 {name=l41 sig_type=std_logic lab=PG}
N 1290 330 1290 560 {lab=VSS}
C {capa.sym} 1360 300 0 0 {name=CW_IPTAT value=10f m=1 lvs_ignore=open}
C {lab_pin.sym} 1360 270 0 0 {name=l42 sig_type=std_logic lab=IPTAT}
N 1360 330 1360 560 {lab=VSS}
