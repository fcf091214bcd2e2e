* Read drivers: reset and read phases that never overlap, and one gate per read line
.subckt read_drivers VDDD VSS AMP_RST RST
+ SEL_N0 SEL_N1 SEL_N2 SEL_N3 SEL_N4 SEL_N5 SEL_N6 SEL_N7 SEL_N8 SEL_N9 SEL_N10 SEL_N11 SEL_N12 SEL_N13 SEL_N14 SEL_N15
+ SEL_N16 SEL_N17 SEL_N18 SEL_N19 SEL_N20 SEL_N21 SEL_N22 SEL_N23 SEL_N24 SEL_N25 SEL_N26 SEL_N27 SEL_N28 SEL_N29 SEL_N30 SEL_N31
+ RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 RD8 RD9 RD10 RD11 RD12 RD13 RD14 RD15
+ RD16 RD17 RD18 RD19 RD20 RD21 RD22 RD23 RD24 RD25 RD26 RD27 RD28 RD29 RD30 RD31

* non-overlapping phases
* The reset waits for the read phase to end through a delay gate, and the read phase waits
* for the reset the same way.
xrst_b AMP_RST VSS VSS VDDD VDDD rst_b sky130_fd_sc_hd__inv_1
xph_rd AMP_RST rst_late VSS VSS VDDD VDDD read_phase sky130_fd_sc_hd__nor2_1
xph_rst rst_b read_late VSS VSS VDDD VDDD reset_phase sky130_fd_sc_hd__nor2_1
xdly_rd read_phase VSS VSS VDDD VDDD read_late sky130_fd_sc_hd__dlygate4sd3_1
xdly_rst reset_phase VSS VSS VDDD VDDD rst_late sky130_fd_sc_hd__dlygate4sd3_1
xrst_drv reset_phase VSS VSS VDDD VDDD RST sky130_fd_sc_hd__buf_2

* read window to every line
* The window opens with the delayed read phase and closes with the read phase itself, so a read
* switch closes about 1 ns after the reset opens and opens again well before the next reset.
* nand2_4 drives the 32 line gates.
xwindow read_phase read_late VSS VSS VDDD VDDD window_b sky130_fd_sc_hd__nand2_4

* read lines
xrd0 SEL_N0 window_b VSS VSS VDDD VDDD RD0 sky130_fd_sc_hd__nor2_1
xrd1 SEL_N1 window_b VSS VSS VDDD VDDD RD1 sky130_fd_sc_hd__nor2_1
xrd2 SEL_N2 window_b VSS VSS VDDD VDDD RD2 sky130_fd_sc_hd__nor2_1
xrd3 SEL_N3 window_b VSS VSS VDDD VDDD RD3 sky130_fd_sc_hd__nor2_1
xrd4 SEL_N4 window_b VSS VSS VDDD VDDD RD4 sky130_fd_sc_hd__nor2_1
xrd5 SEL_N5 window_b VSS VSS VDDD VDDD RD5 sky130_fd_sc_hd__nor2_1
xrd6 SEL_N6 window_b VSS VSS VDDD VDDD RD6 sky130_fd_sc_hd__nor2_1
xrd7 SEL_N7 window_b VSS VSS VDDD VDDD RD7 sky130_fd_sc_hd__nor2_1
xrd8 SEL_N8 window_b VSS VSS VDDD VDDD RD8 sky130_fd_sc_hd__nor2_1
xrd9 SEL_N9 window_b VSS VSS VDDD VDDD RD9 sky130_fd_sc_hd__nor2_1
xrd10 SEL_N10 window_b VSS VSS VDDD VDDD RD10 sky130_fd_sc_hd__nor2_1
xrd11 SEL_N11 window_b VSS VSS VDDD VDDD RD11 sky130_fd_sc_hd__nor2_1
xrd12 SEL_N12 window_b VSS VSS VDDD VDDD RD12 sky130_fd_sc_hd__nor2_1
xrd13 SEL_N13 window_b VSS VSS VDDD VDDD RD13 sky130_fd_sc_hd__nor2_1
xrd14 SEL_N14 window_b VSS VSS VDDD VDDD RD14 sky130_fd_sc_hd__nor2_1
xrd15 SEL_N15 window_b VSS VSS VDDD VDDD RD15 sky130_fd_sc_hd__nor2_1
xrd16 SEL_N16 window_b VSS VSS VDDD VDDD RD16 sky130_fd_sc_hd__nor2_1
xrd17 SEL_N17 window_b VSS VSS VDDD VDDD RD17 sky130_fd_sc_hd__nor2_1
xrd18 SEL_N18 window_b VSS VSS VDDD VDDD RD18 sky130_fd_sc_hd__nor2_1
xrd19 SEL_N19 window_b VSS VSS VDDD VDDD RD19 sky130_fd_sc_hd__nor2_1
xrd20 SEL_N20 window_b VSS VSS VDDD VDDD RD20 sky130_fd_sc_hd__nor2_1
xrd21 SEL_N21 window_b VSS VSS VDDD VDDD RD21 sky130_fd_sc_hd__nor2_1
xrd22 SEL_N22 window_b VSS VSS VDDD VDDD RD22 sky130_fd_sc_hd__nor2_1
xrd23 SEL_N23 window_b VSS VSS VDDD VDDD RD23 sky130_fd_sc_hd__nor2_1
xrd24 SEL_N24 window_b VSS VSS VDDD VDDD RD24 sky130_fd_sc_hd__nor2_1
xrd25 SEL_N25 window_b VSS VSS VDDD VDDD RD25 sky130_fd_sc_hd__nor2_1
xrd26 SEL_N26 window_b VSS VSS VDDD VDDD RD26 sky130_fd_sc_hd__nor2_1
xrd27 SEL_N27 window_b VSS VSS VDDD VDDD RD27 sky130_fd_sc_hd__nor2_1
xrd28 SEL_N28 window_b VSS VSS VDDD VDDD RD28 sky130_fd_sc_hd__nor2_1
xrd29 SEL_N29 window_b VSS VSS VDDD VDDD RD29 sky130_fd_sc_hd__nor2_1
xrd30 SEL_N30 window_b VSS VSS VDDD VDDD RD30 sky130_fd_sc_hd__nor2_1
xrd31 SEL_N31 window_b VSS VSS VDDD VDDD RD31 sky130_fd_sc_hd__nor2_1
.ends read_drivers
