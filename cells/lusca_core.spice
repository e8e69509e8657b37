* lusca-power squarer core

.subckt lusca_core VDD VSS IBC X SUM

* Translinear loop
* 5/5 lvt runs at about 0.19 V overdrive at 5 uA. 25 um2 sets the loop sigma and
* keeps the X pole above 30 MHz at ff_hot. Every loop device is drawn as two 2.5/5
* fingers, so the five share one model bin and the loop stays symmetric.
XM1_1 D1 B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM1_2 D1 B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM2_1 D2 A B B sky130_fd_pr__nfet_01v8_lvt w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM2_2 D2 A B B sky130_fd_pr__nfet_01v8_lvt w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM3_1 D3 X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM3_2 D3 X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM4_1 SUM A X X sky130_fd_pr__nfet_01v8_lvt w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM4_2 SUM A X X sky130_fd_pr__nfet_01v8_lvt w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58

* Copy I3 into SUM
* same size as M3
XM5_1 Y X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM5_2 Y X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58

* Cascode the lower diodes and the copy
* Each native shares its gate with the device below it. M3 and its copy then sit at the
* same VDS at every input, and D1 tracks D3 at zero input over temperature. The wide
* native runs near weak inversion, so D3 follows X and offsets the VDS swing of M4.
XN1 B B D1 VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN3 X X D3 VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN5 SUM X Y VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Hold the drain of M2 at SUM
* XN6 lifts one cancellation unit a native VGS above SUM, and XN2 at the same current
* drops back to SUM at D2, so M2 sees the VDS of M4 at zero input.
XN2 A G2 D2 VSS sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN6 G2 G2 SUM VSS sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Mirror IBC into the feed and the cancellation
* 60/5 keeps Vdsat near 0.11 V and gives each unit 300 um2 for the pedestal ratio,
* drawn as four common-centroid 15/5 fingers
XP0_1 S0 IBC VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
XP0_2 S0 IBC VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
XP0_3 S0 IBC VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
XP0_4 S0 IBC VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
XPF_1 SF IBC VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
XPF_2 SF IBC VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
XPF_3 SF IBC VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
XPF_4 SF IBC VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
XPK1_1 SK1 IBC VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
XPK1_2 SK1 IBC VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
XPK1_3 SK1 IBC VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
XPK1_4 SK1 IBC VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
XPK2_1 SK2 IBC VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
XPK2_2 SK2 IBC VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
XPK2_3 SK2 IBC VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
XPK2_4 SK2 IBC VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58

* Cascode the mirror
* 20/1 keeps Vdsat near 0.1 V. Every unit sits at the VSD of the reference, so the feed
* and the cancellation drift alike and neither follows the stack top. Two 10/1 fingers each.
XC0_1 IBC PC S0 VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC0_2 IBC PC S0 VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCF_1 A PC SF VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCF_2 A PC SF VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCK1_1 SUM PC SK1 VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCK1_2 SUM PC SK1 VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCK2_1 G2 PC SK2 VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCK2_2 G2 PC SK2 VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Bias the cascode line
* a quarter-size copy, uncascoded so that the line always starts
XPB NB IBC VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
XNB NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS PC NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* narrow diode, about 0.2 V across each mirror unit
XPD PC PC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Hold the stack top
* The gate-source capacitance of M4 drags A along with X at high frequency and shrinks the
* second harmonic. 2 pF keeps A still, drawn as four 15.75 um units because the kit's
* MIM generator takes at most 30 um a side.
XCa_1 A VSS sky130_fd_pr__cap_mim_m3_1 w=15.75 l=15.75
XCa_2 A VSS sky130_fd_pr__cap_mim_m3_1 w=15.75 l=15.75
XCa_3 A VSS sky130_fd_pr__cap_mim_m3_1 w=15.75 l=15.75
XCa_4 A VSS sky130_fd_pr__cap_mim_m3_1 w=15.75 l=15.75
.ends lusca_core
