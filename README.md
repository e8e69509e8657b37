# lusca-power

lusca-power is a modulation-power detector IP on SKY130 for the monitor-photodiode channel of an
optical transceiver. It squares the mean-removed photocurrent (up to ±10 µA) in a MOS translinear
loop whose devices all stay in saturation, and a two-stage Miller op-amp averages the square into
a voltage. The output Vdet = VOUT − VREF rises with input power and reaches 0.5 V full scale (FS)
at a mean-square input of 100 µA².

## Block diagram

    IREF 5 µA ──► lusca_bias ──► bias currents to every block

    IIN ──► lusca_split ──α·Iin──► lusca_core ──I3+I4−2IB──┐
                                                           │
    TRIM[5:0] ──► lusca_trim ──±Itrim──────────────────────┤
                                                           ▼
                                          ┌──────────────► SUM ──► lusca_ota (−) ──┬──► VOUT
                                          │                VREF ──► lusca_ota (+)  │
                                          └──── lusca_fb: R ∥ C, 200 kΩ ∥ 5 pF ◄───┘

The core's output and the trim current meet at the summing node SUM, which the op-amp holds
at VREF through the feedback network. The trim's unit current is V0 over a bar matched to R,
with V0 taken from a buffered copy of SUM.

## Results

lusca_core, the squarer core, is drawn (`layout/lusca_core.tcl`) and extracted with its wire
resistance. Every figure below comes from one `signoff run signoff/lusca_power.toml` made by
`.ci/run` on a clean clone of this work (2026-12-26, 05:47 to 08:17 UTC, 8 cores), which
ended in `SIGNOFF PASS` for both configurations. `signoff/pending` lists the blocks and modes
not built yet, and CI's time, which was 150 minutes against the 30-minute aim (see "CI time"
below). In that run every transistor bench simulates the core's extraction with resistance and
the other blocks from their schematics, and mismatch samples draw on both. The model rows
compare the real-number model, whose parameters the same run measures on those blocks, with
the whole circuit on transistors. Worst means the worst corner of tt, ss_cold and ff_hot, or
the worst of the mismatch samples where the row has them.

| row | figure | limit | worst | where | source | status |
|---|---|---|---|---|---|---|
| square_law | square-law error, \|Iin\| ≤ 8 µA | ≤ 3 %FS | 0.80 %FS | ss_cold | extracted core | met |
| offset | zero-input offset, TRIM = 0 | ±5 %FS | +0.077 %FS | ff_hot | extracted core | met |
| offset_sigma | offset sigma, 50 samples | ≤ 6 %FS | 5.35 %FS | tt | extracted core | met |
| offset_sigma_stretch | offset sigma, stretch | ≤ 4 %FS | 5.35 %FS | tt | extracted core | missed (stretch, gates nothing) |
| trim_drift | drift at the nearest code | ≤ 1.5 %FS | 0.069 %FS | ss_cold | extracted core | met |
| trim_drift_samples | the same, 30 samples | ≤ 1.5 %FS | 0.84 %FS | tt | extracted core | met |
| bandwidth | 2nd-harmonic −3 dB frequency | ≥ 10 MHz | 15.11 MHz | ff_hot | extracted core | met |
| opamp_gain | loop gain at 10 Hz | ≥ 60 dB | 85.9 dB | ss_cold | extracted core | met |
| opamp_pm | loop phase margin | ≥ 55° | 75.2° | ff_hot | extracted core | met |
| supply_current | VDD-pin current, code 0 | ≤ 180 µA | 103.4 µA | tt | extracted core | met |
| startup | settling after a 10 µs power-up ramp, worst of codes 0, +31 and −31 | ≤ 20 µs | 15.9 µs | ff_hot | extracted core | met |
| function_typical | gain error of the 1 MHz sine | ±10 % | −2.09 % | tt | extracted core | met |
| function | sine and NRZ tracking error | ≤ 3 %FS | 0.48 %FS | ss_cold | extracted core | met |
| model_agreement | model against transistors, DC, \|Iin\| ≤ 10 µA | ≤ 2 %FS | 0.21 %FS | ff_hot | model and extracted core | met |
| trim_buffer_pm | phase margin of the trim's buffer loop, codes 0 and ±31 | ≥ 55° | 61.5° | ff_hot | extracted core | met |
| trim_vi_pm | phase margin of the trim's V-to-I loop, codes 0 and ±31 | ≥ 55° | 64.8° | ff_hot | extracted core | met |

