v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {iw_startup: delta-Vbe reference, supply trip, hold, FIRE driver and enable delay} 100 -400 0 0 0.6 0.6 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 80 0 0 {name=p3 lab=EN}
C {iopin.sym} -400 120 0 0 {name=p4 lab=NB}
C {iopin.sym} -400 160 0 0 {name=p5 lab=FIRE}
C {iopin.sym} -400 200 0 0 {name=p6 lab=IPTAT}
C {iopin.sym} -400 240 0 0 {name=p7 lab=ENA}
T {delta-Vbe core} 100 -160 0 0 0.4 0.4 {}
C {lab_pin.sym} 100 0 0 0 {name=l1 lab=VDD}
N 100 0 180 0 {}
N 180 0 420 0 {}
N 420 0 660 0 {}
N 660 0 900 0 {}
N 900 0 1140 0 {}
N 1140 0 1420 0 {}
N 1420 0 1620 0 {}
N 1620 0 2120 0 {}
N 2120 0 2320 0 {}
N 2320 0 2520 0 {}
N 2520 0 3420 0 {}
C {lab_pin.sym} 100 1000 0 0 {name=l2 lab=VSS}
N 100 1000 420 1000 {}
N 420 1000 600 1000 {}
N 600 1000 660 1000 {}
N 660 1000 840 1000 {}
N 840 1000 900 1000 {}
N 900 1000 1520 1000 {}
N 1520 1000 1760 1000 {}
N 1760 1000 2120 1000 {}
N 2120 1000 2320 1000 {}
N 2320 1000 2520 1000 {}
N 2520 1000 2720 1000 {}
N 2720 1000 2820 1000 {}
N 2820 1000 2920 1000 {}
N 2920 1000 3020 1000 {}
N 3020 1000 3120 1000 {}
N 3120 1000 3420 1000 {}
N 3420 1000 3620 1000 {}
N 3620 1000 3720 1000 {}
N 3720 1000 3800 1000 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 60 0 0 {name=MP10 model=pfet_01v8 spiceprefix=X W=1 L=0.5 nf=1 mult=1}
N 180 0 180 30 {}
C {lab_pin.sym} 140 60 0 0 {name=l3 lab=ENA}
N 180 90 180 140 {}
N 180 60 200 60 {}
C {lab_pin.sym} 200 60 0 1 {name=l4 lab=VDD}
T {off: pgate to VDD} 100 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 60 0 0 {name=MP3 model=pfet_01v8 spiceprefix=X W=8 L=2 nf=4 mult=1}
N 420 0 420 30 {}
N 380 60 380 140 {}
N 420 90 420 140 {}
N 420 60 440 60 {}
C {lab_pin.sym} 440 60 0 1 {name=l5 lab=VDD}
N 380 140 420 140 {}
N 420 140 620 140 {}
N 620 140 860 140 {}
N 860 140 1100 140 {}
C {lab_pin.sym} 300 140 0 0 {name=l6 lab=pgate}
N 180 140 300 140 {}
N 300 140 380 140 {}
T {4 units each: L=2 and a 2.5 uA diode keep
the gate line's pole above the crossover} 440 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MN3 model=nfet_01v8 spiceprefix=X W=2 L=4 nf=1 mult=1}
N 420 140 420 270 {}
C {lab_pin.sym} 380 300 0 0 {name=l7 lab=cgate}
N 420 330 420 1000 {}
N 420 300 440 300 {}
C {lab_pin.sym} 440 300 0 1 {name=l8 lab=VSS}
T {long: common-source
stage of the loop} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 60 0 0 {name=MP1 model=pfet_01v8 spiceprefix=X W=8 L=2 nf=4 mult=1}
N 660 0 660 30 {}
N 620 60 620 140 {}
N 660 90 660 200 {}
C {lab_pin.sym} 660 200 0 0 {name=l9 lab=vref1}
C {sky130_fd_pr/res_high_po.sym} 660 300 0 0 {name=RY[8:0] model=res_high_po spiceprefix=X W=0.69 L=46.2 mult=1}
C {lab_pin.sym} 660 270 0 0 {name=l9a lab=vref1,ry[1:8]}
C {lab_pin.sym} 660 330 0 0 {name=l9b lab=ry[1:8],emit1}
C {lab_pin.sym} 640 300 0 0 {name=l9c lab=VSS}
C {lab_pin.sym} 660 420 0 0 {name=l9d lab=emit1}
N 660 420 660 820 {}
N 660 60 680 60 {}
C {lab_pin.sym} 680 60 0 1 {name=l10 lab=VDD}
C {sky130_fd_pr/pnp_05v5.sym} 640 850 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 spiceprefix=X m=1}
N 660 880 660 1000 {}
N 620 850 600 850 {}
N 600 850 600 1000 {}
T {unit, centre of the 3 x 3} 680 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 60 0 0 {name=MP2 model=pfet_01v8 spiceprefix=X W=8 L=2 nf=4 mult=1}
N 900 0 900 30 {}
N 860 60 860 140 {}
N 900 90 900 200 {}
C {lab_pin.sym} 900 200 0 1 {name=l11 lab=vref}
C {sky130_fd_pr/res_high_po.sym} 900 300 0 0 {name=RX[8:0] model=res_high_po spiceprefix=X W=0.69 L=46.2 mult=1}
C {lab_pin.sym} 900 270 0 1 {name=l11a lab=vref,rx[1:8]}
C {lab_pin.sym} 900 330 0 1 {name=l11b lab=rx[1:8],rtop}
C {lab_pin.sym} 880 300 0 0 {name=l11c lab=VSS}
C {lab_pin.sym} 900 420 0 1 {name=l11d lab=rtop}
N 900 420 900 470 {}
T {9 units each: vref sits about 0.41 V
of PTAT above rtop, as vref1 does
above emit1, so MP1 and MP2 see
the same drain voltage} 940 180 0 0 0.2 0.2 {}
N 900 60 920 60 {}
C {lab_pin.sym} 920 60 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 900 500 0 0 {name=RP model=res_high_po spiceprefix=X W=0.69 L=46.2 mult=1}
N 880 500 860 500 {}
C {lab_pin.sym} 860 500 0 0 {name=l13 lab=VSS}
T {21.8 kohm unit: 2.5 uA at 27 C} 920 560 0 0 0.2 0.2 {}
N 900 530 900 680 {}
N 900 680 900 820 {}
C {lab_pin.sym} 900 680 0 1 {name=l14 lab=emit8}
C {sky130_fd_pr/pnp_05v5.sym} 880 850 0 0 {name=Q8[7:0] model=pnp_05v5_W3p40L3p40 spiceprefix=X m=1}
N 900 880 900 1000 {}
N 860 850 840 850 {}
N 840 850 840 1000 {}
T {8 units around Q1} 920 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 60 0 0 {name=MP4 model=pfet_01v8 spiceprefix=X W=32 L=2 nf=16 mult=1}
N 1140 0 1140 30 {}
N 1100 60 1100 140 {}
N 1140 90 1140 200 {}
C {lab_pin.sym} 1140 200 0 1 {name=l15 lab=IPTAT}
N 1140 60 1160 60 {}
C {lab_pin.sym} 1160 60 0 1 {name=l16 lab=VDD}
T {16 units: 10 uA IPTAT} 1160 220 0 0 0.2 0.2 {}
T {amplifier} 1360 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 60 0 0 {name=MP5 model=pfet_01v8_lvt spiceprefix=X W=4 L=8 nf=1 mult=1}
N 1420 0 1420 30 {}
N 1380 60 1380 130 {}
N 1420 90 1420 130 {}
N 1380 130 1420 130 {}
N 1420 130 1580 130 {}
N 1420 130 1420 200 {}
N 1420 200 1420 270 {}
C {lab_pin.sym} 1420 200 0 0 {name=l17 lab=amp_diode}
N 1420 60 1440 60 {}
C {lab_pin.sym} 1440 60 0 1 {name=l18 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 60 0 0 {name=MP6 model=pfet_01v8_lvt spiceprefix=X W=4 L=8 nf=1 mult=1}
N 1620 0 1620 30 {}
N 1580 60 1580 130 {}
N 1620 90 1620 200 {}
N 1620 200 1620 270 {}
N 1620 200 1760 200 {}
N 1620 60 1640 60 {}
C {lab_pin.sym} 1640 60 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 1760 200 0 1 {name=l20 lab=cgate}
C {sky130_fd_pr/res_high_po.sym} 1760 260 0 0 {name=RZ model=res_high_po spiceprefix=X W=0.69 L=200 mult=1}
N 1760 200 1760 230 {}
C {lab_pin.sym} 1740 260 0 0 {name=l20a lab=VSS}
N 1760 290 1760 330 {}
C {lab_pin.sym} 1760 330 0 1 {name=l20b lab=czero}
N 1760 330 1760 370 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 400 0 0 {name=C1 model=cap_mim_m3_1 spiceprefix=X W=20 L=20 MF=1}
N 1760 430 1760 1000 {}
T {dominant pole; RZ adds a zero near
the crossover (60 deg at slow)} 1780 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=MN1 model=nfet_01v8 spiceprefix=X W=32 L=4 nf=4 mult=1}
C {lab_pin.sym} 1380 300 0 0 {name=l21 lab=emit1}
N 1420 330 1420 400 {}
N 1420 400 1520 400 {}
N 1420 300 1440 300 {}
C {lab_pin.sym} 1440 300 0 1 {name=l22 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MN2 model=nfet_01v8 spiceprefix=X W=32 L=4 nf=4 mult=1}
C {lab_pin.sym} 1580 300 0 0 {name=l23 lab=rtop}
N 1620 330 1620 400 {}
N 1520 400 1620 400 {}
N 1620 300 1640 300 {}
C {lab_pin.sym} 1640 300 0 1 {name=l24 lab=VSS}
T {large pair in weak inversion: its offset
moves the trip about 13 times over} 1300 360 0 0 0.2 0.2 {}
T {low-Vt load: works from 1.3 V cold;
long, so its offset counts little} 1300 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 400 0 1 {name=l25 lab=amp_tail}
C {sky130_fd_pr/nfet_01v8.sym} 1500 460 0 0 {name=MN4[3:0] model=nfet_01v8 spiceprefix=X W=1 L=8 nf=1 mult=1}
N 1520 400 1520 430 {}
C {lab_pin.sym} 1480 460 0 0 {name=l26 lab=NB}
N 1520 490 1520 1000 {}
N 1520 460 1540 460 {}
C {lab_pin.sym} 1540 460 0 1 {name=l27 lab=VSS}
T {4 units of 1/32 NB: 1.25 uA} 1540 500 0 0 0.2 0.2 {}
T {start-up} 2060 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 60 0 0 {name=MP7 model=pfet_01v8 spiceprefix=X W=4 L=2 nf=2 mult=1}
N 2120 0 2120 30 {}
C {lab_pin.sym} 2080 60 0 0 {name=l28 lab=pgate}
N 2120 90 2120 200 {}
N 2120 60 2140 60 {}
C {lab_pin.sym} 2140 60 0 1 {name=l29 lab=VDD}
T {2 units} 2140 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 60 0 0 {name=MP8 model=pfet_01v8 spiceprefix=X W=1 L=0.5 nf=1 mult=1}
N 2320 0 2320 30 {}
C {lab_pin.sym} 2280 60 0 0 {name=l30 lab=ENA}
N 2320 90 2320 200 {}
N 2320 60 2340 60 {}
C {lab_pin.sym} 2340 60 0 1 {name=l31 lab=VDD}
N 2120 200 2220 200 {}
N 2220 200 2320 200 {}
N 2320 200 2480 200 {}
C {lab_pin.sym} 2220 200 0 0 {name=l32 lab=kick}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=MN5 model=nfet_01v8 spiceprefix=X W=1 L=8 nf=1 mult=1}
N 2120 200 2120 270 {}
C {lab_pin.sym} 2080 300 0 0 {name=l33 lab=NB}
N 2120 330 2120 1000 {}
N 2120 300 2140 300 {}
C {lab_pin.sym} 2140 300 0 1 {name=l34 lab=VSS}
T {0.31 uA: the kick ends near
a fifth of the cold current} 2140 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 60 0 0 {name=MP9 model=pfet_01v8 spiceprefix=X W=0.42 L=1 nf=1 mult=1}
N 2520 0 2520 30 {}
N 2480 60 2480 200 {}
N 2520 90 2520 150 {}
C {lab_pin.sym} 2520 150 0 1 {name=l35 lab=cgate}
N 2520 60 2540 60 {}
C {lab_pin.sym} 2540 60 0 1 {name=l36 lab=VDD}
T {weak: conducts only
while the core is dead} 2540 180 0 0 0.2 0.2 {}
T {power-down clamps} 2660 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 300 0 0 {name=MN6 model=nfet_01v8 spiceprefix=X W=1 L=0.5 nf=1 mult=1}
N 2720 270 2720 230 {}
C {lab_pin.sym} 2720 230 0 0 {name=l37 lab=cgate}
C {lab_pin.sym} 2680 300 0 0 {name=l38 lab=ena_b}
N 2720 330 2720 1000 {}
N 2720 300 2740 300 {}
C {lab_pin.sym} 2740 300 0 1 {name=l39 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2900 300 0 0 {name=MN42 model=nfet_01v8 spiceprefix=X W=1 L=0.5 nf=1 mult=1}
N 2920 270 2920 230 {}
C {lab_pin.sym} 2920 230 0 0 {name=l40 lab=emit1}
C {lab_pin.sym} 2880 300 0 0 {name=l41 lab=ena_b}
N 2920 330 2920 1000 {}
N 2920 300 2940 300 {}
C {lab_pin.sym} 2940 300 0 1 {name=l42 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3100 300 0 0 {name=MN43 model=nfet_01v8 spiceprefix=X W=1 L=0.5 nf=1 mult=1}
N 3120 270 3120 230 {}
C {lab_pin.sym} 3120 230 0 0 {name=l43 lab=rtop}
C {lab_pin.sym} 3080 300 0 0 {name=l44 lab=ena_b}
N 3120 330 3120 1000 {}
N 3120 300 3140 300 {}
C {lab_pin.sym} 3140 300 0 1 {name=l45 lab=VSS}
T {emit1 and rtop too: a cold pnp alone
holds its emitter for milliseconds} 2680 420 0 0 0.2 0.2 {}
T {reference alive} 3360 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 60 0 0 {name=MP11 model=pfet_01v8 spiceprefix=X W=2 L=2 nf=1 mult=1}
N 3420 0 3420 30 {}
C {lab_pin.sym} 3380 60 0 0 {name=l46 lab=pgate}
N 3420 90 3420 180 {}
N 3420 180 3420 270 {}
N 3420 60 3440 60 {}
C {lab_pin.sym} 3440 60 0 1 {name=l47 lab=VDD}
T {1 unit} 3440 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 300 0 0 {name=MN7 model=nfet_01v8 spiceprefix=X W=1 L=20 nf=1 mult=1}
C {lab_pin.sym} 3380 300 0 0 {name=l48 lab=NB}
N 3420 330 3420 1000 {}
N 3420 300 3440 300 {}
C {lab_pin.sym} 3440 300 0 1 {name=l49 lab=VSS}
T {L=20: about 0.15 uA} 3440 340 0 0 0.2 0.2 {}
N 3420 180 3620 180 {}
N 3620 180 3620 270 {}
N 3620 180 3800 180 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 300 0 0 {name=MN8 model=nfet_01v8 spiceprefix=X W=1 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 3580 300 0 0 {name=l50 lab=ena_b}
N 3620 330 3620 1000 {}
N 3620 300 3640 300 {}
C {lab_pin.sym} 3640 300 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 3800 180 0 1 {name=l52 lab=alive}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3800 300 0 0 {name=C4 model=cap_mim_m3_1 spiceprefix=X W=3 L=3 MF=1}
N 3800 180 3800 270 {}
N 3800 330 3800 1000 {}
T {short filter: the comparator
answers before supply good} 3820 360 0 0 0.2 0.2 {}
T {balance detector} 2200 460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 560 0 0 {name=MP34 model=pfet_01v8_lvt spiceprefix=X W=8 L=8 nf=2 mult=1}
N 2320 530 2320 500 {}
C {lab_pin.sym} 2320 500 0 1 {name=l184a lab=VDD}
C {lab_pin.sym} 2280 560 0 0 {name=l184b lab=amp_diode}
N 2320 590 2320 650 {}
N 2320 650 2320 700 {}
C {lab_pin.sym} 2320 650 0 0 {name=l184c lab=unbal}
N 2320 560 2340 560 {}
C {lab_pin.sym} 2340 560 0 1 {name=l184d lab=VDD}
T {2 copies of MP5} 2340 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 730 0 0 {name=MN45[4:0] model=nfet_01v8 spiceprefix=X W=1 L=8 nf=1 mult=1}
C {lab_pin.sym} 2280 730 0 0 {name=l184e lab=NB}
N 2320 760 2320 1000 {}
N 2320 730 2340 730 {}
C {lab_pin.sym} 2340 730 0 1 {name=l184f lab=VSS}
T {5 tail units: unbal is high while MN1
carries over 5/8 of the tail, that is
while the loop is not yet regulating} 2200 800 0 0 0.2 0.2 {}
N 2320 650 2520 650 {}
N 2520 650 2520 700 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 730 0 0 {name=MN46 model=nfet_01v8 spiceprefix=X W=1 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 2480 730 0 0 {name=l184g lab=ena_b}
N 2520 760 2520 1000 {}
N 2520 730 2540 730 {}
C {lab_pin.sym} 2540 730 0 1 {name=l184h lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 600 0 0 {name=MN48 model=nfet_01v8 spiceprefix=X W=1 L=0.5 nf=1 mult=1}
N 2820 570 2820 540 {}
C {lab_pin.sym} 2820 540 0 0 {name=l184i lab=vref}
C {lab_pin.sym} 2780 600 0 0 {name=l184j lab=ena_b}
N 2820 630 2820 1000 {}
N 2820 600 2840 600 {}
C {lab_pin.sym} 2840 600 0 1 {name=l184k lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 600 0 0 {name=MN51 model=nfet_01v8 spiceprefix=X W=1 L=0.5 nf=1 mult=1}
N 3020 570 3020 540 {}
C {lab_pin.sym} 3020 540 0 0 {name=l184l lab=vref1}
C {lab_pin.sym} 2980 600 0 0 {name=l184m lab=ena_b}
N 3020 630 3020 1000 {}
N 3020 600 3040 600 {}
C {lab_pin.sym} 3040 600 0 1 {name=l184n lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3700 600 0 0 {name=MN47 model=nfet_01v8 spiceprefix=X W=1 L=0.5 nf=1 mult=1}
N 3720 570 3720 540 {}
C {lab_pin.sym} 3720 540 0 0 {name=l184o lab=alive}
C {lab_pin.sym} 3680 600 0 0 {name=l184p lab=unbal}
N 3720 630 3720 1000 {}
N 3720 600 3740 600 {}
C {lab_pin.sym} 3740 600 0 1 {name=l184q lab=VSS}
T {holds alive low while unbalanced} 3740 650 0 0 0.2 0.2 {}
T {supply divider} 100 1240 0 0 0.4 0.4 {}
C {lab_pin.sym} 100 1400 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 100 3000 0 0 {name=l54 lab=VSS}
N 100 1400 200 1400 {}
N 200 1400 400 1400 {}
N 400 1400 720 1400 {}
N 720 1400 920 1400 {}
N 920 1400 1320 1400 {}
N 1320 1400 1520 1400 {}
N 1520 1400 1920 1400 {}
N 1920 1400 2080 1400 {}
N 2080 1400 2320 1400 {}
N 2320 1400 2620 1400 {}
N 2620 1400 2820 1400 {}
N 2820 1400 3220 1400 {}
N 100 3000 160 3000 {}
N 160 3000 300 3000 {}
N 300 3000 920 3000 {}
N 920 3000 1020 3000 {}
N 1020 3000 1520 3000 {}
N 1520 3000 1720 3000 {}
N 1720 3000 1920 3000 {}
N 1920 3000 2320 3000 {}
N 2320 3000 2720 3000 {}
N 2720 3000 3220 3000 {}
N 3220 3000 3420 3000 {}
C {sky130_fd_pr/res_high_po.sym} 200 1460 0 0 {name=RA1 model=res_high_po spiceprefix=X W=0.35 L=66 mult=1}
N 200 1400 200 1430 {}
N 200 1490 200 1510 {}
N 200 1510 200 1530 {}
C {lab_pin.sym} 200 1510 0 0 {name=l55 lab=tap_top}
C {sky130_fd_pr/pfet_01v8.sym} 380 1460 0 0 {name=MP12 model=pfet_01v8 spiceprefix=X W=2 L=0.5 nf=1 mult=1}
N 400 1400 400 1430 {}
C {lab_pin.sym} 360 1460 0 0 {name=l56 lab=ok_b}
N 400 1490 400 1510 {}
N 200 1510 400 1510 {}
N 400 1460 420 1460 {}
C {lab_pin.sym} 420 1460 0 1 {name=l57 lab=VDD}
T {shorts RA1 once the supply is good:
about 70 mV of hysteresis} 420 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1560 0 0 {name=RA2 model=res_high_po spiceprefix=X W=0.35 L=138.6 mult=1}
N 200 1590 200 1610 {}
N 200 1610 200 1630 {}
C {lab_pin.sym} 200 1610 0 0 {name=l58 lab=div1}
C {sky130_fd_pr/res_high_po.sym} 200 1660 0 0 {name=RA3 model=res_high_po spiceprefix=X W=0.35 L=138.6 mult=1}
N 200 1690 200 1710 {}
N 200 1710 200 1730 {}
C {lab_pin.sym} 200 1710 0 0 {name=l59 lab=tap}
C {sky130_fd_pr/res_high_po.sym} 200 1760 0 0 {name=RB1 model=res_high_po spiceprefix=X W=0.35 L=115 mult=1}
N 200 1790 200 1810 {}
N 200 1810 200 1830 {}
C {lab_pin.sym} 200 1810 0 0 {name=l60 lab=div2}
C {sky130_fd_pr/res_high_po.sym} 200 1860 0 0 {name=RB2 model=res_high_po spiceprefix=X W=0.35 L=115 mult=1}
N 200 1890 200 1910 {}
N 200 1910 200 1930 {}
C {lab_pin.sym} 200 1910 0 0 {name=l61 lab=div3}
C {sky130_fd_pr/res_high_po.sym} 200 1960 0 0 {name=RB3 model=res_high_po spiceprefix=X W=0.35 L=115 mult=1}
N 200 1990 200 2010 {}
N 200 2010 200 2030 {}
C {lab_pin.sym} 200 2010 0 0 {name=l62 lab=div4}
C {sky130_fd_pr/res_high_po.sym} 200 2060 0 0 {name=RB4 model=res_high_po spiceprefix=X W=0.35 L=115 mult=1}
N 200 2090 200 2110 {}
N 200 2110 200 2130 {}
C {lab_pin.sym} 200 2110 0 0 {name=l63 lab=div5}
C {sky130_fd_pr/res_high_po.sym} 200 2160 0 0 {name=RB5 model=res_high_po spiceprefix=X W=0.35 L=115 mult=1}
N 200 2190 200 2210 {}
N 200 2210 200 2230 {}
C {lab_pin.sym} 200 2210 0 0 {name=l64 lab=div6}
C {sky130_fd_pr/res_high_po.sym} 200 2260 0 0 {name=RB6 model=res_high_po spiceprefix=X W=0.35 L=115 mult=1}
N 200 2290 200 2310 {}
N 200 2310 200 2330 {}
C {lab_pin.sym} 200 2310 0 0 {name=l65 lab=div7}
C {sky130_fd_pr/res_high_po.sym} 200 2360 0 0 {name=RB7 model=res_high_po spiceprefix=X W=0.35 L=115 mult=1}
N 200 2390 200 2410 {}
N 200 2410 200 2430 {}
C {lab_pin.sym} 200 2410 0 0 {name=l66 lab=div8}
C {sky130_fd_pr/res_high_po.sym} 200 2460 0 0 {name=RB8 model=res_high_po spiceprefix=X W=0.35 L=115 mult=1}
N 200 2490 200 2510 {}
N 200 2510 200 2530 {}
C {lab_pin.sym} 200 2510 0 0 {name=l67 lab=div9}
C {sky130_fd_pr/res_high_po.sym} 200 2560 0 0 {name=RB9 model=res_high_po spiceprefix=X W=0.35 L=115 mult=1}
N 200 2590 200 2610 {}
N 200 2610 200 2630 {}
C {lab_pin.sym} 200 2610 0 0 {name=l68 lab=div10}
C {sky130_fd_pr/res_high_po.sym} 200 2660 0 0 {name=RB10 model=res_high_po spiceprefix=X W=0.35 L=115 mult=1}
N 200 2690 200 2710 {}
N 200 2710 300 2710 {}
N 300 2710 300 2730 {}
C {lab_pin.sym} 200 2710 0 0 {name=l69 lab=div_bottom}
N 180 1460 160 1460 {}
N 180 1560 160 1560 {}
N 180 1660 160 1660 {}
N 180 1760 160 1760 {}
N 180 1860 160 1860 {}
N 180 1960 160 1960 {}
N 180 2060 160 2060 {}
N 180 2160 160 2160 {}
N 180 2260 160 2260 {}
N 180 2360 160 2360 {}
N 180 2460 160 2460 {}
N 180 2560 160 2560 {}
N 180 2660 160 2660 {}
N 160 1460 160 1560 {}
N 160 1560 160 1660 {}
N 160 1660 160 1760 {}
N 160 1760 160 1860 {}
N 160 1860 160 1960 {}
N 160 1960 160 2060 {}
N 160 2060 160 2160 {}
N 160 2160 160 2260 {}
N 160 2260 160 2360 {}
N 160 2360 160 2460 {}
N 160 2460 160 2560 {}
N 160 2560 160 2660 {}
N 160 2660 160 3000 {}
T {W=0.35 segments, about 105 kohm each:
the trip is vref times (RA + RB) / RB,
1.55 V at every corner} 240 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 2760 0 0 {name=MN9 model=nfet_01v8 spiceprefix=X W=1 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 260 2760 0 0 {name=l70 lab=ENA}
N 300 2790 300 3000 {}
N 300 2760 320 2760 {}
C {lab_pin.sym} 320 2760 0 1 {name=l71 lab=VSS}
T {opens the divider when off} 320 2800 0 0 0.2 0.2 {}
T {supply comparator} 640 1240 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1460 0 0 {name=MP14 model=pfet_01v8_lvt spiceprefix=X W=4 L=8 nf=1 mult=1}
N 720 1400 720 1430 {}
N 680 1460 680 1530 {}
N 720 1490 720 1530 {}
N 680 1530 720 1530 {}
N 720 1530 880 1530 {}
N 720 1530 720 1600 {}
N 720 1600 720 1670 {}
C {lab_pin.sym} 720 1600 0 0 {name=l77 lab=comp_diode}
N 720 1460 740 1460 {}
C {lab_pin.sym} 740 1460 0 1 {name=l78 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1460 0 0 {name=MP15 model=pfet_01v8_lvt spiceprefix=X W=4 L=8 nf=1 mult=1}
N 920 1400 920 1430 {}
N 880 1460 880 1530 {}
N 920 1490 920 1600 {}
N 920 1600 920 1670 {}
C {lab_pin.sym} 920 1600 0 1 {name=l79 lab=comp_out}
N 920 1460 940 1460 {}
C {lab_pin.sym} 940 1460 0 1 {name=l80 lab=VDD}
T {low-Vt, long: the inputs sit near 1.2 V} 640 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1700 0 0 {name=MN12 model=nfet_01v8 spiceprefix=X W=4 L=2 nf=1 mult=1}
C {lab_pin.sym} 680 1700 0 0 {name=l81 lab=tap}
N 720 1730 720 1800 {}
N 720 1800 1020 1800 {}
N 720 1700 740 1700 {}
C {lab_pin.sym} 740 1700 0 1 {name=l82 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1700 0 0 {name=MN13 model=nfet_01v8 spiceprefix=X W=4 L=2 nf=1 mult=1}
C {lab_pin.sym} 1280 1700 0 0 {name=l83 lab=vref}
N 1320 1730 1320 1800 {}
N 1020 1800 1320 1800 {}
N 1320 1700 1340 1700 {}
C {lab_pin.sym} 1340 1700 0 1 {name=l84 lab=VSS}
T {compares the divided supply with vref;
small, so vref keeps its pole high} 1060 1660 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 1800 0 1 {name=l85 lab=comp_tail}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1860 0 0 {name=MN14 model=nfet_01v8 spiceprefix=X W=1 L=4 nf=1 mult=1}
N 1020 1800 1020 1830 {}
C {lab_pin.sym} 980 1860 0 0 {name=l86 lab=NB}
N 1020 1890 1020 3000 {}
N 1020 1860 1040 1860 {}
C {lab_pin.sym} 1040 1860 0 1 {name=l87 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 1460 0 0 {name=MP35 model=pfet_01v8_lvt spiceprefix=X W=4 L=8 nf=1 mult=1}
N 1320 1400 1320 1430 {}
N 1280 1460 1280 1530 {}
N 1320 1490 1320 1530 {}
N 1280 1530 1320 1530 {}
N 1320 1530 1480 1530 {}
N 1320 1530 1320 1600 {}
N 1320 1600 1320 1670 {}
C {lab_pin.sym} 1320 1600 0 1 {name=l87a lab=comp_ref}
N 1320 1460 1340 1460 {}
C {lab_pin.sym} 1340 1460 0 1 {name=l87b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1460 0 0 {name=MP36 model=pfet_01v8_lvt spiceprefix=X W=4 L=8 nf=1 mult=1}
N 1520 1400 1520 1430 {}
N 1480 1460 1480 1530 {}
N 1520 1490 1520 1600 {}
N 1520 1600 1520 1640 {}
N 1520 1640 1520 1670 {}
C {lab_pin.sym} 1520 1600 0 1 {name=l87c lab=comp_fold}
N 1520 1460 1540 1460 {}
C {lab_pin.sym} 1540 1460 0 1 {name=l87d lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1700 0 0 {name=MN49 model=nfet_01v8 spiceprefix=X W=2 L=4 nf=1 mult=1}
N 1480 1640 1520 1640 {}
N 1480 1640 1480 1700 {}
N 1480 1700 1480 1760 {}
N 1520 1730 1520 3000 {}
N 1520 1700 1540 1700 {}
C {lab_pin.sym} 1540 1700 0 1 {name=l87e lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 1700 0 0 {name=MN50 model=nfet_01v8 spiceprefix=X W=2 L=4 nf=1 mult=1}
N 880 1700 880 1760 {}
N 880 1760 1480 1760 {}
N 920 1730 920 3000 {}
N 920 1700 940 1700 {}
C {lab_pin.sym} 940 1700 0 1 {name=l87f lab=VSS}
T {folded to the ground side so comp_out
swings rail to rail} 1300 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1700 0 0 {name=MN44 model=nfet_01v8 spiceprefix=X W=1 L=0.5 nf=1 mult=1}
N 1720 1670 1720 1630 {}
C {lab_pin.sym} 1720 1630 0 0 {name=l88 lab=comp_out}
C {lab_pin.sym} 1680 1700 0 0 {name=l88a lab=ena_b}
N 1720 1730 1720 3000 {}
N 1720 1700 1740 1700 {}
C {lab_pin.sym} 1740 1700 0 1 {name=l89 lab=VSS}
T {low when off} 1740 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1460 0 0 {name=MP16 model=pfet_01v8 spiceprefix=X W=2 L=0.5 nf=1 mult=1}
N 1920 1400 1920 1430 {}
C {lab_pin.sym} 1880 1460 0 0 {name=l89a lab=comp_out}
N 1920 1490 1920 1540 {}
N 1920 1540 1920 1590 {}
N 1920 1460 1940 1460 {}
C {lab_pin.sym} 1940 1460 0 1 {name=l90 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2060 1460 0 0 {name=MP38 model=pfet_01v8 spiceprefix=X W=2 L=0.5 nf=1 mult=1}
N 2080 1400 2080 1430 {}
C {lab_pin.sym} 2040 1460 0 0 {name=l90a lab=kick}
N 2080 1490 2080 1540 {}
N 2080 1460 2100 1460 {}
C {lab_pin.sym} 2100 1460 0 1 {name=l90b lab=VDD}
N 1920 1540 2080 1540 {}
N 2080 1540 2200 1540 {}
N 2200 1540 2280 1540 {}
C {lab_pin.sym} 2200 1540 0 1 {name=l92 lab=comp_b}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1620 0 0 {name=MN15 model=nfet_01v8 spiceprefix=X W=1 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 1880 1620 0 0 {name=l90c lab=comp_out}
N 1920 1650 1920 1680 {}
N 1920 1680 1920 1710 {}
C {lab_pin.sym} 1920 1680 0 1 {name=l90d lab=comp_nand}
N 1920 1620 1940 1620 {}
C {lab_pin.sym} 1940 1620 0 1 {name=l91 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1740 0 0 {name=MN55 model=nfet_01v8 spiceprefix=X W=1 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 1880 1740 0 0 {name=l91a lab=kick}
N 1920 1770 1920 3000 {}
N 1920 1740 1940 1740 {}
C {lab_pin.sym} 1940 1740 0 1 {name=l91b lab=VSS}
T {no supply good while the start-up
kick is on (kick low)} 1860 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1460 0 0 {name=MP17 model=pfet_01v8 spiceprefix=X W=2 L=0.5 nf=1 mult=1}
N 2320 1400 2320 1430 {}
N 2280 1460 2280 1540 {}
N 2320 1490 2320 1540 {}
N 2320 1460 2340 1460 {}
C {lab_pin.sym} 2340 1460 0 1 {name=l93 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1620 0 0 {name=MN16 model=nfet_01v8 spiceprefix=X W=1 L=0.5 nf=1 mult=1}
N 2280 1540 2280 1620 {}
N 2320 1540 2320 1590 {}
N 2320 1650 2320 3000 {}
N 2320 1620 2340 1620 {}
C {lab_pin.sym} 2340 1620 0 1 {name=l94 lab=VSS}
N 2320 1540 2400 1540 {}
C {lab_pin.sym} 2400 1540 0 1 {name=l95 lab=comp}
T {logic at L=0.5: low leakage hot} 2260 1700 0 0 0.2 0.2 {}
T {supply good} 2560 1240 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1460 0 0 {name=MP18 model=pfet_01v8 spiceprefix=X W=2 L=0.5 nf=1 mult=1}
N 2620 1400 2620 1430 {}
C {lab_pin.sym} 2580 1460 0 0 {name=l96 lab=comp}
N 2620 1490 2620 1540 {}
N 2620 1460 2640 1460 {}
C {lab_pin.sym} 2640 1460 0 1 {name=l97 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1460 0 0 {name=MP19 model=pfet_01v8 spiceprefix=X W=2 L=0.5 nf=1 mult=1}
N 2820 1400 2820 1430 {}
C {lab_pin.sym} 2780 1460 0 0 {name=l98 lab=alive}
N 2820 1490 2820 1540 {}
N 2820 1460 2840 1460 {}
C {lab_pin.sym} 2840 1460 0 1 {name=l99 lab=VDD}
N 2620 1540 2720 1540 {}
N 2720 1540 2820 1540 {}
N 2820 1540 2920 1540 {}
C {lab_pin.sym} 2920 1540 0 1 {name=l100 lab=ok_b}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1640 0 0 {name=MN17 model=nfet_01v8 spiceprefix=X W=1 L=0.5 nf=1 mult=1}
N 2720 1540 2720 1610 {}
C {lab_pin.sym} 2680 1640 0 0 {name=l101 lab=comp}
N 2720 1670 2720 1710 {}
N 2720 1710 2720 1750 {}
C {lab_pin.sym} 2720 1710 0 1 {name=l102 lab=ok_mid}
N 2720 1640 2740 1640 {}
C {lab_pin.sym} 2740 1640 0 1 {name=l103 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1780 0 0 {name=MN18 model=nfet_01v8 spiceprefix=X W=1 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 2680 1780 0 0 {name=l104 lab=alive}
N 2720 1810 2720 3000 {}
N 2720 1780 2740 1780 {}
C {lab_pin.sym} 2740 1780 0 1 {name=l105 lab=VSS}
T {run} 3160 1240 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 1460 0 0 {name=MP20 model=pfet_01v8 spiceprefix=X W=4 L=0.5 nf=1 mult=1}
N 3220 1400 3220 1430 {}
C {lab_pin.sym} 3180 1460 0 0 {name=l106 lab=en_b}
N 3220 1490 3220 1510 {}
N 3220 1510 3220 1530 {}
C {lab_pin.sym} 3220 1510 0 1 {name=l107 lab=run_mid}
N 3220 1460 3240 1460 {}
C {lab_pin.sym} 3240 1460 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3200 1560 0 0 {name=MP21 model=pfet_01v8 spiceprefix=X W=4 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 3180 1560 0 0 {name=l109 lab=ok_b}
N 3220 1590 3220 1640 {}
N 3220 1560 3240 1560 {}
C {lab_pin.sym} 3240 1560 0 1 {name=l110 lab=VDD}
T {series pair twice as wide} 3260 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1700 0 0 {name=MN19 model=nfet_01v8 spiceprefix=X W=1 L=0.5 nf=1 mult=1}
N 3220 1640 3220 1670 {}
C {lab_pin.sym} 3180 1700 0 0 {name=l111 lab=en_b}
N 3220 1730 3220 3000 {}
N 3220 1700 3240 1700 {}
C {lab_pin.sym} 3240 1700 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3400 1700 0 0 {name=MN20 model=nfet_01v8 spiceprefix=X W=1 L=0.5 nf=1 mult=1}
N 3220 1640 3420 1640 {}
N 3420 1640 3420 1670 {}
C {lab_pin.sym} 3380 1700 0 0 {name=l113 lab=ok_b}
N 3420 1730 3420 3000 {}
N 3420 1700 3440 1700 {}
C {lab_pin.sym} 3440 1700 0 1 {name=l114 lab=VSS}
N 3420 1640 3520 1640 {}
C {lab_pin.sym} 3520 1640 0 1 {name=l115 lab=run}
T {hold and its timing sink} 100 3240 0 0 0.4 0.4 {}
C {lab_pin.sym} 100 3400 0 0 {name=l116 lab=VDD}
N 100 3400 220 3400 {}
N 220 3400 400 3400 {}
N 400 3400 700 3400 {}
N 700 3400 1220 3400 {}
N 1220 3400 1420 3400 {}
N 1420 3400 1620 3400 {}
N 1620 3400 2020 3400 {}
N 2020 3400 2320 3400 {}
N 2320 3400 2920 3400 {}
N 2920 3400 3320 3400 {}
C {lab_pin.sym} 100 4400 0 0 {name=l117 lab=VSS}
N 100 4400 220 4400 {}
N 220 4400 240 4400 {}
N 240 4400 700 4400 {}
N 700 4400 1320 4400 {}
N 1320 4400 1620 4400 {}
N 1620 4400 2020 4400 {}
N 2020 4400 2520 4400 {}
N 2520 4400 2700 4400 {}
N 2700 4400 2920 4400 {}
N 2920 4400 3120 4400 {}
N 3120 4400 3320 4400 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 3460 0 0 {name=MP22[3:0] model=pfet_01v8 spiceprefix=X W=4 L=0.5 nf=1 mult=1}
N 220 3400 220 3430 {}
C {lab_pin.sym} 180 3460 0 0 {name=l118 lab=run}
N 220 3490 220 3540 {}
N 220 3540 220 3590 {}
N 220 3460 240 3460 {}
C {lab_pin.sym} 240 3460 0 1 {name=l119 lab=VDD}
T {4 units: C2 needs about 5 pC to refill,
and these bring hold within 5 mV of VDD
30 ns after run falls at slow, so an EN
low of 50 ns clears the hold} -300 3440 0 0 0.2 0.2 {}
N 220 3540 300 3540 {}
N 300 3540 400 3540 {}
C {lab_pin.sym} 300 3540 0 1 {name=l120 lab=hold}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 3480 2 0 {name=C2 model=cap_mim_m3_1 spiceprefix=X W=37 L=37 MF=1}
N 400 3400 400 3450 {}
N 400 3510 400 3540 {}
T {to VDD: the hold ignores a supply
still ramping; 37 um for about 3.5 us,
so FIRE waits for XTAL's ramp when cold} 420 3400 0 0 0.2 0.2 {}
N 400 3540 640 3540 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 3620 0 0 {name=MN29 model=nfet_01v8 spiceprefix=X W=1 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 180 3620 0 0 {name=l121 lab=run}
N 220 3650 220 3665 {}
N 220 3665 220 3680 {}
C {lab_pin.sym} 220 3665 0 0 {name=l122 lab=sink}
N 220 3620 240 3620 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 3710 0 0 {name=MN21 model=nfet_01v8 spiceprefix=X W=4 L=1 nf=1 mult=1}
N 220 3740 220 3750 {}
N 220 3750 220 3760 {}
C {lab_pin.sym} 220 3750 0 0 {name=l123 lab=stack1}
C {sky130_fd_pr/nfet_01v8.sym} 200 3790 0 0 {name=MN22 model=nfet_01v8 spiceprefix=X W=4 L=1 nf=1 mult=1}
N 220 3820 220 3830 {}
N 220 3830 220 3840 {}
C {lab_pin.sym} 220 3830 0 0 {name=l124 lab=stack2}
C {sky130_fd_pr/nfet_01v8.sym} 200 3870 0 0 {name=MN23 model=nfet_01v8 spiceprefix=X W=4 L=1 nf=1 mult=1}
N 220 3900 220 3910 {}
N 220 3910 220 3920 {}
C {lab_pin.sym} 220 3910 0 0 {name=l125 lab=stack3}
C {sky130_fd_pr/nfet_01v8.sym} 200 3950 0 0 {name=MN24 model=nfet_01v8 spiceprefix=X W=4 L=1 nf=1 mult=1}
N 220 3980 220 3990 {}
N 220 3990 220 4000 {}
C {lab_pin.sym} 220 3990 0 0 {name=l126 lab=stack4}
C {sky130_fd_pr/nfet_01v8.sym} 200 4030 0 0 {name=MN25 model=nfet_01v8 spiceprefix=X W=4 L=1 nf=1 mult=1}
N 220 4060 220 4070 {}
N 220 4070 220 4080 {}
C {lab_pin.sym} 220 4070 0 0 {name=l127 lab=stack5}
C {sky130_fd_pr/nfet_01v8.sym} 200 4110 0 0 {name=MN26 model=nfet_01v8 spiceprefix=X W=4 L=1 nf=1 mult=1}
N 220 4140 220 4150 {}
N 220 4150 220 4160 {}
C {lab_pin.sym} 220 4150 0 0 {name=l128 lab=stack6}
C {sky130_fd_pr/nfet_01v8.sym} 200 4190 0 0 {name=MN27 model=nfet_01v8 spiceprefix=X W=4 L=1 nf=1 mult=1}
N 220 4220 220 4230 {}
N 220 4230 220 4240 {}
C {lab_pin.sym} 220 4230 0 0 {name=l129 lab=stack7}
C {sky130_fd_pr/nfet_01v8.sym} 200 4270 0 0 {name=MN28 model=nfet_01v8 spiceprefix=X W=4 L=1 nf=1 mult=1}
N 220 4300 220 4400 {}
N 180 3710 160 3710 {}
N 180 3790 160 3790 {}
N 180 3870 160 3870 {}
N 180 3950 160 3950 {}
N 180 4030 160 4030 {}
N 180 4110 160 4110 {}
N 180 4190 160 4190 {}
N 180 4270 160 4270 {}
N 160 3710 160 3790 {}
N 160 3790 160 3870 {}
N 160 3870 160 3950 {}
N 160 3950 160 4030 {}
N 160 4030 160 4110 {}
N 160 4110 160 4190 {}
N 160 4190 160 4270 {}
C {lab_pin.sym} 160 3710 0 0 {name=l130 lab=NB}
N 220 3710 240 3710 {}
N 220 3790 240 3790 {}
N 220 3870 240 3870 {}
N 220 3950 240 3950 {}
N 220 4030 240 4030 {}
N 220 4110 240 4110 {}
N 220 4190 240 4190 {}
N 220 4270 240 4270 {}
N 240 3620 240 3710 {}
N 240 3710 240 3790 {}
N 240 3790 240 3870 {}
N 240 3870 240 3950 {}
N 240 3950 240 4030 {}
N 240 4030 240 4110 {}
N 240 4110 240 4190 {}
N 240 4190 240 4270 {}
N 240 4270 240 4400 {}
T {8 NB units in series: about 1.1 uA
for the hold and the enable delay} 280 4000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 3460 0 0 {name=MP23 model=pfet_01v8 spiceprefix=X W=2 L=0.5 nf=1 mult=1}
N 700 3400 700 3430 {}
N 700 3490 700 3510 {}
N 700 3510 700 3530 {}
C {lab_pin.sym} 700 3510 0 1 {name=l131 lab=hold_high}
N 700 3460 720 3460 {}
C {lab_pin.sym} 720 3460 0 1 {name=l132 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 680 3560 0 0 {name=MP24 model=pfet_01v8 spiceprefix=X W=2 L=0.5 nf=1 mult=1}
N 700 3590 700 3640 {}
N 700 3640 700 3690 {}
N 700 3640 1000 3640 {}
C {lab_pin.sym} 1000 3640 0 1 {name=l133 lab=done}
N 700 3560 720 3560 {}
C {lab_pin.sym} 720 3560 0 1 {name=l134 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 680 3720 0 0 {name=MN31 model=nfet_01v8 spiceprefix=X W=1 L=0.5 nf=1 mult=1}
N 700 3750 700 3770 {}
N 700 3770 700 3790 {}
C {lab_pin.sym} 700 3770 0 1 {name=l135 lab=hold_low}
N 700 3720 720 3720 {}
C {lab_pin.sym} 720 3720 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 680 3820 0 0 {name=MN30 model=nfet_01v8 spiceprefix=X W=1 L=0.5 nf=1 mult=1}
N 700 3850 700 4400 {}
N 700 3820 720 3820 {}
C {lab_pin.sym} 720 3820 0 1 {name=l137 lab=VSS}
N 660 3460 640 3460 {}
N 660 3560 640 3560 {}
N 660 3720 640 3720 {}
N 660 3820 640 3820 {}
N 640 3460 640 3540 {}
N 640 3540 640 3560 {}
N 640 3560 640 3720 {}
N 640 3720 640 3820 {}
T {Schmitt trigger} 560 3880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 3500 0 0 {name=MP25 model=pfet_01v8 spiceprefix=X W=2 L=0.5 nf=1 mult=1}
N 900 3470 900 3440 {}
C {lab_pin.sym} 900 3440 0 1 {name=l138 lab=VSS}
C {lab_pin.sym} 860 3500 0 0 {name=l139 lab=done}
N 900 3530 900 3560 {}
C {lab_pin.sym} 900 3560 0 1 {name=l140 lab=hold_high}
N 900 3500 920 3500 {}
C {lab_pin.sym} 920 3500 0 1 {name=l141 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 880 3780 0 0 {name=MN32 model=nfet_01v8 spiceprefix=X W=1 L=0.5 nf=1 mult=1}
N 900 3750 900 3720 {}
C {lab_pin.sym} 900 3720 0 1 {name=l142 lab=hold_low}
C {lab_pin.sym} 860 3780 0 0 {name=l143 lab=done}
N 900 3810 900 3840 {}
C {lab_pin.sym} 900 3840 0 1 {name=l144 lab=VDD}
N 900 3780 920 3780 {}
C {lab_pin.sym} 920 3780 0 1 {name=l145 lab=VSS}
T {FIRE driver} 1160 3240 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3460 0 0 {name=MP26 model=pfet_01v8 spiceprefix=X W=2 L=0.5 nf=1 mult=1}
N 1220 3400 1220 3430 {}
C {lab_pin.sym} 1180 3460 0 0 {name=l146 lab=run}
N 1220 3490 1220 3540 {}
N 1220 3460 1240 3460 {}
C {lab_pin.sym} 1240 3460 0 1 {name=l147 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 3460 0 0 {name=MP27 model=pfet_01v8 spiceprefix=X W=2 L=0.5 nf=1 mult=1}
N 1420 3400 1420 3430 {}
C {lab_pin.sym} 1380 3460 0 0 {name=l148 lab=done}
N 1420 3490 1420 3540 {}
N 1420 3460 1440 3460 {}
C {lab_pin.sym} 1440 3460 0 1 {name=l149 lab=VDD}
N 1220 3540 1320 3540 {}
N 1320 3540 1420 3540 {}
N 1420 3540 1520 3540 {}
N 1520 3540 1580 3540 {}
C {lab_pin.sym} 1520 3540 0 1 {name=l150 lab=fire_b}
C {sky130_fd_pr/nfet_01v8.sym} 1300 3640 0 0 {name=MN33 model=nfet_01v8 spiceprefix=X W=1 L=0.5 nf=1 mult=1}
N 1320 3540 1320 3610 {}
C {lab_pin.sym} 1280 3640 0 0 {name=l151 lab=run}
N 1320 3670 1320 3710 {}
N 1320 3710 1320 3750 {}
C {lab_pin.sym} 1320 3710 0 1 {name=l152 lab=fire_mid}
N 1320 3640 1340 3640 {}
C {lab_pin.sym} 1340 3640 0 1 {name=l153 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 3780 0 0 {name=MN34 model=nfet_01v8 spiceprefix=X W=1 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 1280 3780 0 0 {name=l154 lab=done}
N 1320 3810 1320 4400 {}
N 1320 3780 1340 3780 {}
C {lab_pin.sym} 1340 3780 0 1 {name=l155 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 3460 0 0 {name=MP28 model=pfet_01v8 spiceprefix=X W=2 L=0.5 nf=1 mult=1}
N 1620 3400 1620 3430 {}
N 1580 3460 1580 3540 {}
N 1620 3490 1620 3540 {}
N 1620 3460 1640 3460 {}
C {lab_pin.sym} 1640 3460 0 1 {name=l156 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 3620 0 0 {name=MN35 model=nfet_01v8 spiceprefix=X W=1 L=0.5 nf=1 mult=1}
N 1580 3540 1580 3620 {}
N 1620 3540 1620 3590 {}
N 1620 3650 1620 4400 {}
N 1620 3620 1640 3620 {}
C {lab_pin.sym} 1640 3620 0 1 {name=l157 lab=VSS}
N 1620 3540 1720 3540 {}
C {lab_pin.sym} 1720 3540 0 1 {name=l158 lab=FIRE}
T {enable delay} 1860 3240 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 3460 0 0 {name=MP29 model=pfet_01v8 spiceprefix=X W=2 L=0.5 nf=1 mult=1}
N 2020 3400 2020 3430 {}
N 1980 3460 1980 3540 {}
N 2020 3490 2020 3540 {}
N 2020 3460 2040 3460 {}
C {lab_pin.sym} 2040 3460 0 1 {name=l159 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 3620 0 0 {name=MN36 model=nfet_01v8 spiceprefix=X W=1 L=0.5 nf=1 mult=1}
N 1980 3540 1980 3620 {}
N 2020 3540 2020 3590 {}
N 2020 3650 2020 4400 {}
N 2020 3620 2040 3620 {}
C {lab_pin.sym} 2040 3620 0 1 {name=l160 lab=VSS}
N 1920 3540 1980 3540 {}
C {lab_pin.sym} 1920 3540 0 0 {name=l161 lab=EN}
N 2020 3540 2120 3540 {}
C {lab_pin.sym} 2120 3540 0 1 {name=l162 lab=en_b}
C {sky130_fd_pr/pfet_01v8.sym} 2300 3460 0 0 {name=MP30 model=pfet_01v8 spiceprefix=X W=1 L=0.5 nf=1 mult=1}
N 2320 3400 2320 3430 {}
C {lab_pin.sym} 2280 3460 0 0 {name=l163 lab=en_b}
N 2320 3490 2320 3540 {}
N 2320 3540 2320 3590 {}
N 2320 3460 2340 3460 {}
C {lab_pin.sym} 2340 3460 0 1 {name=l164 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2300 3620 0 0 {name=MN37 model=nfet_01v8 spiceprefix=X W=1 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 2280 3620 0 0 {name=l165 lab=en_b}
N 2320 3650 2320 3690 {}
C {lab_pin.sym} 2320 3690 0 1 {name=l166 lab=sink}
N 2320 3620 2340 3620 {}
C {lab_pin.sym} 2340 3620 0 1 {name=l167 lab=VSS}
N 2320 3540 2520 3540 {}
N 2520 3540 2620 3540 {}
N 2620 3540 2700 3540 {}
C {lab_pin.sym} 2620 3540 0 1 {name=l168 lab=timer}
C {sky130_fd_pr/nfet_01v8.sym} 2500 3620 0 0 {name=MN38 model=nfet_01v8 spiceprefix=X W=1 L=0.5 nf=1 mult=1}
N 2520 3540 2520 3590 {}
C {lab_pin.sym} 2480 3620 0 0 {name=l169 lab=ena_b}
N 2520 3650 2520 4400 {}
N 2520 3620 2540 3620 {}
C {lab_pin.sym} 2540 3620 0 1 {name=l170 lab=VSS}
T {latches ENA low
once the delay ends} 2440 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 3620 0 0 {name=C3 model=cap_mim_m3_1 spiceprefix=X W=35 L=35 MF=1}
N 2700 3540 2700 3590 {}
N 2700 3650 2700 4400 {}
T {2.5 us at 1.07 uA} 2720 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 3460 0 0 {name=MP31 model=pfet_01v8 spiceprefix=X W=4 L=0.5 nf=1 mult=1}
N 2920 3400 2920 3430 {}
C {lab_pin.sym} 2880 3460 0 0 {name=l171 lab=EN}
N 2920 3490 2920 3510 {}
N 2920 3510 2920 3530 {}
C {lab_pin.sym} 2920 3510 0 1 {name=l172 lab=ena_mid}
N 2920 3460 2940 3460 {}
C {lab_pin.sym} 2940 3460 0 1 {name=l173 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2900 3560 0 0 {name=MP32 model=pfet_01v8 spiceprefix=X W=4 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 2880 3560 0 0 {name=l174 lab=timer}
N 2920 3590 2920 3640 {}
N 2920 3560 2940 3560 {}
C {lab_pin.sym} 2940 3560 0 1 {name=l175 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2900 3700 0 0 {name=MN39 model=nfet_01v8 spiceprefix=X W=1 L=0.5 nf=1 mult=1}
N 2920 3640 2920 3670 {}
C {lab_pin.sym} 2880 3700 0 0 {name=l176 lab=EN}
N 2920 3730 2920 4400 {}
N 2920 3700 2940 3700 {}
C {lab_pin.sym} 2940 3700 0 1 {name=l177 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3100 3700 0 0 {name=MN40 model=nfet_01v8 spiceprefix=X W=1 L=0.5 nf=1 mult=1}
N 2920 3640 3120 3640 {}
N 3120 3640 3120 3670 {}
C {lab_pin.sym} 3080 3700 0 0 {name=l178 lab=timer}
N 3120 3730 3120 4400 {}
N 3120 3700 3140 3700 {}
C {lab_pin.sym} 3140 3700 0 1 {name=l179 lab=VSS}
N 3120 3640 3220 3640 {}
N 3220 3640 3280 3640 {}
C {lab_pin.sym} 3220 3640 0 1 {name=l180 lab=ena_b}
C {sky130_fd_pr/pfet_01v8.sym} 3300 3560 0 0 {name=MP33 model=pfet_01v8 spiceprefix=X W=4 L=0.5 nf=1 mult=1}
N 3320 3400 3320 3530 {}
N 3280 3560 3280 3640 {}
N 3320 3590 3320 3640 {}
N 3320 3560 3340 3560 {}
C {lab_pin.sym} 3340 3560 0 1 {name=l181 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3300 3720 0 0 {name=MN41 model=nfet_01v8 spiceprefix=X W=2 L=0.5 nf=1 mult=1}
N 3280 3640 3280 3720 {}
N 3320 3640 3320 3690 {}
N 3320 3750 3320 4400 {}
N 3320 3720 3340 3720 {}
C {lab_pin.sym} 3340 3720 0 1 {name=l182 lab=VSS}
N 3320 3640 3420 3640 {}
C {lab_pin.sym} 3420 3640 0 1 {name=l183 lab=ENA}
T {drives the bias, amplifier, limiter and squarer} 3240 3800 0 0 0.2 0.2 {}
T {estimated wire loads (left out of the LVS netlist)} 100 4540 0 0 0.4 0.4 {}
C {lab_pin.sym} 100 4760 0 0 {name=l184 lab=VSS}
N 100 4760 200 4760 {}
N 200 4760 400 4760 {}
N 400 4760 600 4760 {}
N 600 4760 800 4760 {}
N 800 4760 1000 4760 {}
N 1000 4760 1200 4760 {}
N 1200 4760 1400 4760 {}
N 1400 4760 1600 4760 {}
N 1600 4760 1800 4760 {}
N 1800 4760 2000 4760 {}
N 2000 4760 2200 4760 {}
N 2200 4760 2400 4760 {}
N 2400 4760 2600 4760 {}
N 2600 4760 2800 4760 {}
N 2800 4760 3000 4760 {}
N 3000 4760 3200 4760 {}
C {lab_pin.sym} 100 5060 0 0 {name=l185 lab=VSS}
N 100 5060 200 5060 {}
N 200 5060 400 5060 {}
N 400 5060 600 5060 {}
N 600 5060 800 5060 {}
N 800 5060 1000 5060 {}
N 1000 5060 1200 5060 {}
N 1200 5060 1400 5060 {}
N 1400 5060 1600 5060 {}
N 1600 5060 1800 5060 {}
N 1800 5060 2000 5060 {}
N 2000 5060 2200 5060 {}
N 2200 5060 2400 5060 {}
N 2400 5060 2600 5060 {}
N 2600 5060 2800 5060 {}
N 2800 5060 3000 5060 {}
N 3000 5060 3200 5060 {}
C {lab_pin.sym} 100 5360 0 0 {name=l186 lab=VSS}
N 100 5360 200 5360 {}
N 200 5360 400 5360 {}
N 400 5360 600 5360 {}
N 600 5360 800 5360 {}
N 800 5360 1000 5360 {}
N 1000 5360 1200 5360 {}
N 1200 5360 1400 5360 {}
N 1400 5360 1600 5360 {}
N 1600 5360 1800 5360 {}
N 1800 5360 2000 5360 {}
N 2000 5360 2200 5360 {}
N 2200 5360 2400 5360 {}
N 2400 5360 2600 5360 {}
N 2600 5360 2800 5360 {}
N 2800 5360 3000 5360 {}
N 3000 5360 3200 5360 {}
C {capa.sym} 200 4700 0 0 {name=CW1 value=6f m=1 lvs_ignore=open}
C {lab_pin.sym} 200 4670 0 0 {name=l201 lab=emit1}
N 200 4730 200 4760 {}
C {capa.sym} 400 4700 0 0 {name=CW2 value=6f m=1 lvs_ignore=open}
C {lab_pin.sym} 400 4670 0 0 {name=l202 lab=emit8}
N 400 4730 400 4760 {}
C {capa.sym} 600 4700 0 0 {name=CW3 value=5f m=1 lvs_ignore=open}
C {lab_pin.sym} 600 4670 0 0 {name=l203 lab=rtop}
N 600 4730 600 4760 {}
C {capa.sym} 800 4700 0 0 {name=CW4 value=10f m=1 lvs_ignore=open}
C {lab_pin.sym} 800 4670 0 0 {name=l204 lab=pgate}
N 800 4730 800 4760 {}
C {capa.sym} 1000 4700 0 0 {name=CW5 value=4f m=1 lvs_ignore=open}
C {lab_pin.sym} 1000 4670 0 0 {name=l205 lab=cgate}
N 1000 4730 1000 4760 {}
C {capa.sym} 1200 4700 0 0 {name=CW6 value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 1200 4670 0 0 {name=l206 lab=amp_diode}
N 1200 4730 1200 4760 {}
C {capa.sym} 1400 4700 0 0 {name=CW7 value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 1400 4670 0 0 {name=l207 lab=amp_tail}
N 1400 4730 1400 4760 {}
C {capa.sym} 1600 4700 0 0 {name=CW8 value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 1600 4670 0 0 {name=l208 lab=kick}
N 1600 4730 1600 4760 {}
C {capa.sym} 1800 4700 0 0 {name=CW9 value=4f m=1 lvs_ignore=open}
C {lab_pin.sym} 1800 4670 0 0 {name=l209 lab=alive}
N 1800 4730 1800 4760 {}
C {capa.sym} 2000 4700 0 0 {name=CW10 value=4f m=1 lvs_ignore=open}
C {lab_pin.sym} 2000 4670 0 0 {name=l210 lab=tap_top}
N 2000 4730 2000 4760 {}
C {capa.sym} 2200 4700 0 0 {name=CW11 value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 2200 4670 0 0 {name=l211 lab=div1}
N 2200 4730 2200 4760 {}
C {capa.sym} 2400 4700 0 0 {name=CW12 value=5f m=1 lvs_ignore=open}
C {lab_pin.sym} 2400 4670 0 0 {name=l212 lab=tap}
N 2400 4730 2400 4760 {}
C {capa.sym} 2600 4700 0 0 {name=CW13 value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 2600 4670 0 0 {name=l213 lab=div2}
N 2600 4730 2600 4760 {}
C {capa.sym} 2800 4700 0 0 {name=CW14 value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 2800 4670 0 0 {name=l214 lab=div3}
N 2800 4730 2800 4760 {}
C {capa.sym} 3000 4700 0 0 {name=CW15 value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 3000 4670 0 0 {name=l215 lab=div4}
N 3000 4730 3000 4760 {}
C {capa.sym} 3200 4700 0 0 {name=CW16 value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 3200 4670 0 0 {name=l216 lab=div5}
N 3200 4730 3200 4760 {}
C {capa.sym} 200 5000 0 0 {name=CW17 value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 200 4970 0 0 {name=l217 lab=div6}
N 200 5030 200 5060 {}
C {capa.sym} 400 5000 0 0 {name=CW18 value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 400 4970 0 0 {name=l218 lab=div7}
N 400 5030 400 5060 {}
C {capa.sym} 600 5000 0 0 {name=CW19 value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 600 4970 0 0 {name=l219 lab=div8}
N 600 5030 600 5060 {}
C {capa.sym} 800 5000 0 0 {name=CW20 value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 800 4970 0 0 {name=l220 lab=div9}
N 800 5030 800 5060 {}
C {capa.sym} 1000 5000 0 0 {name=CW21 value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 1000 4970 0 0 {name=l221 lab=div10}
N 1000 5030 1000 5060 {}
C {capa.sym} 1200 5000 0 0 {name=CW22 value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 1200 4970 0 0 {name=l222 lab=div_bottom}
N 1200 5030 1200 5060 {}
C {capa.sym} 1400 5000 0 0 {name=CW23 value=6f m=1 lvs_ignore=open}
C {lab_pin.sym} 1400 4970 0 0 {name=l223 lab=vref}
N 1400 5030 1400 5060 {}
C {capa.sym} 1600 5000 0 0 {name=CW24 value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 1600 4970 0 0 {name=l224 lab=comp_diode}
N 1600 5030 1600 5060 {}
C {capa.sym} 1800 5000 0 0 {name=CW25 value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 1800 4970 0 0 {name=l225 lab=comp_out}
N 1800 5030 1800 5060 {}
C {capa.sym} 2000 5000 0 0 {name=CW26 value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 2000 4970 0 0 {name=l226 lab=comp_tail}
N 2000 5030 2000 5060 {}
C {capa.sym} 2200 5000 0 0 {name=CW27 value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 2200 4970 0 0 {name=l227 lab=comp_b}
N 2200 5030 2200 5060 {}
C {capa.sym} 2400 5000 0 0 {name=CW28 value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 2400 4970 0 0 {name=l228 lab=comp}
N 2400 5030 2400 5060 {}
C {capa.sym} 2600 5000 0 0 {name=CW29 value=5f m=1 lvs_ignore=open}
C {lab_pin.sym} 2600 4970 0 0 {name=l229 lab=ok_b}
N 2600 5030 2600 5060 {}
C {capa.sym} 2800 5000 0 0 {name=CW30 value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 2800 4970 0 0 {name=l230 lab=ok_mid}
N 2800 5030 2800 5060 {}
C {capa.sym} 3000 5000 0 0 {name=CW31 value=5f m=1 lvs_ignore=open}
C {lab_pin.sym} 3000 4970 0 0 {name=l231 lab=run}
N 3000 5030 3000 5060 {}
C {capa.sym} 3200 5000 0 0 {name=CW32 value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 3200 4970 0 0 {name=l232 lab=run_mid}
N 3200 5030 3200 5060 {}
C {capa.sym} 200 5300 0 0 {name=CW33 value=4f m=1 lvs_ignore=open}
C {lab_pin.sym} 200 5270 0 0 {name=l233 lab=sink}
N 200 5330 200 5360 {}
C {capa.sym} 400 5300 0 0 {name=CW34 value=4f m=1 lvs_ignore=open}
C {lab_pin.sym} 400 5270 0 0 {name=l234 lab=hold}
N 400 5330 400 5360 {}
C {capa.sym} 600 5300 0 0 {name=CW35 value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 600 5270 0 0 {name=l235 lab=hold_low}
N 600 5330 600 5360 {}
C {capa.sym} 800 5300 0 0 {name=CW36 value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 800 5270 0 0 {name=l236 lab=hold_high}
N 800 5330 800 5360 {}
C {capa.sym} 1000 5300 0 0 {name=CW37 value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 1000 5270 0 0 {name=l237 lab=done}
N 1000 5330 1000 5360 {}
C {capa.sym} 1200 5300 0 0 {name=CW38 value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 1200 5270 0 0 {name=l238 lab=fire_b}
N 1200 5330 1200 5360 {}
C {capa.sym} 1400 5300 0 0 {name=CW39 value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 1400 5270 0 0 {name=l239 lab=fire_mid}
N 1400 5330 1400 5360 {}
C {capa.sym} 1600 5300 0 0 {name=CW40 value=8f m=1 lvs_ignore=open}
C {lab_pin.sym} 1600 5270 0 0 {name=l240 lab=FIRE}
N 1600 5330 1600 5360 {}
C {capa.sym} 1800 5300 0 0 {name=CW41 value=6f m=1 lvs_ignore=open}
C {lab_pin.sym} 1800 5270 0 0 {name=l241 lab=en_b}
N 1800 5330 1800 5360 {}
C {capa.sym} 2000 5300 0 0 {name=CW42 value=5f m=1 lvs_ignore=open}
C {lab_pin.sym} 2000 5270 0 0 {name=l242 lab=ena_b}
N 2000 5330 2000 5360 {}
C {capa.sym} 2200 5300 0 0 {name=CW43 value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 2200 5270 0 0 {name=l243 lab=ena_mid}
N 2200 5330 2200 5360 {}
C {capa.sym} 2400 5300 0 0 {name=CW44 value=4f m=1 lvs_ignore=open}
C {lab_pin.sym} 2400 5270 0 0 {name=l244 lab=timer}
N 2400 5330 2400 5360 {}
C {capa.sym} 2600 5300 0 0 {name=CW45 value=10f m=1 lvs_ignore=open}
C {lab_pin.sym} 2600 5270 0 0 {name=l245 lab=ENA}
N 2600 5330 2600 5360 {}
C {capa.sym} 2800 5300 0 0 {name=CW46 value=10f m=1 lvs_ignore=open}
C {lab_pin.sym} 2800 5270 0 0 {name=l246 lab=IPTAT}
N 2800 5330 2800 5360 {}
C {capa.sym} 3000 5300 0 0 {name=CW47 value=4f m=1 lvs_ignore=open}
C {lab_pin.sym} 3000 5270 0 0 {name=l247 lab=EN}
N 3000 5330 3000 5360 {}
C {capa.sym} 3200 5300 0 0 {name=CW48 value=8f m=1 lvs_ignore=open}
C {lab_pin.sym} 3200 5270 0 0 {name=l248 lab=NB}
N 3200 5330 3200 5360 {}
C {lab_pin.sym} 100 5660 0 0 {name=l187 lab=VSS}
N 100 5660 200 5660 {}
N 200 5660 400 5660 {}
N 400 5660 600 5660 {}
N 600 5660 800 5660 {}
N 800 5660 1000 5660 {}
N 1000 5660 1200 5660 {}
C {capa.sym} 200 5600 0 0 {name=CW49 value=6f m=1 lvs_ignore=open}
C {lab_pin.sym} 200 5570 0 0 {name=l249 lab=vref1}
N 200 5630 200 5660 {}
C {capa.sym} 400 5600 0 0 {name=CW50 value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 400 5570 0 0 {name=l250 lab=unbal}
N 400 5630 400 5660 {}
C {capa.sym} 600 5600 0 0 {name=CW51 value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 600 5570 0 0 {name=l251 lab=czero}
N 600 5630 600 5660 {}
C {capa.sym} 800 5600 0 0 {name=CW52 value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 800 5570 0 0 {name=l252 lab=comp_ref}
N 800 5630 800 5660 {}
C {capa.sym} 1000 5600 0 0 {name=CW53 value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 1000 5570 0 0 {name=l253 lab=comp_fold}
N 1000 5630 1000 5660 {}
C {capa.sym} 1200 5600 0 0 {name=CW54 value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 1200 5570 0 0 {name=l254 lab=comp_nand}
N 1200 5630 1200 5660 {}
