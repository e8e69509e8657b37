# Design notes

Each entry is a design failure met while the circuit was built, with its cause and the fix.
Figures are from schematic runs at the corner named.

## Squarer core and splitter

**Body effect of the upper loop devices.** The loop was built both ways on the schematic at tt,
each with ideal injection at X. With M2 and M4 body-tied in isolated p-wells, the square-law
error is 0.60 %FS, against 20.2 %FS for the same loop without the tie. An up-down loop with an
ideal level shift and an ideal conveyor for the I4 copy gave 0.95 %FS (0.82 %FS with a 0.3 V
shift), and 86 %FS with a plain I4 copy. The body-tied loop was kept.

**Odd square-law term of 1.74 %FS.** Narrow native cascodes (0.6/0.9) under M3 and its copy
kept D3 from following X, so nothing offset the VDS swing of M4. Wide natives (4/0.9) bring
the error down to 0.26 to 0.5 %FS.

**Splitter residue of −150 nA at X.** One shared cascode per output ran its mirror units at
different current densities, so they sat at different VSD. Unit cascodes of the same
multiplicity hold the residue within ±25 nA at every corner.

**Offset sigma of 6.8 %FS.** The splitter's mismatch residue was about 2 µA RMS, and its square
gave a +113 nA mean. A lower bias, larger units, an 8:26 sink reference and `mult` set equal to
`m` on the kit devices bring the residue to 150 to 180 nA RMS. Without `mult`, the kit's
mismatch draw for an `m` copy was about five times too large.

**Input sink in triode.** IIN sat at 0.13 V because the diode that sets the common-gate line was
too short. At L = 11 µm, IIN sits at 0.21 to 0.25 V.

**IBS pin at 0.36 V at sf_cold.** The splitter's 2/8 PMOS units needed too much VSG. 4/4 units
lift the pin to 0.49 V.

**Splitter cascode bias in triode.** Its sink was gated from the common-gate line. It now has
its own uncascoded NMOS mirror, so the line always starts.

**Second-harmonic bandwidth of 12.5 MHz at ff_hot.** The common-gate line sits on a 125 kΩ
diode, so the input swing coupled into it (−20° at 10 MHz), and the gate-source capacitance of
M4 dragged the stack top A with X. 2 pF MIM capacitors on the common-gate line, the sink gate
line and A raise the figure to 15.4 MHz on the whole chain.

**Native diodes short of headroom at ff_hot.** With nfet_03v3_nvt, the diode-connected
cascodes were 58 mV short of the 50 mV margin. nfet_05v0_nvt 4/0.9 leaves XN3 40 mV short at
−10 µA, XN1 28 mV short and XN6 2 mV short. Each is matched by a partner at the same current,
so the shortfall only moves D1, D2 and D3 by a few millivolts, which the zero-input and
square-law figures already include. The headroom table in `doc/headroom.md` lists them.

## Bias and trim

**PMOS master starved.** pfet_01v8 needs 1.2 to 1.34 V of VSG at ss_cold and sf_cold, so a
cascoded PMOS master left the NMOS sink in triode, and IBO read 3.9 µA at ss_cold. The PMOS
side and the sinks whose pins sit low have no cascodes.

**IBS cascode in triode.** With the real blocks in place, the IBS pin sat at 0.365 V at
sf_cold and the IBC pin at 0.50 V. IBS became a bare unit, and IBC got wider 8/8 units, a
W/L = 4 cascode and a 0.27 V resistor drop, which hold it within 0.05 % of IREF at every corner.

**Trim span followed the resistor corner.** A trim current fixed against IB gives a span in Vdet
proportional to R, and the span and residue rows leave only about 16 % of spread in the LSB.
The replica's drive V0 is a ratio of the SUM voltage and its tail follows 1/R, which leaves
+4.5 % at ss and −5.7 % at ff, because gm goes roughly as I^0.7 in moderate inversion.

**First positive step 5 % large.** The sink mirror's diode and output saw different VDS, and at
20 nA DIBL inflated the first step. Both halves are now cascoded from a divider tap.

**Trim steps too wide on mismatch samples.** On 30 samples, steps ran from 0.87 to 1.31 LSB and
the span sigma was 0.9 %FS. V0 went from 45 to 85 mV, each unit became two devices in series,
and the load and sink mirrors grew. The steps now run from 0.93 to 1.21 LSB and the span sigma
is 0.5 %FS.

**pfet_01v8_lvt in the trim's scale path.** The trim buffer's pass device and its copy are
pfet_01v8_lvt (16/8), although that device is kept out of matched paths elsewhere. pfet_01v8
would need about 1.2 V of VSG and starve the buffer's input pair at 1.71 V. Their mismatch
scales the LSB, not the zero-input offset, and the span and step rows on 30 samples cover it.

**Trim span short at the ss_hot crossing.** At ss, 1.71 V, 85 °C the span searched at the
crossing's own point is 23.45 %FS up and 23.40 %FS down, against 24 %FS. The unit follows the
loop's gm, so the span in %FS falls by about 13 % from 0 to 85 °C, as the mismatch offset that
it cancels does. Over the seven crossings the span runs from 23.40 to 27.72 %FS (ff_cold), a
ratio of 1.185. Half an LSB is the span over 62, so a span of at least 24 %FS and a residue of
at most 0.45 %FS at the widest point need a ratio of 1.1625 or less, which six bits cannot
give while the unit tracks gm. Three attempts were run at the ss_hot and ff_cold crossings on
the extracted core (`signoff sim benches/crossings.toml trim`, a copy of the project with only
lusca_trim changed, 2026-12-25):

| attempt | change | ss_hot span | ff_cold span | half LSB at ff_cold |
|---|---|---|---|---|
| 1 | top divider bar XR0 from l = 104 to 108.2 µm (V0 +3.3 %) | 24.15 %FS | 28.58 %FS | 0.461 %FS |
| 2 | XR0 at l = 106.1 µm (V0 +1.6 %) | 23.78 %FS | 28.15 %FS | 0.454 %FS |
| 3 | half of XR0 as n-diffusion (res_generic_nd) for a rising V0 over temperature | 23.17 %FS | 28.05 %FS | 0.452 %FS |

