lusca-power p-well junction capacitance
* The kit's pw2dn diode at the corner, reverse-biased by 1.0 V. B and X sit
* near 0.6 V under a deep n-well at VDD, so they see 1.2 V or more; the
* capacitance at 1.0 V is on the high side.
.param vrev=1.0

Vdn dn 0 {vrev}
Vsq sq 0 dc 0 ac 1
Vst st 0 dc 0 ac 1

* a 10 x 10 um square and a well of the same area with ten times its perimeter
Xsq sq dn sky130_fd_pr__model__parasitic__diode_pw2dn area=100 perim=40
Xst st dn sky130_fd_pr__model__parasitic__diode_pw2dn area=100 perim=400

.control
set num_threads=1
ac lin 3 0.5e6 1.5e6

* split each capacitance into its area and perimeter parts
let csq = abs(i(vsq)) / (2 * pi * real(frequency))
let cst = abs(i(vst)) / (2 * pi * real(frequency))
let cp = (cst - csq) / 360
let ca = (csq - 40 * cp) / 100
let ca_af = ca * 1e18
let cp_af = cp * 1e18
meas ac cj_area_af_um2 find ca_af at=1e6
meas ac cj_perim_af_um find cp_af at=1e6

* reject a result outside the kit's range of a few tenths of a fF per um2
if cj_area_af_um2 < 50 or cj_area_af_um2 > 2000 or cj_perim_af_um < 0 or cj_perim_af_um > 2000
  echo "pw2dn: capacitance out of range"
  quit 1
end
.endc
.end
