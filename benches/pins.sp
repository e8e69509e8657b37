lusca-power pin levels at the load limit
.include ../cells/lusca_power.spice
.include fixture.spice

Vdd vdd 0 {vdd}
Iin 0 iin dc 0
Xfix vdd 0 iin vout vref lusca_fixture vref={vref}

.control
set num_threads=1

* sweep the whole input range
dc Iin -11u 11u 0.5u

* input and reference pin levels
meas dc iin_neg_v find v(iin) at=-10u
meas dc iin_zero_v find v(iin) at=0
meas dc iin_pos_v find v(iin) at=10u
meas dc iref_v find v(xfix.iref) at=0

* output at full scale (+10 uA DC is 100 uA2) and the room left below VDD
meas dc vout_fs_v find v(vout) at=10u
let room = {vdd} - v(vout)
meas dc headroom_fs_v find room at=10u
let vdet = v(vout) - v(vref)
meas dc vdet_fs_v find vdet at=10u
.endc
.end
