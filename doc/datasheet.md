# lusca-power datasheet

lusca-power converts the mean-removed monitor photocurrent of an optical link into a voltage
proportional to its mean square. The input current passes through a common-gate splitter into a
translinear loop of four nfet_01v8_lvt devices at about 0.19 V overdrive. The loop sinks
I3 + I4 = 2·IB + G·(α·Iin)²/(8·IB) from the summing node, and a cascoded two-unit PMOS mirror
returns the 2·IB pedestal. A two-stage Miller op-amp holds the summing node at VREF through
200 kΩ ∥ 5 pF, so Vdet = VOUT − VREF rises with input power, with a time constant of 1 µs.

lusca_core is drawn and extracted with its wire resistance. Unless a figure says otherwise,
it comes from the sign-off run `signoff run signoff/lusca_power.toml` (the run that
`make check` makes), in which every transistor bench simulates the core's extraction with
resistance and the other blocks from their schematics. The corners are tt, ss_cold and
ff_hot. Figures marked as the model's come from the real-number model with parameters
measured in the same way. Sign-off's own table calls these figures "on the schematic",
because the other four blocks are not drawn yet.

## Operating conditions

| quantity | value |
|---|---|
| supply VDD | 1.71 to 1.89 V |
| temperature | 0 to 85 °C |
| input IIN | ±10 µA, mean removed, positive into the pin |
| reference IREF | 5 µA into the pin |
| VREF | 0.90 to 1.00 V |
| VOUT load | 5 pF ∥ 1 MΩ in the benches, 10 pF ∥ 500 kΩ at most |
| IIN's residual mean | within about 1 µA; 1 µA adds 0.89 to 1.07 %FS at tt |
| source capacitance added on IIN | 1.1 pF at most; 1.12 pF brings the bandwidth to 10 MHz at ff_hot |

The two limits on IIN come from `make iin-mean` and `make iin-cap`, recorded with their
runs in `doc/integration.md`. The README's pin table gives each pin's level and load.

The VREF window is the range whose two ends were run at every corner, with the full-scale DC
transfer of ±10 µA (rows vref_window and vref_window_square_law, with the kit's high resistor
at ss_cold). Nothing outside it was run.

## Transfer

| quantity | value | run |
|---|---|---|
| gain | 4.926 mV/µA² at tt (ideal 5.000), 5.536 at ss_cold, 4.259 at ff_hot | core_dc of `make plots`, least-squares k over ±8 µA, extracted core |
| full scale | 0.5 V at <Iin²> = 100 µA² | |
| loop gain over the ideal square law, G | 1.083 at tt, 1.092 at ss_cold, 1.058 at ff_hot | model bench, model.g_loop = a2·8·IB/α², extracted core |
| splitter ratio α | 25 of 26 units (0.962 drawn), 0.955 at every corner | model bench, model.alpha, slope of the current into X against IIN, extracted core |
| averaging time constant | 0.997 µs at tt, 1.247 at ss_cold, 0.784 at ff_hot (nominal RC 1 µs) | model bench, model.tau_us, op-amp with its R ∥ C |

The DC transfer at the three corners is below. The gain follows R, so it moves with the
resistor corner, and the rows judge the absolute gain at tt only.

![DC transfer](plots/transfer.png)

*DC transfer through the whole chain, TRIM = 0, from the core_dc bench at tt, ss_cold and
ff_hot (core extracted with resistance, `make plots`).*

## Bandwidth

The squarer's second-harmonic output falls 3 dB at 16.53 MHz at tt, 17.46 MHz at ss_cold and
15.11 MHz at ff_hot for a 5 µA-peak sine, on the core extracted with resistance, in the
clean-clone CI run of 2026-12-26 (05:47 UTC).

Magic extracts the junction of the isolated p-wells to the deep n-well as area capacitance
only. `make hd2-junction` adds the kit's pw2dn junction on B and on X, with the area and
perimeter of their p-wells measured in the GDS (two wells each, 101.8 µm² and 63.4 µm in all).
A small bench (benches/pw2dn.sp) takes the junction's capacitance from the kit's model at
ff_hot and 1.0 V of reverse bias, less than the 1.2 V or more that B and X see there:
220.7 aF/µm² and 233.9 aF/µm, so 37.3 fF on each net. That capacitance goes on B and on X as
a capacitor to VDD, and hd2 at ff_hot then gives 14.3 MHz on the core extracted with
resistance (run of 2026-12-25 05:22 UTC). That lower figure is the one to design against, and
it is still above the 10 MHz limit. The capacitor stands in for the kit's diode because the
diode instanced in the core stops ngspice (see doc/design-notes.md).

