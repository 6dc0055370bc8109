v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {iw_amp: source follower M3, drain resistor R2, I3 sink and the DREF replica} -650 -820 0 0 0.5 0.5 {}
N -650 -700 -550 -700 {lab=VDD}
N -550 -700 0 -700 {lab=VDD}
N 0 -700 700 -700 {lab=VDD}
N -650 0 -550 0 {lab=VSS}
N -550 0 0 0 {lab=VSS}
N 0 0 250 0 {lab=VSS}
N 250 0 700 0 {lab=VSS}
C {iopin.sym} -650 -700 0 1 {name=p_VDD lab=VDD}
C {iopin.sym} -650 0 0 1 {name=p_VSS lab=VSS}
C {iopin.sym} 450 -160 0 0 {name=p_XTAL lab=XTAL}
C {iopin.sym} -200 -220 0 1 {name=p_G lab=G}
C {iopin.sym} 450 -420 0 0 {name=p_D lab=D}
C {iopin.sym} 900 -270 0 0 {name=p_DREF lab=DREF}
C {iopin.sym} -200 -100 0 1 {name=p_NB lab=NB}
C {iopin.sym} -680 -170 0 1 {name=p_EN lab=EN}
T {enable inverter} -660 -340 0 0 0.3 0.3 {}
N -550 -700 -550 -270 {lab=VDD}
N -550 -70 -550 0 {lab=VSS}
N -550 -210 -550 -170 {lab=ENB}
N -550 -170 -550 -130 {lab=ENB}
N -550 -170 -450 -170 {lab=ENB}
N -590 -240 -590 -170 {lab=EN}
N -590 -170 -590 -100 {lab=EN}
N -680 -170 -590 -170 {lab=EN}
C {lab_pin.sym} -450 -170 0 1 {name=l_enb1 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -550 -240 0 1 {name=l_b1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -550 -100 0 1 {name=l_b2 sig_type=std_logic lab=VSS}
T {R2, five 9 kohm units in parallel} 110 -670 0 0 0.3 0.3 {}
T {1.8 kohm, 0.45 V at I3} 110 -640 0 0 0.25 0.25 {}
N 0 -700 0 -670 {lab=VDD}
C {lab_pin.sym} 20 -640 0 1 {name=l_b3 sig_type=std_logic lab=VSS}
N 0 -610 0 -420 {lab=D}
N 0 -420 0 -250 {lab=D}
N 0 -420 450 -420 {lab=D}
T {M3, 25 units of two 3 um fingers} 110 -250 0 0 0.3 0.3 {}
T {250 uA in all, gm/Id near 16} 110 -220 0 0 0.25 0.25 {}
N -200 -220 -40 -220 {lab=G}
C {lab_pin.sym} 0 -220 0 1 {name=l_b4 sig_type=std_logic lab=VSS}
N 0 -190 0 -160 {lab=XTAL}
N 0 -160 0 -130 {lab=XTAL}
N 0 -160 250 -160 {lab=XTAL}
N 250 -160 450 -160 {lab=XTAL}
T {I3 sink, 25 NB units} -180 -60 0 0 0.3 0.3 {}
T {250 uA in all} -180 -30 0 0 0.25 0.25 {}
N -200 -100 -40 -100 {lab=NB}
C {lab_pin.sym} 0 -100 0 1 {name=l_b5 sig_type=std_logic lab=VSS}
N 0 -70 0 0 {lab=VSS}
T {power-down pull-down} 350 -120 0 0 0.3 0.3 {}
T {a few uA, so XTAL ramps down over microseconds} 350 -90 0 0 0.25 0.25 {}
N 250 -160 250 -130 {lab=XTAL}
N 250 -70 250 0 {lab=VSS}
C {lab_pin.sym} 210 -100 0 0 {name=l_enb2 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 250 -100 0 1 {name=l_b6 sig_type=std_logic lab=VSS}
T {replica at I3/25, same drain voltage} 740 -760 0 0 0.3 0.3 {}
T {replica resistor, five units in series, 25 R2 in all} 810 -650 0 0 0.25 0.25 {}
N 700 -700 700 -670 {lab=VDD}
N 700 -610 700 -590 {lab=RR1}
N 700 -530 700 -510 {lab=RR2}
N 700 -450 700 -430 {lab=RR3}
N 700 -370 700 -350 {lab=RR4}
C {lab_wire.sym} 700 -600 0 0 {name=l_rr1 sig_type=std_logic lab=RR1}
C {lab_wire.sym} 700 -520 0 0 {name=l_rr2 sig_type=std_logic lab=RR2}
C {lab_wire.sym} 700 -440 0 0 {name=l_rr3 sig_type=std_logic lab=RR3}
C {lab_wire.sym} 700 -360 0 0 {name=l_rr4 sig_type=std_logic lab=RR4}
C {lab_pin.sym} 720 -640 0 1 {name=l_b7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -560 0 1 {name=l_b8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -480 0 1 {name=l_b9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -400 0 1 {name=l_b10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -320 0 1 {name=l_b11 sig_type=std_logic lab=VSS}
N 700 -290 700 -270 {lab=DREF}
N 700 -270 700 -250 {lab=DREF}
N 700 -270 900 -270 {lab=DREF}
T {one M3 unit, so XR sits at the XTAL level} 810 -230 0 0 0.25 0.25 {}
C {lab_pin.sym} 660 -220 0 0 {name=l_g2 sig_type=std_logic lab=G}
C {lab_pin.sym} 700 -220 0 1 {name=l_b12 sig_type=std_logic lab=VSS}
N 700 -190 700 -130 {lab=XR}
C {lab_wire.sym} 700 -160 0 0 {name=l_xr sig_type=std_logic lab=XR}
T {one NB unit, 10 uA} 810 -110 0 0 0.25 0.25 {}
C {lab_pin.sym} 660 -100 0 0 {name=l_nb2 sig_type=std_logic lab=NB}
C {lab_pin.sym} 700 -100 0 1 {name=l_b13 sig_type=std_logic lab=VSS}
N 700 -70 700 0 {lab=VSS}
T {estimated wire loads, left out of the LVS netlist} 1250 -760 0 0 0.3 0.3 {}
C {lab_pin.sym} 1300 -670 0 0 {name=l_cw1 sig_type=std_logic lab=D}
C {lab_pin.sym} 1300 -610 0 0 {name=l_cw2 sig_type=std_logic lab=VSS}
T {to the limiter and squarer} 1380 -650 0 0 0.25 0.25 {}
C {lab_pin.sym} 1300 -550 0 0 {name=l_cw3 sig_type=std_logic lab=DREF}
C {lab_pin.sym} 1300 -490 0 0 {name=l_cw4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 -430 0 0 {name=l_cw5 sig_type=std_logic lab=XTAL}
C {lab_pin.sym} 1300 -370 0 0 {name=l_cw6 sig_type=std_logic lab=VSS}
T {pad route} 1380 -410 0 0 0.25 0.25 {}
C {lab_pin.sym} 1300 -310 0 0 {name=l_cw7 sig_type=std_logic lab=G}
C {lab_pin.sym} 1300 -250 0 0 {name=l_cw8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 -190 0 0 {name=l_cw9 sig_type=std_logic lab=XR}
C {lab_pin.sym} 1300 -130 0 0 {name=l_cw10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -570 -100 0 0 {name=MI1 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1}
C {sky130_fd_pr/pfet_01v8.sym} -570 -240 0 0 {name=MI2 model=pfet_01v8 spiceprefix=X W=0.84 L=0.15 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} -20 -220 0 0 {name=M3[24:0] model=nfet_01v8 spiceprefix=X W=6 L=0.5 nf=2 mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 -640 2 0 {name=R2[4:0] model=res_high_po spiceprefix=X W=1.41 L=38 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} -20 -100 0 0 {name=MI3[24:0] model=nfet_01v8 spiceprefix=X W=4 L=1 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 680 -220 0 0 {name=M3R model=nfet_01v8 spiceprefix=X W=6 L=0.5 nf=2 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 680 -100 0 0 {name=MIR model=nfet_01v8 spiceprefix=X W=4 L=1 nf=1 mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 -640 2 0 {name=RRA model=res_high_po spiceprefix=X W=1.41 L=38 mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 -560 2 0 {name=RRB model=res_high_po spiceprefix=X W=1.41 L=38 mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 -480 2 0 {name=RRC model=res_high_po spiceprefix=X W=1.41 L=38 mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 -400 2 0 {name=RRD model=res_high_po spiceprefix=X W=1.41 L=38 mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 -320 2 0 {name=RRE model=res_high_po spiceprefix=X W=1.41 L=38 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 230 -100 0 0 {name=MPD model=nfet_01v8 spiceprefix=X W=0.42 L=8 nf=1 mult=1}
C {capa.sym} 1300 -640 0 0 {name=CW_D value=30f m=1 lvs_ignore=open}
C {capa.sym} 1300 -520 0 0 {name=CW_DREF value=20f m=1 lvs_ignore=open}
C {capa.sym} 1300 -400 0 0 {name=CW_XTAL value=100f m=1 lvs_ignore=open}
C {capa.sym} 1300 -280 0 0 {name=CW_G value=10f m=1 lvs_ignore=open}
C {capa.sym} 1300 -160 0 0 {name=CW_XR value=2f m=1 lvs_ignore=open}