The 200-sample run of `make offset-samples` gave an offset sigma of 4.63 %FS at tt before
the trim's start-up circuit was added. The project's own rows are met at every corner as well:

| own row | figure | limit | worst | where |
|---|---|---|---|---|
| opamp_gain_fs | loop gain at 10 Hz at full scale (IIN = +10 µA DC), VREF = 0.90 and 1.00 V, into 5 pF ∥ 1 MΩ and 10 pF ∥ 500 kΩ | ≥ 60 dB | 76.3 dB | ss_cold, 1.00 V, 10 pF ∥ 500 kΩ |
| vref_window | summing node against VREF over ±10 µA, VREF = 0.90 and 1.00 V | ≤ 2 mV | 0.064 mV | ff_hot, 1.00 V |
| vref_window_square_law | square-law error at the VREF ends | ≤ 3 %FS | 1.19 %FS | ss_cold, 0.90 V |
| trim_span_* | span each way at 1.8 V 27 °C and at the corner's own point, VREF = 0.90 and 1.00 V | ≥ 24 %FS | 24.34 %FS, 24.25 %FS on 120 sampled runs | ff_hot own point, 0.90 V |
| trim_step_* | steps between adjacent codes, VREF = 0.90 and 1.00 V, in units of 0.774 %FS | 0.5 to 1.5 | 1.014 to 1.135, 0.976 to 1.194 on samples | all |
| trim_residue* | offset left at the nearest code | ≤ 0.45 %FS | 0.394 %FS, 0.426 %FS on samples | ss_cold |
| trim_drift_ends | drift at the codes found at 1.71 V, 0 °C and 1.89 V, 85 °C | ≤ 1.5 %FS | 0.051 %FS | ss_cold |
| trim_tau | time constant of the trim's answer to a code step | ≤ 1 µs | 0.767 µs | ff_hot |
| model_waveform | model against transistors, mean on a 2.5 MHz sine and a 4 MHz square | ≤ 0.5 %FS | 0.32 %FS | ff_hot |
| model_waveform_ripple | model against transistors, ripple at f and 2f of a 1 MHz sine | ≤ 25 % | 13.7 % | ss_cold |
| model_trim_step_* | steps of the 63 measured trim currents | 0.5 to 1.5 LSB | 1.070 to 1.078 | all |
| model_simulators, model_wave_simulators | Icarus against Verilator | ≤ 0.01 %FS | 0 | all |

trim_drift_ends on 30 samples runs outside CI (`make drift-ends-samples`). Its last run, made
before the start-up circuit was added, gave 1.39 %FS at worst. A part with about 20 %FS of
offset drifts 2.0 to 2.8 %FS from its end trim points, so a host that trims at start-up must
search again after a 30 °C change when the code is beyond ±13 (see the datasheet).

