* lusca-power bench fixture

* Pins of the specification's bench conditions. Vidd sits in series with the IP's VDD pin,
* so the IREF current from the supply is not counted as supply current.
.subckt lusca_pins VDD VSS IIN VOUT VREF VDD_PIN IREF TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ params: vref=0.95 t5=0 t4=0 t3=0 t2=0 t1=0 t0=0 cout=5p rout=1meg
Vidd VDD VDD_PIN 0

* reference current and pin load
Iref VDD IREF 5u
Ciref IREF VSS 1p

* front-end capacitance
Ciin IIN VSS 0.5p

* output zero
Vref vref_src VSS {vref}
Rref vref_src VREF 1k

* static trim code, 0 or the supply through 1 kOhm
Rt5 t5_src TRIM5 1k
Rt4 t4_src TRIM4 1k
Rt3 t3_src TRIM3 1k
Rt2 t2_src TRIM2 1k
Rt1 t1_src TRIM1 1k
Rt0 t0_src TRIM0 1k
Et5 t5_src VSS VDD VSS {t5}
Et4 t4_src VSS VDD VSS {t4}
Et3 t3_src VSS VDD VSS {t3}
Et2 t2_src VSS VDD VSS {t2}
Et1 t1_src VSS VDD VSS {t1}
Et0 t0_src VSS VDD VSS {t0}

* output load
Cout VOUT VSS {cout}
Rout VOUT VSS {rout}
.ends lusca_pins

* the whole IP on its bench pins
.subckt lusca_fixture VDD VSS IIN VOUT VREF params: vref=0.95 t5=0 t4=0 t3=0 t2=0 t1=0 t0=0
Xpins VDD VSS IIN VOUT VREF vdd_pin iref trim5 trim4 trim3 trim2 trim1 trim0 lusca_pins
+ vref={vref} t5={t5} t4={t4} t3={t3} t2={t2} t1={t1} t0={t0}
Xdut vdd_pin VSS IIN iref VREF trim5 trim4 trim3 trim2 trim1 trim0 VOUT lusca_power
.ends lusca_fixture

* the chain of lusca_power on its bench pins, TRIM = 000000, with the core's output, the
* summing node and the op-amp output brought out for the benches to join
.subckt lusca_fixture_open VDD VSS IIN VOUT VREF CORE SUM AMP params: vref=0.95 cout=5p rout=1meg
Xpins VDD VSS IIN VOUT VREF vdd_pin iref trim5 trim4 trim3 trim2 trim1 trim0 lusca_pins
+ vref={vref} cout={cout} rout={rout}
Xdut vdd_pin VSS IIN iref VREF trim5 trim4 trim3 trim2 trim1 trim0 VOUT CORE SUM AMP lusca_chain
.ends lusca_fixture_open
