# lusca-power datasheet

lusca-power converts the mean-removed monitor photocurrent of an optical link into a voltage
proportional to its mean square. The input current passes through a common-gate splitter into a
translinear loop of four nfet_01v8_lvt devices at about 0.19 V overdrive. The loop sinks
I3 + I4 = 2·IB + G·(α·Iin)²/(8·IB) from the summing node, and a cascoded two-unit PMOS mirror
returns the 2·IB pedestal. A two-stage Miller op-amp holds the summing node at VREF through
200 kΩ ∥ 5 pF, so Vdet = VOUT − VREF rises with input power, with a time constant of 1 µs.

lusca_core is drawn and extracted. Unless a figure says otherwise, it comes from the sign-off
run `signoff run signoff/lusca_power.toml` (the run that `make check` makes), in which every
bench simulates the extracted core with the other blocks from their schematics. The corners
are tt, ss_cold and ff_hot.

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
| loop gain over the ideal square law, G | 1.098 at tt, 1.108 at ss_cold, 1.066 at ff_hot | block deck of the loop with ideal injection at X, not kept in the project, on the schematic before the loop devices were split into fingers; not rerun since |
| splitter ratio α | 25 of 26 units (0.962 drawn, 0.956 measured) | the same block deck |
| averaging time constant | 1 µs | |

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

The real-number SystemVerilog model and its planted fault are not built yet, and the trim
span at the ss_hot crossing is short. `signoff/pending` lists them.

Runs that were not made: hd2, func, the trim drift sweep and the VREF window at the
crossings, and any bench with mismatch at a corner other than tt.
