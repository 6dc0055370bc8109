* iw_startup: delta-Vbe reference, supply monitor, hold timer and enable delay
.subckt iw_startup VDD VSS EN NB FIRE IPTAT ENA

* delta-Vbe pair
XQ1 VSS VSS emit1 sky130_fd_pr__pnp_05v5_W3p40L3p40 ; unit
XQ2 VSS VSS emit8 sky130_fd_pr__pnp_05v5_W3p40L3p40 ; 1 of 8
XQ3 VSS VSS emit8 sky130_fd_pr__pnp_05v5_W3p40L3p40 ; 2 of 8
XQ4 VSS VSS emit8 sky130_fd_pr__pnp_05v5_W3p40L3p40 ; 3 of 8
XQ5 VSS VSS emit8 sky130_fd_pr__pnp_05v5_W3p40L3p40 ; 4 of 8
XQ6 VSS VSS emit8 sky130_fd_pr__pnp_05v5_W3p40L3p40 ; 5 of 8
XQ7 VSS VSS emit8 sky130_fd_pr__pnp_05v5_W3p40L3p40 ; 6 of 8
XQ8 VSS VSS emit8 sky130_fd_pr__pnp_05v5_W3p40L3p40 ; 7 of 8
XQ9 VSS VSS emit8 sky130_fd_pr__pnp_05v5_W3p40L3p40 ; 8 of 8
XRP rtop emit8 VSS sky130_fd_pr__res_high_po W=1.41 L=93 ; 21.8 kohm, 2.5 uA at 27 C

* core mirror
XMP1 emit1 pgate VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=4 ; 4 units
XMP2 rtop pgate VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=4 ; 4 units
XMP3 pgate pgate VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=4 ; 4 units
XMN3 pgate cgate VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1
XMP4 IPTAT pgate VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=2 nf=16 ; 16 units, 10 uA
XC1 cgate VSS sky130_fd_pr__cap_mim_m3_1 W=18 L=18 ; dominant pole of the core loop

* core amplifier
XMN1 amp_diode emit1 amp_tail VSS sky130_fd_pr__nfet_01v8 W=16 L=4 nf=2
XMN2 cgate rtop amp_tail VSS sky130_fd_pr__nfet_01v8 W=16 L=4 nf=2
XMP5 amp_diode amp_diode VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 nf=2
XMP6 cgate amp_diode VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 nf=2
XMN4 amp_tail NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1

* start-up
XMP7 kick pgate VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ; 1 unit
XMN5 kick NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1
XMP8 kick ENA VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1
XMP9 cgate kick VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ; conducts while the core is dead
XMP10 pgate ENA VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1
XMN6 cgate ena_b VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1
XMN42 emit1 ena_b VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ; the pnp alone leaves emit1 charged for ms when cold
XMN43 rtop ena_b VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1

* reference alive
XMP11 alive pgate VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ; 1 unit
XMN7 alive NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1
XMN8 alive ena_b VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1
XC4 alive VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11 ; holds supply good off until the tap sink has settled

* divider and PTAT sink
XRA1 VDD tap_top VSS sky130_fd_pr__res_high_po W=0.35 L=37.8 ; shorted above the trip
XMP12 tap_top ok_b VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1
XRA2 tap_top div1 VSS sky130_fd_pr__res_high_po W=0.35 L=115
XRA3 div1 tap VSS sky130_fd_pr__res_high_po W=0.35 L=115
XRB1 tap div2 VSS sky130_fd_pr__res_high_po W=0.35 L=115
XRB2 div2 div3 VSS sky130_fd_pr__res_high_po W=0.35 L=115
XRB3 div3 div4 VSS sky130_fd_pr__res_high_po W=0.35 L=115
XRB4 div4 div5 VSS sky130_fd_pr__res_high_po W=0.35 L=115
XRB5 div5 div6 VSS sky130_fd_pr__res_high_po W=0.35 L=115
XRB6 div6 div7 VSS sky130_fd_pr__res_high_po W=0.35 L=115
XRB7 div7 div8 VSS sky130_fd_pr__res_high_po W=0.35 L=115
XRB8 div8 div9 VSS sky130_fd_pr__res_high_po W=0.35 L=115
XRB9 div9 div10 VSS sky130_fd_pr__res_high_po W=0.35 L=115
XRB10 div10 div_bottom VSS sky130_fd_pr__res_high_po W=0.35 L=115
XMN9 div_bottom ENA VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1
XMP13 sink_gate pgate VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ; 1 unit
XMN10 sink_gate sink_gate VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1
XMN11 tap sink_gate VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=4 ; 2.5 uA PTAT

