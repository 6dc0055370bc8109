* iw_qualifier: qualifier logic in d_cosim, with kit cells at its pins
.subckt iw_qualifier VDD VSS CLKRAW EN FIRE CLK READY

* input loads
XLOADCLKRAW CLKRAW VSS VSS VDD VDD LOADCLKRAW sky130_fd_sc_hd__inv_1
XLOADEN EN VSS VSS VDD VDD LOADEN sky130_fd_sc_hd__inv_1
XLOADFIRE FIRE VSS VSS VDD VDD LOADFIRE sky130_fd_sc_hd__inv_1
CLOADCLKRAW LOADCLKRAW VSS 2f
CLOADEN LOADEN VSS 2f
CLOADFIRE LOADFIRE VSS 2f

* input bridges
.model qualifier_in adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=150p fall_delay=150p)
AIN [%vd(FIRE VSS) %vd(EN VSS) %vd(CLKRAW VSS)] [fire_d en_d clkraw_d] qualifier_in

* logic
* The first node of each vector is its highest bit: in = {FIRE, EN, CLKRAW}, out = {READY, CLK}.
.model qualifier_logic d_cosim(simulation="$ROOT/build/cosim/iw_qualifier.so" delay=400p)
ALOGIC [fire_d en_d clkraw_d] [ready_d clk_d] qualifier_logic

* output bridges
.model qualifier_out dac_bridge(out_low=0 out_high={vdd} t_rise=200p t_fall=200p input_load=1f)
AOUT [ready_d clk_d] [%vd(READY_A VSS) %vd(CLK_A VSS)] qualifier_out

* output buffers
XBUFREADY READY_A VSS VSS VDD VDD READY sky130_fd_sc_hd__buf_2
XBUFCLK CLK_A VSS VSS VDD VDD CLK sky130_fd_sc_hd__buf_2
CWREADY READY VSS 3f
CWCLK CLK VSS 3f
.ends
