* Read drivers: reset and read phases that never overlap, and the cell address decoder
.subckt read_drivers VDDD VSS AMP_RST ADDR4 ADDR3 ADDR2 ADDR1 ADDR0 RST RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 RD8 RD9 RD10 RD11 RD12 RD13 RD14 RD15 RD16 RD17 RD18 RD19 RD20 RD21 RD22 RD23 RD24 RD25 RD26 RD27 RD28 RD29 RD30 RD31

* non-overlapping phases
* The delay gates set the gap between the reset opening and a read switch closing,
* and between a read switch opening and the next reset, to about 1 ns.
xrst_b AMP_RST VSS VSS VDDD VDDD rst_b sky130_fd_sc_hd__inv_1
xph_rd AMP_RST rst_late VSS VSS VDDD VDDD read_phase sky130_fd_sc_hd__nor2_1
xph_rst rst_b read_late VSS VSS VDDD VDDD reset_phase sky130_fd_sc_hd__nor2_1
xdly_rd read_phase VSS VSS VDDD VDDD read_late sky130_fd_sc_hd__dlygate4sd3_1
xdly_rst reset_phase VSS VSS VDDD VDDD rst_late sky130_fd_sc_hd__dlygate4sd3_1
xrst_drv reset_phase VSS VSS VDDD VDDD RST sky130_fd_sc_hd__buf_2

* address predecode
* The read phase enters the low predecode, so a read line is one NOR of two predecoded lines.
xa0_b ADDR0 VSS VSS VDDD VDDD a0_b sky130_fd_sc_hd__inv_1
xa1_b ADDR1 VSS VSS VDDD VDDD a1_b sky130_fd_sc_hd__inv_1
xa2_b ADDR2 VSS VSS VDDD VDDD a2_b sky130_fd_sc_hd__inv_1
xa3_b ADDR3 VSS VSS VDDD VDDD a3_b sky130_fd_sc_hd__inv_1
xa4_b ADDR4 VSS VSS VDDD VDDD a4_b sky130_fd_sc_hd__inv_1
xhigh0 a4_b a3_b VSS VSS VDDD VDDD high0_b sky130_fd_sc_hd__nand2_1
xhigh1 a4_b ADDR3 VSS VSS VDDD VDDD high1_b sky130_fd_sc_hd__nand2_1
xhigh2 ADDR4 a3_b VSS VSS VDDD VDDD high2_b sky130_fd_sc_hd__nand2_1
xhigh3 ADDR4 ADDR3 VSS VSS VDDD VDDD high3_b sky130_fd_sc_hd__nand2_1
xlow0 a2_b a1_b a0_b read_phase VSS VSS VDDD VDDD low0_b sky130_fd_sc_hd__nand4_1
xlow1 a2_b a1_b ADDR0 read_phase VSS VSS VDDD VDDD low1_b sky130_fd_sc_hd__nand4_1
xlow2 a2_b ADDR1 a0_b read_phase VSS VSS VDDD VDDD low2_b sky130_fd_sc_hd__nand4_1
xlow3 a2_b ADDR1 ADDR0 read_phase VSS VSS VDDD VDDD low3_b sky130_fd_sc_hd__nand4_1
xlow4 ADDR2 a1_b a0_b read_phase VSS VSS VDDD VDDD low4_b sky130_fd_sc_hd__nand4_1
xlow5 ADDR2 a1_b ADDR0 read_phase VSS VSS VDDD VDDD low5_b sky130_fd_sc_hd__nand4_1
xlow6 ADDR2 ADDR1 a0_b read_phase VSS VSS VDDD VDDD low6_b sky130_fd_sc_hd__nand4_1
xlow7 ADDR2 ADDR1 ADDR0 read_phase VSS VSS VDDD VDDD low7_b sky130_fd_sc_hd__nand4_1

