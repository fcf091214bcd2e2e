* wavemem core: 32 memory cells and two end cells, readout amplifier, reset and bus switches
.include build/xschem/memory_cell.spice
.include build/xschem/readout_amp.spice

.subckt core VDDA VSS VCOM VBIAS BUS AOUT IBIAS RST BUSEN
+ WR0 WR1 WR2 WR3 WR4 WR5 WR6 WR7 WR8 WR9 WR10 WR11 WR12 WR13 WR14 WR15
+ WR16 WR17 WR18 WR19 WR20 WR21 WR22 WR23 WR24 WR25 WR26 WR27 WR28 WR29 WR30 WR31 WR32 WR33
+ RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 RD8 RD9 RD10 RD11 RD12 RD13 RD14 RD15
+ RD16 RD17 RD18 RD19 RD20 RD21 RD22 RD23 RD24 RD25 RD26 RD27 RD28 RD29 RD30 RD31

* cells
xcell0 BUS VCOM sum WR0 RD0 VSS memory_cell
xcell1 BUS VCOM sum WR1 RD1 VSS memory_cell
xcell2 BUS VCOM sum WR2 RD2 VSS memory_cell
xcell3 BUS VCOM sum WR3 RD3 VSS memory_cell
xcell4 BUS VCOM sum WR4 RD4 VSS memory_cell
xcell5 BUS VCOM sum WR5 RD5 VSS memory_cell
xcell6 BUS VCOM sum WR6 RD6 VSS memory_cell
xcell7 BUS VCOM sum WR7 RD7 VSS memory_cell
xcell8 BUS VCOM sum WR8 RD8 VSS memory_cell
xcell9 BUS VCOM sum WR9 RD9 VSS memory_cell
xcell10 BUS VCOM sum WR10 RD10 VSS memory_cell
xcell11 BUS VCOM sum WR11 RD11 VSS memory_cell
xcell12 BUS VCOM sum WR12 RD12 VSS memory_cell
xcell13 BUS VCOM sum WR13 RD13 VSS memory_cell
xcell14 BUS VCOM sum WR14 RD14 VSS memory_cell
xcell15 BUS VCOM sum WR15 RD15 VSS memory_cell
xcell16 BUS VCOM sum WR16 RD16 VSS memory_cell
xcell17 BUS VCOM sum WR17 RD17 VSS memory_cell
xcell18 BUS VCOM sum WR18 RD18 VSS memory_cell
xcell19 BUS VCOM sum WR19 RD19 VSS memory_cell
xcell20 BUS VCOM sum WR20 RD20 VSS memory_cell
xcell21 BUS VCOM sum WR21 RD21 VSS memory_cell
xcell22 BUS VCOM sum WR22 RD22 VSS memory_cell
xcell23 BUS VCOM sum WR23 RD23 VSS memory_cell
xcell24 BUS VCOM sum WR24 RD24 VSS memory_cell
xcell25 BUS VCOM sum WR25 RD25 VSS memory_cell
xcell26 BUS VCOM sum WR26 RD26 VSS memory_cell
xcell27 BUS VCOM sum WR27 RD27 VSS memory_cell
xcell28 BUS VCOM sum WR28 RD28 VSS memory_cell
xcell29 BUS VCOM sum WR29 RD29 VSS memory_cell
xcell30 BUS VCOM sum WR30 RD30 VSS memory_cell
xcell31 BUS VCOM sum WR31 RD31 VSS memory_cell

* end cells
* Written on every wave and never read, so that cells 30 and 31 open while two cells that
* still hold the previous wave turn on, as every other cell does.
xcell32 BUS VCOM VCOM WR32 VSS VSS memory_cell
xcell33 BUS VCOM VCOM WR33 VSS VSS memory_cell

* readout amplifier
xamp VDDA VSS VBIAS sum AOUT IBIAS readout_amp

* compensation
* 0.3 pF: about 70 degrees in reset at ss_cold, where the input gate is most of the bus load
Xcomp AOUT VSS sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1 m=1

* reset switch
* A transmission gate, because an NMOS alone barely conducts while AOUT is still near 1.4 V
* after a high read and leaves several mV on the summing node at the end of the reset.
xrstinv RST VSS VSS VDDA VDDA rst_b sky130_fd_sc_hd__inv_1
Xresetn sum RST AOUT VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xresetp sum rst_b AOUT VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* reset load
* 1.46 pF joins AOUT only while the reset is closed. It keeps the reset loop stable with the bus
* switch open, and since it holds VBIAS between resets it also pulls AOUT most of the way back
* by charge sharing when the next reset starts.
* 16/0.15 each, so the switch resistance stays well above the loop bandwidth with 1.46 pF
Xrloadn AOUT RST rload VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
Xrloadp AOUT rst_b rload VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
Xrloadcap rload VSS sky130_fd_pr__cap_mim_m3_1 W=27 L=27 MF=1 m=1

