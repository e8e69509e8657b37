# lusca-power datasheet

lusca-power converts the mean-removed monitor photocurrent of an optical link into a voltage
proportional to its mean square. The input current passes through a common-gate splitter into a
translinear loop of four nfet_01v8_lvt devices at about 0.19 V overdrive. The loop sinks
I3 + I4 = 2·IB + G·(α·Iin)²/(8·IB) from the summing node, and a cascoded two-unit PMOS mirror
returns the 2·IB pedestal. A two-stage Miller op-amp holds the summing node at VREF through
200 kΩ ∥ 5 pF, so Vdet = VOUT − VREF rises with input power, with a time constant of 1 µs.

lusca_core is drawn and extracted. Unless a figure says otherwise, it comes from the sign-off
run `signoff run signoff/lusca_power.toml` (the run that `make check` makes), in which every
transistor bench simulates the extracted core with the other blocks from their schematics.
The corners are tt, ss_cold and ff_hot. Figures marked as the model's come from the
real-number model with parameters measured in the same way.

## Operating conditions

| quantity | value |
|---|---|
| supply VDD | 1.71 to 1.89 V |
| temperature | 0 to 85 °C |
| input IIN | ±10 µA, mean removed, positive into the pin |
| reference IREF | 5 µA into the pin |
| VREF | 0.90 to 1.00 V |
| VOUT load | 5 pF ∥ 1 MΩ |

The VREF window is the range whose two ends were run at every corner, with the full-scale DC
transfer of ±10 µA (rows vref_window and vref_window_square_law, with the kit's high resistor
at ss_cold). Nothing outside it was run.

## Transfer

| quantity | value | run |
|---|---|---|
| gain | 4.931 mV/µA² at tt (ideal 5.000), 5.542 at ss_cold, 4.263 at ff_hot | core_dc, extracted core |
| full scale | 0.5 V at <Iin²> = 100 µA² | |
| loop gain over the ideal square law, G | 1.084 at tt, 1.093 at ss_cold, 1.058 at ff_hot | model bench, model.g_loop = a2·8·IB/α², extracted core |
| splitter ratio α | 25 of 26 units (0.962 drawn), 0.955 at every corner | model bench, model.alpha, slope of the current into X against IIN, extracted core |
| averaging time constant | 0.997 µs at tt, 1.246 at ss_cold, 0.784 at ff_hot (nominal RC 1 µs) | model bench, model.tau_us, op-amp with its R ∥ C |

The DC transfer at the three corners is below. The gain follows R, so it moves with the
resistor corner, and the rows judge the absolute gain at tt only.

![DC transfer](plots/transfer.png)

*DC transfer through the whole chain, TRIM = 0, from the core_dc bench at tt, ss_cold and
ff_hot (extracted core, `make plots`).*

## Bandwidth

The squarer's second-harmonic output falls 3 dB at 16.7 MHz at tt, 17.6 MHz at ss_cold and
15.2 MHz at ff_hot for a 5 µA-peak sine, on the extracted core.

Magic extracts the junction of the isolated p-wells to the deep n-well as area capacitance
only. `make hd2-junction` adds the kit's pw2dn junction on B and on X, with the area and
perimeter of their p-wells measured in the GDS (two wells each, 101.8 µm² and 63.4 µm in all).
A small bench (benches/pw2dn.sp) takes the junction's capacitance from the kit's model at
ff_hot and 1.0 V of reverse bias, less than the 1.2 V or more that B and X see there:
220.7 aF/µm² and 233.9 aF/µm, so 37.3 fF on each net. That capacitance goes on B and on X as
a capacitor to VDD, and hd2 at ff_hot then gives 14.4 MHz (run of 2026-12-25). That lower
figure is the one to design against, and it is still above the 10 MHz limit. The capacitor
stands in for the kit's diode because the diode instanced in the core stops ngspice (see
doc/design-notes.md).

![Second harmonic](plots/hd2.png)

*2f current from lusca_core into the summing node against input frequency, from the hd2 bench
(extracted core, `make plots`).*

## Function

The function bench applies zero input, ±7.07 µA DC, a 10 µA-peak sine at 1 MHz and a PRBS-7
NRZ pattern of ±7.07 µA at 2 Mb/s with 20 ns edges. At tt the sine reads 2.0 % below the ideal
0.25 V, and the sine and the NRZ pattern track the DC square law within 0.48 %FS at every
corner.

![Function pattern](plots/function.png)

*Input pattern and Vdet at tt, with each window's mean in red, from the func bench (extracted
core, `make plots`).*

## Offset and trim

Before trim, the zero-input offset is within 0.084 %FS of zero at every corner, and its
mismatch sigma over 50 samples at tt is 4.65 %FS. `make offset-samples` ran the same bench on
200 samples at tt: sigma 4.56 %FS, mean −0.09 %FS, and the samples lie between −16.7 and
+9.7 %FS, inside the trim span. The trim code is sign-magnitude on TRIM5..TRIM0, with
TRIM5 = 1 raising Vdet. The LSB is 0.774 %FS nominal, and the span is 24.55 to 27.2 %FS each
way over the corners at 1.8 V and 27 °C, where the code is chosen. To trim a part, set TRIM = 000000, read Vdet at zero input, and apply the
code nearest −Vdet/LSB. The trim unit follows the gm of a replica loop device, so the trimmed
output moves at most 0.18 %FS over supply and temperature on 30 mismatch samples.

