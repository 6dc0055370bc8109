v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {iw_amp: source follower M3, drain resistor R2, I3 sink and the DREF replica} -1300 -860 0 0 0.5 0.5 {}
N -1350 -700 -1250 -700 {lab=VDD}
N -1250 -700 -1000 -700 {lab=VDD}
N -1000 -700 -850 -700 {lab=VDD}
N -850 -700 -660 -700 {lab=VDD}
N -660 -700 0 -700 {lab=VDD}
N 0 -700 700 -700 {lab=VDD}
N -1350 0 -1250 0 {lab=VSS}
N -1250 0 -1000 0 {lab=VSS}
N -1000 0 -660 0 {lab=VSS}
N -660 0 -500 0 {lab=VSS}
N -500 0 0 0 {lab=VSS}
N 0 0 250 0 {lab=VSS}
N 250 0 700 0 {lab=VSS}
C {iopin.sym} -1350 -700 0 1 {name=p_VDD lab=VDD}
C {iopin.sym} -1350 0 0 1 {name=p_VSS lab=VSS}
C {iopin.sym} 450 -160 0 0 {name=p_XTAL lab=XTAL}
C {iopin.sym} -200 -220 0 1 {name=p_G lab=G}
C {iopin.sym} 450 -420 0 0 {name=p_D lab=D}
C {iopin.sym} 900 -270 0 0 {name=p_DREF lab=DREF}
C {iopin.sym} -1150 -100 0 1 {name=p_NB lab=NB}
C {iopin.sym} -1380 -170 0 1 {name=p_EN lab=EN}
T {enable inverter} -1330 -340 0 0 0.3 0.3 {}
N -1250 -700 -1250 -270 {lab=VDD}
N -1250 -70 -1250 0 {lab=VSS}
N -1250 -210 -1250 -170 {lab=ENB}
N -1250 -170 -1250 -130 {lab=ENB}
N -1250 -170 -1170 -170 {lab=ENB}
N -1290 -240 -1290 -170 {lab=EN}
N -1290 -170 -1290 -100 {lab=EN}
N -1380 -170 -1290 -170 {lab=EN}
C {lab_pin.sym} -1170 -170 0 1 {name=l1 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -1250 -240 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1250 -100 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {local sink reference} -1060 -820 0 0 0.3 0.3 {}
T {NB is copied once into a diode the size of a sink unit, so the long} -1060 -790 0 0 0.25 0.25 {}
T {units neither load NB nor drift against its L = 1 diode over the corners} -1060 -765 0 0 0.25 0.25 {}
T {pfet mirror 1:1, W/L 4 at L = 4} -620 -560 0 0 0.25 0.25 {}
T {off: PBL to VDD} -790 -610 0 0 0.25 0.25 {}
T {NB tap, one NB unit, 10 uA} -1120 -40 0 0 0.25 0.25 {}
T {local diode, one sink unit} -760 -40 0 0 0.25 0.25 {}
T {off: NBL to VSS} -470 -60 0 0 0.25 0.25 {}
N -1000 -700 -1000 -590 {lab=VDD}
N -1000 -530 -1000 -500 {lab=PBL}
N -1040 -560 -1040 -500 {lab=PBL}
N -1040 -500 -1000 -500 {lab=PBL}
N -1000 -500 -850 -500 {lab=PBL}
N -850 -500 -680 -500 {lab=PBL}
N -850 -560 -850 -500 {lab=PBL}
N -1000 -500 -1000 -130 {lab=PBL}
N -850 -700 -850 -620 {lab=VDD}
N -660 -700 -660 -530 {lab=VDD}
N -1150 -100 -1040 -100 {lab=NB}
N -1000 -70 -1000 0 {lab=VSS}
N -660 -470 -660 -160 {lab=NBL}
N -660 -160 -660 -130 {lab=NBL}
N -700 -100 -700 -160 {lab=NBL}
N -700 -160 -660 -160 {lab=NBL}
N -660 -160 -500 -160 {lab=NBL}
N -500 -160 -200 -160 {lab=NBL}
N -500 -160 -500 -130 {lab=NBL}
N -200 -160 -200 -100 {lab=NBL}
N -660 -70 -660 0 {lab=VSS}
N -500 -70 -500 0 {lab=VSS}
C {lab_wire.sym} -930 -500 0 0 {name=l4 sig_type=std_logic lab=PBL}
C {lab_wire.sym} -400 -160 0 0 {name=l5 sig_type=std_logic lab=NBL}
C {lab_pin.sym} -890 -590 0 0 {name=l6 sig_type=std_logic lab=EN}
C {lab_pin.sym} -540 -100 0 0 {name=l7 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -1000 -560 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -850 -590 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -660 -500 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1000 -100 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -660 -100 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -500 -100 0 1 {name=l13 sig_type=std_logic lab=VSS}
T {R2, five 9 kohm units in parallel} 110 -670 0 0 0.3 0.3 {}
T {1.8 kohm, 0.45 V at I3} 110 -640 0 0 0.25 0.25 {}
N 0 -700 0 -670 {lab=VDD}
C {lab_pin.sym} 20 -640 0 1 {name=l14 sig_type=std_logic lab=VSS}
N 0 -610 0 -420 {lab=D}
N 0 -420 0 -250 {lab=D}
N 0 -420 450 -420 {lab=D}
T {M3, 25 units of two 3 um fingers} 110 -250 0 0 0.3 0.3 {}
T {250 uA in all, gm/Id near 16} 110 -220 0 0 0.25 0.25 {}
N -200 -220 -40 -220 {lab=G}
C {lab_pin.sym} 0 -220 0 1 {name=l15 sig_type=std_logic lab=VSS}
N 0 -190 0 -160 {lab=XTAL}
N 0 -160 0 -130 {lab=XTAL}
N 0 -160 250 -160 {lab=XTAL}
N 250 -160 450 -160 {lab=XTAL}
T {I3 sink, 25 sink units, 250 uA} -180 -60 0 0 0.3 0.3 {}
T {W/L 2 at L = 6: large area and low gm/Id, to match MIR} -180 -30 0 0 0.25 0.25 {}
N -200 -100 -40 -100 {lab=NBL}
C {lab_pin.sym} 0 -100 0 1 {name=l16 sig_type=std_logic lab=VSS}
N 0 -70 0 0 {lab=VSS}
T {power-down pull-down} 350 -120 0 0 0.3 0.3 {}
T {a few uA, so XTAL ramps down over microseconds} 350 -90 0 0 0.25 0.25 {}
N 250 -160 250 -130 {lab=XTAL}
N 250 -70 250 0 {lab=VSS}
C {lab_pin.sym} 210 -100 0 0 {name=l17 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 250 -100 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {replica at I3/25, at the sink drain voltage} 740 -760 0 0 0.3 0.3 {}
T {replica resistor, five units in series, 25 R2 in all} 810 -650 0 0 0.25 0.25 {}
C {lab_pin.sym} 720 -640 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -560 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -480 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -400 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -320 0 1 {name=l23 sig_type=std_logic lab=VSS}
N 700 -700 700 -670 {lab=VDD}
N 700 -610 700 -590 {lab=RR1}
C {lab_wire.sym} 700 -600 0 0 {name=l24 sig_type=std_logic lab=RR1}
N 700 -530 700 -510 {lab=RR2}
C {lab_wire.sym} 700 -520 0 0 {name=l25 sig_type=std_logic lab=RR2}
N 700 -450 700 -430 {lab=RR3}
C {lab_wire.sym} 700 -440 0 0 {name=l26 sig_type=std_logic lab=RR3}
N 700 -370 700 -350 {lab=RR4}
C {lab_wire.sym} 700 -360 0 0 {name=l27 sig_type=std_logic lab=RR4}
N 700 -290 700 -270 {lab=DREF}
N 700 -270 700 -250 {lab=DREF}
N 700 -270 900 -270 {lab=DREF}
T {one M3 unit, so XR sits at the XTAL level} 810 -230 0 0 0.25 0.25 {}
C {lab_pin.sym} 660 -220 0 0 {name=l28 sig_type=std_logic lab=G}
C {lab_pin.sym} 700 -220 0 1 {name=l29 sig_type=std_logic lab=VSS}
N 700 -190 700 -130 {lab=XR}
C {lab_wire.sym} 700 -160 0 0 {name=l30 sig_type=std_logic lab=XR}
T {one sink unit, 10 uA, in the I3 sink row} 810 -110 0 0 0.25 0.25 {}
C {lab_pin.sym} 660 -100 0 0 {name=l31 sig_type=std_logic lab=NBL}
C {lab_pin.sym} 700 -100 0 1 {name=l32 sig_type=std_logic lab=VSS}
N 700 -70 700 0 {lab=VSS}
T {estimated wire loads, left out of the LVS netlist} 1250 -760 0 0 0.3 0.3 {}
C {lab_pin.sym} 1300 -670 0 0 {name=l33 sig_type=std_logic lab=D}
C {lab_pin.sym} 1300 -610 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {to the limiter and squarer} 1380 -650 0 0 0.25 0.25 {}
C {lab_pin.sym} 1300 -550 0 0 {name=l35 sig_type=std_logic lab=DREF}
C {lab_pin.sym} 1300 -490 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 -430 0 0 {name=l37 sig_type=std_logic lab=XTAL}
C {lab_pin.sym} 1300 -370 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {pad route} 1380 -410 0 0 0.25 0.25 {}
C {lab_pin.sym} 1300 -310 0 0 {name=l39 sig_type=std_logic lab=G}
C {lab_pin.sym} 1300 -250 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 -190 0 0 {name=l41 sig_type=std_logic lab=XR}
C {lab_pin.sym} 1300 -130 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 -70 0 0 {name=l43 sig_type=std_logic lab=NBL}
C {lab_pin.sym} 1300 -10 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -1270 -100 0 0 {name=MI1 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1}
T {minimum: drives gates only} -1200 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1270 -240 0 0 {name=MI2 model=pfet_01v8 spiceprefix=X W=0.84 L=0.15 nf=1 mult=1}
T {minimum, twice MI1 for the pfet} -1200 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 -220 0 0 {name=M3[24:0] model=nfet_01v8 spiceprefix=X W=6 L=0.5 nf=2 mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 -640 2 0 {name=R2[4:0] model=res_high_po spiceprefix=X W=1.41 L=38 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} -20 -100 0 0 {name=MI3[24:0] model=nfet_01v8 spiceprefix=X W=12 L=6 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 680 -220 0 0 {name=M3R model=nfet_01v8 spiceprefix=X W=6 L=0.5 nf=2 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 680 -100 0 0 {name=MIR model=nfet_01v8 spiceprefix=X W=12 L=6 nf=1 mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 -640 2 0 {name=RRA model=res_high_po spiceprefix=X W=1.41 L=38 mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 -560 2 0 {name=RRB model=res_high_po spiceprefix=X W=1.41 L=38 mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 -480 2 0 {name=RRC model=res_high_po spiceprefix=X W=1.41 L=38 mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 -400 2 0 {name=RRD model=res_high_po spiceprefix=X W=1.41 L=38 mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 -320 2 0 {name=RRE model=res_high_po spiceprefix=X W=1.41 L=38 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 230 -100 0 0 {name=MPD model=nfet_01v8 spiceprefix=X W=0.42 L=8 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} -1020 -100 0 0 {name=MNT model=nfet_01v8 spiceprefix=X W=4 L=1 nf=1 mult=1}
C {sky130_fd_pr/pfet_01v8.sym} -1020 -560 0 0 {name=MPR model=pfet_01v8 spiceprefix=X W=16 L=4 nf=1 mult=1}
T {W/L 4 at L = 4: a large gate for the 1:1 copy} -950 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -680 -500 0 0 {name=MPS model=pfet_01v8 spiceprefix=X W=16 L=4 nf=1 mult=1}
T {as MPR, long against Early error} -610 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -680 -100 0 0 {name=MND model=nfet_01v8 spiceprefix=X W=12 L=6 nf=1 mult=1}
C {sky130_fd_pr/pfet_01v8.sym} -870 -590 0 0 {name=MPO model=pfet_01v8 spiceprefix=X W=0.84 L=0.15 nf=1 mult=1}
T {minimum: holds a gate node} -800 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -520 -100 0 0 {name=MNO model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1}
T {minimum: holds a gate node} -450 -90 0 0 0.2 0.2 {}
C {capa.sym} 1300 -640 0 0 {name=CW_D value=30f m=1 lvs_ignore=open}
C {capa.sym} 1300 -520 0 0 {name=CW_DREF value=20f m=1 lvs_ignore=open}
C {capa.sym} 1300 -400 0 0 {name=CW_XTAL value=100f m=1 lvs_ignore=open}
C {capa.sym} 1300 -280 0 0 {name=CW_G value=10f m=1 lvs_ignore=open}
C {capa.sym} 1300 -160 0 0 {name=CW_XR value=2f m=1 lvs_ignore=open}
C {capa.sym} 1300 -40 0 0 {name=CW_NBL value=5f m=1 lvs_ignore=open}
