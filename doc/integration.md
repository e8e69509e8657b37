# Integrating lusca-power with the front end

The front end delivers the mean-removed photocurrent into IIN. Two of its properties reach
the detector output directly. Any mean that its own loop leaves on IIN is squared with the
signal, and its source capacitance on IIN adds to the pole ahead of the squarer. The host
also needs to know how long the output takes to settle after the modulation power changes.
This page gives the figures for all three, each from a recorded run.

Every bench condition not named here is the specification's (IIN already carries 0.5 pF,
VREF is 0.95 V, TRIM = 000000). lusca_core is its layout extracted with resistance
(`parasitics = "rc"` from build/layout/lusca_core.gds), and the other blocks are their
schematics. The runs were made on 2026-12-25, before the trim's two local loops got their
larger compensation capacitors, and were not repeated after that change.

## Mean current on IIN

A mean Im on IIN adds about k·Im² to Vdet, where k is the detector gain of 5 mV/µA², so
1 µA of mean is about 1 %FS. The offset bench's deck was run at tt with a DC current added
to IIN, and Vdet is averaged over the last 5 µs of the power-up transient as in the offset row.

| IIN mean | Vdet at zero modulation | change from zero mean |
|---|---|---|
| 0 | +0.022 %FS | |
| +1 µA | +0.911 %FS | +0.889 %FS |
| −1 µA | +1.096 %FS | +1.074 %FS |

The change is 0.98 %FS on average, as the square law predicts. The two signs differ by
0.19 %FS because the squarer also has a small term linear in its input. Keep the mean
within 1 µA if the host budgets 1 %FS for it.

You can repeat the run with `make iin-mean`, which runs

    signoff sim benches/integration.toml offset --corner tt --samples 0 --at iin_mean=1u,0,-1u

The deck is build/integration/offset_mean.sp, written from benches/offset.sp with the line
`Iin 0 iin dc 0` changed to carry `{iin_mean}`.

## Source capacitance on IIN

Capacitance added at IIN lowers the pole ahead of the squarer and therefore the
second-harmonic bandwidth. The hd2 bench was run at ff_hot, where the bandwidth is lowest,
with an ideal capacitor from IIN to VSS, which stands for the front end, added beside the
bench's 0.5 pF.

| added capacitance | bandwidth at ff_hot |
|---|---|
| 0 | 15.15 MHz |
| 1.0 pF | 10.35 MHz |
| 1.1 pF | 10.07 MHz |
| 1.2 pF | 9.68 MHz |
| 1.3 pF | 9.29 MHz |
| 1.6 pF | 8.36 MHz |
| 2.0 pF | 7.50 MHz |

Interpolated between 1.1 and 1.2 pF, the bandwidth reaches 10 MHz with 1.12 pF added, or
1.62 pF on IIN in all. The front end must therefore add at most about 1.1 pF to the bench's
0.5 pF.

You can repeat the run with `make iin-cap`, which runs

    signoff sim benches/integration.toml hd2 --corner ff_hot --samples 0 --at cin_extra=0,1p,1.3p,1.6p,2p

The steps at 1.1 and 1.2 pF were run the same way with `make iin-cap CIN_STEPS=1.1p,1.2p`.
The deck is build/integration/hd2_cap.sp, written from benches/hd2.sp with
one line, `Cin_extra iin 0 {cin_extra}`, added after the IIN source. The target returns an
error only when signoff sim fails to run, since the larger steps are expected to miss
10 MHz.

## Settling of the mean

Vdet follows the mean square of the input through the averaging pole, τ = R·C. After a
step in modulation power, the mean settles in τ·ln(96). The time constant is taken from
the model bench, which measures it on the op-amp with its R and C at each corner.

| corner | τ | τ·ln(96) |
|---|---|---|
| tt | 0.997 µs | 4.55 µs |
| ss_cold | 1.246 µs | 5.69 µs |
| ff_hot | 0.784 µs | 3.58 µs |

Allow 5.7 µs after a change in modulation power before you read Vdet. The time constants
come from `signoff sim signoff/lusca_power.toml model --corner CORNER --samples 0` at each
corner, and the settling times from `scripts/settling.py` on the three parameter files.

You can repeat it with `make settling`, which runs the model bench at the three corners
with `signoff sim signoff/lusca_power.toml model --samples 0 -j 3` and then
`scripts/settling.py` on the parameter files that the bench writes.
