lusca-power square law of the drawn core, DC sweep through the whole chain
.include ../cells/lusca_bias.spice
.include ../cells/lusca_split.spice
.include ../cells/lusca_trim.spice
.include ../cells/lusca_ota.spice
.include ../cells/lusca_power.spice
.include fixture.spice

Vdd vdd 0 {vdd}
Iin 0 iin dc 0
Xfix vdd 0 iin vout vref lusca_fixture

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* sweep IIN over +-8 uA in 0.25 uA steps (65 points)
dc Iin -8u 8u 0.25u
let vdet = v(vout) - v(vref)
wrdata core_dc.txt vdet
.endc
.end