A larger V0 lifts both ends together, and the diffusion's width follows the FET process
corner, which widened the spread rather than closing it. The model bench later showed the
same at the ff_hot corner's own point (ff, 1.89 V, 85 °C, low resistor), where the trim's
span is 22.41 %FS up and 22.37 %FS down. The trim run at that point on the extracted core
gives the same figures, and 23.13 %FS with attempt 1. At the ss_cold corner's own point
(1.71 V, 0 °C, high resistor) the span is 28.63 %FS, so the spread over the sign-off corners
at their own points is a ratio of 1.28. A flatter span over temperature
would also break the tracking that keeps trim_drift small. The design keeps V0 as drawn, and
both misses stay listed in `signoff/pending` with their best figures (23.40 %FS at ss_hot
and 22.37 %FS at the ff_hot corner's own point). The sign-off
rows judge the span at 1.8 V and 27 °C, where the trim code is chosen, and there it is at
least 24.55 %FS at every corner.

## Op-amp

**Input pair out of headroom.** The first input pair was nfet_01v8_lvt. pfet_01v8 has a
threshold of about 1.10 V at ss_cold, so the first-stage output sat at 0.52 V with the pair's
source at 0.35 V, which left 0.17 V of VDS against 0.086 V of Vdsat, and less at sf_cold.
The pair is now nfet_01v8, whose source sits near 0.25 V. It has 0.27 V of VDS at ss_cold and
0.21 V at sf_cold, and its lower Avt (3.36 against 5.46 mV·µm) halves the offset area.

**Loop gain at full scale.** The output device was first 48/1 at 30 µA, at the load mirror's
current density. At full scale with VREF = 1.00 V, VOUT sits near 1.55 V, which left it about
0.16 V below VDD at 1.71 V, under its saturation voltage on slow devices and hot. With IIN at
+10 µA DC (loop_fs, core extracted with resistance, runs of 2026-12-26) the loop gain read
59.8 dB at ss_cold into 10 pF ∥ 500 kΩ, and 56.7 and 55.9 dB at ss, 1.71 V, 85 °C with the
high resistor, into 5 pF ∥ 1 MΩ and 10 pF ∥ 500 kΩ. The locked loop bench runs at zero input,
so no row failed. An earlier trial that doubled the output device with the load mirror left at
8/2 reached only 49 dB at ss_cold and raised the systematic offset to 0.3 mV, because the two
no longer ran at one current density.

The output device is now 192/1, whose Vdsat is near 0.1 V, and the load mirror is 32/2, at the
same current density. On the op-amp alone with its R and C, at ss, 1.71 V, 85 °C, resistor
high and R·2.5 µA out of the summing node, output devices of 48/1, 96/1, 144/1, 192/1 and
240/1 (the mirror scaled alike) gave 49.5, 59.9, 64.7, 67.5 and 69.3 dB. A first-stage length
of 6 µm added only 1.6 dB and was not kept. The wider device adds gate capacitance at n1 and
took 3.6° of phase margin at ff_hot into 10 pF ∥ 500 kΩ, so the nulling resistor grew from 20 to
35 squares (11.7 kΩ), which moves the zero down to about 8 MHz. The own row opamp_gain_fs
now judges the loop at full scale at every corner, and `make pins` runs it at every supply and
temperature crossing.

## Layout of lusca_core

These entries were met while `layout/lusca_core.tcl` was written. DRC and LVS refer to
`signoff run signoff/lusca_core.toml --only drc,lvs`.

**MIM capacitor drawn small.** The kit's cap_mim_m3_1 generator clamps each side at 30 µm
and says so only in a message, so one 31.5 × 31.5 µm XCa would have been drawn 9.3 % small.
XCa is four 15.75 × 15.75 µm units in a 2 × 2 array, and the schematic lists the four.

**Estimated capacitors refused by LVS.** The schematic held hand estimates of the well and
wire capacitance on B, X, A, Y and G2, which have no device in the layout. They were removed;
the extracted netlist now carries the real ones.

**Devices placed off their mark.** The device generators align the lower-left corner of the
new cell with the box, not the device's centre. Each placement passes the offset of that
corner from the device origin for its style.

**Latch-up spacing in the mirror rows.** Ten 15 µm PMOS fingers in a row with one n-tap at
the end left the middle p-diffusion too far from a tap. N-tap columns after fingers 1, 4 and 7
keep every p-diffusion within 15 µm of one.

**Thick-oxide marker of the natives.** Magic regrows the thick-oxide marker from the native
diffusion and bridges gaps under 0.69 µm, so a tap ring drawn close split the marker into
pieces. The rings sit 0.38 µm from the diffusion, inside one marker per pair.

**MIM top-plate landing.** The A wire under the array broke capm.2b until it was kept 1.2 µm
below the bottom plate.

**Large p-wells on X.** With 2.5/5 end dummies, each M4 p-well was about twice as long as its
two fingers need, and its junction loads X. The dummies are 2.5/1, which keeps them as
edge dummies of the same width while keeping each p-well at 50.9 µm².

**Bandwidth on the extracted core.** With the estimated capacitors gone, the schematic gives
18.5 MHz of hd2 bandwidth at tt and the extracted core 16.7 MHz. The DC figures (gain and
square-law error) are the same on both, as they should be.

**The kit's junction diode inside the core.** The first junction-added hd2 run placed the
kit's pw2dn diode on B and X. ngspice then found a DC solution with 1.9 µA at the core's
output and B 60 mV below X, and the hd2 records never settled, so the post printed 21.0 MHz
from noise. The power bench on the same netlist stopped with "timestep too small" 0.35 µs
into the supply ramp. A plain 35 fF capacitor in the same places gives the normal operating
point and starts up in 3.6 µs, so the run now adds the junction as the capacitance the kit's
model gives at the corner. The hd2 post now also fails a record whose 2f amplitude changes
by more than 2 % of the reference between its last two input periods.

**Messages that are not errors.** Magic writes 19 "CIF error ... layer HVI: parent and child
disagree" feedback entries when the top cell is written. Both DRC decks (KLayout and Magic)
report zero errors, so the entries were left alone.

## Convergence of the whole chain

Every operating point of the whole chain starts cold. Under the sign-off's ngspice set-up
(`ngbehavior=hsa`), an `op` repeated at the same point took the same 1,171 Newton iterations
again, and each point of a `.dc` sweep cost as much as a fresh `op`, so no bench profits from
the previous point's solution. Only `.nodeset` lines give Newton a start. The counts below
are ngspice's `rusage` totals for one operating point at zero input, the core extracted with
resistance (4,242 equations), from decks run outside sign-off on 2026-12-25.

| circuit, tt unless named | iterations |
|---|---|
| whole chain, TRIM = 0, +31 and −31 | 1,171, 2,144 and about 1,240, every one through dynamic gmin stepping |
| whole chain at ss_cold and ff_hot, codes 0 and ±31 | 1,067 to 2,114, every one through gmin stepping |
| lusca_split alone, ideal bias | 599; 19 to 42 with a nodeset on any one of its bias lines (IBS, NB, NQ, PC) |
| lusca_ota in its loop with R and C, ideal bias | 367; 11 with a nodeset on the pair's tail |
| lusca_core alone, extracted with resistance (schematic) | 360 (93); 5 with nodesets on its labelled nets |
| lusca_trim alone with SUM held, TRIM5 = 0 | 45 to 54 at any code |
| lusca_trim alone with SUM held, TRIM5 = 1 | 504 to 837; about 50 with a nodeset on the sink mirror's input (OUT, NM) |
| whole chain from its own solution written as nodesets (927 nodes) | 7 at codes 0, +31 and −31 |
| the same nodesets, then a step of one code (31 to 30) | 2,118 |
| the same nodesets, then 1.71 V or IIN = 5 µA | 10 and 9 |
| 79 key nodes (bias lines, divider, labelled core nets) set to each corner's own values | 40 at codes 0 and −1, gmin stepping at +1 and ±31 |
| the same 79 nodes set to the tt values at ss_cold or ff_hot | gmin stepping |

Three things follow. Each block needs a start on its bias lines, because from all nodes at
0 V its PMOS diodes see the whole supply. The trim's steering nodes (the bank's drains, OUT,
the dump and the sink mirror) move by hundreds of millivolts between codes, and the sink
mirror and the dump node carry no current at some codes, so a nodeset from one code does not
start the next. A nodeset costs time in every iteration (about 0.15 ms per node per
iteration here), so a full solution written back as nodesets makes each point slower than
the iterations it saves: 927 nodesets gave 8 iterations a point at 0.146 s an iteration.
Nodesets with fixed values do not carry from one corner to the next, because the PMOS diode
lines move by up to 0.3 V between ss_cold and ff_hot.

