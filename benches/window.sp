lusca-power full-scale DC transfer at a VREF limit
.include ../cells/lusca_power.spice
.include fixture.spice

Vdd vdd 0 {vdd}
Iin 0 iin dc 0
Xfix vdd 0 iin vout vref lusca_fixture vref={vref}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* sweep the whole input range
dc Iin -10u 10u 0.25u

* the loop holds the summing node only while nothing clips
let loop_err = abs(v(xfix.xdut.sum) - v(vref))
let loop_err_mv = vecmax(loop_err) * 1000
let vdet = v(vout) - v(vref)
let vdet_max_v = vecmax(vdet)
print loop_err_mv vdet_max_v
wrdata window.txt vdet
.endc
.end
