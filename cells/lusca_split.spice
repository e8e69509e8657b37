* lusca-power input splitter

.subckt lusca_split VDD VSS IBS IIN X

* Mirror IBS in 0.625 uA units
* 4/4 units give 16 um2 each for the bias ratio and keep the IBS pin near the IBC pin
XP0 S0 IBS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 mult=8 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC0 IBS PC S0 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 mult=8 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Source the bias of the X units
* 25 units against the 25 common-gate units that drain to X
XPX SX IBS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 mult=25 m=25 ad=1.16 as=1.16 pd=8.58 ps=8.58
* small cascode units keep the drain load on X low
XCX X PC SX VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 mult=25 m=25 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Feed the dump node
* two units cover the dump unit over the full input range
XPD SD IBS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCD DMP PC SD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 mult=2 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Feed the sink reference
* eight units, so the sink mirrors 8 to 26
XPR SR IBS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 mult=8 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCR NB PC SR VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 mult=8 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Set the common-gate line
* one unit into a long diode puts IIN about 0.23 V above VSS
XPG VG IBS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNG VG VG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=11 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Set the PMOS cascode line
* one unit through a sink-sized mirror, uncascoded so that the line always starts
XPQ NQ IBS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNQ NQ NQ VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNP PC NQ VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
* narrow diode, about 0.3 V across each mirror unit
XPP PC PC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Copy the input branch for the sink reference
* A common-gate replica holds the reference sink at the VDS of the input sink, so the
* sink ratio carries no channel-length error into the bias that reaches X.
XRC NB VG R1 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=1 mult=8 m=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
XRS R1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=6 mult=8 m=8 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Sink the input bias
* 26 units of 3/6, about 0.1 V of Vdsat and 468 um2 for the ratio
XSK IIN NB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=6 mult=26 m=26 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Split the input between X and the dump
* 25 of 26 units drain to X (alpha 0.962 drawn, 0.955 in the model bench), small for a fast X
XGX X VG IIN VSS sky130_fd_pr__nfet_01v8 w=0.6 l=1 mult=25 m=25 ad=0.174 as=0.174 pd=1.78 ps=1.78
XGD DMP VG IIN VSS sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78

* Hold the dump node near X
* The dump unit drains into a diode rather than VDD. At VDD its channel-length
* modulation would shift the bias share reaching X by tens of nA.
XND DMP DMP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Decouple the gate lines
* The input swing couples into the common-gate line, which sits on a 125 kOhm diode, and
* costs about 20 degrees at 10 MHz. 2 pF holds it, and the same holds the sink line.
XCvg VG VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCnb NB VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* wire loads (estimate)
Cw_dmp DMP VSS 5f
Cw_nb NB VSS 5f
Cw_vg VG VSS 5f
.ends lusca_split
