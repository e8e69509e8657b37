* lusca-power loop gain and phase margin, broken at the op-amp output

* loop break at the op-amp output (Tian's method: series voltage and shunt current injection)
Vx vout amp dc 0 ac 1
Ix 0 vout dc 0 ac 0

.control
set num_threads=1
save v(sum) v(vref) v(amp) v(vout) vx#branch

* check that the loop holds the summing node
echo "loop: operating point"
op
let hold = v(sum) - v(vref)
if abs(hold) > 0.02
  echo "loop: summing node not held at VREF"
  quit 1
end

* report where the output sits
let vdet_v = v(vout) - v(vref)
print vdet_v

* inject voltage, then current
echo "loop: voltage injection"
ac dec 20 1 1g
let tv_run = -v(amp) / v(vout)
alter @ix[acmag] = 1
alter @vx[acmag] = 0
echo "loop: current injection"
ac dec 20 1 1g

* combine both runs into the loop gain
let tv = ac1.tv_run
let ti = i(vx) / (1 - i(vx))
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let margin = 180 + 180 / pi * cph(t)
meas ac gain_db find tdb at=10
meas ac crossing_hz when tdb=0
meas ac pm_deg find margin when tdb=0

* reject a second crossing above the first
let beyond = real(frequency) gt 3 * crossing_hz
let late_db = vecmax(tdb - 1000 * (1 - beyond))
if late_db > 0
  echo "loop: loop gain rises above 0 dB again beyond the crossing"
  quit 1
end
if gain_db < -100 or gain_db > 200 or pm_deg < -360 or pm_deg > 360
  echo "loop: measure out of range"
  quit 1
end
.endc
