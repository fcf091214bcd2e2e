* wavemem: 32-cell switched-capacitor waveform memory, top level
.include spice/sequencer.sp
.include spice/read_drivers.sp
.include spice/core.sp
.include spice/chain.sp
.include spice/servo.sp
.include build/xschem/input_gate.spice
.include build/xschem/output_buffer.spice
.include build/xschem/bias.spice

.subckt wavemem VDDA VDDD VSS VIN VCOM VBIAS IREF VOUT CLK RST_N EN STOP TRIM
+ PRESET4 PRESET3 PRESET2 PRESET1 PRESET0 READY VALID ADDR4 ADDR3 ADDR2 ADDR1 ADDR0 SLOW

* pin buffers
* SPICE names are not case-sensitive, so no internal net may share a port's name.
xclk CLK VSS VSS VDDD VDDD clk_buf sky130_fd_sc_hd__clkbuf_4
xen EN VSS VSS VDDD VDDD en_pin sky130_fd_sc_hd__buf_2

* power-down latch
* Any low level on EN sets it at once, however short, and only the sequencer's OFF state
* clears it again, so a glitch always ends in WAKE with a fresh preset.
xrelease off en_pin VSS VSS VDDD VDDD release_b sky130_fd_sc_hd__nand2_1
xdown en_pin up VSS VSS VDDD VDDD down sky130_fd_sc_hd__nand2_1
xup release_b down VSS VSS VDDD VDDD up sky130_fd_sc_hd__nand2_1
xenable up VSS VSS VDDD VDDD enable sky130_fd_sc_hd__buf_2

* sequencer and read drivers
xsequencer VDDD VSS clk_buf RST_N enable STOP TRIM launch_en ref_en wr_en det_rst preset_en
+ in_en amp_rst bus_en READY VALID ADDR4 ADDR3 ADDR2 ADDR1 ADDR0 off
+ sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6 sel_n7 sel_n8 sel_n9 sel_n10 sel_n11 sel_n12 sel_n13 sel_n14 sel_n15
+ sel_n16 sel_n17 sel_n18 sel_n19 sel_n20 sel_n21 sel_n22 sel_n23 sel_n24 sel_n25 sel_n26 sel_n27 sel_n28 sel_n29 sel_n30 sel_n31 sequencer
xdrivers VDDD VSS amp_rst rst
+ sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6 sel_n7 sel_n8 sel_n9 sel_n10 sel_n11 sel_n12 sel_n13 sel_n14 sel_n15
+ sel_n16 sel_n17 sel_n18 sel_n19 sel_n20 sel_n21 sel_n22 sel_n23 sel_n24 sel_n25 sel_n26 sel_n27 sel_n28 sel_n29 sel_n30 sel_n31
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15
+ rd16 rd17 rd18 rd19 rd20 rd21 rd22 rd23 rd24 rd25 rd26 rd27 rd28 rd29 rd30 rd31 read_drivers

* bias
xbias VDDA VSS IREF enable ib_amp ib_buf bias

* acquisition path
xgate VDDA VSS VIN bus in_en input_gate
xchain VDDD VSS clk_buf launch_en ref_en wr_en vctl ref tap36 wr0 wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11 wr12 wr13 wr14 wr15 wr16 wr17 wr18 wr19 wr20 wr21 wr22 wr23 wr24 wr25 wr26 wr27 wr28 wr29 wr30 wr31 wr32 wr33 chain
xservo VDDA VDDD VSS enable tap36 ref det_rst preset_en PRESET0 PRESET1 PRESET2 PRESET3 PRESET4 vctl SLOW servo

* core and output
* The buffer follows BUS, not AOUT. The bus switch is open during every reset, so BUS holds the
* previous read and the buffer no longer kicks the summing node as the reset ends.
xcore VDDA VSS VCOM VBIAS bus aout ib_amp rst bus_en wr0 wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11 wr12 wr13 wr14 wr15 wr16 wr17 wr18 wr19 wr20 wr21 wr22 wr23 wr24 wr25 wr26 wr27 wr28 wr29 wr30 wr31 wr32 wr33 rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15 rd16 rd17 rd18 rd19 rd20 rd21 rd22 rd23 rd24 rd25 rd26 rd27 rd28 rd29 rd30 rd31 core
* The buffer holds its first stage and VOUT at VDDA until the sequencer has left OFF, three clock
* edges after the latch has released the bias, so the bias start cannot couple VOUT above VDDA.
xawake down off VSS VSS VDDD VDDD awake sky130_fd_sc_hd__nor2_1
xbuffer VDDA VSS ib_buf bus VOUT awake output_buffer
.ends wavemem