## Simulation traps

- A `.param ln=...` shadows ngspice's `ln()` and breaks the kit's nfet models with
  "Undefined parameter swx_nrds".
- `1j` is not imaginary in ngspice control expressions. Use `j()`.
- A second `.option seed` after a header's own seed line has no effect. Replace the line.
- A deck that lists the drawn fingers (XM1_1, XM1_2, ...) prints each finger's headroom.
  `benches/headroom_deck.py` keeps the first finger of each device, since the fingers of one
  device sit at the same bias.

## Wire resistance in lusca_core

Both sign-off configurations extract lusca_core with wire resistance
(`parasitics = "rc"` on its `[[cell]]`), because its loop currents run in thin wires.
The figures below come from `signoff sim` runs with `--samples 0` on the extracted core
unless a line says otherwise.

**Loop sources on a local-interconnect ring.** The first drawing passed every row with
capacitance alone and missed square_law as soon as the resistance was extracted. The six
sources of M1, M3 and M5 reached VSS through the 0.17 µm local-interconnect tap ring, which
had one contact to VSS at its left corner (about 3 kΩ round the ring at 12.8 Ω/sq), and
M2's first finger reached B through about 30 squares of local interconnect across the deep
n-well. With resistance, core_dc gave 3.44 %FS at tt and 3.99 %FS at ss_cold against the
limit of 3 (0.71 %FS with capacitance alone), the zero-input offset moved to −2.10 %FS at
tt, and Vdet at +10 µA and −10 µA differed by 8 %FS (40 mV). A DC operating point of the
same extraction at IIN = +8 µA and tt put the six loop sources 4.8 mV apart, with M1's
sources 2.2 mV below M3's. Each 1 mV between M1 and M3 is about 2 %FS.

The loop is now drawn as follows:

- Every row source drops by its own metal1 stub and via onto a 1 µm metal2 strap under the
  row. A metal3 return over the strap ties both ends to VSS, so the drop along the strap is
  symmetric and the common-centroid order cancels it. The local-interconnect stubs to the
  tap ring stay, and they only tie the body.
- B reaches each M2 well by its own metal2 landing from the B line, and X reaches both M4
  wells and the M3 and M5 gates on metal2. The local-interconnect crossing is gone.
- The VDD bar of the upper mirror row, the lower row's source bus and the cascode row's VDD
  bus are tied at both ends to metal3 columns that meet at the VDD pin.

| figure, extracted core with resistance | before | after |
|---|---|---|
| square_law at tt, ss_cold, ff_hot | 3.44, 3.99, – %FS | 0.73, 0.80, 0.76 %FS |
| zero-input offset at tt, ss_cold, ff_hot | −2.10 %FS at tt | +0.02, −0.06, +0.06 %FS |
| Vdet(+8 µA) − Vdet(−8 µA) at tt | −33.5 mV | −6.6 mV (schematic −6.4 mV) |
| spread of the six loop source terminals at tt, IIN = 0 and +8 µA | 2.5 and 4.8 mV | 11 and 112 µV |
| spread of the four mirror units' mean source voltage at tt | – | 2 µV |