`signoff run signoff/lusca_core.toml` judges the drawn core alone and ended in `SIGNOFF PASS`
in the same CI run: zero DRC errors in the KLayout deck and in Magic, an LVS match, and a
square-law error of at most 0.80 %FS on the core extracted with resistance at every corner.
Its planted faults are caught: `layout_source_strap`, which leaves out the loop's source
strap, fails square_law, and `layout_deep_nwell` fails LVS. The core's bounding box is
101.4 × 84.0 µm (8512 µm², the run's figure lusca_core.area_um2).

**CI time.** Every operating point of the whole chain starts cold under the sign-off's
ngspice set-up and needs about 1,200 to 2,100 Newton iterations through gmin stepping, so
CI is over its aim. In the clean-clone run above it took 150 minutes: lusca_core 31.9
(budget 10), the rows of lusca_power 103.2 (budget 15) and its faults 14.0 (budget 3), most
of it the trim bench's 159 runs. The command benches took more than 5 CPU-minutes a corner on
this machine (model 475 to 551 s, model_wave 373 to 378 s, model_trim 497 to 510 s, trim runs
up to 622 s). Every bench took about twice as long as in the run before, on another machine,
and the op-amp of this revision is not the cause: the power bench at tt took 273 s here and
266 s with the former op-amp, and one operating point of the loop bench took 1,533 Newton
iterations against 1,674. `signoff/pending` carries CI's time as an open item.

Runs outside CI are recorded in `doc/datasheet.md`, `doc/crossings.md` and
`doc/integration.md`. `make pins` and `make crossings` were run with this revision. At one
crossing, ff at 1.89 V and 85 °C with the high resistor, the start-up takes 23.6 µs against
the 20 µs row, and `signoff/pending` lists it. The other runs were made before the trim's
start-up circuit, the loop capacitors and the op-amp's present output stage were added, and
were not repeated.
`make pins` gives the pin levels in the table below and the loop gain over the output range.

## Using it

You need the tools of the machine image: ngspice 45, Magic 8.3, Icarus Verilog 13 and
Verilator 5 (for the model), the SKY130A PDK under `$PDK_ROOT`, Python 3 with NumPy,
Matplotlib and pytest, KLayout's Python module (for the layout picture only), and `signoff`, the sign-off command, which is a required tool.
Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means
that everything that failed is on the list of open items, `signoff/pending`.

| command | what it does |
|---|---|
| `make sim` | draws the core, runs the whole circuit at tt with the function pattern on its extraction, and prints the detected against the applied mean square |
| `make check` | draws the core, runs the tests of the measurement scripts and `signoff run` on every configuration in `signoff/` |
| `make test` | runs the tests of the measurement scripts, the model and the netlist writer (pytest) |
| `make layout` | draws lusca_core in batch Magic into `build/layout/lusca_core.gds` |
| `make layout-png` | draws `doc/plots/lusca_core_layout.png` from that GDS |
| `make pattern` | writes the function bench's input pattern again |
| `make headroom` | prints VDS − Vdsat of the core and splitter at ss_cold, fs_cold, sf_cold and ff_hot |
| `make plots` | reruns the benches behind the datasheet plots and draws them |
| `make crossings` | runs five benches (core_dc, offset, loop, power and the trim at the crossing's own supply and temperature) at the seven crossings on the extracted core and writes `doc/crossings.md` from sign-off's table of that run (outside CI) |
| `make hd2-junction` | runs hd2 at ff_hot with the kit's pw2dn junction capacitance added on the core's isolated p-wells (outside CI) |
| `make offset-samples` | runs the offset bench on 200 mismatch samples at tt (outside CI) |
| `make pins` | runs the pin levels and the loop at the load limit, the loop gain over the output range at both VREF ends and both loads, and the loop at full scale at every supply and temperature crossing (outside CI) |
| `make records` | measures the model's parameters at every corner, runs the model on 1 ms patterns and writes `doc/records.md` and its plots (outside CI) |
| `make trim-superposition` | sweeps all 63 trim codes on mismatch samples at tt and compares them with the table that the sampled runs build from 17 codes (outside CI) |
| `make drift-ends-samples` | runs the trim's drift from the codes found at 1.71 V, 0 °C and 1.89 V, 85 °C on 30 samples at tt (outside CI) |
| `make iin-mean`, `make iin-cap`, `make settling` | the front end's limits on IIN's mean and source capacitance, and the mean's settling time, recorded in `doc/integration.md` (outside CI) |

`.ci/run` installs what the checks need and calls `make check`.

## Using the model

`model/lusca_power.sv` is a real-number SystemVerilog model of the IP for system simulation,
such as the laser-control loop. It runs in Icarus Verilog (`-g2012`) and in Verilator from one
source. Its ports follow the pins:

| port | type | function |
|---|---|---|
| IIN | real, A | input current, positive into the pin |
| VREF | real, V | output zero |
| TRIM[5:0] | logic | sign-magnitude trim code, TRIM[5] = 1 raises Vdet |
| VOUT | real, V | VREF + Vdet |

The model steps every `STEP_NS` (1 ns by default) with exact exponential updates:

    islow = IIN through one pole at fs
    ix    = (IIN − ds·(IIN − islow)) through one pole at fp
    ia    = ix through one pole at fa
    isq   = a0 + a1·ix + a2·ix² + a3·ix³ + ga·(1 − ca·ix²)·(ix − ia)
    itrim = the trim current of the code, measured at the bit codes and ±31 and built for the rest
    τ·dVdet/dt = R·(isq + itrim) + Vos − Vdet, clipped to the measured output range

The splitter passes its DC share α of the input below fs and loses a further share ds above
it, so a fast input is squared a few percent low. The polynomial is fitted against IIN, so it
already holds α. The last term of isq is the core's odd output at the modulation frequency:
the stack top A lags the swing of X with the pole fa, and the output follows the difference,
less so the further the loop is driven off balance. Every parameter is measured on the blocks
at the corner by the model bench:

| parameter | measured on | run |
|---|---|---|
| a0 to a3 | splitter and core, SUM held at 0.95 V | DC sweep of IIN over ±10 µA in 1 µA steps, cubic fit |
| fs, ds | splitter and core, SUM held | AC transfer from IIN to X at zero input, pole-zero fit up to 20 MHz |
| fp | splitter and core, SUM held | second harmonic of 5 µA sines at 1 and 15 MHz, with the splitter's loss taken out |
| fa, ga | splitter and core, SUM held | AC transfer from IIN to the core's output over the linear path, high-pass fit up to 3 MHz |
| ca | splitter and core, SUM held | fundamental of the core's output for 10 µA-peak sines at 1 and 2.5 MHz |
| R, Vos, output range, τ | bias, op-amp and its R and C, with the core and trim left out | DC sweep and AC of a test current into SUM |
| trim currents | trim into SUM held at 0.95 V | operating points of the bit codes and ±31, the other codes built as the trim bench builds its sampled tables |

To get a corner's parameters, draw the core first and then run the model bench at that corner:

    make layout
    signoff sim signoff/lusca_power.toml model --corner tt --samples 0
    # parameters: build/signoff/lusca_power.sim.model/spec/model/tt/lusca_power.params

Replace `tt` with `ss_cold` or `ff_hot` for the other corners. The bench runs one ngspice deck
at a time, and `LUSCA_MODEL_JOBS=3` lets it run three. It also compares the model with the
whole circuit on transistors. The equal-power waves run in a bench of their own, model_wave,
which measures its own parameters the same way, and the short model_trim bench measures all
63 codes of the trim block into the model's table. Their rows say how far the model can be
trusted:

| row | comparison | limit |
|---|---|---|
| model_agreement | DC transfer over ±10 µA in 2 µA steps at TRIM = 0 | 2 %FS |
| model_waveform | mean Vdet on a 2.5 MHz sine of 10 µA peak and a 4 MHz square of ±7.07 µA with 10 ns edges | 0.5 %FS |
| model_waveform_ripple | Vdet ripple at f and at 2f on a 1 MHz sine of 10 µA peak | 25 % |
| model_trim_step_min, model_trim_step_max | steps of the 63 measured trim currents (model_trim bench) | 0.5 to 1.5 LSB |
| model_simulators, model_wave_simulators | Icarus against Verilator over the DC transfer, the trim table and every wave | 0.01 %FS |

The model reads its parameters at time 0 from the file named by `+params=FILE` and stops with
`$fatal` on a missing, repeated, unknown or garbled entry.

To run the model on a pattern of your own, write a pattern file of `t_s iin_a code` lines
(seconds, amperes and the signed trim code from −31 to +31), with times rising from 0. IIN is
linear between points, and the code changes at its point. The testbench `tb` writes
`t_s vdet_v` lines every N steps:

    iverilog -g2012 -s tb -o build/tb.vvp model/lusca_power.sv model/tb_lusca_power.sv
    vvp -n build/tb.vvp +params=PARAMS +pattern=my.pattern +out=my.out +every=10

    verilator --binary --top-module tb --Mdir build/tb_obj -o tb model/lusca_power.sv model/tb_lusca_power.sv
    build/tb_obj/tb +params=PARAMS +pattern=my.pattern +out=my.out +every=10

Set another step with `-Ptb.STEP_NS=0.5` (Icarus) or `-GSTEP_NS=0.5` (Verilator). From
Python, `model/run.py` builds, runs and reads the model (`build`, `write_pattern`, `simulate`,
`hold_levels`).

The model holds only at IREF = 5 µA and at the corner's own supply and temperature, and it
starts settled. It leaves out the supply, start-up, noise and mismatch beyond the corner's own
blocks. The input pole is measured with SUM held, and the stack-top term has only its one pole while
the transistors' odd output lags further above about 10 MHz, so the model does not replace
the transistor benches for the bandwidth or for the ripple of inputs above a few megahertz.

## Ports

The benches drive every pin as the second column says, and the rows hold under those
conditions. The third column gives what the pin needs from you or gives you, from the run
that the last column names.

| pin | bench source or load | what you design with | run |
|---|---|---|---|
| VDD, VSS | ideal supply, 1.71 to 1.89 V | 103.4 µA at tt with zero input and TRIM = 000000 (104.7 µA at ff_hot in the power bench's own run). There is no power-down: the IP draws this current whenever VDD is up. | power, clean-clone CI run and the power bench at ff_hot |
| IIN | ideal current ∥ 0.5 pF | mean-removed photocurrent, ±10 µA, positive into the pin. The pin sits at 0.230 V at tt (0.230 at ss_cold, 0.250 at ff_hot) with zero input, and moves from 0.203 to 0.298 V over ±10 µA at the three corners, about 3.6 to 3.9 kΩ. Your front end must deliver its current into that range, hold its mean within about 1 µA (1 µA of mean adds 0.9 to 1.1 %FS at tt) and add at most 1.1 pF to the bench's 0.5 pF (1.12 pF brings the bandwidth to 10 MHz at ff_hot). | pins; `make iin-mean` and `make iin-cap`, `doc/integration.md` |
| IREF | ideal 5 µA from VDD, 1 pF | 5 µA into the pin. The pin sits at 0.99 V at tt, 1.045 V at ss_cold and 0.931 V at ff_hot, so your reference needs 0.66 V of room below VDD at 1.71 V. The gain goes as 1/IREF, and the model holds at 5 µA only. | pins |
| VREF | ideal source through 1 kΩ | output zero, 0.90 to 1.00 V (0.95 V in most benches). Both ends are run at every corner. The trim's LSB follows VREF. | window, trim, sign-off run |
| TRIM5..TRIM0 | 0 or VDD through 1 kΩ, 10 ns edges | static CMOS inputs with no pull-up or pull-down, so never leave one open. Tie unused pins to VSS. TRIM = 000000 is the untrimmed state, and TRIM5 = 1 raises Vdet. | trim |
| VOUT | 5 pF ∥ 1 MΩ | VREF + Vdet, see the next table | loop, pins |

| VOUT figure | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|
| gain, Vdet at +10 µA DC (100 µA²) over 100 µA² | 4.87 to 4.90 mV/µA² | 5.43 to 5.50 mV/µA² | 4.25 to 4.27 mV/µA² | pins, VREF 0.90 and 1.00 V |
| VOUT at full scale, VREF = 1.00 V | 1.490 V | 1.550 V | 1.427 V | pins |
| room below VDD at full scale, VREF = 1.00 V | 0.310 V | 0.160 V | 0.463 V | pins |
| Vdet over which the loop gain was run, R·(−0.75 µA) to R·2.6 µA (full scale plus ripple) | −0.151 to 0.521 V | −0.169 to 0.578 V | −0.134 to 0.464 V | range |
| loop gain at 10 Hz over that range, VREF = 0.90 V, both loads | 84.7 dB or more | 81.9 dB or more | 84.9 dB or more | range |
| the same, VREF = 1.00 V | 83.3 dB or more | 71.5 dB or more | 84.6 dB or more | range |
| loop gain at full scale (IIN = +10 µA DC), both VREF ends, both loads | 83.8 dB or more | 76.3 dB or more | 84.6 dB or more | loop_fs, sign-off run |
| ripple on a 1 MHz sine of 10 µA peak, at f and at 2f, peak to peak | 7.1 and 36.7 mV | 5.6 and 31.5 mV | 9.2 and 42.6 mV | model bench, transistor run, sign-off run |
| phase margin into 5 pF ∥ 1 MΩ | 83.1° | 90.4° | 75.2° | loop, sign-off run |
| phase margin into 10 pF ∥ 500 kΩ | 71.3° | 79.0° | 63.4° | pins (load limit) |

Keep the VOUT load at 10 pF ∥ 500 kΩ or lighter, the load at which the loop was run with its
phase margin above 60°. Nothing heavier was run. The absolute gain follows the resistor corner
(+10 % at ss_cold, −15 % at ff_hot on the 1 MHz sine of the func bench), so a system that needs
an absolute figure calibrates it, and the rows judge the absolute gain at tt alone. The ripple
is linear in the input and averages out in the mean. The loop gain is lowest at the top of the
range, where the output device has the least room below VDD. At full scale it stays above
69 dB at every supply and temperature crossing of tt, ss and ff with the high resistor, at
both VREF ends and into both loads (the datasheet, "Op-amp loop over the output range").

The transfer is Vdet = R·G·<(α·Iin)²>/(8·IB) + Voff + Vtrim, with R = 200 kΩ, IB = IREF = 5 µA
and α² set close to 1/G, which gives 5 mV/µA² and an averaging time constant RC of 1 µs.
The trim's LSB is VREF·(7/27)·(6/11)/32 in Vdet, 0.840 %FS at VREF = 0.95 V (0.796 %FS at
0.90 V and 0.884 %FS at 1.00 V), and the codes run from −31 to +31. The datasheet gives the
trim procedure.

## Files

| path | contents |
|---|---|
| `cells/` | one SPICE file per block and the top cell `lusca_power.spice`, hand-written except `lusca_trim.spice`, which `lusca_trim.py` writes |
| `layout/` | the Magic script that draws lusca_core |
| `benches/` | ngspice benches, the trim, trim loop and model benches, the headroom deck, the measurement scripts, and the configurations of the runs outside CI (`crossings.toml`, `pins.toml`, `range.toml`, `hd2_junction.toml`, `superposition.toml`, `drift_ends.toml`, `integration.toml`) |
| `model/` | the real-number model, its testbench, its parameter file reader and fitting, and the Python runner |
| `scripts/` | corner headers for stand-alone decks, the datasheet plots, the layout picture, the model records and the runs outside CI |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `tests/` | tests of the measurement scripts, the function pattern (`tests/cases/`) and the planted faults |
| `doc/` | datasheet, crossings, model records, the front end's limits (`integration.md`), the core's headroom table (`headroom.md`), design notes and the design review |
