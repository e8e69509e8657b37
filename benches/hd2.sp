lusca-power squarer second-harmonic bandwidth
.include ../cells/lusca_power.spice
.param fin=1e6

* supply and the specification's pin conditions
Vdd vdd 0 {vdd}
Iref vdd iref 5u
Ciref iref 0 1p
Vref vref_src 0 0.95
Rref vref_src vref 1k
Rt5 trim5 0 1k
Rt4 trim4 0 1k
Rt3 trim3 0 1k
Rt2 trim2 0 1k
Rt1 trim1 0 1k
Rt0 trim0 0 1k
Cout vout 0 5p
Rout vout 0 1meg

* 5 uA-peak sine through the front-end model
Iin 0 iin dc 0 sin(0 5u {fin})
Ciin iin 0 0.5p

* the chain of lusca_power, with an ammeter in the core's output
Xchain vdd 0 iin iref vref trim5 trim4 trim3 trim2 trim1 trim0 vout core_out sum vout lusca_chain
Vam core_out sum 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* input frequencies in Hz, neighbours no more than 1.5 apart
let freqs = vector(13)
let freqs[0] = 1e6
let freqs[1] = 1.5e6
let freqs[2] = 2.2e6
let freqs[3] = 3.3e6
let freqs[4] = 5e6
let freqs[5] = 7e6
let freqs[6] = 10e6
let freqs[7] = 14e6
let freqs[8] = 20e6
let freqs[9] = 28e6
let freqs[10] = 40e6
let freqs[11] = 56e6
let freqs[12] = 80e6

* run six input periods at each frequency and keep the core's output current
let k = 0
while k < 13
  let f = freqs[k]
  alterparam fin = $&f
  reset
  let tstep = 1 / f / 200
  let tstop = 6 / f
  save i(vam)
  tran $&tstep $&tstop 0 $&tstep
  set fname = "hd2_{$&k}.txt"
  let iout = i(vam)
  let fin_hz = iout * 0 + f
  wrdata $fname iout fin_hz
  let k = k + 1
end
.endc
.end