Most of the 112 µV left at +8 µA is not wiring. Magic gives each finger's source about
41 Ω to its own metal1 strip (eight diffusion contacts of 185 Ω and the diffusion), and at
+8 µA the M3 and M5 fingers carry about twice the current of the M1 fingers. That term is
the same in every finger and was already in the loop before the strap was drawn. At zero
input, where every finger carries the same current, the sources are within 11 µV. The mirror
units' mean source voltages, which set the pedestal against the cancellation, agree within
2 µV (0.1 mV would be about 0.27 %FS of offset). The source figures come from a DC operating
point of the core_dc run's deck, printed at IIN = −8, 0 and +8 µA. This is a design aid and
was not kept in the project.

The planted fault `layout_source_strap` leaves the strap out. In the whole run of
signoff/lusca_core.toml, square_law on that layout reads 3.44 %FS at tt, 4.01 %FS at ss_cold
and 2.91 %FS at ff_hot, so the fault is caught at two corners. The same run passed with
the strap in place (0.73, 0.80 and 0.76 %FS) and caught `layout_deep_nwell` by LVS.

The rows of signoff/lusca_power.toml that see the core were run on the same extraction
with `signoff sim signoff/lusca_power.toml BENCH --corner CORNER --samples 0`, the other
blocks from their schematics.

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| core_dc, square-law error | 0.73 %FS | 0.80 %FS | 0.76 %FS |
| offset at zero input | +0.02 %FS | −0.06 %FS | +0.06 %FS |
| hd2, 3 dB bandwidth | 16.58 MHz | 17.51 MHz | 15.14 MHz |
| loop, gain and phase margin | 83.8 dB, 77.6° | 81.5 dB, 82.3° | 84.3 dB, 72.2° |
| power, supply current and settling | 104.3 µA, 6.3 µs | 103.5 µA, 8.8 µs | 105.6 µA, 3.6 µs |
| func, gain error and tracking | −2.10 %, 0.48 %FS | +10.02 %, 0.48 %FS | −15.20 %, 0.47 %FS |
| window, summing-node error at VREF = 0.90 and 1.00 V | 0.039, 0.048 mV | 0.068, 0.138 mV | 0.031, 0.032 mV |
| window, square-law error at VREF = 0.90 and 1.00 V | 0.88, 0.73 %FS | 1.19, 0.78 %FS | 0.82, 0.78 %FS |

The gain error is judged at tt only (function_typical); the other corners are listed for
reference.

**Well proximity of the loop row.** The deep n-well's own n-well ring ended 2.6 µm above
the loop row and covered M3 and M5 along their length but M1 only at one end. The kit's
models have no well-proximity effect, so no simulation shows this. The deep n-well now sits
3.8 µm higher, and its n-well ends 6.3 µm above the row's diffusion.

**Metal over the mirror gates.** Each metal2 bus of the PMOS mirror ran only between its
own first and last via, so it covered the gates of the fingers it passed by 8 to 20 %,
unevenly between the feed and the cancellation. Every bus of the two mirror rows and the
cascode row now runs across all ten columns. A KLayout count of metal over the 15/5 gates
gives 16.0 % metal2 on each upper-row finger and 24.0 % on each lower-row finger, with no
other metal over any unit finger. The new VDD column lies over column 9 only, which holds
dummies and XPB.

**Size.** The layout is 101.39 × 83.96 µm (8,512 µm², lusca_core.area_um2), 3.8 µm taller
than before. The top cell's channel wiring is computed from the pins that the loop and the
mirror record as they are drawn.

## Model dynamics

The figures in this section come from the model bench, `signoff sim signoff/lusca_power.toml
model -j 3 --samples 0`, with lusca_core extracted from its layout with capacitance only and
the other blocks as schematics. The transistors are the whole circuit on its bench pins. Both
the circuit and the model start from the operating point at the input's first value, run
10 µs (8 µs to settle against τ = 1 µs) and are averaged over the whole periods of the last
2 µs.

**The first model failed model_waveform and model_waveform_ripple at every corner.** Its
input stage was one pole followed by a cubic in IIN, both from DC and 5 µA runs, so its only
odd term was the DC slope a1.

| corner | 2.5 MHz sine, model / transistors | 4 MHz square, model / transistors | ripple at f, model / transistors | ripple at 2f, model / transistors |
|---|---|---|---|---|
| tt | 244.8 / 239.1 mV (+1.14 %FS) | 220.1 / 213.1 mV (+1.40 %FS) | 1.25 / 7.25 mV (−82.8 %) | 39.3 / 38.3 mV (+2.5 %) |
| ss_cold | 274.5 / 268.8 mV (+1.13 %FS) | 247.8 / 241.0 mV (+1.36 %FS) | 1.18 / 5.72 mV (−79.4 %) | 35.3 / 33.3 mV (+6.0 %) |
| ff_hot | 212.2 / 206.7 mV (+1.08 %FS) | 189.5 / 182.4 mV (+1.42 %FS) | 1.37 / 9.30 mV (−85.2 %) | 43.3 / 43.8 mV (−1.0 %) |

Ripple is peak to peak. model_waveform read 1.41, 1.36 and 1.42 %FS (limit 0.5), and
model_waveform_ripple 82.8, 79.4 and 85.2 % (limit 25).

**Cause.** The splitter and core were run with SUM held at 0.95 V, with 10 µA-peak sines at
1 and 2.5 MHz and with an AC source at zero input. Two effects account for the gap, and
neither is in the summing node:

- The splitter's gain from IIN to X falls by a further 2.5 to 3.2 % between about 1 and
  5 MHz, a pole-zero pair near 3 MHz. An exploratory run at tt (not kept) gave the same
  relative loss of the mean square at 5 and 10 µA peak, so the loss is linear. The gap only
  looked amplitude-dependent because an error in mean square grows as the square of the
  amplitude in %FS. The hd2 bench and the first pole fit both normalise to a frequency at or
  above 1 MHz, so the loss only pulled the fitted pole down from 31.7 to 28.0 MHz at tt. Its
  source inside the splitter was not traced.
