* read order: sequencer and read drivers from EN through the 32 reads, each read line against RST and VALID
.include spice/sequencer.sp
.include spice/read_drivers.sp
.options klu

* supplies
Vddd vddd 0 {vdd}
Vhalf half 0 {vdd/2}
Vside side 0 0.75

* clock and controls
Vclk clk_src 0 PULSE(0 {vdd} 0 100p 100p 15.9n 32n)
Rclk clk_src clk 50
Vrst rst_src 0 PWL(0 0 5n 0 5.1n {vdd})
Rrst rst_src rst_n 50
Ven en_src 0 PWL(0 0 10n 0 10.1n {vdd})
Ren en_src en 50
Vstop stop_src 0 PWL(0 0 1200n 0 1200.1n {vdd} 1232n {vdd} 1232.1n 0)
Rstop stop_src stop 50
Vtrim trim 0 0

* logic as in the macro
xclk clk 0 0 vddd vddd clk_buf sky130_fd_sc_hd__clkbuf_4
xsequencer vddd 0 clk_buf rst_n en stop trim launch_en ref_en wr_en det_rst preset_en
+ in_en amp_rst bus_en ready valid addr4 addr3 addr2 addr1 addr0 off
+ sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6 sel_n7 sel_n8 sel_n9 sel_n10 sel_n11 sel_n12 sel_n13 sel_n14 sel_n15
+ sel_n16 sel_n17 sel_n18 sel_n19 sel_n20 sel_n21 sel_n22 sel_n23 sel_n24 sel_n25 sel_n26 sel_n27 sel_n28 sel_n29 sel_n30 sel_n31 sequencer
xdrivers vddd 0 amp_rst rst
+ sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6 sel_n7 sel_n8 sel_n9 sel_n10 sel_n11 sel_n12 sel_n13 sel_n14 sel_n15
+ sel_n16 sel_n17 sel_n18 sel_n19 sel_n20 sel_n21 sel_n22 sel_n23 sel_n24 sel_n25 sel_n26 sel_n27 sel_n28 sel_n29 sel_n30 sel_n31
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15
+ rd16 rd17 rd18 rd19 rd20 rd21 rd22 rd23 rd24 rd25 rd26 rd27 rd28 rd29 rd30 rd31 read_drivers

* loads: the core's read switches, reset gates and pins
Xswitch0 side rd0 side 0 sky130_fd_pr__nfet_01v8 W=3 L=0.25 ad=0.87p as=0.87p pd=6.58 ps=6.58
Xswitch1 side rd1 side 0 sky130_fd_pr__nfet_01v8 W=3 L=0.25 ad=0.87p as=0.87p pd=6.58 ps=6.58
Xswitch2 side rd2 side 0 sky130_fd_pr__nfet_01v8 W=3 L=0.25 ad=0.87p as=0.87p pd=6.58 ps=6.58
Xswitch3 side rd3 side 0 sky130_fd_pr__nfet_01v8 W=3 L=0.25 ad=0.87p as=0.87p pd=6.58 ps=6.58
Xswitch4 side rd4 side 0 sky130_fd_pr__nfet_01v8 W=3 L=0.25 ad=0.87p as=0.87p pd=6.58 ps=6.58
Xswitch5 side rd5 side 0 sky130_fd_pr__nfet_01v8 W=3 L=0.25 ad=0.87p as=0.87p pd=6.58 ps=6.58
Xswitch6 side rd6 side 0 sky130_fd_pr__nfet_01v8 W=3 L=0.25 ad=0.87p as=0.87p pd=6.58 ps=6.58
Xswitch7 side rd7 side 0 sky130_fd_pr__nfet_01v8 W=3 L=0.25 ad=0.87p as=0.87p pd=6.58 ps=6.58
Xswitch8 side rd8 side 0 sky130_fd_pr__nfet_01v8 W=3 L=0.25 ad=0.87p as=0.87p pd=6.58 ps=6.58
Xswitch9 side rd9 side 0 sky130_fd_pr__nfet_01v8 W=3 L=0.25 ad=0.87p as=0.87p pd=6.58 ps=6.58
Xswitch10 side rd10 side 0 sky130_fd_pr__nfet_01v8 W=3 L=0.25 ad=0.87p as=0.87p pd=6.58 ps=6.58
Xswitch11 side rd11 side 0 sky130_fd_pr__nfet_01v8 W=3 L=0.25 ad=0.87p as=0.87p pd=6.58 ps=6.58
Xswitch12 side rd12 side 0 sky130_fd_pr__nfet_01v8 W=3 L=0.25 ad=0.87p as=0.87p pd=6.58 ps=6.58
Xswitch13 side rd13 side 0 sky130_fd_pr__nfet_01v8 W=3 L=0.25 ad=0.87p as=0.87p pd=6.58 ps=6.58
Xswitch14 side rd14 side 0 sky130_fd_pr__nfet_01v8 W=3 L=0.25 ad=0.87p as=0.87p pd=6.58 ps=6.58
Xswitch15 side rd15 side 0 sky130_fd_pr__nfet_01v8 W=3 L=0.25 ad=0.87p as=0.87p pd=6.58 ps=6.58
Xswitch16 side rd16 side 0 sky130_fd_pr__nfet_01v8 W=3 L=0.25 ad=0.87p as=0.87p pd=6.58 ps=6.58
Xswitch17 side rd17 side 0 sky130_fd_pr__nfet_01v8 W=3 L=0.25 ad=0.87p as=0.87p pd=6.58 ps=6.58
Xswitch18 side rd18 side 0 sky130_fd_pr__nfet_01v8 W=3 L=0.25 ad=0.87p as=0.87p pd=6.58 ps=6.58
Xswitch19 side rd19 side 0 sky130_fd_pr__nfet_01v8 W=3 L=0.25 ad=0.87p as=0.87p pd=6.58 ps=6.58
Xswitch20 side rd20 side 0 sky130_fd_pr__nfet_01v8 W=3 L=0.25 ad=0.87p as=0.87p pd=6.58 ps=6.58
Xswitch21 side rd21 side 0 sky130_fd_pr__nfet_01v8 W=3 L=0.25 ad=0.87p as=0.87p pd=6.58 ps=6.58
Xswitch22 side rd22 side 0 sky130_fd_pr__nfet_01v8 W=3 L=0.25 ad=0.87p as=0.87p pd=6.58 ps=6.58
Xswitch23 side rd23 side 0 sky130_fd_pr__nfet_01v8 W=3 L=0.25 ad=0.87p as=0.87p pd=6.58 ps=6.58
Xswitch24 side rd24 side 0 sky130_fd_pr__nfet_01v8 W=3 L=0.25 ad=0.87p as=0.87p pd=6.58 ps=6.58
Xswitch25 side rd25 side 0 sky130_fd_pr__nfet_01v8 W=3 L=0.25 ad=0.87p as=0.87p pd=6.58 ps=6.58
Xswitch26 side rd26 side 0 sky130_fd_pr__nfet_01v8 W=3 L=0.25 ad=0.87p as=0.87p pd=6.58 ps=6.58
Xswitch27 side rd27 side 0 sky130_fd_pr__nfet_01v8 W=3 L=0.25 ad=0.87p as=0.87p pd=6.58 ps=6.58
Xswitch28 side rd28 side 0 sky130_fd_pr__nfet_01v8 W=3 L=0.25 ad=0.87p as=0.87p pd=6.58 ps=6.58
Xswitch29 side rd29 side 0 sky130_fd_pr__nfet_01v8 W=3 L=0.25 ad=0.87p as=0.87p pd=6.58 ps=6.58
Xswitch30 side rd30 side 0 sky130_fd_pr__nfet_01v8 W=3 L=0.25 ad=0.87p as=0.87p pd=6.58 ps=6.58
Xswitch31 side rd31 side 0 sky130_fd_pr__nfet_01v8 W=3 L=0.25 ad=0.87p as=0.87p pd=6.58 ps=6.58
Crst rst 0 60f
Cvalid valid 0 5f

