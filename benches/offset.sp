lusca-power zero-input offset from power-up
.include ../cells/lusca_power.spice
.include fixture.spice

* ramp the supply as at power-up
Vdd vdd 0 pwl(0 0 10u {vdd})
Iin 0 iin dc 0
Xfix vdd 0 iin vout vref lusca_fixture

.control
set num_threads=1
save v(vout) v(vref)
tran 20n 40u 0 50n uic

* average Vdet over the last 5 us
let vdet = v(vout) - v(vref)
meas tran vdet_avg avg vdet from=35u to=40u
if vdet_avg > 1 or vdet_avg < -1
  echo "offset: measure out of range"
  quit 1
end
let offset_pct = vdet_avg / 0.5 * 100
print offset_pct
.endc
.end
