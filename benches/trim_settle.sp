lusca-power trim settling after a code step, SUM held at VREF
.include ../cells/lusca_power.spice

* One part for each step: its own bias and trim, the trim's output into SUM held at VREF
* through an ammeter. Each part starts from the operating point at its first code and steps
* to the second at 2 us with the pins' 10 ns edges.
.subckt settle_part VDD params: f5=0 f4=0 f3=0 f2=0 f1=0 f0=0 t5=0 t4=0 t3=0 t2=0 t1=0 t0=0
Iref VDD iref 5u
Ciref iref 0 1p
Xbias VDD 0 iref ibc ibs ibo ibt lusca_bias
Vbc ibc 0 0.9
Vbs ibs 0 0.9
Vbo ibo 0 0.9
Xtrim VDD 0 ibt trim5 trim4 trim3 trim2 trim1 trim0 sum lusca_trim
Vit sum held 0
Vsum held 0 0.95
Vp5 p5 0 pwl(0 {f5*vdd} 2u {f5*vdd} 2.01u {t5*vdd})
Vp4 p4 0 pwl(0 {f4*vdd} 2u {f4*vdd} 2.01u {t4*vdd})
Vp3 p3 0 pwl(0 {f3*vdd} 2u {f3*vdd} 2.01u {t3*vdd})
Vp2 p2 0 pwl(0 {f2*vdd} 2u {f2*vdd} 2.01u {t2*vdd})
Vp1 p1 0 pwl(0 {f1*vdd} 2u {f1*vdd} 2.01u {t1*vdd})
Vp0 p0 0 pwl(0 {f0*vdd} 2u {f0*vdd} 2.01u {t0*vdd})
Rp5 p5 trim5 1k
Rp4 p4 trim4 1k
Rp3 p3 trim3 1k
Rp2 p2 trim2 1k
Rp1 p1 trim1 1k
Rp0 p0 trim0 1k
.ends settle_part

Vdd vdd 0 {vdd}
* 0 to +1, 0 to -1, 0 to +16, 0 to -16
Xs1 vdd settle_part t5=1 t0=1
Xs2 vdd settle_part t0=1
Xs3 vdd settle_part t5=1 t4=1
Xs4 vdd settle_part t4=1
* +15 to +16, -15 to -16
Xs5 vdd settle_part f5=1 f3=1 f2=1 f1=1 f0=1 t5=1 t4=1
Xs6 vdd settle_part f3=1 f2=1 f1=1 f0=1 t4=1
* +31 to +30, -31 to -30
Xs7 vdd settle_part f5=1 f4=1 f3=1 f2=1 f1=1 f0=1 t5=1 t4=1 t3=1 t2=1 t1=1
Xs8 vdd settle_part f4=1 f3=1 f2=1 f1=1 f0=1 t4=1 t3=1 t2=1 t1=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(v.xs1.vit) i(v.xs2.vit) i(v.xs3.vit) i(v.xs4.vit) i(v.xs5.vit) i(v.xs6.vit) i(v.xs7.vit) i(v.xs8.vit)
save v(xs1.xtrim.rel) v(xs2.xtrim.rel) v(xs3.xtrim.rel) v(xs4.xtrim.rel) v(xs5.xtrim.rel) v(xs6.xtrim.rel) v(xs7.xtrim.rel) v(xs8.xtrim.rel)
save v(vdd)
* gear, since trapezoidal steps ring in the current of the ideal source that holds SUM
option method=gear
tran 5n 20u 0 20n

* the current each part's trim sinks from SUM, and the release of its start-up latch
let step_1 = -i(v.xs1.vit)
let step_2 = -i(v.xs2.vit)
let step_3 = -i(v.xs3.vit)
let step_4 = -i(v.xs4.vit)
let step_5 = -i(v.xs5.vit)
let step_6 = -i(v.xs6.vit)
let step_7 = -i(v.xs7.vit)
let step_8 = -i(v.xs8.vit)
let rel_1 = v(xs1.xtrim.rel)
let rel_2 = v(xs2.xtrim.rel)
let rel_3 = v(xs3.xtrim.rel)
let rel_4 = v(xs4.xtrim.rel)
let rel_5 = v(xs5.xtrim.rel)
let rel_6 = v(xs6.xtrim.rel)
let rel_7 = v(xs7.xtrim.rel)
let rel_8 = v(xs8.xtrim.rel)
let supply = v(vdd)
wrdata trim_settle.txt supply step_1 step_2 step_3 step_4 step_5 step_6 step_7 step_8 rel_1 rel_2 rel_3 rel_4 rel_5 rel_6 rel_7 rel_8
.endc
.end