* supply comparator
XMN12 comp_diode tap comp_tail VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=2
XMN13 comp_out emit1 comp_tail VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=2
XMP14 comp_diode comp_diode VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=2
XMP15 comp_out comp_diode VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=2
XMN14 comp_tail NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1
XMN44 comp_out ena_b VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1
XMN15 comp_b comp_out VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1
XMP16 comp_b comp_out VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1
XMN16 comp comp_b VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1
XMP17 comp comp_b VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1

* supply good
XMN17 ok_b comp ok_mid VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1
XMN18 ok_mid alive VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1
XMP18 ok_b comp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1
XMP19 ok_b alive VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1

* run
XMN19 run en_b VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1
XMN20 run ok_b VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1
XMP20 run_mid en_b VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1
XMP21 run ok_b run_mid VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1

* shared timing sink
XMN21 sink NB stack1 VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ; 8 NB units in series
XMN22 stack1 NB stack2 VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XMN23 stack2 NB stack3 VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XMN24 stack3 NB stack4 VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XMN25 stack4 NB stack5 VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XMN26 stack5 NB stack6 VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XMN27 stack6 NB stack7 VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XMN28 stack7 NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1

* hold
XMP22 hold run VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1
XMN29 hold run sink VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1
XC2 hold VDD sky130_fd_pr__cap_mim_m3_1 W=34 L=34 ; tied to VDD so the hold ignores a supply still ramping
XMN30 hold_low hold VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1
XMN31 done hold hold_low VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1
XMN32 hold_low done VDD VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1
XMP23 hold_high hold VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1
XMP24 done hold hold_high VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1
XMP25 hold_high done VSS VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1

* FIRE driver
XMN33 fire_b run fire_mid VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1
XMN34 fire_mid done VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1
XMP26 fire_b run VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1
XMP27 fire_b done VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1
XMN35 FIRE fire_b VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1
XMP28 FIRE fire_b VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1

* enable delay
XMN36 en_b EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1
XMP29 en_b EN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1
XMP30 timer en_b VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1
XMN37 timer en_b sink VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1
XMN38 timer ena_b VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ; latches ENA low once the delay ends
XC3 timer VSS sky130_fd_pr__cap_mim_m3_1 W=35 L=35 ; 2.5 us at 1.07 uA
XMN39 ena_b EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1
XMN40 ena_b timer VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1
XMP31 ena_mid EN VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1
XMP32 ena_b timer ena_mid VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1
XMN41 ENA ena_b VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1
XMP33 ENA ena_b VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1

* wire loads
CW1 emit1 VSS 6f
CW2 emit8 VSS 6f
CW3 rtop VSS 5f
CW4 pgate VSS 10f
CW5 cgate VSS 4f
CW6 amp_diode VSS 3f
CW7 amp_tail VSS 3f
CW8 kick VSS 3f
CW9 alive VSS 4f
CW10 tap_top VSS 4f
CW11 div1 VSS 3f
CW12 tap VSS 5f
CW13 div2 VSS 3f
CW14 div3 VSS 3f
CW15 div4 VSS 3f
CW16 div5 VSS 3f
CW17 div6 VSS 3f
CW18 div7 VSS 3f
CW19 div8 VSS 3f
CW20 div9 VSS 3f
CW21 div10 VSS 3f
CW22 div_bottom VSS 3f
CW23 sink_gate VSS 3f
CW24 comp_diode VSS 3f
CW25 comp_out VSS 3f
CW26 comp_tail VSS 3f
CW27 comp_b VSS 3f
CW28 comp VSS 3f
CW29 ok_b VSS 5f
CW30 ok_mid VSS 2f
CW31 run VSS 5f
CW32 run_mid VSS 2f
CW33 sink VSS 4f
CW34 hold VSS 4f
CW35 hold_low VSS 2f
CW36 hold_high VSS 2f
CW37 done VSS 3f
CW38 fire_b VSS 3f
CW39 fire_mid VSS 2f
CW40 FIRE VSS 8f
CW41 en_b VSS 6f
CW42 ena_b VSS 5f
CW43 ena_mid VSS 2f
CW44 timer VSS 4f
CW45 ENA VSS 10f
CW46 IPTAT VSS 10f
CW47 EN VSS 4f
CW48 NB VSS 8f
.ends
