* chain: gated launch, 37 starved stages, matched reference gate with 4 dummy stages, write pulse gates
.include build/xschem/delay_stage.spice

.subckt chain VDDD VSS CLK LAUNCH_EN REF_EN WR_EN VCTL REF TAP
+ WR0 WR1 WR2 WR3 WR4 WR5 WR6 WR7 WR8 WR9 WR10 WR11 WR12 WR13 WR14 WR15
+ WR16 WR17 WR18 WR19 WR20 WR21 WR22 WR23 WR24 WR25 WR26 WR27 WR28 WR29 WR30 WR31 WR32 WR33

* The servo compares tap 36 of a wave with the reference edge one period later, taken after a
* copy of the launch gate and four dummy stages. The gates and stages 1 to 4 cancel, so taps 4
* to 36 span one period: cell i closes at tap i + 4, and cell 0 of the next wave closes one
* stage after cell 31. Stage 37 and dummy stage 5 load stage 36 and dummy stage 4 as stage 5
* loads stage 4.

* starving PMOS bias
* Replicas of the starving NMOS (gate at VCTL) feed diodes of the starving PMOS size, so the
* rising and falling edges both follow VCTL. About 17 pF of PMOS capacitors hold vp to VDDD
* against the gate charge that switching stages draw from it (doc/notes/chain-bias-stiffness.md).
* Twenty-four replica branches let vp slew onto that capacitor within the wake-up preset and
* follow a code step within one probe (doc/notes/chain-bias-wake.md).
XMBN vp VCTL VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=2 m=24 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBP vp vp VDDD VDDD sky130_fd_pr__pfet_01v8 W=4 L=2 m=24 ad=1.16 as=1.16 pd=8.58 ps=8.58
* decoupling: ten 20/10 PMOS capacitors from vp to VDDD, about 17 pF in inversion
XMCP VDDD vp VDDD VDDD sky130_fd_pr__pfet_01v8 W=20 L=10 m=10 ad=5.8 as=5.8 pd=40.58 ps=40.58

* wire load vp, VCTL
Cwvp vp VSS 20f
Cwvctl VCTL VSS 20f

* launch and reference clock gates, each driving one stage
XGLAUNCH CLK LAUNCH_EN VSS VSS VDDD VDDD gclk sky130_fd_sc_hd__dlclkp_1
XGREF CLK REF_EN VSS VSS VDDD VDDD rgclk sky130_fd_sc_hd__dlclkp_1

* reference dummy stages; REF is the buffered tap of dummy stage 4, TAP that of stage 36
XR1 rgclk rout1 rtap1 rtapb1 VCTL vp VDDD VSS delay_stage
XR2 rout1 rout2 rtap2 rtapb2 VCTL vp VDDD VSS delay_stage
XR3 rout2 rout3 rtap3 rtapb3 VCTL vp VDDD VSS delay_stage
XR4 rout3 rout4 rtap4 rtapb4 VCTL vp VDDD VSS delay_stage
XR5 rout4 rout5 rtap5 rtapb5 VCTL vp VDDD VSS delay_stage

