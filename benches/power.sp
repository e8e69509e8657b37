lusca-power supply current and start-up at codes 0, +31 and -31
.include ../cells/lusca_power.spice
.include fixture.spice

* Three parts, one for each code, each with its own supply ramped from 0 to {vdd} in 10 us.
* The DC value gives the operating point that each part's settling is judged against.
Vdd0 vdd0 0 dc {vdd} pwl(0 0 10u {vdd})
Vddp vddp 0 dc {vdd} pwl(0 0 10u {vdd})
Vddm vddm 0 dc {vdd} pwl(0 0 10u {vdd})
Iin0 0 iin0 dc 0
Iinp 0 iinp dc 0
Iinm 0 iinm dc 0
Xfix0 vdd0 0 iin0 vout0 vref0 lusca_fixture
Xfixp vddp 0 iinp voutp vrefp lusca_fixture t5=1 t4=1 t3=1 t2=1 t1=1 t0=1
Xfixm vddm 0 iinm voutm vrefm lusca_fixture t5=0 t4=1 t3=1 t2=1 t1=1 t0=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd0) v(vout0) v(vref0) v.xfix0.xpins.vidd#branch v(xfix0.xdut.xchain.xtrim.ya) v(xfix0.xdut.xchain.xtrim.rel)
save v(vddp) v(voutp) v(vrefp) v(xfixp.xdut.xchain.xtrim.ya) v(xfixp.xdut.xchain.xtrim.rel)
save v(vddm) v(voutm) v(vrefm) v(xfixm.xdut.xchain.xtrim.ya) v(xfixm.xdut.xchain.xtrim.rel)
tran 20n 60u 0 50n uic

* hand supplies, Vdet, pin current, gate line and release to the post-processing
let vdet_0 = v(vout0) - v(vref0)
let vdet_p31 = v(voutp) - v(vrefp)
let vdet_m31 = v(voutm) - v(vrefm)
let idd_0 = v.xfix0.xpins.vidd#branch
let vdd_0 = v(vdd0)
let vdd_p31 = v(vddp)
let vdd_m31 = v(vddm)
let ya_0 = v(xfix0.xdut.xchain.xtrim.ya)
let ya_p31 = v(xfixp.xdut.xchain.xtrim.ya)
let ya_m31 = v(xfixm.xdut.xchain.xtrim.ya)
let rel_0 = v(xfix0.xdut.xchain.xtrim.rel)
let rel_p31 = v(xfixp.xdut.xchain.xtrim.rel)
let rel_m31 = v(xfixm.xdut.xchain.xtrim.rel)
wrdata power.txt vdd_0 vdet_0 idd_0 ya_0 rel_0 vdd_p31 vdet_p31 ya_p31 rel_p31 vdd_m31 vdet_m31 ya_m31 rel_m31

* each part's operating point at the final supply and its own code
op
let op_vdet_0 = v(vout0) - v(vref0)
let op_vdet_p31 = v(voutp) - v(vrefp)
let op_vdet_m31 = v(voutm) - v(vrefm)
let op_ya_0 = v(xfix0.xdut.xchain.xtrim.ya)
let op_ya_p31 = v(xfixp.xdut.xchain.xtrim.ya)
let op_ya_m31 = v(xfixm.xdut.xchain.xtrim.ya)
let op_rel_0 = v(xfix0.xdut.xchain.xtrim.rel)
let op_rel_p31 = v(xfixp.xdut.xchain.xtrim.rel)
let op_rel_m31 = v(xfixm.xdut.xchain.xtrim.rel)
let op_vdd = v(vdd0)
wrdata power_op.txt op_vdd op_vdet_0 op_vdet_p31 op_vdet_m31 op_ya_0 op_ya_p31 op_ya_m31 op_rel_0 op_rel_p31 op_rel_m31
.endc
.end
