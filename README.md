# lusca-power

lusca-power is a modulation-power detector IP on SKY130 for the monitor-photodiode channel of an
optical transceiver. It squares the mean-removed photocurrent (up to ±10 µA) in a MOS translinear
loop whose devices all stay in saturation, and a two-stage Miller op-amp averages the square into
a voltage. The output Vdet = VOUT − VREF rises with input power and reaches 0.5 V full scale (FS)
at a mean-square input of 100 µA².

## Block diagram

    IREF 5 µA ──► lusca_bias ──► bias currents to every block
    IIN ──► lusca_split ──α·Iin──► lusca_core ──I3+I4−2IB──┐
    TRIM[5:0] ──► lusca_trim ──±Itrim (follows the loop's gm)┤
                                                  SUM ──► lusca_ota (−) ──► VOUT
                                        VREF ───────────► lusca_ota (+)
                                        R ∥ C (200 kΩ, 5 pF) from VOUT back to SUM

## Results

RESULTS_PLACEHOLDER

## Using it

You need the tools of the machine image: ngspice 45, the SKY130A PDK under `$PDK_ROOT`,
Python 3 with NumPy and pytest, and `signoff`, the sign-off command, which is a required tool.
Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means
that everything that failed is on the list of open items, `signoff/pending`.

| command | what it does |
|---|---|
| `make sim` | runs the whole circuit at tt with the function pattern and prints the detected against the applied mean square |
| `make check` | runs the tests of the measurement scripts and `signoff run` on every configuration in `signoff/` |
| `make pattern` | writes the function bench's input pattern again |

`.ci/run` installs what the checks need and calls `make check`.

## Ports

| pin | direction | function | bench source or load |
|---|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V, ground | ideal supply |
| IIN | current in | mean-removed photocurrent, ±10 µA, positive into the pin | ideal current ∥ 0.5 pF |
| IREF | current in | 5 µA sunk from the reference | ideal 5 µA from VDD, 1 pF |
| VREF | voltage in | output zero, VREF_WINDOW_PLACEHOLDER | ideal source through 1 kΩ |
| TRIM5..TRIM0 | static CMOS | sign-magnitude offset trim, TRIM5 = 1 raises Vdet | 0 or VDD through 1 kΩ |
| VOUT | voltage out | VREF + Vdet | 5 pF ∥ 1 MΩ |

The transfer is Vdet = R·G·<(α·Iin)²>/(8·IB) + Voff + Vtrim, with R = 200 kΩ, IB = IREF = 5 µA
and α² set close to 1/G, which gives 5 mV/µA² and an averaging time constant RC of 1 µs.
The trim LSB is 0.774 %FS, and the codes run from −31 to +31.

## Files

| path | contents |
|---|---|
| `cells/` | one hand-written SPICE file per block and the top cell `lusca_power.spice` |
| `benches/` | ngspice benches, the trim bench and the measurement scripts |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `tests/` | tests of the measurement scripts and the planted faults |
| `doc/` | datasheet, design notes and the design review |
