* lusca-power bias mirror

.subckt lusca_bias VDD VSS IREF IBC IBS IBO IBT

* Take IREF into the reference stack
* Rn drops about 0.27 V, which lifts the cascode gates above the mirror gates.
* The mirror units then sit 0.05 to 0.13 V above Vdsat, and the cascoded IBC
* output holds 5 uA down to about 0.4 V.
XRn IREF nref VSS sky130_fd_pr__res_high_po w=1 l=160
* W/L = 4 keeps the cascode Vdsat near 0.1 V
XMnc0 nref IREF ns0 VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 64 um2 for about 0.4 % ratio sigma, Vdsat near 0.17 V
XMn0 ns0 nref VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Sink IBC from the core feed
* same unit and cascode as the reference, so the VDS match and IB = IREF
XMn1 ns1 nref VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMnc1 IBC IREF ns1 VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Sink IBS from the splitter
* The splitter's diode puts this pin at 0.36 V at sf_cold, below what a cascode
* needs, so this copy is a bare mirror unit.
XMn2 IBS nref VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Sink the PMOS master current
* bare unit, since the master gate is only about 0.41 V above VSS at sf_cold
XMn3 pref nref VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Mirror into the PMOS master
* pfet_01v8 needs about 1.3 V of VSG at sf_cold, so the PMOS side has no room
* for a cascode at 1.71 V. W/L = 4 at L = 4 keeps VSG low and the copies close.
XMp0 pref pref VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Source IBO into the op-amp
* same size as the master for 5 uA
XMp1 IBO pref VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Source IBT into the trim
* W/L = 1/8 gives about 0.29 uA for the trim's buffer
XMp2 IBT pref VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads (estimate)
Cw1 nref VSS 10f
Cw2 pref VSS 10f
.ends lusca_bias
