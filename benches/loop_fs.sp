lusca-power loop gain at full-scale output
.include ../cells/lusca_power.spice
.include fixture.spice

Vdd vdd 0 {vdd}

* full scale, +10 uA DC
Iin 0 iin dc 10u

* the chain opened at the op-amp output, VOUT loaded with cload in parallel with 5 us / cload
Xfix vdd 0 iin vout vref sum sum amp lusca_fixture_open vref={vref} cout={cload} rout={5u / cload}

.include loop_gain.inc
.end
