* servo: phase detector, charge pump, loop capacitor and preset
.include build/xschem/phase_detector.spice
.include build/xschem/charge_pump.spice
.include build/xschem/preset_dac.spice

.subckt servo VDDA VDDD VSS EN TAP32 REF DET_RST PRESET_EN P0 P1 P2 P3 P4 VCTL SLOW

* mode decode
XIEN EN VSS VSS VDDD VDDD enb sky130_fd_sc_hd__inv_1
* The detector runs while the preset holds VCTL, so SLOW reads the preset code in TRIM mode.
* The pump is idle then instead.
XRST DET_RST enb VSS VSS VDDD VDDD det_rst sky130_fd_sc_hd__or2_1
XUPG upb PRESET_EN VSS VSS VDDD VDDD pump_upb sky130_fd_sc_hd__or2_1
XDNG PRESET_EN dn VSS VSS VDDD VDDD pump_dn sky130_fd_sc_hd__and2b_1
XTIEB EN PRESET_EN VSS VSS VDDD VDDD tieb sky130_fd_sc_hd__nand2_1
XTIE tieb VSS VSS VDDD VDDD tie sky130_fd_sc_hd__inv_1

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
XDET REF TAP32 det_rst EN up upb dn SLOW VDDD VSS phase_detector
XPUMP pump_upb pump_dn VCTL VDDA VSS charge_pump
XDAC pwrb tie tieb P0 P1 P2 P3 P4 p0b p1b p2b p3b p4b VCTL VDDA VSS preset_dac

* discharge when off
XMOFF VCTL enb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends servo
