* lusca-power bias mirror

.subckt lusca_bias VDD VSS IREF IBC IBS IBO IBT

* reference stack at IREF
* Rn drops about 0.28 V so that the cascode gates sit above the mirror gates.
* The mirror devices then run just out of triode and every NMOS output keeps
* about 0.45 V of compliance.
XRn IREF nref VSS sky130_fd_pr__res_high_po w=1 l=170
* W/L = 2 keeps the cascode overdrive low
XMnc0 nref IREF ns0 VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 32 um2 gives about 0.6 % ratio sigma per copy
XMn0 ns0 nref VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* IBC sink to the core feed
* same unit and cascode as the reference, so the VDS match and IB = IREF
XMn1 ns1 nref VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnc1 IBC IREF ns1 VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* IBS sink to the splitter
* same unit and cascode as the reference
XMn2 ns2 nref VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnc2 IBS IREF ns2 VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sink for the PMOS master
* Left without a cascode because the master gate is only about 0.41 V above
* VSS at sf_cold. Its VDS is then close to the reference's anyway.
XMn3 pref nref VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS master
* pfet_01v8 needs about 1.3 V of VSG at sf_cold, so the PMOS side has no room
* for a cascode at 1.71 V. W/L = 4 at L = 4 keeps VSG low and the copies close.
XMp0 pref pref VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* IBO source to the op-amp
* same size as the master for 5 uA
XMp1 IBO pref VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* IBT source to the trim
* one eighth of the master width for 0.625 uA
XMp2 IBT pref VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads (estimate)
Cw1 nref VSS 10f
Cw2 pref VSS 10f
.ends lusca_bias