![Second harmonic](plots/hd2.png)

*2f current from lusca_core into the summing node against input frequency, from the hd2 bench
(core extracted with resistance, `make plots`).*

## Function

The function bench applies zero input, ±7.07 µA DC, a 10 µA-peak sine at 1 MHz and a PRBS-7
NRZ pattern of ±7.07 µA at 2 Mb/s with 20 ns edges. At tt the sine reads 2.1 % below the ideal
0.25 V, and the sine and the NRZ pattern track the DC square law within 0.48 %FS at every
corner.

![Function pattern](plots/function.png)

*Input pattern and Vdet at tt, with each window's mean in red, from the func bench (core
extracted with resistance, `make plots`).*

## Offset and trim

Before trim, the zero-input offset at VREF = 0.95 V is within 0.077 %FS of zero at every
corner. Its mismatch sigma over the 50 samples of the sign-off run at tt is 5.35 %FS.
`make offset-samples` ran the same bench on 200 samples at tt (run of 2026-12-25 06:47 UTC):
sigma 4.63 %FS, mean +0.02 %FS, and the samples lie between −11.6 and +11.0 %FS, inside the
trim span. Its first 50 samples are the sign-off run's, so the 50-sample figure is the larger
of two estimates of one sigma. The mismatch draw of each sample goes to the devices in netlist
order, and the new trim added devices, so the same seeds now draw another set of samples than
the 4.65 %FS of the earlier 50.

The trim is sign-magnitude on TRIM5..TRIM0, with TRIM5 = 1 raising Vdet and codes from −31 to
+31. Its unit current is V0/Rs, where V0 is 7/27 of a buffered copy of the summing node (held
at VREF) and Rs is 11 bars of the averaging resistor's own size. The step in Vdet is therefore
a resistor ratio times VREF, and follows neither process, temperature nor the resistor corner:

    LSB = VREF · (7/27) · (6/11) / 32 = 4.42 mV per volt of VREF

That is 0.796 %FS at VREF = 0.90 V, 0.840 %FS at 0.95 V and 0.884 %FS at 1.00 V. The rows hold
at both ends of the VREF window, at every corner, both at 1.8 V and 27 °C and at the corner's
own supply and temperature, and on 30 samples at tt and at ss_cold:

| figure | corners, both points | samples at tt and ss_cold | limit |
|---|---|---|---|
| span each way, VREF = 0.90 V | 24.34 %FS or more (ff_hot's own point) | 24.25 %FS or more | ≥ 24 %FS |
| span each way, VREF = 1.00 V | 27.04 %FS or more | 26.94 %FS or more | ≥ 24 %FS |
| step, VREF = 0.90 and 1.00 V, in units of 0.774 %FS | 1.014 to 1.135 | 0.976 to 1.194 | 0.5 to 1.5 |
| offset left at the nearest code | 0.394 %FS at most | 0.426 %FS at most | ≤ 0.45 %FS |
| drift at the code found at 1.8 V, 27 °C | 0.069 %FS at most | 0.84 %FS at most (tt) | ≤ 1.5 %FS |
| drift at the codes found at 1.71 V, 0 °C and 1.89 V, 85 °C | 0.051 %FS at most | 1.39 %FS at most (tt, outside CI, before the start-up circuit) | ≤ 1.5 %FS |
| time constant of the answer to a code step | 0.767 µs at most | not run | ≤ 1 µs |

These come from the clean-clone CI run of 2026-12-26 (05:47 UTC), in which every one of the 120
sampled window runs gave figures. The step rows count in a fixed unit of 0.774 %FS (3.87 mV),
so a step of 1.135 at VREF = 1.00 V is one LSB of the formula above (0.884 %FS). The sampled
runs take their steps from 17 codes: the negative codes add bit by bit, and each positive code
is a cubic fit through the sink mirror, checked against all 63 codes by
`make trim-superposition` (within 0.010 LSB on two samples at tt).

The unit follows nothing over temperature, while the offset that it cancels falls about 12 %
from 0 to 85 °C, so the drift after trim grows with the code. A part with about 20 %FS of
offset (seed 1 at four times the kit's mismatch) drifts 2.0 to 2.8 %FS from its end trim
points. A part whose code is within ±13 stays within 1.5 %FS over 0 to 85 °C. If your host
trims at start-up and the code is beyond ±13, search again after the temperature has moved
30 °C from the last search.

To trim a part, hold the input quiet (IIN = 0) and search for the nearest code. Each reading
is Vdet after at least 10 µs at the code. The trim answers a code step within 0.77 µs and the
average within 1.25 µs at ss_cold, so 10 µs leaves the reading settled:

1. Set TRIM = 000000 and read Vdet0.
2. Apply the code c nearest −Vdet0/LSB, with the LSB above for your VREF, limited to ±31.
3. Read Vdet. While it is above zero, step the code down by one and read again, and while it
   is below zero, step it up, until Vdet changes sign.
4. Of the two codes on either side of the sign change, keep the one with the smaller |Vdet|.

Vdet rises with the code at every step (steps of 1.09 to 1.19 nominal LSB on the samples), so
step 4 ends on the nearest code, and what is left is at most half a step. The trim bench
(`benches/trim.py`) runs this search. Step 2 alone is not enough, because a part's steps
differ from the formula by up to about 5 %, which over 20 codes is a whole step. With the
former trim, the code nearest −Vdet0/LSB left 1.8 to 2.6 %FS on a sample of −16.7 %FS.

## Supply

The VDD pin draws 103.4 µA at tt with zero input and TRIM = 000000. The IREF current enters
through its own pin and is not counted. There is no power-down.

At power-up a buffer pulls the trim's gate line onto a replica line, and releases, latched
until the next power-up, once two bank units deliver two thirds of their share. With VDD
rising from 0 in 10 µs and IREF present from the start, Vdet then settles within 1 %FS of its
operating point at the same code at most 15.1 µs (tt), 15.4 µs (ss_cold) and 15.9 µs (ff_hot)
after VDD crosses 90 % of its final value, the worst of codes 0, +31 and −31 (clean-clone CI
run, power bench). A faster ramp settles later. The release comes 1 to 14 mV short of the
line's operating point, the most at ff_hot. The sink mirror carries a standing current, so a
step to a positive code starts from a biased mirror.

## Op-amp loop over the output range

The locked rows judge the averaging loop at zero input, and the own row opamp_gain_fs judges
it at full scale (IIN = +10 µA DC) at both ends of the VREF window, into 5 pF ∥ 1 MΩ and into
10 pF ∥ 500 kΩ. In the clean-clone CI run that gain is 76.3 dB or more, lowest at ss_cold with
VREF = 1.00 V into 10 pF ∥ 500 kΩ. `make pins` also runs the loop with Vdet set across the
output range by a test current out of the summing node, from R·(−0.75 µA) to R·2.6 µA (full
scale plus ripple), into both loads. It runs the three corners and ss at 1.71 V and 85 °C with
the high resistor and capacitor, where full scale leaves the output device the least room
(extracted core with resistance, range run of `make pins`, 2026-12-26 05:20 UTC):

| corner | VREF | Vdet range | lowest loop gain at 10 Hz | at R·2.5 µA | lowest phase margin |
|---|---|---|---|---|---|
| tt | 0.90 V | −0.151 to +0.519 V | 84.7 dB | 84.8 dB | 70.6° |
| tt | 1.00 V | −0.149 to +0.521 V | 83.3 dB | 83.7 dB | 70.3° |
| ss_cold | 0.90 V | −0.169 to +0.576 V | 81.9 dB | 82.5 dB | 78.3° |
| ss_cold | 1.00 V | −0.166 to +0.578 V | 71.5 dB | 75.4 dB | 77.9° |
| ff_hot | 0.90 V | −0.134 to +0.463 V | 84.9 dB | 85.1 dB | 62.7° |
| ff_hot | 1.00 V | −0.133 to +0.464 V | 84.6 dB | 84.7 dB | 62.4° |
| ss, 1.71 V, 85 °C, resistor high | 0.90 V | −0.178 to +0.602 V | 78.6 dB | 79.8 dB | 76.5° |
| ss, 1.71 V, 85 °C, resistor high | 1.00 V | −0.174 to +0.605 V | 59.8 dB | 66.7 dB | 75.6° |

Each lowest figure is the worse of the two loads. The loop gain is lowest at the top of the
range, where the output device has the least room below VDD, and the phase margin is lowest
into 10 pF ∥ 500 kΩ. One point misses 60 dB: R·2.6 µA at ss, 1.71 V, 85 °C with VREF = 1.00 V
puts Vdet at 0.605 V, beyond that corner's full scale of 0.553 V, and gives 59.8 dB into
10 pF ∥ 500 kΩ (60.3 dB into 5 pF ∥ 1 MΩ).

The full-scale run of `make pins` (2026-12-26 05:40 UTC) takes the loop at IIN = +10 µA DC at
every supply and temperature crossing of tt, ss and ff (1.71 and 1.89 V, 0 and 85 °C) with the
high resistor and capacitor, at both VREF ends and into both loads. The loop gain is 69.8 dB or
more, lowest at ff, 1.71 V, 85 °C with VREF = 1.00 V into 10 pF ∥ 500 kΩ, where full scale is
0.570 V, and the phase margin is 79.4° or more. With 10 pF ∥ 500 kΩ at zero input the phase
margin is 63.4° at ff_hot and the loop gain 84.6 dB or more (pins run, same date).

## Layout

![lusca_core layout](plots/lusca_core_layout.png)

*lusca_core as drawn by `layout/lusca_core.tcl` (`make layout`, picture by `make layout-png`).
The PMOS mirror, its cascodes and the four MIM units of XCa are at the top; the translinear
loop, the natives and the deep n-well with the four crossed p-wells are at the bottom.*

| quantity | value |
|---|---|
| bounding box | 101.4 × 84.0 µm, 8512 µm² |
| DRC | 0 errors, KLayout deck and Magic |
| LVS | match against `cells/lusca_core.spice` |
| extraction | with wire resistance (`parasitics = "rc"`), 1,510 resistors |
| square_law on the extracted core | at most 0.80 %FS over tt, ss_cold and ff_hot |
| planted layout faults | `layout_source_strap` (no source strap) fails square_law, 3.44 and 4.01 %FS at tt and ss_cold; `layout_deep_nwell` fails LVS |

These come from `signoff run signoff/lusca_core.toml`. The five ports are labelled in the top
cell:

| port | layer | place |
|---|---|---|
| VDD | metal3 | channel between the loop and the mirror |
| VSS | metal4 | channel and left edge of the loop |
| IBC | metal2 | left edge of the mirror |
| X | metal2 | left edge of the loop |
| SUM | metal3 | channel between the loop and the mirror |

M1, M3 and M5 stand in one row, D M1 M3 M5 M5 M3 M1 D, with dummies at the ends. Every
source of the row drops by its own contact and via onto a metal2 strap under the row, and a
metal3 return ties both ends of the strap to VSS, so the six loop sources sit within 11 µV of
each other at zero input. The deep n-well's n-well ends 6.3 µm above the row. M2 and M4 sit in
four p-wells of one deep n-well, crossed as M2a M4a over M4b M2b, each p-well tapped to its
own source and reached from B or X on metal2. Every loop device is two 2.5/5 fingers. The four
PMOS mirror units (reference, IB feed and two cancellation units) are common-centroid over two
rows, each row ended by a dummy or by the bias device XPB, and their cascodes are
common-centroid in a third row with dummies at both ends. The mirror's source buses are tied
to VDD at both ends, and every metal2 bus crosses all ten columns, so each unit finger carries
the same metal over its gate. `doc/design-notes.md` has the drawing's figures before and after
the strap.

## Model

`model/lusca_power.sv` is the real-number model for system simulation. It runs in Icarus
Verilog and Verilator from one source, with a fixed step (1 ns by default) and exact
exponential updates:

    islow = IIN through one pole at fs
    ix    = (IIN − ds·(IIN − islow)) through one pole at fp
    ia    = ix through one pole at fa
    isq   = a0 + a1·ix + a2·ix² + a3·ix³ + ga·(1 − ca·ix²)·(ix − ia)
    itrim = T[code], the 63 trim currents
    τ·dVdet/dt = R·(isq + itrim) + Vos − Vdet, clipped to [Vdet,min, Vdet,max]

The splitter loses a further share ds of its gain above fs, and the core's stack top lags X
through fa, which gives the odd output at the modulation frequency. The model bench
(`benches/model.py`, the `model` bench of the sign-off run) takes every parameter from block
simulations at the corner, with the core extracted with resistance. The README's section
"Using the model" lists which block run gives which parameter. The bench writes the
parameters into its own run folder, runs the model in both simulators, and compares it with
the whole circuit on transistors at DC and on fast waveforms.

| parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| fs, ds | 3.04 MHz, 2.88 % | 3.03 MHz, 2.52 % | 3.18 MHz, 3.21 % |
| fp | 31.5 MHz | 32.9 MHz | 28.9 MHz |
| fa, ga, ca | 1.41 MHz, 0.0267, 0.00304 /µA² | 1.32 MHz, 0.0238, 0.00312 /µA² | 1.41 MHz, 0.0296, 0.00294 /µA² |
| R | 200.0 kΩ | 222.3 kΩ | 178.1 kΩ |
| τ | 0.997 µs | 1.247 µs | 0.784 µs |
| Vos | 0.055 mV | 0.048 mV | 0.063 mV |
| Vdet range | −0.941 to +0.846 V | −0.943 to +0.756 V | −0.938 to +0.936 V |
| cubic fit residual, of 2.5 µA | 0.053 % | 0.019 % | 0.234 % |
| α | 0.955 | 0.955 | 0.955 |
| G | 1.083 | 1.092 | 1.058 |

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| model_agreement, largest DC gap over ±10 µA in 2 µA steps | ≤ 2 %FS | 0.053 %FS | 0.019 %FS | 0.208 %FS |
| model_waveform, mean on a 2.5 MHz sine of 10 µA peak and a 4 MHz square of ±7.07 µA | ≤ 0.5 %FS | 0.202 %FS | 0.176 %FS | 0.316 %FS |
| model_waveform_ripple, ripple at f and 2f on a 1 MHz sine of 10 µA peak | ≤ 25 % | 10.8 % | 13.7 % | 8.1 % |
| model_simulators and model_wave_simulators, Icarus against Verilator | ≤ 0.01 %FS | 0 | 0 | 0 |
| model_trim_step_min, 63 trim currents (model_trim bench) | ≥ 0.5 LSB | 1.077 LSB | 1.076 LSB | 1.070 LSB |
| model_trim_step_max | ≤ 1.5 LSB | 1.078 LSB | 1.078 LSB | 1.072 LSB |

These rows and the parameter table come from the clean-clone CI run of 2026-12-26 (05:47 UTC). The largest DC gap sits at the ends of the input
range, where the cubic fit leaves its largest residual. The model's trim steps run at the
corner's own supply and temperature and at the bench's VREF of 0.95 V, where the LSB is
1.085 nominal LSB. The first model, with one pole and the DC polynomial alone, read 1.36 to
1.42 %FS high on the fast waveforms and gave 79 to 85 % too little ripple, and the design
notes give the cause. The planted fault `trim_unit_wiring` drains one unit of the 2-LSB
group into the 1-LSB group, and the model's smallest step then falls to about −1.08 LSB, so
model_trim_step_min fails.

The model holds only at IREF = 5 µA and at the corner's own supply and temperature, and it
leaves out start-up, noise, the supply and mismatch beyond the corner's own blocks. Use the
transistor benches for those, for the bandwidth and for the ripple of inputs above a few
megahertz.

## Records

`make records` runs the model in Verilator on 1 ms patterns with the parameters that the model
bench measures at each corner, and writes `doc/records.md`. The records are PRBS-7 NRZ
patterns at 2 Mb/s of 5 to 100 µA² of modulation power (±10 µA at full scale), 1 MHz sines of
5 to 50 µA² (10 µA peak at most, inside the input range), and every trim code at zero input.
Every figure below comes from the model, with parameters measured on the core extracted with
resistance and the other blocks' schematics, in the run of 2026-12-25 08:50 UTC.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Vdet of the full-scale NRZ (98.3 µA² applied) | 481.0 mV | 539.9 mV | 417.3 mV |
| worst NRZ error against 5 mV/µA², untrimmed | −2.10 %FS | +9.68 %FS | −14.84 %FS |
| worst sine error against 5 mV/µA², untrimmed | −0.99 %FS | +4.99 %FS | −7.48 %FS |
| ripple, full-scale NRZ, peak-to-peak | 31.6 mV | 31.9 mV | 31.1 mV |
| ripple, 50 µA² sine, peak-to-peak | 44.6 mV | 39.6 mV | 50.1 mV |
| settling into the final envelope ± 1 %FS, NRZ | 2.60 µs | 3.98 µs | 1.97 µs |
| settling of the mean to 1 %FS of a full-scale step, τ·ln(96) | 4.55 µs | 5.69 µs | 3.58 µs |
| trim span up and down at the corner's supply and temperature, VREF = 0.95 V | 25.89 and 25.85 %FS | 25.88 and 25.84 %FS | 25.89 and 25.86 %FS |

The absolute gain follows R, so it is about 10 % high at ss_cold and 15 % low at ff_hot, as
the transistors' core_dc transfer shows (5.536 and 4.259 mV/µA²). Settling is taken against
the envelope of the last 100 µs, widened by 1 %FS on each side, because the ripple of a
modulated input is wider than ±1 %FS. The mean itself settles later than the envelope is
entered, in τ·ln(96) with τ from the model bench (`make settling`, `doc/integration.md`).

![Vdet against modulation power](plots/records_transfer.png)

*Vdet against the applied mean square for the NRZ and sine records at the three corners, with
the ideal 5 mV/µA² line (model, `make records`).*

![Settling](plots/records_settling.png)

*Vdet at tt after the full-scale NRZ and the 50 µA² sine start at 50 µs, with the final
envelope ± 1 %FS dotted (model, `make records`).*

![Trim codes](plots/records_trim.png)

*Vdet at zero input against the signed trim code at the three corners (model, `make records`).*

The same run timed the 90 µs function pattern at tt. The transistor run (`signoff sim` of the
func bench on the extracted core) took 72.4 s, and the model's run alone took 0.059 s. Counting
the model's build, 5.9 s with the run, the ratio is 12, so the model pays off on records longer
than the function pattern. These are one run's times on a shared machine. On that pattern the
model reads the sine's gain error as −1.93 % against −2.10 % on transistors, and the tracking
error as 0.46 %FS against 0.48 %FS.

## Crossings

`make crossings` ran core_dc, offset, loop, power and the trim at its own point on the core
extracted with resistance at seven crossings that the sign-off corners do not reach (run of
2026-12-26 08:28 UTC). `doc/crossings.md` lists every figure with its run. Every row is met at
every crossing but startup at ff, 1.89 V, 85 °C with the high resistor and capacitor
(ff_res_high), which `signoff/pending` lists:

| row | worst over the crossings | where |
|---|---|---|
| square_law | 1.05 %FS | ss_hot |
| offset | +0.112 %FS | ff_res_high |
| opamp_gain | 84.7 dB | sf_cold |
| opamp_pm | 76.9° | ss_res_low |
| startup | 23.6 µs, against 20 µs | ff_res_high |
| trim_residue | 0.091 %FS | ff_res_high |
| trim span | 25.65 %FS | ff_res_high |

At ff_res_high the trim's start-up pull-down releases 12.3 µs after VDD crosses 90 %, with the
gate line 16 mV short of its operating point, and code +31 settles at 23.6 µs. Code 0 settles
at 12.8 µs. The same deck with the former op-amp gave 23.7 µs, so the op-amp does not cause
it. ff_hot_low (ff, 1.71 V, 85 °C) settles at 19.8 µs.

## Open items

`signoff/pending` lists what is not built yet: the layouts of lusca_ota, lusca_split,
lusca_bias, lusca_trim and the feedback network, each with its own configuration and planted
layout slip, the start-up trim search with its logic and fault, and the power-down pin. It
also carries CI's time, which is over its aim, and the start-up time at the ff_res_high
crossing (see "Crossings"). The stretch row offset_sigma_stretch reads
5.35 %FS against 4 %FS and gates nothing.

Runs that were not made: hd2, func, the trim drift sweep and the VREF window at the
crossings, the offset bench with mismatch at a corner other than tt, and the model with
mismatch. `make pins` and the crossings were run with the present design. `make hd2-junction`,
`make offset-samples`, `make records` and `make drift-ends-samples` were run before the trim's
start-up circuit, the larger loop capacitors and the op-amp's present output stage were added,
and were not repeated. Neither were the power, settling and sink-mirror headroom checks run on
mismatch samples.