* stages
XS1 gclk out1 tap1 tapb1 VCTL vp VDDD VSS delay_stage
XS2 out1 out2 tap2 tapb2 VCTL vp VDDD VSS delay_stage
XS3 out2 out3 tap3 tapb3 VCTL vp VDDD VSS delay_stage
XS4 out3 out4 tap4 tapb4 VCTL vp VDDD VSS delay_stage
XS5 out4 out5 tap5 tapb5 VCTL vp VDDD VSS delay_stage
XS6 out5 out6 tap6 tapb6 VCTL vp VDDD VSS delay_stage
XS7 out6 out7 tap7 tapb7 VCTL vp VDDD VSS delay_stage
XS8 out7 out8 tap8 tapb8 VCTL vp VDDD VSS delay_stage
XS9 out8 out9 tap9 tapb9 VCTL vp VDDD VSS delay_stage
XS10 out9 out10 tap10 tapb10 VCTL vp VDDD VSS delay_stage
XS11 out10 out11 tap11 tapb11 VCTL vp VDDD VSS delay_stage
XS12 out11 out12 tap12 tapb12 VCTL vp VDDD VSS delay_stage
XS13 out12 out13 tap13 tapb13 VCTL vp VDDD VSS delay_stage
XS14 out13 out14 tap14 tapb14 VCTL vp VDDD VSS delay_stage
XS15 out14 out15 tap15 tapb15 VCTL vp VDDD VSS delay_stage
XS16 out15 out16 tap16 tapb16 VCTL vp VDDD VSS delay_stage
XS17 out16 out17 tap17 tapb17 VCTL vp VDDD VSS delay_stage
XS18 out17 out18 tap18 tapb18 VCTL vp VDDD VSS delay_stage
XS19 out18 out19 tap19 tapb19 VCTL vp VDDD VSS delay_stage
XS20 out19 out20 tap20 tapb20 VCTL vp VDDD VSS delay_stage
XS21 out20 out21 tap21 tapb21 VCTL vp VDDD VSS delay_stage
XS22 out21 out22 tap22 tapb22 VCTL vp VDDD VSS delay_stage
XS23 out22 out23 tap23 tapb23 VCTL vp VDDD VSS delay_stage
XS24 out23 out24 tap24 tapb24 VCTL vp VDDD VSS delay_stage
XS25 out24 out25 tap25 tapb25 VCTL vp VDDD VSS delay_stage
XS26 out25 out26 tap26 tapb26 VCTL vp VDDD VSS delay_stage
XS27 out26 out27 tap27 tapb27 VCTL vp VDDD VSS delay_stage
XS28 out27 out28 tap28 tapb28 VCTL vp VDDD VSS delay_stage
XS29 out28 out29 tap29 tapb29 VCTL vp VDDD VSS delay_stage
XS30 out29 out30 tap30 tapb30 VCTL vp VDDD VSS delay_stage
XS31 out30 out31 tap31 tapb31 VCTL vp VDDD VSS delay_stage
XS32 out31 out32 tap32 tapb32 VCTL vp VDDD VSS delay_stage
XS33 out32 out33 tap33 tapb33 VCTL vp VDDD VSS delay_stage
XS34 out33 out34 tap34 tapb34 VCTL vp VDDD VSS delay_stage
XS35 out34 out35 tap35 tapb35 VCTL vp VDDD VSS delay_stage
XS36 out35 out36 tap36 tapb36 VCTL vp VDDD VSS delay_stage
XS37 out36 out37 tap37 tapb37 VCTL vp VDDD VSS delay_stage

* compared taps to the servo: tap 36 and reference tap 4 each drive a NAND3 A input, the load of
* every other tap, and an inverter behind it drives the wire to the detector, the same for both
XBT1 tap36 VDDD VDDD VSS VSS VDDD VDDD tapn sky130_fd_sc_hd__nand3_1
XBT2 tapn VSS VSS VDDD VDDD tapd sky130_fd_sc_hd__inv_2
XBR1 rtap4 VDDD VDDD VSS VSS VDDD VDDD refn sky130_fd_sc_hd__nand3_1
XBR2 refn VSS VSS VDDD VDDD refd sky130_fd_sc_hd__inv_2
Rwtap tapd TAP 20
Cwtap TAP VSS 5f
Rwref refd REF 20
Cwref REF VSS 5f

