* lusca-power averaging op-amp

.subckt lusca_ota VDD VSS IBO INP INN OUT

* bias diode and tail
* W/L = 6 holds Vdsat near 0.09 V, under the 0.24 V left below the pair at ss_cold
XM0 IBO IBO VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
* one unit, 5 uA tail
XM5 tail IBO VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* input pair
* 40 um2 of nfet_01v8 gives 0.75 mV offset sigma and about 44 uS at 2.5 uA
XM1 n1 INP tail VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2 nd INN tail VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* load mirror
* W/L = 16 keeps VSG low for the pair's drain at ss_cold, 64 um2 for matching
XM3 nd nd VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XM4 n1 nd VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58

* output stage
* W/L = 192 holds Vdsat near 0.1 V, so the device stays saturated with 0.15 V
* left below VDD at full scale (1.71 V, 85 C, resistor high). Same current
* density as the load at 30 uA, so n1 rests at the diode's voltage.
XM6 OUT n1 VDD VDD sky130_fd_pr__pfet_01v8 w=192 l=1 ad=55.68 as=55.68 pd=384.58 ps=384.58
* six bias units, 30 uA, for a second pole near 15 MHz into 5.5 pF
XM7 OUT IBO VSS VSS sky130_fd_pr__nfet_01v8 w=72 l=2 ad=20.88 as=20.88 pd=144.58 ps=144.58

* Miller compensation
* about 11.7 kOhm, near 6/gm6, puts the zero in the left half plane near 8 MHz
* to take back the phase that the wide XM6 costs at n1
XRz n1 nz VSS sky130_fd_pr__res_high_po w=1 l=35
* 2 pF sets the loop crossing near 3 MHz
XCc nz OUT sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* wire loads (estimate)
Cw1 n1 VSS 10f
Cw2 nd VSS 5f
Cw3 tail VSS 5f
Cw4 nz VSS 5f
.ends lusca_ota
