# lusca-power datasheet

lusca-power converts the mean-removed monitor photocurrent of an optical link into a voltage
proportional to its mean square. The input current passes through a common-gate splitter into a
translinear loop of four nfet_01v8_lvt devices at about 0.19 V overdrive. The loop sinks
I3 + I4 = 2·IB + G·(α·Iin)²/(8·IB) from the summing node, and a cascoded two-unit PMOS mirror
returns the 2·IB pedestal. A two-stage Miller op-amp holds the summing node at VREF through
200 kΩ ∥ 5 pF, so Vdet = VOUT − VREF rises with input power, with a time constant of 1 µs.

Every figure on this page is from the schematic. No block is drawn yet.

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
| gain at tt | 5.008 mV/µA² (ideal 5.000) | core_dc, tt |
| full scale | 0.5 V at <Iin²> = 100 µA² | |
| loop gain over the ideal square law, G | 1.098 at tt, 1.108 at ss_cold, 1.066 at ff_hot | block deck of the loop with ideal injection at X, not kept in the project |
| splitter ratio α | 25 of 26 units (0.962 drawn, 0.956 measured) | the same block deck |
| averaging time constant | 1 µs | |

The DC transfer at the three corners is below. The gain follows R, so it moves with the
resistor corner, and the rows judge the absolute gain at tt only.

![DC transfer](plots/transfer.png)

*DC transfer through the whole chain, TRIM = 0, from the core_dc bench at tt, ss_cold and
ff_hot (schematic, `make plots`).*

## Bandwidth

The squarer's second-harmonic output falls 3 dB at 17.1 MHz at tt, 18.3 MHz at ss_cold and
15.4 MHz at ff_hot for a 5 µA-peak sine.

![Second harmonic](plots/hd2.png)

*2f current from lusca_core into the summing node against input frequency, from the hd2 bench
(schematic, `make plots`).*

## Function

The function bench applies zero input, ±7.07 µA DC, a 10 µA-peak sine at 1 MHz and a PRBS-7
NRZ pattern of ±7.07 µA at 2 Mb/s with 20 ns edges. At tt the sine reads 0.62 % below the ideal
0.25 V, and the sine and the NRZ pattern track the DC square law within 0.48 %FS at every
corner.

![Function pattern](plots/function.png)

*Input pattern and Vdet at tt, with each window's mean in red, from the func bench (schematic,
`make plots`).*

## Offset and trim

Before trim, the zero-input offset is within 0.06 %FS of zero at every corner, and its mismatch
sigma over 50 samples at tt is 4.90 %FS. The trim code is sign-magnitude on TRIM5..TRIM0, with
TRIM5 = 1 raising Vdet. The LSB is 0.774 %FS nominal, and the span is 24.55 to 27.2 %FS each
way over the corners. To trim a part, set TRIM = 000000, read Vdet at zero input, and apply the
code nearest −Vdet/LSB. The trim unit follows the gm of a replica loop device, so the trimmed
output moves at most 0.093 %FS over supply and temperature on 30 mismatch samples.

## Supply

The VDD pin draws 104.4 µA at tt with zero input. The IREF current enters through its own pin
and is not counted. Vdet settles within 1 %FS at most 8.8 µs after VDD crosses 90 % of its
final value.

## Open items

The real-number SystemVerilog model, the drawn and extracted core and their planted faults are
not built yet. `signoff/pending` lists them.

The sign-off corners are tt, ss_cold and ff_hot. Of the crossings that the supply and
temperature ranges allow, only the core and splitter headroom (`make headroom` at ss_cold,
fs_cold, sf_cold and ff_hot) and the trim bench (by hand at fs_cold and sf_cold, drift at most
0.039 %FS) were run. The other benches were not run at fs, sf, ss at 85 °C, ff at 1.71 V, or with
the resistor corner crossed against the process, and no 300-sample mismatch run was made.
