lusca-power averaging loop gain and phase margin
.include ../cells/lusca_power.spice
.include fixture.spice

Vdd vdd 0 {vdd}
Iin 0 iin dc 0

* the chain of lusca_power, opened at the op-amp output
Xfix vdd 0 iin vout vref sum sum amp lusca_fixture_open

.include loop_gain.inc
.end
