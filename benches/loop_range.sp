lusca-power loop gain with the output held across its range
.include ../cells/lusca_power.spice
.include fixture.spice

Vdd vdd 0 {vdd}
Iin 0 iin dc 0

* the chain of lusca_power, opened at the op-amp output, VOUT loaded with cload in parallel with 5 us / cload
Xfix vdd 0 iin vout vref sum sum amp lusca_fixture_open vref={vref} cout={cload} rout={5u / cload}

* Vdet = R * isum, from -0.15 V to full scale plus ripple, with the core at zero input
Isum_bias sum 0 dc {isum}

.include loop_gain.inc
.end