* write pulse gates
* WRi is high from tap i+1 rising to tap i+4 rising. The turn-off input is tapb, one inverter
* ahead of the slow tap output, so cell i opens about 0.2 ns before cell i+3 closes.
XPG0 tap1 tapb4 WR_EN VSS VSS VDDD VDDD wrb0 sky130_fd_sc_hd__nand3_1
XPD0 wrb0 VSS VSS VDDD VDDD WR0 sky130_fd_sc_hd__inv_2
XPG1 tap2 tapb5 WR_EN VSS VSS VDDD VDDD wrb1 sky130_fd_sc_hd__nand3_1
XPD1 wrb1 VSS VSS VDDD VDDD WR1 sky130_fd_sc_hd__inv_2
XPG2 tap3 tapb6 WR_EN VSS VSS VDDD VDDD wrb2 sky130_fd_sc_hd__nand3_1
XPD2 wrb2 VSS VSS VDDD VDDD WR2 sky130_fd_sc_hd__inv_2
XPG3 tap4 tapb7 WR_EN VSS VSS VDDD VDDD wrb3 sky130_fd_sc_hd__nand3_1
XPD3 wrb3 VSS VSS VDDD VDDD WR3 sky130_fd_sc_hd__inv_2
XPG4 tap5 tapb8 WR_EN VSS VSS VDDD VDDD wrb4 sky130_fd_sc_hd__nand3_1
XPD4 wrb4 VSS VSS VDDD VDDD WR4 sky130_fd_sc_hd__inv_2
XPG5 tap6 tapb9 WR_EN VSS VSS VDDD VDDD wrb5 sky130_fd_sc_hd__nand3_1
XPD5 wrb5 VSS VSS VDDD VDDD WR5 sky130_fd_sc_hd__inv_2
XPG6 tap7 tapb10 WR_EN VSS VSS VDDD VDDD wrb6 sky130_fd_sc_hd__nand3_1
XPD6 wrb6 VSS VSS VDDD VDDD WR6 sky130_fd_sc_hd__inv_2
XPG7 tap8 tapb11 WR_EN VSS VSS VDDD VDDD wrb7 sky130_fd_sc_hd__nand3_1
XPD7 wrb7 VSS VSS VDDD VDDD WR7 sky130_fd_sc_hd__inv_2
XPG8 tap9 tapb12 WR_EN VSS VSS VDDD VDDD wrb8 sky130_fd_sc_hd__nand3_1
XPD8 wrb8 VSS VSS VDDD VDDD WR8 sky130_fd_sc_hd__inv_2
XPG9 tap10 tapb13 WR_EN VSS VSS VDDD VDDD wrb9 sky130_fd_sc_hd__nand3_1
XPD9 wrb9 VSS VSS VDDD VDDD WR9 sky130_fd_sc_hd__inv_2
XPG10 tap11 tapb14 WR_EN VSS VSS VDDD VDDD wrb10 sky130_fd_sc_hd__nand3_1
XPD10 wrb10 VSS VSS VDDD VDDD WR10 sky130_fd_sc_hd__inv_2
XPG11 tap12 tapb15 WR_EN VSS VSS VDDD VDDD wrb11 sky130_fd_sc_hd__nand3_1
XPD11 wrb11 VSS VSS VDDD VDDD WR11 sky130_fd_sc_hd__inv_2
XPG12 tap13 tapb16 WR_EN VSS VSS VDDD VDDD wrb12 sky130_fd_sc_hd__nand3_1
XPD12 wrb12 VSS VSS VDDD VDDD WR12 sky130_fd_sc_hd__inv_2
XPG13 tap14 tapb17 WR_EN VSS VSS VDDD VDDD wrb13 sky130_fd_sc_hd__nand3_1
XPD13 wrb13 VSS VSS VDDD VDDD WR13 sky130_fd_sc_hd__inv_2
XPG14 tap15 tapb18 WR_EN VSS VSS VDDD VDDD wrb14 sky130_fd_sc_hd__nand3_1
XPD14 wrb14 VSS VSS VDDD VDDD WR14 sky130_fd_sc_hd__inv_2
XPG15 tap16 tapb19 WR_EN VSS VSS VDDD VDDD wrb15 sky130_fd_sc_hd__nand3_1
XPD15 wrb15 VSS VSS VDDD VDDD WR15 sky130_fd_sc_hd__inv_2
XPG16 tap17 tapb20 WR_EN VSS VSS VDDD VDDD wrb16 sky130_fd_sc_hd__nand3_1
XPD16 wrb16 VSS VSS VDDD VDDD WR16 sky130_fd_sc_hd__inv_2
XPG17 tap18 tapb21 WR_EN VSS VSS VDDD VDDD wrb17 sky130_fd_sc_hd__nand3_1
XPD17 wrb17 VSS VSS VDDD VDDD WR17 sky130_fd_sc_hd__inv_2
XPG18 tap19 tapb22 WR_EN VSS VSS VDDD VDDD wrb18 sky130_fd_sc_hd__nand3_1
XPD18 wrb18 VSS VSS VDDD VDDD WR18 sky130_fd_sc_hd__inv_2
XPG19 tap20 tapb23 WR_EN VSS VSS VDDD VDDD wrb19 sky130_fd_sc_hd__nand3_1
XPD19 wrb19 VSS VSS VDDD VDDD WR19 sky130_fd_sc_hd__inv_2
XPG20 tap21 tapb24 WR_EN VSS VSS VDDD VDDD wrb20 sky130_fd_sc_hd__nand3_1
XPD20 wrb20 VSS VSS VDDD VDDD WR20 sky130_fd_sc_hd__inv_2
XPG21 tap22 tapb25 WR_EN VSS VSS VDDD VDDD wrb21 sky130_fd_sc_hd__nand3_1
XPD21 wrb21 VSS VSS VDDD VDDD WR21 sky130_fd_sc_hd__inv_2
XPG22 tap23 tapb26 WR_EN VSS VSS VDDD VDDD wrb22 sky130_fd_sc_hd__nand3_1
XPD22 wrb22 VSS VSS VDDD VDDD WR22 sky130_fd_sc_hd__inv_2
XPG23 tap24 tapb27 WR_EN VSS VSS VDDD VDDD wrb23 sky130_fd_sc_hd__nand3_1
XPD23 wrb23 VSS VSS VDDD VDDD WR23 sky130_fd_sc_hd__inv_2
XPG24 tap25 tapb28 WR_EN VSS VSS VDDD VDDD wrb24 sky130_fd_sc_hd__nand3_1
XPD24 wrb24 VSS VSS VDDD VDDD WR24 sky130_fd_sc_hd__inv_2
XPG25 tap26 tapb29 WR_EN VSS VSS VDDD VDDD wrb25 sky130_fd_sc_hd__nand3_1
XPD25 wrb25 VSS VSS VDDD VDDD WR25 sky130_fd_sc_hd__inv_2
XPG26 tap27 tapb30 WR_EN VSS VSS VDDD VDDD wrb26 sky130_fd_sc_hd__nand3_1
XPD26 wrb26 VSS VSS VDDD VDDD WR26 sky130_fd_sc_hd__inv_2
XPG27 tap28 tapb31 WR_EN VSS VSS VDDD VDDD wrb27 sky130_fd_sc_hd__nand3_1
XPD27 wrb27 VSS VSS VDDD VDDD WR27 sky130_fd_sc_hd__inv_2
XPG28 tap29 tapb32 WR_EN VSS VSS VDDD VDDD wrb28 sky130_fd_sc_hd__nand3_1
XPD28 wrb28 VSS VSS VDDD VDDD WR28 sky130_fd_sc_hd__inv_2
XPG29 tap30 tapb33 WR_EN VSS VSS VDDD VDDD wrb29 sky130_fd_sc_hd__nand3_1
XPD29 wrb29 VSS VSS VDDD VDDD WR29 sky130_fd_sc_hd__inv_2
XPG30 tap31 tapb34 WR_EN VSS VSS VDDD VDDD wrb30 sky130_fd_sc_hd__nand3_1
XPD30 wrb30 VSS VSS VDDD VDDD WR30 sky130_fd_sc_hd__inv_2
XPG31 tap32 tapb35 WR_EN VSS VSS VDDD VDDD wrb31 sky130_fd_sc_hd__nand3_1
XPD31 wrb31 VSS VSS VDDD VDDD WR31 sky130_fd_sc_hd__inv_2

