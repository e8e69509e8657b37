lusca-power squarer second-harmonic bandwidth
.include ../cells/lusca_power.spice
.include fixture.spice
.param fin=1e6

Vdd vdd 0 {vdd}

* 5 uA-peak sine into the bench pins
Iin 0 iin dc 0 sin(0 5u {fin})

* the chain of lusca_power, with an ammeter in the core's output
Xfix vdd 0 iin vout vref core_out sum vout lusca_fixture_open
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
