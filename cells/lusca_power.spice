* lusca-power top cell

* averaging feedback network
.subckt lusca_fb OUT SUM VSS
* R = 200 kOhm as six 33.3 kOhm res_high_po bars, w = 1 um for 0.08 % ratio sigma
XR1 OUT r1 VSS sky130_fd_pr__res_high_po w=1 l=101.45
XR2 r1 r2 VSS sky130_fd_pr__res_high_po w=1 l=101.45
XR3 r2 r3 VSS sky130_fd_pr__res_high_po w=1 l=101.45
XR4 r3 r4 VSS sky130_fd_pr__res_high_po w=1 l=101.45
XR5 r4 r5 VSS sky130_fd_pr__res_high_po w=1 l=101.45
XR6 r5 SUM VSS sky130_fd_pr__res_high_po w=1 l=101.45
* C = 5 pF as four 1.25 pF MIM plates, top plate on VOUT
XC1 OUT SUM sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
XC2 OUT SUM sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
XC3 OUT SUM sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
XC4 OUT SUM sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
.ends lusca_fb

* The chain brings out the core's output, the summing node and the op-amp output so that
* benches can put an ammeter in the core's output or break the loop at the op-amp.
.subckt lusca_chain VDD VSS IIN IREF VREF TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VOUT CORE SUM AMP
Xbias VDD VSS IREF IBC IBS IBO IBT lusca_bias
Xsplit VDD VSS IBS IIN X lusca_split
Xcore VDD VSS IBC X CORE lusca_core
Xtrim VDD VSS IBT TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SUM lusca_trim
Xota VDD VSS IBO VREF SUM AMP lusca_ota
Xfb VOUT SUM VSS lusca_fb

* wire loads between blocks (estimates)
Cw_sum SUM VSS 30f
Cw_x X VSS 10f
Cw_iin IIN VSS 20f
Cw_vout VOUT VSS 40f
Cw_ibc IBC VSS 20f
Cw_ibs IBS VSS 20f
Cw_ibo IBO VSS 20f
Cw_ibt IBT VSS 20f
.ends lusca_chain

.subckt lusca_power VDD VSS IIN IREF VREF TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VOUT
Xchain VDD VSS IIN IREF VREF TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VOUT SUM SUM VOUT lusca_chain
.ends lusca_power