* read switch drivers
xrd0 high0_b low0_b VSS VSS VDDD VDDD RD0 sky130_fd_sc_hd__nor2_1
xrd1 high0_b low1_b VSS VSS VDDD VDDD RD1 sky130_fd_sc_hd__nor2_1
xrd2 high0_b low2_b VSS VSS VDDD VDDD RD2 sky130_fd_sc_hd__nor2_1
xrd3 high0_b low3_b VSS VSS VDDD VDDD RD3 sky130_fd_sc_hd__nor2_1
xrd4 high0_b low4_b VSS VSS VDDD VDDD RD4 sky130_fd_sc_hd__nor2_1
xrd5 high0_b low5_b VSS VSS VDDD VDDD RD5 sky130_fd_sc_hd__nor2_1
xrd6 high0_b low6_b VSS VSS VDDD VDDD RD6 sky130_fd_sc_hd__nor2_1
xrd7 high0_b low7_b VSS VSS VDDD VDDD RD7 sky130_fd_sc_hd__nor2_1
xrd8 high1_b low0_b VSS VSS VDDD VDDD RD8 sky130_fd_sc_hd__nor2_1
xrd9 high1_b low1_b VSS VSS VDDD VDDD RD9 sky130_fd_sc_hd__nor2_1
xrd10 high1_b low2_b VSS VSS VDDD VDDD RD10 sky130_fd_sc_hd__nor2_1
xrd11 high1_b low3_b VSS VSS VDDD VDDD RD11 sky130_fd_sc_hd__nor2_1
xrd12 high1_b low4_b VSS VSS VDDD VDDD RD12 sky130_fd_sc_hd__nor2_1
xrd13 high1_b low5_b VSS VSS VDDD VDDD RD13 sky130_fd_sc_hd__nor2_1
xrd14 high1_b low6_b VSS VSS VDDD VDDD RD14 sky130_fd_sc_hd__nor2_1
xrd15 high1_b low7_b VSS VSS VDDD VDDD RD15 sky130_fd_sc_hd__nor2_1
xrd16 high2_b low0_b VSS VSS VDDD VDDD RD16 sky130_fd_sc_hd__nor2_1
xrd17 high2_b low1_b VSS VSS VDDD VDDD RD17 sky130_fd_sc_hd__nor2_1
xrd18 high2_b low2_b VSS VSS VDDD VDDD RD18 sky130_fd_sc_hd__nor2_1
xrd19 high2_b low3_b VSS VSS VDDD VDDD RD19 sky130_fd_sc_hd__nor2_1
xrd20 high2_b low4_b VSS VSS VDDD VDDD RD20 sky130_fd_sc_hd__nor2_1
xrd21 high2_b low5_b VSS VSS VDDD VDDD RD21 sky130_fd_sc_hd__nor2_1
xrd22 high2_b low6_b VSS VSS VDDD VDDD RD22 sky130_fd_sc_hd__nor2_1
xrd23 high2_b low7_b VSS VSS VDDD VDDD RD23 sky130_fd_sc_hd__nor2_1
xrd24 high3_b low0_b VSS VSS VDDD VDDD RD24 sky130_fd_sc_hd__nor2_1
xrd25 high3_b low1_b VSS VSS VDDD VDDD RD25 sky130_fd_sc_hd__nor2_1
xrd26 high3_b low2_b VSS VSS VDDD VDDD RD26 sky130_fd_sc_hd__nor2_1
xrd27 high3_b low3_b VSS VSS VDDD VDDD RD27 sky130_fd_sc_hd__nor2_1
xrd28 high3_b low4_b VSS VSS VDDD VDDD RD28 sky130_fd_sc_hd__nor2_1
xrd29 high3_b low5_b VSS VSS VDDD VDDD RD29 sky130_fd_sc_hd__nor2_1
xrd30 high3_b low6_b VSS VSS VDDD VDDD RD30 sky130_fd_sc_hd__nor2_1
xrd31 high3_b low7_b VSS VSS VDDD VDDD RD31 sky130_fd_sc_hd__nor2_1
.ends read_drivers