* bus switch
* Open during every reset, so that the reset settles AOUT and the summing node alone
* and leaves the bus at the previous read until the next read drives it.
xbusinv BUSEN VSS VSS VDDA VDDA busen_b sky130_fd_sc_hd__inv_1
xbusgate RST busen_b VSS VSS VDDA VDDA bus_on sky130_fd_sc_hd__nor2_2
xbusoff bus_on VSS VSS VDDA VDDA bus_off sky130_fd_sc_hd__inv_2
* 32/0.15 and 96/0.15: at most 2 kohm at ss_cold near 0.9 V, where both devices have the least
* overdrive. The switch and the bus behind it put a pole in the read loop, and this keeps it
* far enough above the 31 MHz crossing for 60 degrees.
Xbusn AOUT bus_on BUS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
Xbusp AOUT bus_off BUS VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=96 nf=16 ad=13.92 as=15.66 pd=100.64 ps=113.22

* reference decoupling
* VBIAS comes through about 1 kohm, and each read kicks it through the input pair.
Xvbiascap VBIAS VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
Xvcomcap VCOM VSS sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1 m=1

* wire load: BUS
Cwire_bus BUS VSS 100f
* wire load: sum
Cwire_sum sum VSS 30f
* wire load: VCOM
Cwire_vcom VCOM VSS 50f
* wire load: AOUT
Cwire_aout AOUT VSS 20f
* wire load: reset load
Cwire_rload rload VSS 10f
* wire load: WR lines
Cwire_wr0 WR0 VSS 10f
Cwire_wr1 WR1 VSS 10f
Cwire_wr2 WR2 VSS 10f
Cwire_wr3 WR3 VSS 10f
Cwire_wr4 WR4 VSS 10f
Cwire_wr5 WR5 VSS 10f
Cwire_wr6 WR6 VSS 10f
Cwire_wr7 WR7 VSS 10f
Cwire_wr8 WR8 VSS 10f
Cwire_wr9 WR9 VSS 10f
Cwire_wr10 WR10 VSS 10f
Cwire_wr11 WR11 VSS 10f
Cwire_wr12 WR12 VSS 10f
Cwire_wr13 WR13 VSS 10f
Cwire_wr14 WR14 VSS 10f
Cwire_wr15 WR15 VSS 10f
Cwire_wr16 WR16 VSS 10f
Cwire_wr17 WR17 VSS 10f
Cwire_wr18 WR18 VSS 10f
Cwire_wr19 WR19 VSS 10f
Cwire_wr20 WR20 VSS 10f
Cwire_wr21 WR21 VSS 10f
Cwire_wr22 WR22 VSS 10f
Cwire_wr23 WR23 VSS 10f
Cwire_wr24 WR24 VSS 10f
Cwire_wr25 WR25 VSS 10f
Cwire_wr26 WR26 VSS 10f
Cwire_wr27 WR27 VSS 10f
Cwire_wr28 WR28 VSS 10f
Cwire_wr29 WR29 VSS 10f
Cwire_wr30 WR30 VSS 10f
Cwire_wr31 WR31 VSS 10f
Cwire_wr32 WR32 VSS 10f
Cwire_wr33 WR33 VSS 10f
* wire load: RD lines
Cwire_rd0 RD0 VSS 10f
Cwire_rd1 RD1 VSS 10f
Cwire_rd2 RD2 VSS 10f
Cwire_rd3 RD3 VSS 10f
Cwire_rd4 RD4 VSS 10f
Cwire_rd5 RD5 VSS 10f
Cwire_rd6 RD6 VSS 10f
Cwire_rd7 RD7 VSS 10f
Cwire_rd8 RD8 VSS 10f
Cwire_rd9 RD9 VSS 10f
Cwire_rd10 RD10 VSS 10f
Cwire_rd11 RD11 VSS 10f
Cwire_rd12 RD12 VSS 10f
Cwire_rd13 RD13 VSS 10f
Cwire_rd14 RD14 VSS 10f
Cwire_rd15 RD15 VSS 10f
Cwire_rd16 RD16 VSS 10f
Cwire_rd17 RD17 VSS 10f
Cwire_rd18 RD18 VSS 10f
Cwire_rd19 RD19 VSS 10f
Cwire_rd20 RD20 VSS 10f
Cwire_rd21 RD21 VSS 10f
Cwire_rd22 RD22 VSS 10f
Cwire_rd23 RD23 VSS 10f
Cwire_rd24 RD24 VSS 10f
Cwire_rd25 RD25 VSS 10f
Cwire_rd26 RD26 VSS 10f
Cwire_rd27 RD27 VSS 10f
Cwire_rd28 RD28 VSS 10f
Cwire_rd29 RD29 VSS 10f
Cwire_rd30 RD30 VSS 10f
Cwire_rd31 RD31 VSS 10f
.ends