* end-cell pulse gates
* On with taps 33 and 34, as cells 0 and 1 of the next wave, and off with tap 37 through an
* inverting gate, about 0.3 ns after cell 1 of the next wave opens. Ending them on tapb 36 and
* tapb 37 made cells 0 and 1 open together with an end cell, which left them 0.3 to 0.9 mV high.
XLT37 tap37 VDDD VDDD VSS VSS VDDD VDDD tap37n sky130_fd_sc_hd__nand3_1
XPG32 tap33 tap37n WR_EN VSS VSS VDDD VDDD wrb32 sky130_fd_sc_hd__nand3_1
XPD32 wrb32 VSS VSS VDDD VDDD WR32 sky130_fd_sc_hd__inv_2
XPG33 tap34 tap37n WR_EN VSS VSS VDDD VDDD wrb33 sky130_fd_sc_hd__nand3_1
XPD33 wrb33 VSS VSS VDDD VDDD WR33 sky130_fd_sc_hd__inv_2

* dummy gates: every tap and tapb that no pulse gate uses drives the same NAND3 pin as the others,
* with the other inputs high as in a pulse gate, so its output switches and loads the pin alike
XLB1 VDDD tapb1 VDDD VSS VSS VDDD VDDD nc_b1 sky130_fd_sc_hd__nand3_1
XLB2 VDDD tapb2 VDDD VSS VSS VDDD VDDD nc_b2 sky130_fd_sc_hd__nand3_1
XLB3 VDDD tapb3 VDDD VSS VSS VDDD VDDD nc_b3 sky130_fd_sc_hd__nand3_1
XLB36 VDDD tapb36 VDDD VSS VSS VDDD VDDD nc_b36 sky130_fd_sc_hd__nand3_1
XLA35 tap35 VDDD VDDD VSS VSS VDDD VDDD nc_a35 sky130_fd_sc_hd__nand3_1
XLRA1 rtap1 VDDD VDDD VSS VSS VDDD VDDD nc_ra1 sky130_fd_sc_hd__nand3_1
XLRA2 rtap2 VDDD VDDD VSS VSS VDDD VDDD nc_ra2 sky130_fd_sc_hd__nand3_1
XLRA3 rtap3 VDDD VDDD VSS VSS VDDD VDDD nc_ra3 sky130_fd_sc_hd__nand3_1
XLRB1 VDDD rtapb1 VDDD VSS VSS VDDD VDDD nc_rb1 sky130_fd_sc_hd__nand3_1
XLRB2 VDDD rtapb2 VDDD VSS VSS VDDD VDDD nc_rb2 sky130_fd_sc_hd__nand3_1
XLRB3 VDDD rtapb3 VDDD VSS VSS VDDD VDDD nc_rb3 sky130_fd_sc_hd__nand3_1
XLRB4 VDDD rtapb4 VDDD VSS VSS VDDD VDDD nc_rb4 sky130_fd_sc_hd__nand3_1
.ends chain