## Supply

The VDD pin draws 104.3 µA at tt with zero input. The IREF current enters through its own pin
and is not counted. Vdet settles within 1 %FS at most 8.8 µs after VDD crosses 90 % of its
final value.

## Layout

![lusca_core layout](plots/lusca_core_layout.png)

*lusca_core as drawn by `layout/lusca_core.tcl` (`make layout`, picture by `make layout-png`).
The PMOS mirror, its cascodes and the four MIM units of XCa are at the top; the translinear
loop, the natives and the deep n-well with the four crossed p-wells are at the bottom.*

| quantity | value |
|---|---|
| bounding box | 101.4 × 80.2 µm, 8128 µm² |
| DRC | 0 errors, KLayout deck and Magic |
| LVS | match against `cells/lusca_core.spice` |
| square_law on the extracted core | at most 0.78 %FS over tt, ss_cold and ff_hot |

These come from `signoff run signoff/lusca_core.toml`. The five ports are labelled in the top
cell:

| port | layer | place |
|---|---|---|
| VDD | metal3 | channel between the loop and the mirror |
| VSS | metal4 | channel and left edge of the loop |
| IBC | metal2 | left edge of the mirror |
| X | metal2 | left edge of the loop |
| SUM | metal3 | channel between the loop and the mirror |

M1, M3 and M5 stand in one row, D M1 M3 M5 M5 M3 M1 D, with dummies at the ends. M2 and M4
sit in four p-wells of one deep n-well, crossed as M2a M4a over M4b M2b, each p-well tapped to
its own source. Every loop device is two 2.5/5 fingers. The four PMOS mirror units (reference,
IB feed and two cancellation units) are common-centroid over two rows, each row ended by a
dummy or by the bias device XPB, and their cascodes are common-centroid in a third row with
dummies at both ends.

## Model

`model/lusca_power.sv` is the real-number model for system simulation. It runs in Icarus
Verilog and Verilator from one source, with a fixed step (1 ns by default) and exact
exponential updates:

    ix    = IIN through one pole at fp
    isq   = a0 + a1·ix + a2·ix² + a3·ix³
    itrim = T[code], the 63 trim currents
    τ·dVdet/dt = R·(isq + itrim) + Vos − Vdet, clipped to [Vdet,min, Vdet,max]

The model bench (`benches/model.py`, the `model` bench of the sign-off run) takes every
parameter from block simulations at the corner, with the extracted core. The splitter and the
core run with SUM held at 0.95 V by the bench (a DC sweep of IIN over ±10 µA for a0 to a3, and
sines of 5 µA peak at 1 MHz and 15 MHz for fp). The op-amp runs with its R ∥ C and a test
current in place of the core (R and Vos from a DC sweep, the output range from driving it into
both rails, τ from the −3 dB frequency), and the trim runs with SUM held for all 63 codes. The
bench writes the parameters into its own run folder, runs the model's DC transfer in both
simulators, and compares it with the whole circuit's DC transfer on transistors.

| parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| fp | 28.0 MHz | 29.4 MHz | 25.7 MHz |
| R | 200.0 kΩ | 222.3 kΩ | 178.1 kΩ |
| τ | 0.997 µs | 1.246 µs | 0.784 µs |
| Vos | 0.022 mV | 0.012 mV | 0.032 mV |
| Vdet range | −0.941 to +0.834 V | −0.942 to +0.742 V | −0.939 to +0.924 V |
| cubic fit residual, of 2.5 µA | 0.056 % | 0.029 % | 0.291 % |
| α | 0.955 | 0.955 | 0.955 |
| G | 1.084 | 1.093 | 1.058 |

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| model_agreement, largest DC gap over ±10 µA | ≤ 2 %FS | 0.056 %FS | 0.034 %FS | 0.259 %FS |
| model_simulators, Icarus against Verilator | ≤ 0.01 %FS | 0 | 0 | 0 |
| model_trim_step_min, the model's trim table | ≥ 0.5 LSB | 1.083 LSB | 1.189 LSB | 0.932 LSB |
| model_trim_step_max | ≤ 1.5 LSB | 1.088 LSB | 1.198 LSB | 0.935 LSB |

These figures come from the sign-off run `signoff run signoff/lusca_power.toml`. The largest
gap sits at the ends of the input range, where the cubic fit leaves its largest residual. The
model's trim steps differ from the trim bench's because the model bench runs at the corner's
own supply and temperature (1.71 V and 0 °C at ss_cold, 1.89 V and 85 °C at ff_hot), and the
trim bench at 1.8 V and 27 °C. The planted fault `trim_unit_wiring` drains one unit of the
2-LSB group into the 1-LSB group, and the model's smallest step then falls to −1.20 LSB at
ss_cold, so model_trim_step_min fails at every corner.

