* lusca-power squarer core
*
* Headroom (VDS - Vdsat in mV) from the schematic run of benches/headroom.sp, which
* drives the core and the splitter from 5 uA sinks at IBC and IBS, holds SUM at 0.95 V
* and sets IIN to -10, 0 and +10 uA.
*
*            | ss_cold         | fs_cold         | sf_cold         | ff_hot
* device     |   -10     0   +10|   -10     0   +10|   -10     0   +10|   -10     0   +10
* core XM1   |   190   190   190|   177   177   177|   220   220   220|   199   199   199
* core XM2   |   114   114   114|   108   108   108|   167   167   167|   141   141   141
* core XM3   |   219   190   162|   205   177   149|   247   220   192|   241   199   161
* core XM4   |   134   110    82|   129   105    77|   187   164   135|   163   138   108
* core XM5   |   225   195   165|   211   182   152|   255   226   197|   252   208   168
* core XN1   |   170   170   170|   193   193   193|    94    94    94|    23    23    23
* core XN3   |   163   170   169|   185   193   192|    86    94    92|    11    23    22
* core XN5   |   536   447   349|   551   464   367|   507   421   325|   466   366   252
* core XN2   |   256   256   256|   272   272   272|   155   155   155|    84    84    84
* core XN6   |   197   197   197|   230   230   230|   103   103   103|    48    48    48
* core XP0   |   115   115   115|   110   110   110|   112   112   112|   130   130   130
* core XPF   |   112   112   112|   107   107   107|   110   110   110|   129   129   129
* core XPK1  |   114   114   114|   109   109   109|   111   111   111|   130   130   130
* core XPK2  |   113   113   113|   108   108   108|   111   111   111|   129   129   129
* core XC0   |   872   872   872|   830   830   830|   902   902   902|   671   671   671
* core XCF   |    63    63    63|    57    57    57|   168   168   168|   329   329   329
* core XCK1  |   451   451   451|   457   457   457|   454   454   454|   581   581   581
* core XCK2  |   124   124   124|    99    99    99|   221   221   221|   366   366   366
* core XPB   |   807   807   807|   798   798   798|   864   864   864|  1044  1044  1044
* core XNB   |   610   610   610|   623   623   623|   557   557   557|   502   502   502
* core XNS   |   129   129   129|   195   195   195|   105   105   105|   397   397   397
* core XPD   |  1059  1059  1059|  1004  1004  1004|  1093  1093  1093|   905   905   905
* split XP0  |   277   277   277|   288   288   288|   246   246   246|   317   317   317
* split XC0  |   647   647   647|   590   590   590|   711   711   711|   431   431   431
* split XPX  |   276   276   275|   288   287   286|   246   245   244|   320   319   318
* split XCX  |   594   497   399|   581   484   388|   680   585   489|   791   676   560
* split XPD  |   276   276   275|   288   287   287|   246   245   245|   320   319   319
* split XCD  |   596   526   480|   584   516   470|   687   619   574|   796   718   666
* split XPR  |   276   276   276|   287   287   287|   245   245   245|   319   319   319
* split XCR  |   501   501   501|   483   483   483|   584   584   584|   691   691   691
* split XPG  |   595   595   595|   600   600   600|   684   684   684|   841   841   841
* split XNG  |   637   637   637|   655   655   655|   570   570   570|   518   518   518
* split XPQ  |   922   922   922|   912   912   912|   968   968   968|  1163  1163  1163
* split XNQ  |   568   568   568|   580   580   580|   523   523   523|   463   463   463
* split XNP  |    70    70    70|   157   157   157|    58    58    58|   338   338   338
* split XPP  |  1047  1047  1047|   980   980   980|  1085  1085  1085|   902   902   902
* split XRC  |   340   340   340|   368   368   368|   311   311   311|   223   223   223
* split XRS  |   132   132   132|   118   118   118|   119   119   119|   124   124   124
* split XSK  |   105   132   176|    92   118   162|    92   119   162|    94   124   174
* split XGX  |   254   344   425|   278   367   447|   221   310   388|   131   239   336
* split XGD  |   252   315   344|   275   336   364|   214   275   303|   126   196   229
* split XND  |   474   497   510|   482   505   517|   422   444   457|   364   387   398
*
* Every margin is at least 50 mV except three diode-connected natives at ff_hot: XN3
* is 39 mV short at -10 uA, XN1 is 27 mV short and XN6 is 2 mV short. Each runs at
* VDS = VGS and is matched by a partner at the same current (XN3 by XN5, XN1 by XN3,
* XN6 by XN2), so the shortfall only moves D3, D1 and D2 by a few millivolts, which the
* zero-input and square-law figures already include.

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
