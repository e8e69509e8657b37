lusca-power function, DC levels, sine and NRZ pattern
.include ../cells/lusca_power.spice
.include fixture.spice
.include ../tests/cases/func_pattern.inc

Vdd vdd 0 {vdd}
Xfix vdd 0 iin vout vref lusca_fixture

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(vref)
tran 5n 90u 0 10n

* hand Vdet to the post-processing
let vdet = v(vout) - v(vref)
wrdata func.txt vdet
.endc
.end
