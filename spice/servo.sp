* servo: phase detector, charge pump with its hold buffer, loop capacitor and preset
.include build/xschem/phase_detector.spice
.include build/xschem/charge_pump.spice
.include build/xschem/pump_buffer.spice
.include build/xschem/preset_dac.spice

.subckt servo VDDA VDDD VSS EN TAP REF DET_RST PRESET_EN P0 P1 P2 P3 P4 VCTL SLOW

* mode decode
XIEN EN VSS VSS VDDD VDDD enb sky130_fd_sc_hd__inv_1
XRST DET_RST enb VSS VSS VDDD VDDD det_reset sky130_fd_sc_hd__or2_1
XTIEB EN PRESET_EN VSS VSS VDDD VDDD tieb sky130_fd_sc_hd__nand2_1
XTIE tieb VSS VSS VDDD VDDD tie sky130_fd_sc_hd__inv_1

* pump drive
* The detector runs while the preset holds VCTL, so SLOW reads the preset code in TRIM mode.
* The pump currents then go to HOLD. Each current is steered by a pair of PMOS switches whose
* gates come from a cross-coupled NOR2 pair, so the pair is never both off: the idle current
* never charges the pump node away from VCTL. UP and DN pass identical gates, so their pulses
* are distorted alike.
XNPRE PRESET_EN VSS VSS VDDD VDDD npre sky130_fd_sc_hd__inv_1
XUPX up npre VSS VSS VDDD VDDD upxb sky130_fd_sc_hd__nand2_1
XUPI upxb VSS VSS VDDD VDDD upx sky130_fd_sc_hd__inv_1
XUPON upx pump_upd VSS VSS VDDD VDDD pump_upb sky130_fd_sc_hd__nor2_1
XUPHD upxb pump_upb VSS VSS VDDD VDDD pump_upd sky130_fd_sc_hd__nor2_1
XDNX dn npre VSS VSS VDDD VDDD dnxb sky130_fd_sc_hd__nand2_1
XDNI dnxb VSS VSS VDDD VDDD dnx sky130_fd_sc_hd__inv_1
XDNON dnx pump_dnd VSS VSS VDDD VDDD pump_dnb sky130_fd_sc_hd__nor2_1
XDNHD dnxb pump_dnb VSS VSS VDDD VDDD pump_dnd sky130_fd_sc_hd__nor2_1

* string power
* The string turns off a gate delay after the tie switch opens, so VCTL never sees a collapsing tap.
XPDLY PRESET_EN VSS VSS VDDD VDDD preset_late sky130_fd_sc_hd__dlygate4sd3_1
XPWR EN preset_late VSS VSS VDDD VDDD pwrb sky130_fd_sc_hd__nand2_1

* code inverters
XC0 P0 VSS VSS VDDD VDDD p0b sky130_fd_sc_hd__inv_1
XC1 P1 VSS VSS VDDD VDDD p1b sky130_fd_sc_hd__inv_1
XC2 P2 VSS VSS VDDD VDDD p2b sky130_fd_sc_hd__inv_1
XC3 P3 VSS VSS VDDD VDDD p3b sky130_fd_sc_hd__inv_1
XC4 P4 VSS VSS VDDD VDDD p4b sky130_fd_sc_hd__inv_1

* loop
XDET REF TAP det_reset EN up upb dn dnb SLOW VDDD VSS phase_detector
XPUMP pump_upb pump_upd pump_dnb pump_dnd VCTL hold VDDA VSS charge_pump
XBUF VCTL hold hold VCTL VDDA VSS pump_buffer
XDAC pwrb tie tieb P0 P1 P2 P3 P4 p0b p1b p2b p3b p4b VCTL VDDA VSS preset_dac

* HOLD is tied to VCTL while EN is low, so it does not float while the buffer has no bias
XMHN hold enb VCTL VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* discharge when off
XMOFF VCTL enb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends servo
