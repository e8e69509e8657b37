* lusca-power squarer core
*
* Headroom (VDS - Vdsat in mV) from the schematic run of benches/headroom.sp, which
* drives the core and the splitter from 5 uA sinks at IBC and IBS, holds SUM at 0.95 V
* and sets IIN to -10, 0 and +10 uA.
*
*            | ss_cold         | fs_cold         | sf_cold         | ff_hot
* device     |   -10     0   +10|   -10     0   +10|   -10     0   +10|   -10     0   +10
* core XM1   |   188   188   188|   174   174   174|   218   218   218|   196   196   196
* core XM2   |   128   128   128|   121   121   121|   178   178   178|   146   146   146
* core XM3   |   215   188   160|   201   174   147|   245   218   191|   236   197   159
* core XM4   |   149   126    96|   143   119    90|   199   175   146|   169   144   112
* core XM5   |   222   193   164|   208   179   150|   253   225   196|   248   205   166
* core XN1   |   169   169   169|   192   192   192|    93    93    93|    22    22    22
* core XN3   |   162   169   167|   185   192   190|    86    93    91|    10    22    21
* core XN5   |   542   455   359|   556   471   376|   511   426   332|   471   369   254
* core XN2   |   237   237   237|   254   254   254|   141   141   141|    76    76    76
* core XN6   |   197   197   197|   230   230   230|   103   103   103|    48    48    48
* core XP0   |   118   118   118|   114   114   114|   116   116   116|   134   134   134
* core XPF   |   116   116   116|   112   112   112|   114   114   114|   133   133   133
* core XPK1  |   118   118   118|   113   113   113|   115   115   115|   134   134   134
* core XPK2  |   116   116   116|   112   112   112|   114   114   114|   133   133   133
* core XC0   |   871   871   871|   829   829   829|   901   901   901|   670   670   670
* core XCF   |    79    79    79|    70    70    70|   179   179   179|   334   334   334
* core XCK1  |   448   448   448|   453   453   453|   451   451   451|   577   577   577
* core XCK2  |   120   120   120|    95    95    95|   217   217   217|   362   362   362
* core XPB   |   801   801   801|   791   791   791|   859   859   859|  1038  1038  1038
* core XNB   |   611   611   611|   624   624   624|   558   558   558|   503   503   503
* core XNS   |   118   118   118|   183   183   183|    96    96    96|   385   385   385
* core XPD   |  1060  1060  1060|  1005  1005  1005|  1094  1094  1094|   906   906   906
* split XP0  |   277   277   277|   288   288   288|   246   246   246|   317   317   317
* split XC0  |   647   647   647|   590   590   590|   711   711   711|   431   431   431
* split XPX  |   276   276   275|   288   287   286|   246   245   245|   320   319   318
* split XCX  |   601   506   411|   588   493   398|   686   592   497|   796   680   564
* split XPD  |   276   276   275|   288   287   287|   246   245   245|   320   319   319
* split XCD  |   596   527   480|   584   516   470|   687   619   574|   796   718   666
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
* split XGX  |   247   335   413|   271   359   436|   216   303   380|   126   235   332
* split XGD  |   252   314   344|   275   336   364|   214   275   303|   126   196   229
* split XND  |   474   497   510|   482   505   517|   421   444   457|   364   386   398
*
* Every margin is at least 50 mV except three diode-connected natives at ff_hot: XN3
* is 40 mV short at -10 uA, XN1 is 28 mV short and XN6 is 2 mV short. Each runs at
* VDS = VGS and is matched by a partner at the same current (XN3 by XN5, XN1 by XN3,
* XN6 by XN2), so the shortfall only moves D3, D1 and D2 by a few millivolts, which the
* zero-input and square-law figures already include.

.subckt lusca_core VDD VSS IBC X SUM

* Translinear loop
* 5/5 lvt runs at about 0.19 V overdrive at 5 uA. 25 um2 sets the loop sigma and
* keeps the X pole above 30 MHz at ff_hot.
XM1 D1 B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2 D2 A B B sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM3 D3 X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4 SUM A X X sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Copy I3 into SUM
* same size as M3
XM5 Y X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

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
* 60/5 keeps Vdsat near 0.11 V and gives each unit 300 um2 for the pedestal ratio
XP0 S0 IBC VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=5 ad=17.4 as=17.4 pd=120.58 ps=120.58
XPF SF IBC VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=5 ad=17.4 as=17.4 pd=120.58 ps=120.58
XPK1 SK1 IBC VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=5 ad=17.4 as=17.4 pd=120.58 ps=120.58
XPK2 SK2 IBC VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=5 ad=17.4 as=17.4 pd=120.58 ps=120.58

* Cascode the mirror
* 20/1 keeps Vdsat near 0.1 V. Every unit sits at the VSD of the reference, so the feed
* and the cancellation drift alike and neither follows the stack top.
XC0 IBC PC S0 VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCF A PC SF VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCK1 SUM PC SK1 VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCK2 G2 PC SK2 VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Bias the cascode line
* a quarter-size copy, uncascoded so that the line always starts
XPB NB IBC VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
XNB NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS PC NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* narrow diode, about 0.2 V across each mirror unit
XPD PC PC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Hold the stack top
* The gate-source capacitance of M4 drags A along with X at high frequency and shrinks the
* second harmonic. 2 pF keeps A still.
XCa A VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* isolated p-well junctions of M2 and M4 (estimate)
Cpw_b B VSS 40f
Cpw_x X VSS 40f

* wire loads (estimate)
Cw_a A VSS 5f
Cw_y Y VSS 5f
Cw_g2 G2 VSS 5f
.ends lusca_core