- The core's output has an odd term that leads the input, a high-pass near 1.4 MHz of about
  2.7 % of the input at tt. An exploratory AC run at tt (not kept) with the stack top probed
  shows A following X through a high-pass near 1.4 MHz, reaching 6 % of X's swing above
  5 MHz: A carries its 2 pF decoupling and sees X through the gate-source capacitance of M4.
  At 10 µA peak the term is smaller than at small signal, because the output's sensitivity
  to A falls as the loop is driven off balance. At tt the block run gives 116.2 nA at 1 MHz,
  where the small-signal term alone would give about 146 nA (exploratory, not kept).

The summing node leaves the core's mean output alone: with a 1 MHz sine of 10 µA peak, the
mean in the whole circuit differs from the mean with SUM held by 0.010 to 0.013 %FS
(sum_shift_pct). The op-amp was therefore not driven with the core's 2f current.

**Fix.** The model's input stage now loses the share ds above fs, and isq carries the stack
top's lag, compressed by the level of ix:

    islow = IIN through one pole at fs
    ix    = (IIN − ds·(IIN − islow)) through one pole at fp
    ia    = ix through one pole at fa
    isq   = a0 + a1·ix + a2·ix² + a3·ix³ + ga·(1 − ca·ix²)·(ix − ia)

fs and ds come from the splitter's AC transfer, fp from the 2f amplitudes with the splitter's
loss taken out, fa and ga from the core's AC transfer over the linear path, and ca from the
fundamental of the 10 µA-peak runs. The bench fits ca through a replica of the model's update,
which a test holds to the compiled model step for step.

| corner | fs, ds | fp | fa, ga, ca |
|---|---|---|---|
| tt | 3.03 MHz, 2.87 % | 31.7 MHz | 1.40 MHz, 0.0267, 0.0030 /µA² |
| ss_cold | 3.01 MHz, 2.51 % | 33.0 MHz | 1.31 MHz, 0.0239, 0.0031 /µA² |
| ff_hot | 3.17 MHz, 3.20 % | 29.0 MHz | 1.40 MHz, 0.0296, 0.0029 /µA² |

With these parameters the same run gives:

| corner | 2.5 MHz sine | 4 MHz square | ripple at f | ripple at 2f |
|---|---|---|---|---|
| tt | +0.11 %FS | +0.17 %FS | +9.7 % | +2.0 % |
| ss_cold | +0.11 %FS | +0.15 %FS | +11.7 % | +5.5 % |
| ff_hot | +0.15 %FS | +0.28 %FS | +7.6 % | −1.5 % |

model_waveform reads 0.17, 0.15 and 0.28 %FS and model_waveform_ripple 9.7, 11.7 and 7.6 %.
The DC rows are unchanged (model_agreement 0.056, 0.034 and 0.259 %FS). The ripple at f
stays high because the compression is one number fitted over 1 and 2.5 MHz, and the model
gives 9 % too much at 1 MHz and 4 % too much at 2.5 MHz at tt.

The function pattern gives an independent check, since neither the model's parameters nor the
rows above use it. In the records run of 2026-12-25 05:00 UTC (`scripts/records.py` after the
model bench at every corner), the model gives gain_err_pct −1.84 and track_err_pct 0.460
against −2.00 and 0.475 on the transistors at tt, where the first model gave −1.32 and 0.232.

## Trim unit from V0 over a resistor

The trim's unit current is now V0 / Rs, where V0 is a fixed fraction of VREF and Rs is a
resistor of the averaging resistor's own bars. The step in Vdet is therefore

    LSB = VREF · (7/27) · R / (32 · Rs) = VREF · (7/27) · (6/11) / 32 = 4.42 mV per volt of VREF

which is 0.840 %FS at VREF = 0.95 V, 0.796 %FS at 0.90 V and 0.884 %FS at 1.00 V. It follows
neither process, temperature nor the resistor corner, and moves with VREF alone. The unit
carries no part that follows gm.

| part | what it does |
|---|---|
| buffer | copies SUM (held at VREF) onto FIX, with a 4/4 low-Vt NMOS pair and a low-Vt PMOS pass device |
| divider | 27 bars of R's size (w = 1 µm, l = 101.45 µm) from FIX to VSS, about 1.1 µA; V0 is the tap 7 bars up, the sink cascodes take the tap at 20 and the dump follower the tap at 11 |
| V-to-I | a PMOS-input amplifier (16/16 pair) and a low-Vt NMOS follower force V0 across Rs, 11 bars of R's size |
| master | 32 units, diode-connected, carry V0 / Rs |
| bank | 31 units in binary groups (1, 2, 4, 8, 16), each group steered to the output or to the dump |
| sign | a low-Vt PMOS switch sends the output into SUM (TRIM5 = 0); a low-Vt NMOS switch sends it into the cascoded NMOS sink mirror, which takes the same current out of SUM (TRIM5 = 1) |

A unit is eight pfet_01v8 1/16 devices in series (W/L = 1/128). At about 20 nA that sits near
strong inversion (gm/I about 7 against 14 for the former 2/16 pair), so a unit's current sigma
is about 0.35 %. The master's gate sits 1.29 V below VDD at ss, 0 °C, which leaves the follower
0.14 V of VDS at 1.71 V and VREF = 1.00 V. The netlist is written by `cells/lusca_trim.py`, and
the trim draws about 3.3 µA in all.

**Attempt 1, first cut of the law.** V0 was the tap 6 of 20 small bars (w = 0.5 µm) on the
former divider, Rs was 12 bars of R's size and the master 31 units, with the amplifier's
pair at 8/8 and the buffer at 2/2. Without mismatch the span ran from 24.37 to 24.53 %FS at
VREF = 0.90 V and from 27.06 to 27.16 %FS at 1.00 V over the three corners at both points,
except at ss_cold's own point with VREF = 1.00 V, where the negative span was 23.50 %FS.
The NMOS switch from the bank into SUM had only VDD − VREF = 0.71 V of gate drive there and
dropped the units out of saturation. It is now a low-Vt PMOS switch driven from the sign
line, and that span is 27.07 %FS.