.control
save v(rst) v(valid) v(half)
+ v(rd0) v(rd1) v(rd2) v(rd3) v(rd4) v(rd5) v(rd6) v(rd7) v(rd8) v(rd9) v(rd10) v(rd11) v(rd12) v(rd13) v(rd14) v(rd15)
+ v(rd16) v(rd17) v(rd18) v(rd19) v(rd20) v(rd21) v(rd22) v(rd23) v(rd24) v(rd25) v(rd26) v(rd27) v(rd28) v(rd29) v(rd30) v(rd31)
tran 0.1n 4400n 0 0.5n

* Every name is new in each pass, so a measure that finds nothing leaves its name undefined and
* the line that reads it stops the run.
let level = v(half)[0]
let gap_on = 1
let gap_off = 1
let valid_margin = 1
let spacing = 1
let previous_off = 0
let cell = 0
while cell < 32
  set name = "$&cell"
  let count = cell + 1
  meas tran reset_open$name WHEN v(rst)=$&level FALL=$&count FROM=1250n
  meas tran read_on$name WHEN v(rd$name)=$&level RISE=1 FROM=1000n
  meas tran read_off$name WHEN v(rd$name)=$&level FALL=1 FROM=1000n
  meas tran valid_fall$name WHEN v(valid)=$&level FALL=$&count
  let read_end = read_off$name
  meas tran reset_close$name WHEN v(rst)=$&level RISE=1 FROM=$&read_end
  let value = read_on$name - reset_open$name
  if value < gap_on
    let gap_on = value
  end
  let value = reset_close$name - read_off$name
  if value < gap_off
    let gap_off = value
  end
  let value = read_off$name - valid_fall$name
  if value < valid_margin
    let valid_margin = value
  end
  let value = read_on$name - previous_off
  if cell > 0 & value < spacing
    let spacing = value
  end
  let previous_off = read_off$name
  let cell = cell + 1
end
let read_gap_on_ns = gap_on * 1e9
let read_gap_off_ns = gap_off * 1e9
let read_after_valid_ns = valid_margin * 1e9
let read_spacing_ns = spacing * 1e9
print read_gap_on_ns read_gap_off_ns read_after_valid_ns read_spacing_ns

* CPU time of the run, for the cost table
shell python3 $PWD/wavemem/cputime.py
.endc
.end
