lusca-power supply current and start-up
.include ../cells/lusca_power.spice
.include fixture.spice

* ramp the supply from 0 to {vdd} in 10 us
Vdd vdd 0 pwl(0 0 10u {vdd})
Iin 0 iin dc 0
Xfix vdd 0 iin vout vref lusca_fixture

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(vout) v(vref) v.xfix.xpins.vidd#branch
tran 20n 60u 0 50n uic

* hand supply, Vdet and pin current to the post-processing
let vdet = v(vout) - v(vref)
let idd = v.xfix.xpins.vidd#branch
wrdata power.txt v(vdd) vdet idd
.endc
.end