**Attempt 2, span sigma on 30 samples.** At tt and VREF = 0.90 V the span sigma was
0.35 %FS up and 0.30 %FS down, from 23.73 %FS, so 3 of 30 samples missed 24 %FS. A look at
the worst samples showed the buffer's offset (up to 12 mV, from the 2/2 low-Vt pair and
loads) and the V-to-I amplifier's offset (up to 3.4 mV on 0.25 V) scaling the whole span,
with the small divider bars adding about 0.3 %. The buffer went to a 4/4 pair and 4/8
loads, the amplifier to a 16/16 pair and 8/16 loads, and the divider to 27 bars of R's size,
with the tap, Rs and the master count chosen again (7 of 27, 11 bars, 32 units).
The negative span sigma fell to 0.13 %FS.

**Attempt 3, positive span on samples.** The positive span's sigma then stayed at
0.32 %FS (from 23.77 %FS) with the sink mirror made of eight 8/16 devices in series per
half. The stacked mirror's current follows its VDS, and the 2/1 cascodes' offset set
the VDS difference between the halves. The cascodes became 4/4 and each half four 8/16
devices in series, and the sigma is 0.126 %FS up and 0.120 %FS down, from 24.20 %FS
(`signoff sim signoff/lusca_power.toml trim --corner tt --samples 30 --at vref=0.9`,
schematic trim with the extracted core, capacitance only).

The gm share was left at none. The trimmed drift on 30 samples and the spans at every corner
are listed below.

### Trim bench

The bench runs once for each corner and sample at the fixture's VREF (0.95 V) for the drift
rows, and once at each end of the VREF window for the span, step and residue rows. A run
changes the code, supply and temperature with `alter` and `option temp`, since a `reset`
re-reads the whole netlist and took three times as long as the operating point itself.

| run | what it measures | operating points |
|---|---|---|
| VREF = 0.95 V | search at 1.8 V, 27 °C from code 0 with the nominal LSB, then the code held at 1.71, 1.8 and 1.89 V and 0, 27 and 85 °C | about 13 |
| VREF = 0.90 V | codes 0, +31 and −31, then the search from the measured LSB, at 1.8 V, 27 °C and at the corner's own point | about 12 |
| VREF = 1.00 V | the same, then all 63 codes at whichever point gave the wider span | about 75 |

The search walks from the estimated code to the sign change of Vdet and picks the nearer of
the two codes around it. Vdet rises with the code, so that is the nearest code.

A run at VREF = 1.00 V takes about 106 s, one at 0.90 V about 13 s and a drift run about
18 s. The configuration runs the trim bench 159 times (3 corners at three VREF settings,
30 drift samples at tt, and 30 samples at 0.90 and at 1.00 V at each of tt and ss_cold),
about 135 CPU-minutes in all, which is 17 minutes on 8 cores.

**CI time over its aim.** The whole of `.ci/run` on a clean clone took 64 minutes on 8 cores
(2026-12-25, 07:17 to 08:21 UTC), against an aim of about 40. The rows of
signoff/lusca_power.toml took 36 minutes and its faults 19, and signoff/lusca_core.toml took
9. Most of the rows' time is the 60 sampled trim runs at VREF = 1.00 V, each of which sweeps
all 63 codes as separate operating points (about 106 s each), and the model bench, which runs
its decks one at a time. The fault trim_unit_wiring reruns the whole model bench at every
corner. A DC sweep of the code through the pins' sources, which would keep each point's
solution as the next one's start, is the first change to try. It was not made here.

### Results

All figures below are from `signoff sim signoff/lusca_power.toml trim -j 3` (schematic trim,
bias, splitter and op-amp with the extracted core, capacitance only). The spans are %FS, the
steps nominal LSB (0.774 %FS).

| corner | VREF | span up, 1.8 V 27 °C / own | span down, 1.8 V 27 °C / own | residue / own | steps |
|---|---|---|---|---|---|
| tt | 0.90 V | 24.54 | 24.50 | 0.22 | |
| tt | 1.00 V | 27.23 | 27.20 | 0.11 | 1.133 to 1.136 |
| ss_cold | 0.90 V | 24.55 / 24.54 | 24.50 / 24.49 | 0.33 / 0.36 | |
| ss_cold | 1.00 V | 27.23 / 27.22 | 27.20 / 27.19 | 0.08 / 0.06 | 1.133 to 1.137 |
| ff_hot | 0.90 V | 24.54 / 24.54 | 24.50 / 24.51 | 0.10 / 0.14 | |
| ff_hot | 1.00 V | 27.23 / 27.23 | 27.20 / 27.21 | 0.13 / 0.15 | 1.134 to 1.137 |

On 30 samples at tt and at ss_cold the narrowest span is 24.18 %FS (ss_cold, own point,
VREF = 0.90 V), the largest residue 0.435 %FS (tt, VREF = 1.00 V) and the steps run from
1.087 to 1.191 LSB, within 5 % of their mean. The span's sigma is 0.12 to 0.14 %FS. The
residue row has the least margin. Its worst sample sits near the middle of a step of
0.87 %FS, so any change that widens the span or the step spread will show there first.

The trimmed drift is at most 0.066 %FS at the corners and 0.97 %FS on 30 samples at tt
(worst sample trimmed by 15 codes), against 1.5 %FS, with no part of the unit following gm.
At VREF = 0.95 V the crossings' own points give 25.85 to 25.90 %FS (ss at 1.71 V and 85 °C,
ff at 1.71 V and 0 °C, and ff at 1.89 V and 85 °C with the high resistor), from
`benches/trim_nominal.py` run by hand on the same netlists, not from `make crossings`. The
span is short neither there nor at the ff_hot corner's own point, so the law in "Trim span
short at the ss_hot crossing" no longer applies.

At tt with the new trim, the offset is 0.0015 %FS, the supply current 102.8 µA, start-up
6.4 µs, the gain error −2.0 % and the tracking error 0.48 %FS (`signoff sim
signoff/lusca_power.toml offset power func --corner tt --samples 0`). The trim itself draws
3.22 µA from VDD at codes 0 and +31, besides its 0.29 µA bias line. The model bench at tt
gives trim steps of 1.077 to 1.081 LSB, and with the trim wiring fault applied −1.08 to
2.16 LSB, so model_trim_step_min fails as it should.

## Trim start-up, local loops and drift

