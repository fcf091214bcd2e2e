* Sequencer: the SystemVerilog in d_cosim, its bridges and the kit buffers behind them
.model sequencer_logic d_cosim(simulation="ivlng" delay=0.1n sim_args=["$ROOT/build/rtl/sequencer.vvp"])
.model sequencer_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)
.model sequencer_out dac_bridge(out_low=0 out_high=1.8 t_rise=150p t_fall=150p)

.subckt sequencer VDDD VSS CLK RST_N EN STOP TRIM LAUNCH_EN REF_EN WR_EN DET_RST PRESET_EN
+ IN_EN AMP_RST BUSEN READY VALID ADDR4 ADDR3 ADDR2 ADDR1 ADDR0 OFF
+ SEL_N0 SEL_N1 SEL_N2 SEL_N3 SEL_N4 SEL_N5 SEL_N6 SEL_N7 SEL_N8 SEL_N9 SEL_N10 SEL_N11 SEL_N12 SEL_N13 SEL_N14 SEL_N15
+ SEL_N16 SEL_N17 SEL_N18 SEL_N19 SEL_N20 SEL_N21 SEL_N22 SEL_N23 SEL_N24 SEL_N25 SEL_N26 SEL_N27 SEL_N28 SEL_N29 SEL_N30 SEL_N31

* input bridges
abridge_in [CLK RST_N EN STOP TRIM] [d_clk d_rst_n d_en d_stop d_trim] sequencer_in

* logic
* The wrapper's second output port, the read selects, follows the first on the node list.
alogic [d_clk d_rst_n d_en d_stop d_trim]
+ [d_launch d_ref d_write d_detector d_preset d_input d_reset d_bus d_ready d_valid d_a4 d_a3 d_a2 d_a1 d_a0 d_off
+ d_sel31 d_sel30 d_sel29 d_sel28 d_sel27 d_sel26 d_sel25 d_sel24 d_sel23 d_sel22 d_sel21 d_sel20 d_sel19 d_sel18 d_sel17 d_sel16
+ d_sel15 d_sel14 d_sel13 d_sel12 d_sel11 d_sel10 d_sel9 d_sel8 d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0]
+ sequencer_logic

* output bridges
abridge_out [d_launch d_ref d_write d_detector d_preset d_input d_reset d_bus d_ready d_valid d_a4 d_a3 d_a2 d_a1 d_a0 d_off]
+ [b_launch b_ref b_write b_detector b_preset b_input b_reset b_bus b_ready b_valid b_a4 b_a3 b_a2 b_a1 b_a0 b_off]
+ sequencer_out

* read selects
* Each select goes straight to its read line's gate in the read drivers, which is its kit buffer.
abridge_sel [d_sel31 d_sel30 d_sel29 d_sel28 d_sel27 d_sel26 d_sel25 d_sel24 d_sel23 d_sel22 d_sel21 d_sel20 d_sel19 d_sel18 d_sel17 d_sel16
+ d_sel15 d_sel14 d_sel13 d_sel12 d_sel11 d_sel10 d_sel9 d_sel8 d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0]
+ [SEL_N31 SEL_N30 SEL_N29 SEL_N28 SEL_N27 SEL_N26 SEL_N25 SEL_N24 SEL_N23 SEL_N22 SEL_N21 SEL_N20 SEL_N19 SEL_N18 SEL_N17 SEL_N16
+ SEL_N15 SEL_N14 SEL_N13 SEL_N12 SEL_N11 SEL_N10 SEL_N9 SEL_N8 SEL_N7 SEL_N6 SEL_N5 SEL_N4 SEL_N3 SEL_N2 SEL_N1 SEL_N0] sequencer_out

* output buffers
xlaunch b_launch VSS VSS VDDD VDDD LAUNCH_EN sky130_fd_sc_hd__buf_2
xref b_ref VSS VSS VDDD VDDD REF_EN sky130_fd_sc_hd__buf_2
xwrite b_write VSS VSS VDDD VDDD WR_EN sky130_fd_sc_hd__buf_2
xdetector b_detector VSS VSS VDDD VDDD DET_RST sky130_fd_sc_hd__buf_2
xpreset b_preset VSS VSS VDDD VDDD PRESET_EN sky130_fd_sc_hd__buf_2
xinput b_input VSS VSS VDDD VDDD IN_EN sky130_fd_sc_hd__buf_2
xreset b_reset VSS VSS VDDD VDDD AMP_RST sky130_fd_sc_hd__buf_2
xbus b_bus VSS VSS VDDD VDDD BUSEN sky130_fd_sc_hd__buf_2
xready b_ready VSS VSS VDDD VDDD READY sky130_fd_sc_hd__buf_4
xvalid b_valid VSS VSS VDDD VDDD VALID sky130_fd_sc_hd__buf_4
xa4 b_a4 VSS VSS VDDD VDDD ADDR4 sky130_fd_sc_hd__buf_4
xa3 b_a3 VSS VSS VDDD VDDD ADDR3 sky130_fd_sc_hd__buf_4
xa2 b_a2 VSS VSS VDDD VDDD ADDR2 sky130_fd_sc_hd__buf_4
xa1 b_a1 VSS VSS VDDD VDDD ADDR1 sky130_fd_sc_hd__buf_4
xa0 b_a0 VSS VSS VDDD VDDD ADDR0 sky130_fd_sc_hd__buf_4
xoff b_off VSS VSS VDDD VDDD OFF sky130_fd_sc_hd__buf_2
.ends sequencer