fp is the pole of the input path with SUM held by an ideal source. For a pure square the 2f
output falls 3 dB at 0.644·fp, 18.0 MHz at tt, against the 16.7 MHz that the hd2 bench
measures on the whole chain, so the model is slightly optimistic above a few MHz. The model
leaves out start-up, noise, the supply and mismatch. Use the transistor benches for those,
and for the bandwidth.

## Records

`make records` runs the model in Verilator on 1 ms patterns with the parameters that the model
bench measures at each corner, and writes `doc/records.md`. The records are PRBS-7 NRZ
patterns at 2 Mb/s of 5 to 100 µA² of modulation power (±10 µA at full scale), 1 MHz sines of
5 to 50 µA² (10 µA peak at most, inside the input range), and every trim code at zero input.
Every figure below comes from the model, with parameters measured on the extracted core and
the other blocks' schematics, in the run of 2026-12-25 02:43 UTC.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Vdet of the full-scale NRZ (98.3 µA² applied) | 483.4 mV | 542.4 mV | 419.5 mV |
| worst NRZ error against 5 mV/µA², untrimmed | −1.61 %FS | +10.19 %FS | −14.41 %FS |
| worst sine error against 5 mV/µA², untrimmed | −0.70 %FS | +5.28 %FS | −7.23 %FS |
| ripple, full-scale NRZ, peak-to-peak | 28.1 mV | 28.8 mV | 27.2 mV |
| ripple, 50 µA² sine, peak-to-peak | 40.1 mV | 36.1 mV | 44.2 mV |
| settling into the final envelope ± 1 %FS, NRZ | 3.05 µs | 3.99 µs | 2.05 µs |
| trim span up and down at the corner's supply and temperature | 26.06 and 26.01 %FS | 28.63 and 28.54 %FS | 22.41 and 22.37 %FS |

The absolute gain follows R, so it is 10 % high at ss_cold and 14 % low at ff_hot, as the
transistors' core_dc transfer shows (5.542 and 4.263 mV/µA²). Settling is taken against the
envelope of the last 100 µs, widened by 1 %FS on each side, because the ripple of a modulated
input is wider than ±1 %FS.

![Vdet against modulation power](plots/records_transfer.png)

*Vdet against the applied mean square for the NRZ and sine records at the three corners, with
the ideal 5 mV/µA² line (model, `make records`).*

![Settling](plots/records_settling.png)

*Vdet at tt after the full-scale NRZ and the 50 µA² sine start at 50 µs, with the final
envelope ± 1 %FS dotted (model, `make records`).*

![Trim codes](plots/records_trim.png)

*Vdet at zero input against the signed trim code at the three corners (model, `make records`).*

The same run timed the 90 µs function pattern at tt. The transistor run (`signoff sim` of the
func bench on the extracted core) took 11.6 s, and the model's run alone took 0.037 s, a ratio
of 312. Counting the model's build, 5.5 s with the run, the ratio is 2.1, so the model pays
off on records longer than the function pattern. These are one run's times on a shared
machine. On that pattern the model reads the sine's gain error as −1.32 % against −2.00 % on
transistors, and the tracking error as 0.23 %FS against 0.48 %FS.

## Crossings

`make crossings` ran core_dc, offset, loop, power and the trim at its point on the extracted
core at seven crossings that the sign-off corners do not reach. `doc/crossings.md` lists every
figure with its run. Every row is met at every crossing except the trim span at ss, 1.71 V,
85 °C: 23.45 %FS up and 23.40 %FS down against 24 %FS. The trim unit follows the loop's gm, so
its span in %FS falls with temperature as the mismatch offset it cancels does; at 1.8 V and
27 °C, where the code is chosen, the span is at least 24.55 %FS at every corner. The case is
listed in `signoff/pending`.

| row | worst over the crossings | where |
|---|---|---|
| square_law | 1.03 %FS | ss_hot |
| offset | −0.11 %FS | ss_hot |
| opamp_gain | 77.9 dB | sf_cold |
| opamp_pm | 73.2° | ss_res_low |
| startup | 7.6 µs | ff_res_high |
| trim_residue | 0.11 %FS | ss_hot |
| trim span | 23.40 %FS (missed) | ss_hot |

## Open items

`signoff/pending` lists two items, both outside the sign-off run and both out of reach after
analysis and three recorded attempts (doc/design-notes.md). The trim span searched at a hot
point's own supply and temperature falls short of 24 %FS: 23.40 %FS at the ss_hot crossing
and 22.37 %FS at the ff_hot corner's own point (1.89 V, 85 °C). At 1.8 V and 27 °C, where the
code is chosen and the rows judge it, the span is at least 24.55 %FS at every corner.

Runs that were not made: hd2, func, the trim drift sweep and the VREF window at the
crossings, any bench with mismatch at a corner other than tt, and the model with mismatch.