The figures in this section come from `signoff sim signoff/lusca_power.toml BENCH --samples 0`
on the core extracted with resistance and the other blocks from their schematics, unless a
line names a deck of its own ("scratch"). Scratch decks ran bias and trim alone with SUM held
and are not kept in the project.

**Start-up of the bank's gate line.** The line ya carries about 50 pF of gate near its
operating point, and only V0/Rs (about 0.6 µA) discharged it from VDD. At ss_cold it fell at
about 41 mV/µs (about 15 pF during the swing) and then settled with a 9 µs time constant. A
trimmed part started late: code −31 took 50 µs at ss_cold, and code +31 sat at −0.3 mV for
the whole run while the power bench reported 8.9 µs, because it judged against its own last
sample. A buffer now forces ya onto a replica line yr (one unit device at eight units of
current, fed by a 1/6.8 copy of the divider's pass device) and releases when two units on ya
deliver two thirds of their share of a copy of the replica current. A skewed latch holds the
release until the next power-up. The power bench now runs codes 0, +31 and −31 and judges
each against its own operating point: 14.94 µs at tt, 15.27 µs at ss_cold and 16.36 µs at
ff_hot, against 20 µs. The planted fault `trim_pulldown` removes the buffer's output device,
and the line then sits at 0.717 V at 60 µs at ss_cold against 0.420 V at its operating point.

**Start-up buffer's tail.** A single pfet_01v8 64/4 mirrored from a 1/4 bias diode carried
7.0 µA instead of 18.6 µA at ss, 0 °C, because a narrow device carries about 2.5 times more
per width there. The tail is now 64 repeated 1/4 devices on a bias diode of its own (pbt).
Hung from pbias, the tail had slowed the V-to-I loop's bias at power-up, and the release edge
dipped rt to 0.12 V at tt (scratch ramp). A pfet_01v8 input pair left the tail device in
triode at ss_cold with ya at 0.40 V, so the pair is pfet_01v8_lvt.

**Early and late releases.** The latch's sensing node coupled to VDD during the ramp and
released at VDD ≈ 1.1 V while IBT was still off; a capacitor now holds it down, and the set
waits for IBT. A release that sensed ya against yr came while the unit chains' channels were
still filling from VDD, and the filling pushed ya back up, so the release now waits for units
on ya to deliver their current. With eight sensing units the release coupled 8.6 mV onto ya
at ss_cold; two units and an emptied buffer mirror remove it. A release sink 0.43 µm wide
never tripped at ff_hot, so six copies of the replica sink in series set the threshold. At
ff_hot the release still comes 11 to 14 mV below the line's operating point, because the copy
that sets the replica line follows temperature.

**Late release at the high resistor, open.** `make crossings` of 2026-12-26 ran the power bench
at ff, 1.89 V, 85 °C with the high resistor and capacitor, a crossing that no sign-off corner
reaches. The pull-down released 12.3 µs after VDD crossed 90 %, 16 mV short of the line's
operating point, and code +31 settled at 23.6 µs against the locked 20 µs (19.8 µs at 1.71 V
with the typical resistor). The release waits for two units on ya to deliver their share,
and the unit current V0/Rs is lowest with the high resistor, which is the probable cause; it
was not isolated. The same deck with the former op-amp gave 23.7 µs. No fix is made yet, and
`signoff/pending` lists the case.

**Sink mirror from cut-off.** The sink mirror that carries positive codes ran from zero
current at code 0, so a step to a positive code started from cut-off. It now carries a
standing current of four units at its input, returned at SUM by four matched units, and it
has 256 µm² of gate per half instead of 1,024 µm² in all. The cascode tap moved from d20 to
d23, which leaves the drain-end devices 74 mV or more above saturation at code +31 with
VREF = 0.90 V at ss_cold and ff_hot (scratch op). The standing current alone took about 20 µs
to charge the mirror's gate at ss_cold, so a start-up charge into nm (a quarter of a bias
copy, with an equal current into SUM) runs until the release. A whole bias copy let go more
slowly than SUM and left +13 to +25 mV on Vdet, and startup missed at 23.5 µs.

**Trim settling bench.** The trim_settle bench steps the code with SUM held and prints the
slowest time to 63 % of a step (0.740 µs at tt, 0.759 µs at ss_cold, 0.767 µs at ff_hot,
limit 1 µs). With trapezoidal integration the held source's current rang and read 1.53 µs at
tt and 17.99 µs at ff_hot, so the deck integrates with gear. The 0 to +1 step has a slower
tail (98 % at 4 µs), about 1.15 µs from a log-slope fit, which the 63 % figure does not show.

