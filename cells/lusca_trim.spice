* lusca-power offset trim

.subckt lusca_trim VDD VSS IBT TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SUM

* buffer tail from IBT
XNt IBT IBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNbuf btail IBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* buffer copying SUM onto FIX
* The divider hangs from SUM, which the op-amp holds at VREF, so V0 does not
* move with supply or temperature, and the divider current follows 1/R.
XNb1 bo1 FIX btail btail sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNb2 bo2 SUM btail btail sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPb1 bo1 bo1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPb2 bo2 bo1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pass device and its copy, 128 um2 each for about 1.5 % ratio sigma
* pfet_01v8 would need about 1.2 V of VSG here and push the buffer's output
* below its input pair's headroom at 1.71 V, so the low-Vt device is used.
XPpass FIX bo2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPcopy ncopy bo2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
* Miller capacitor across the pass device, about 0.8 pF
XCc bo2 FIX sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* replica tail, the divider current copied 1:1
* A tail that follows 1/R keeps the trim span in Vdet (R times current) the
* same at both resistor corners.
XNc ncopy ncopy VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNtail tail ncopy VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* divider for V0 = FIX / 21, about 45 mV
* 21 equal 36 kOhm bars so that the ratio holds across corners and mismatch
XR0 FIX tap VSS sky130_fd_pr__res_high_po w=0.5 l=51
XR1 tap r1 VSS sky130_fd_pr__res_high_po w=0.5 l=52.5
XR2 r1 r2 VSS sky130_fd_pr__res_high_po w=0.5 l=52.5
XR3 r2 r3 VSS sky130_fd_pr__res_high_po w=0.5 l=52.5
XR4 r3 r4 VSS sky130_fd_pr__res_high_po w=0.5 l=52.5
XR5 r4 r5 VSS sky130_fd_pr__res_high_po w=0.5 l=52.5
XR6 r5 r6 VSS sky130_fd_pr__res_high_po w=0.5 l=52.5
XR7 r6 r7 VSS sky130_fd_pr__res_high_po w=0.5 l=52.5
XR8 r7 r8 VSS sky130_fd_pr__res_high_po w=0.5 l=52.5
XR9 r8 r9 VSS sky130_fd_pr__res_high_po w=0.5 l=52.5
XR10 r9 r10 VSS sky130_fd_pr__res_high_po w=0.5 l=52.5
XR11 r10 r11 VSS sky130_fd_pr__res_high_po w=0.5 l=52.5
XR12 r11 r12 VSS sky130_fd_pr__res_high_po w=0.5 l=52.5
XR13 r12 r13 VSS sky130_fd_pr__res_high_po w=0.5 l=52.5
XR14 r13 r14 VSS sky130_fd_pr__res_high_po w=0.5 l=52.5
XR15 r14 r15 VSS sky130_fd_pr__res_high_po w=0.5 l=52.5
XR16 r15 r16 VSS sky130_fd_pr__res_high_po w=0.5 l=52.5
XR17 r16 r17 VSS sky130_fd_pr__res_high_po w=0.5 l=52.5
XR18 r17 r18 VSS sky130_fd_pr__res_high_po w=0.5 l=52.5
XR19 r18 r19 VSS sky130_fd_pr__res_high_po w=0.5 l=52.5
XR20 r19 VSS VSS sky130_fd_pr__res_high_po w=0.5 l=52.5

* replica pair
* Each half is the loop device at one eighth of its W/L and of IB, so gm/I
* tracks the loop's over temperature. Bodies sit on the common source, as in
* the isolated wells of the loop. The output is Ia - Ib = gm * V0.
XMa ya FIX tail tail sky130_fd_pr__nfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb xb tap tail tail sky130_fd_pr__nfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* load mirror carrying Ib
* sized for the same VSG as the master below, so Ma and Mb see equal VDS
XPa xb xb VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPb ya xb VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58

* master for the trim units, twelve units carrying gm * V0
XPd1 ya ya VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPd2 ya ya VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPd3 ya ya VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPd4 ya ya VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPd5 ya ya VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPd6 ya ya VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPd7 ya ya VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPd8 ya ya VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPd9 ya ya VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPd10 ya ya VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPd11 ya ya VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPd12 ya ya VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* binary units, 32 um2 each for about 3 % current sigma in weak inversion
XPu0 u0 ya VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPu1a u1 ya VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPu1b u1 ya VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPu2a u2 ya VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPu2b u2 ya VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPu2c u2 ya VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPu2d u2 ya VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPu3a u3 ya VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPu3b u3 ya VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPu3c u3 ya VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPu3d u3 ya VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPu3e u3 ya VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPu3f u3 ya VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPu3g u3 ya VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPu3h u3 ya VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPu4a u4 ya VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPu4b u4 ya VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPu4c u4 ya VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPu4d u4 ya VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPu4e u4 ya VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPu4f u4 ya VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPu4g u4 ya VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPu4h u4 ya VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPu4i u4 ya VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPu4j u4 ya VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPu4k u4 ya VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPu4l u4 ya VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPu4m u4 ya VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPu4n u4 ya VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPu4o u4 ya VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPu4p u4 ya VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dump node held near the SUM level
* A source follower from the 0.41 V tap sinks the idle units at about 1 V, so
* a unit keeps nearly the same VDS whichever way it is steered.
XPf dump r11 VSS VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* steer each group to the output or to the dump
XSo0 u0 nb0 out VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSd0 u0 b0 dump VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSo1 u1 nb1 out VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSd1 u1 b1 dump VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSo2 u2 nb2 out VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSd2 u2 b2 dump VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSo3 u3 nb3 out VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSd3 u3 b3 dump VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSo4 u4 nb4 out VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSd4 u4 b4 dump VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sign steering
* TRIM5 = 0 sources the selected units into SUM. TRIM5 = 1 sends them through
* the NMOS mirror, which sinks the same current from SUM.
XSn out ns SUM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSp out s nm VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sink mirror for positive codes
* Both halves are cascoded from the 0.72 V tap so that they share one VDS.
* Without it the output half sees SUM while the diode sees its own VGS, and
* DIBL at 20 nA makes the first positive step 5 % larger than the others.
XNmc nm r4 nmd VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNmoc SUM r4 nmod VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 128 um2 per side for about 1 % ratio sigma
XNm nmd nm VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNmo nmod nm VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pin decode, two minimum inverters per pin
XI0n nb0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI0p nb0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XJ0n b0 nb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XJ0p b0 nb0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1n nb1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1p nb1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XJ1n b1 nb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XJ1p b1 nb1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2n nb2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2p nb2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XJ2n b2 nb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XJ2p b2 nb2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI3n nb3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI3p nb3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XJ3n b3 nb3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XJ3p b3 nb3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI4n nb4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI4p nb4 TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XJ4n b4 nb4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XJ4p b4 nb4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI5n ns TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI5p ns TRIM5 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XJ5n s ns VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XJ5p s ns VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads (estimate)
Cw1 FIX VSS 20f
Cw2 ya VSS 20f
Cw3 out VSS 15f
Cw4 tail VSS 5f
Cw5 dump VSS 10f
.ends lusca_trim