**Stability of the trim's local loops.** The trim_loops bench breaks each loop at a gate with
a series probe (Tian's method) in a copy of lusca_trim, in the whole chain with the op-amp's
loop closed, at codes 0 and ±31 and VREF = 0.90 and 1.00 V. With 0.8 pF across the buffer's
pass device and 0.4 pF on the V-to-I amplifier's output, the buffer had 47.9 to 52.9° and the
V-to-I loop 27.5 to 29.3°, against 55°. The V-to-I loop has 39 dB of gain, a dominant pole near
4 kHz and two poles near 0.3 and 1 MHz (its load mirror, and rt with XPi2's 2 pF of gate), so
it crossed at 0.5 MHz with 152° of lag. XCs is now about 1.6 pF and XCc about 1.8 pF, and the
worst margins are 61.3° (buffer, ff_hot) and 64.8° (V-to-I, ff_hot).

**Drift from the end trim points.** The trim bench also finds the nearest code at 1.71 V,
0 °C and at 1.89 V, 85 °C and holds each over the supply and temperature grid. Nominal parts
move less than 0.05 %FS. On 30 samples at tt the worst movement was 1.39 %FS (codes −12 and
−13) before the start-up pull-down was added; that run is now `make drift-ends-samples`,
outside CI. A part drawn with the kit's mismatch factor at 4.2 (seed 1) has −19.8, −22.0 and
−17.3 %FS of offset at tt, ss_cold and ff_hot and moves 2.38, 2.76 and 2.00 %FS. At ss_cold
its code found at 0 °C reads −0.17, +0.91 and +2.54 %FS at 0, 27 and 85 °C, about 0.0018 %FS
per °C for each %FS trimmed. A part whose code is within ±13 stays within 1.5 %FS over 0 to
85 °C. The seed's draw moves whenever a device is added to any block, so the part's offset
must be checked again after a netlist change.

**Temperature law of the unit, three attempts.** Each attempt sank a share from the master
line ya: the difference current of a pair of nfet_01v8_lvt replicas at the loop's current per
square, with one or two divider bars across their gates, a tail copied from IBT and the other
side mirrored back. Rs grew to hold the LSB. The replica's current falls 15 % from 0 to 85 °C
where the offset falls about 12 %, and the share also follows R's corner, so the span at
ff_hot with VREF = 0.90 V caps the share. Scratch runs, own point at ff_hot, VREF = 0.90 V:

| attempt | change | unit at 85 °C over 0 °C (tt) | span | result |
|---|---|---|---|---|
| 1 | Rs 14 bars, 2 bars across the pair, tail 1.5 × IBT, share about 21 % | 0.976 | 23.43 %FS | span missed |
| 2 | Rs 13 bars, 1 bar, tail 2.3 × IBT, share about 15 % | 0.981 | 23.99 %FS | span missed |
| 3 | Rs 12 bars, 1 bar, tail 1.4 × IBT, share about 9 % | 0.989 | 24.41 %FS | held, drift cut by about 9 % only |
| kept | no share | 1.000 | 24.51 %FS | every row met |

The drift after trim follows the gap between the offset's law (0.877 from 0 to 85 °C) and the
unit's. A ±20 %FS part would need about 40 % of the unit to follow gm, which the span rows do
not allow, so the unit that follows nothing is kept and trim_drift_ends holds on samples. The
datasheet tells the host to search again after a 30 °C change where the code is beyond ±13.

**Steps at both VREF ends and on samples.** At VREF = 0.90 V the sink mirror compresses the
top positive codes by about 0.003 LSB a code, and no step fails. On samples plain
superposition missed code +31 by up to 0.30 LSB, because a mismatched sink mirror's gain
depends on its current. Negative codes add bit by bit, and each positive code is a cubic
through the origin in the current of the same magnitude, fitted to the measured positive
codes. On two samples at tt this table matched all 63 swept codes within 0.010 LSB at both
VREF ends (`make trim-superposition`).

## CI time and the model bench

**Trim codes stepped with alter.** The model bench's trim deck changed from `alterparam` and
`reset` to `alter` on the pins' sources. It did not get faster (179 s with reset, 196 to
213 CPU-s with alter at tt), because each of the 63 operating points went through dynamic gmin
stepping, so the cold operating point is the cost, not the reset.

**Nodesets on the block ports.** Nodesets on IBC, IBS, IBO, IBT, X, SUM, VOUT and IREF, set to
the cold solution, took the squarer deck's operating point from 964 to 899 Newton iterations,
still through gmin stepping. The slow nodes are inside the blocks (see "Convergence of the
whole chain").

**Transient step of the model bench.** The whole-circuit waveforms were run at tt with 1, 2
and 5 ns maximum steps. At 2 ns the means moved by at most 0.065 mV and the ripple by at most
0.25 %, at a third of the time. At 5 ns the 4 MHz square's mean moved 0.32 mV, so 2 ns is used.

**Model bench over its time.** The model bench took 1,355 to 1,475 CPU-s a corner, against
the 300 s that lets a machine four times slower finish inside sign-off's time-out, and a run
that shared its CPUs reached the time-out at ss_cold. The decks whose SUM is held apart from
the trim (squarer, poles, splitter AC, 10 µA blocks, op-amp) now leave the trim out, which is
most of the circuit's equations. The op-amp deck also leaves out the splitter and core and
holds IIN, IBS and IBC at their levels, which took its 61 points from 38 s to under a second
with R within 0.01 kΩ of the deck with every block (199.97 kΩ at tt). A first try left those
pins floating, and every point of the op-amp's sweep fell through to a transient operating
point. The whole chain's DC transfer runs at 11 points, the squarer's at 21. The trim table is measured at the bit codes and ±31 and built as
the trim bench builds its sampled tables. The equal-power waves run as a bench of their own,
model_wave, which measures its own parameters.

**A false operating point on one sample.** In the clean-clone CI run of 2026-12-25 (18:56 UTC)
one of the 120 sampled trim runs (ss_cold, VREF = 0.90 V, sample 27) failed. At code +16 at
1.71 V and 0 °C every DC method failed under KLU, ngspice fell back to a transient operating
point, and that point read Vdet = 246.5 mV where the code's neighbours put it near 62 mV. The
bench refused the point, so the run gave no figure and sign-off ended in ERROR. The same deck
converges to 62.52 mV with ngspice's default sparse solver and to 62.51 mV with
`rshunt = 1e12`. The trim bench now runs a deck again without KLU wherever an operating point
fell through to a transient, and still refuses the run if the second try fails. Run again
by hand with the same header, sample 27 now gives spans of 24.34 %FS or more, a residue of
0.174 %FS and steps of 1.002 to 1.024, every one within its row.

**The pull-down fault gave no figure.** In the same run the fault trim_pulldown was not
counted as caught: with the pull-down gone the line never released, the power post stopped
with an error, and a row with no value does not count as failed. A part that never settles is
a failed start-up, not a broken measurement, so the post now prints the run's length after VDD
crossed 90 % (51 µs, a lower bound) as settle_us, and leaves out release_mv when a code never
releases. Posted again on that fault run, it gives 51 µs at all three corners, and 15.4 µs on
the design at ss_cold.

**CI's time.** The clean-clone run took 66.8 minutes: lusca_core 12.6 (budget 10), the rows of
lusca_power 46.0 (budget 15) and its faults 7.7 (budget 3). The core_dc sweeps in
lusca_core.toml and its two layout faults took 12 minutes, where they took 9 before the trim's
start-up circuit added about 1,200 equations to every point. The trim bench's 159 runs are most
of the rows' time. The cause under both is the cold operating point of the whole chain.
