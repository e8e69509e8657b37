Design review
=============

The plan of lusca-power was reviewed before any design work and again before each later step.
Reviewers who had no part in the plan worked concrete cases through it. The first three
readings were done by hand from the kit's model files, without simulation. The later readings
simulated the design as it then stood, and each section says what was run. Each finding was
checked against the plan, and the plan was changed as stated. No limit of the specification
was eased. The last column names the row or run of this project that covers the finding. A
row name refers to ``signoff/lusca_power.toml``.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The loop at 0.2 V overdrive sits in moderate inversion, so its gain is 8 to 14 % above
       R/(8·IB), and function_typical (±10 %) reads +9 to +14 % at tt.
     - serious
     - The transfer carries the loop gain G. The splitter passes α·Iin with α² ≈ 1/G and keeps
       IB and the 10 µA pedestal.
     - function_typical at tt; core_dc prints the gain at every corner
   * - 2
     - The loop W·L window contradicted itself: 4 % loop sigma needs W·L ≥ 30 µm², while a
       35 MHz pole on node X at ff_hot needs W·L ≤ 27 µm².
     - serious
     - W·L ≤ 25 µm² with every capacitance on X counted at 85 °C. The loop and its I3 copy are
       one sigma term, and the RSS budget is 4.8 %.
     - bandwidth at every corner; offset_sigma
   * - 3
     - A 10 Mb/s NRZ with 10 ns edges carries content beyond 10 MHz, and its transitions cost
       2 to 3.8 %FS through the pre-square poles.
     - serious
     - The function pattern runs at 2 Mb/s with 20 ns edges. The bandwidth row judges the
       squarer above that.
     - function at every corner; bandwidth
   * - 4
     - At ss_cold the stack top is about 1.34 V and leaves 0.37 V for the IB feed, too little for
       cascoded copies at 0.3 V PMOS overdrive.
     - serious
     - The feed is a cascode of low-Vdsat devices. Margins of 50 mV are tabulated at ss_cold, fs
       and sf.
     - headroom table in ``doc/headroom.md`` (``make headroom``)
   * - 5
     - An uncascoded feed's VDS follows the stack top over temperature while the cancellation's
       does not, a drift term the budget lacked.
     - serious
     - Both the feed and the cancellation are cascoded, so neither drain follows the stack top.
     - trim_drift at every corner; trim_drift_samples
   * - 6
     - M1 to M3 lose about 50 mV of VDS from 27 to 85 °C while M4 and the I3 copy sit at VREF,
       which moves the zero-input output by 0.6 %FS and adds an odd square-law term.
     - serious
     - The I3 copy's drain is held at M3's VDS, and M2's drain tracks M4.
     - trim_drift; square_law
   * - 7
     - A trim unit that is a fixed ratio of IB leaves 10 % of the trimmed amount at 85 °C, because
       the mismatch offset (2·IB/Vov)·ΔVt falls with temperature. The corner-only row never sees
       it, as nominal silicon needs codes near 0.
     - serious
     - The trim unit follows a replica loop device's gm. trim_drift_samples runs the trim on 30
       mismatch samples, every sample to hold.
     - trim_drift_samples
   * - 8
     - The splitter's bias residue acts as Ioff²/(8·IB) on the offset but as Iin·Ioff/(4·IB) on
       the square law, 0.8 %FS at 50 nA.
     - minor
     - The residue is held below 30 nA at every corner.
     - square_law; offset
   * - 9
     - The output polarity and the VREF window at ss_cold (0.90 to 1.01 V) were not stated.
     - minor
     - VOUT rises with power. The op-amp has an NMOS input pair and a PMOS output device.
     - core_dc and func at ss_cold
   * - 10
     - Holding the summing node's 2f ripple to 5 mV needs an 8 MHz op-amp, over its current share.
     - minor
     - The ripple target is 15 mV, since the ripple is linear and averages out.
     - loop at ff_hot; supply_current
   * - 11
     - Where the IB feed lives was unclear, yet the layout must interdigitate it with the
       cancellation.
     - minor
     - The feed sits in lusca_core with the cancellation.
     - ``layout/lusca_core.tcl`` places the feed's units among the cancellation's in one
       common-centroid row pair; lvs of ``signoff/lusca_core.toml``

Second review
-------------

A second reading of the plan against the specification found three more cases, again without
simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 12
     - No bench checks the trim's span, steps, sign or the offset left after trimming. A trim
       whose 16-LSB unit is tied to the dump (span ±11.6 %FS), or a reversed TRIM5, passes every
       locked row.
     - serious
     - The trim bench sweeps all 63 codes at every corner and prints the span each way, the
       smallest and largest step and the offset left at the nearest code.
     - own rows trim_span_pos, trim_span_neg, trim_step_min, trim_step_max and trim_residue
       at every corner, and the same on 30 mismatch samples
   * - 13
     - With only the cancellation cascoded to a replica of the stack top, the cascode runs out of
       headroom at ff, 85 °C, where the stack top falls to about 1.19 V.
     - serious
     - Both the IB feed and the cancellation are cascoded with low-Vdsat devices, so neither
       depends on the stack top. The headroom table covers ff_hot.
     - headroom table in ``doc/headroom.md``; trim_drift
   * - 14
     - The VREF window assumed nominal R at ss_cold, where R is high. With VREF = 1.01 V and
       R 15 % high, a ±10 µA input needs VOUT = 1.585 V and clips.
     - serious
     - The full-scale DC transfer (±10 µA) is run at VREF = 0.90 V and 1.00 V at every corner,
       with the kit's high resistor at ss_cold. The published window is 0.90 to 1.00 V.
     - own rows vref_window and vref_window_square_law

Review of the layout and model plan
-----------------------------------

A reading of the plan for the drawn core and the real-number model found five more cases,
again without simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 15
     - The kit's cap_mim_m3_1 generator takes at most 30 µm a side and clamps a larger value
       with only a message. XCa drawn as one 31.5 × 31.5 µm capacitor would come out 9.3 %
       small, beyond LVS's size tolerance, so lusca_core could never pass LVS.
     - serious
     - XCa is four units of 15.75 × 15.75 µm in a 2 × 2 array with their top plates on A,
       listed as four instances in the schematic. hd2 was rerun for the units' extra edge.
     - lvs of ``signoff/lusca_core.toml``; bandwidth
   * - 16
     - The model's squarer polynomial came from a sweep against IIN, so it already holds α²,
       yet the plan applied α to the input again: 8.6 %FS against the 2 %FS row at 10 µA. α
       itself came from a deck that is not in the project.
     - serious
     - The polynomial is fitted against IIN and the model has no separate α. Where α is
       quoted, a kept bench measures it at each corner.
     - model_agreement at every corner (0.26 %FS at worst, ff_hot); the model bench prints
       α and G at each corner (model.alpha, model.g_loop)
   * - 17
     - Splitting M1, M3 and M5 into 2.5 µm fingers while M2 and M4 stay single 5 µm devices
       puts them in other model bins, with about 1 % less β: an odd square-law term of up to
       0.8 %FS. M2 and M4, in separate wells, were neither common-centroid nor given dummies.
     - minor
     - Every loop device is drawn as two 2.5/5 fingers, and the schematic lists the fingers as
       drawn. M2 and M4 sit in four p-wells of one deep n-well, crossed as M2a M4a over
       M4b M2b, each p-well tapped to its own source and given end dummies tied to it.
     - square_law on the extracted core at every corner; offset; the layout fault
       ``layout_deep_nwell`` (lvs)
   * - 18
     - The model's long records swept sines up to 100 µA² of mean square, a 14.1 µA peak
       beyond the ±10 µA input range and the range of the fit.
     - minor
     - Sines stop at 10 µA peak (50 µA²), and the ±10 µA NRZ pattern reaches full scale.
     - ``make records``, recorded in ``doc/records.md``: sines of 5 to 50 µA² (at most 10 µA
       peak) and NRZ patterns of 5 to 100 µA²
   * - 19
     - Magic extracts the junction of an isolated p-well to the deep n-well as area
       capacitance only, at about a third of the kit's pw2dn model, which adds sidewall
       capacitance as well. The extracted hd2 figure then overstates the margin on X.
     - minor
     - Outside CI, hd2 runs at ff_hot with the kit's pw2dn junction capacitance added on B
       and X, from the area and perimeter measured in the GDS, and the datasheet quotes the
       lower bandwidth (14.4 MHz against 15.2 MHz).
     - ``make hd2-junction``, recorded in ``doc/datasheet.md``

Review of the drawn core, the trim and the model
------------------------------------------------

A third reading, of the drawn core with Magic's resistance extraction, of the trim over the
published conditions, of the model on fast waveforms and of the plan for the next blocks,
found eleven more cases. The figures in the failing cases come from simulations of the design
as it then stood.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 20
     - The sources of M1, M3 and M5 reached VSS through a 0.17 µm local-interconnect ring with
       one contact (about 3 kΩ), and M2's first finger reached B through about 30 squares of
       local interconnect. Extracted with capacitance only, the core passed. With resistance,
       the square-law error was 3.44 %FS at tt and 3.99 %FS at ss_cold, the zero-input offset
       −2.1 to −2.6 %FS, and Vdet at +10 µA and −10 µA differed by 8 %FS.
     - serious
     - lusca_core is extracted with resistance in both configurations. Every loop source lands
       on a metal strap by its own contact and via, each strap tied at both ends, B and X reach
       every finger on metal, and the VDD-side sources of the feed and the cancellation do
       likewise, within 0.1 mV of each other at full input.
     - square_law on the RC extraction in ``signoff/lusca_core.toml`` and every row of
       ``signoff/lusca_power.toml``; the fault ``layout_source_strap`` (square_law)
   * - 21
     - The trim's span fell below 24 %FS inside the published conditions: 23.97 %FS at tt and
       22.63 %FS at ff_hot with VREF = 0.90 V, 22.37 %FS at ff_hot's own supply and
       temperature, and 23.59 %FS on a mismatch sample at ff. The unit followed gm, and its
       tail and V0 both followed VREF, while the rows ran at one VREF, at 1.8 V and 27 °C, and
       sampled only at tt.
     - serious
     - The unit current is V0 over a resistor of R's own bars, with V0 a fixed fraction of
       VREF, so the step in Vdet is VREF times a resistor ratio and follows neither process,
       temperature nor the resistor corner. No part follows gm, and the trimmed drift on 30
       samples is 0.84 %FS. The steps are uniform within 5 % on samples.
     - own rows trim_span_pos, trim_span_neg, trim_residue and their _own twins at every
       corner at VREF = 0.90 and 1.00 V, trim_step_min and trim_step_max at 1.00 V, and
       each of them on 30 samples at tt and ss_cold; trim_drift and trim_drift_samples;
       ``make crossings``
   * - 22
     - The model read +1.33 %FS high on a 3 MHz sine of 10 µA peak and +1.34 %FS on a 5 MHz
       square of ±7.07 µA, and gave 5 to 8 times too little ripple at the modulation frequency.
       model_agreement judges DC only, where the model agreed within 0.03 %FS.
     - serious
     - Block runs at 10 µA peak found two linear causes: the splitter loses a further 2.5 to
       3.2 % of its gain above about 3 MHz, and the core's stack top lags X through a pole
       near 1.4 MHz, which gives an odd output at the modulation frequency. The model carries
       both, with parameters that the model bench measures on the blocks at each corner.
     - own rows model_waveform and model_waveform_ripple at every corner
   * - 23
     - Fitting the model's pole to the chain's hd2 bandwidth was proposed. For a pole before the
       square, the 2f output falls 3 dB at 0.644·fp, so 16.7 MHz already agrees with
       fp = 28 MHz, and a refit would close about a seventh of the gap.
     - serious
     - The pole stays a block figure (model.fp), and the cause was sought at 10 µA peak.
     - model_waveform and model_waveform_ripple at every corner
   * - 24
     - The planned configurations of the other blocks had rows blind to their own layout:
       trim_drift at the corners finds code 0, so every trim unit sits in the dump; the offset
       can't see the bias, since one IBC line feeds both the IB feed and the cancellation; the
       function row fits k from its own run, so R and C cancel. LVS does not compare resistor
       bodies.
     - serious
     - lusca_trim takes trim_drift_samples, lusca_bias and the feedback network take
       function_typical, and each configuration carries a planted layout slip that fails its
       row or LVS.
     - later work: the other blocks' layouts, listed in ``signoff/pending``
   * - 25
     - An own row for the op-amp's loop gain at Vdet = +0.5 V and VREF = 1.00 V was ill-posed:
       full scale at ss_cold is 0.554 V plus ripple, and ff_hot can't reach 0.5 V within
       ±10 µA.
     - serious
     - The gain row opamp_gain_fs takes full scale as IIN = +10 µA DC, whatever Vdet that gives
       at the corner. The loop gain over the output range is recorded.
     - opamp_gain_fs; ``make pins`` (loop gain with Vdet from −0.18 V to 0.61 V at both VREF
       ends), recorded in ``doc/datasheet.md``
   * - 26
     - A start-up search inside the power-up window would take 25 to 40 µs against the locked
       20 µs startup row, and a successive search ends up to one LSB past its threshold plus
       the comparator's offset.
     - serious
     - The search is a mode enabled after power-up with the input quiet, with its own time
       row, ending on the nearest code, with the comparator's offset inside the half-LSB
       budget.
     - later work: the start-up search, listed in ``signoff/pending``
   * - 27
     - The loop row sat 2.6 µm from the deep n-well ring's n-well, which covered M3 and M5
       along their length and M1 at one end only. The kit's models have no well-proximity
       effect, so no simulation shows it.
     - minor
     - Matched rows keep at least 6 µm from any n-well edge that is not common to the whole
       row.
     - ``layout/lusca_core.tcl``, read against the rule; no simulation can show it
   * - 28
     - Metal2 buses covered each PMOS mirror finger's gate by 8 to 20 %, unevenly between the
       feed and the cancellation.
     - minor
     - The gate buses run across all ten columns alike.
     - ``layout/lusca_core.tcl``, read against the rule
   * - 29
     - The datasheet's trim recipe (the code nearest −Vdet/LSB with the nominal LSB) left
       1.8 %FS at tt and 2.6 %FS at ss on the worst of 200 samples. The README lacked IIN's
       level and compliance, IREF's pin voltage, VOUT's headroom, load limits, the gain
       spread, the ripple, the lack of power-down and what to do with unused TRIM pins.
     - minor
     - The datasheet gives a search that ends on the nearest code, and the README's pin table
       carries what an integrator needs.
     - ``doc/datasheet.md``, section Offset and trim; the README's pin table, from
       ``make pins``
   * - 30
     - The drift budget predated the new trim law, and the wire-resistance budget had no
       square-law line and left out the VDD-side sources.
     - minor
     - Both budget lines were rewritten with measured figures.
     - trim_drift_samples; square_law on the RC extraction

Review of the trim as built and of the start-up search plan
-----------------------------------------------------------

A fourth reading looked at the trim as built, at CI's time and at the IP from a new user's
side, and a further reading reviewed the plan for the start-up trim search by hand. The
start-up case was run with the power bench at codes −31 and +31 at ss_cold and with a
transient of its own to 80 µs. The convergence case was counted with ngspice's ``rusage`` on
single operating points of the whole chain, and the CI case comes from a clean-clone run on a
slower machine. The other figures are hand calculations. Findings 34, 36, 41, 42 and 44
concern the start-up search, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 31
     - A trimmed part starts late or not at all. The bank's gate line carries about 50 pF and
       only the master current V0/Rs, about 0.6 µA, pulled it down from VDD. At ss_cold code
       −31 settled in 50 µs and was −123 mV at 80 µs against −130 mV at its operating point.
       Code +31 sat at −0.3 mV for the whole 60 µs run, and the bench reported 8.9 µs, met,
       because it judged against its own last sample. Every bench ran at TRIM = 0.
     - serious
     - A start-up pull-down on the gate line. The power bench runs codes 0, +31 and −31 and
       judges each against its own operating point.
     - startup at codes 0 and ±31; the fault ``trim_pulldown``
   * - 32
     - The trim's two local loops (the buffer that copies SUM onto the divider, and the loop
       that forces V0 across Rs) had no stability evidence at any corner.
     - serious
     - The trim_loops bench breaks each loop in AC on a probed copy of the cell.
     - trim_buffer_pm, trim_vi_pm at every corner and at codes 0 and ±31
   * - 33
     - The sink mirror that carries positive codes ran from zero current at code 0, so a step
       to a positive code started it from cut-off, near 5 µs. A search trial of 8 cycles at
       1.2 MHz would end a code off.
     - serious
     - The sink mirror carries a standing current, taken back at its output by a matched copy,
       and has less gate area.
     - trim_tau at every corner
   * - 34
     - The residue budget of the search left out the steps' spread, and reached 0.62 %FS
       against its 0.6 %FS row.
     - serious
     - The comparator's offset is held to 0.25 mV on samples.
     - the start-up search, not built yet
   * - 35
     - With a unit that follows nothing, and an offset that falls about 12 % from 0 to 85 °C,
       a part trimmed by 14 %FS at 0 °C moves 1.7 %FS by 85 °C. Every drift row trimmed at
       1.8 V and 27 °C.
     - serious
     - The trim bench also trims at 1.71 V, 0 °C and at 1.89 V, 85 °C, and runs a part of
       about 20 %FS offset.
     - trim_drift_ends at every corner
   * - 36
     - The search's model had no half unit, so a correct search on the model would end one code
       off its nearest code.
     - serious
     - The model gains the half unit with the search.
     - the start-up search, not built yet
   * - 37
     - The sink mirror's drain-end devices left saturation at code +31 with VREF = 0.90 V
       (−52 mV of margin at ss_cold and ff_hot). The step rows ran at VREF = 1.00 V only.
     - serious
     - The cascode tap moved up the divider, and the step rows run at both VREF ends.
     - trim_step_min, trim_step_max at VREF = 0.90 and 1.00 V
   * - 38
     - CI took 64 minutes against the specification's 30. The trim bench's 60 sampled runs each
       solved 63 codes as cold operating points, and the trim wiring fault reran the whole
       model bench at every corner.
     - serious
     - The steps on samples come from 11 codes by superposition with check codes at the
       carries, and the trim wiring fault aims at the short model_trim bench.
     - CI's printed time by part and bench; ``make trim-superposition``
   * - 39
     - The loop sources reach VSS through 46 to 47 Ω each, a spread of 0.143 mV at full input
       against the 0.1 mV budget.
     - minor
     - The budget is restated from the measured figure.
     - square_law on the RC extraction
   * - 40
     - The documents disagreed with each other and with the runs (three drift figures, two LSB
       definitions, four bandwidth figures), the review's header said that no simulation was
       done, and the datasheet had no pin table and no limit on IIN's mean or source
       capacitance.
     - minor
     - One figure per quantity, each naming its run, one LSB definition, and the front end's
       limits from runs.
     - the README and ``doc/datasheet.md``, read against the sign-off run
   * - 41
     - A half unit steered through the sign switch would lower Vdet at code 0 and at every
       negative code, and every part with a positive offset would end one code high.
     - serious
     - The half unit gets its own switch pair into the sink mirror's input or the dump.
     - the start-up search, not built yet
   * - 42
     - The comparator's offset row cannot be met by matching at the planned area.
     - serious
     - The comparator stores its offset on capacitors.
     - the start-up search, not built yet
   * - 43
     - A release of the start-up pull-down on the V-to-I loop's own settling would come while
       the gate line is still high, because the follower carries V0/Rs from the line's charge
       too.
     - serious
     - The release senses the gate line itself and latches until the next power-up.
     - startup at codes ±31, which prints the line's distance from its operating point at the
       release; the fault ``trim_pulldown``
   * - 44
     - A search started on CAL's edge either never starts after a reset with CAL held high or
       decides its first trial inside the start-up.
     - serious
     - The search starts from CAL's level after a 32-cycle hold.
     - the start-up search, not built yet
   * - 45
     - The rows' 15-minute budget did not close at about 1.7 s a cold operating point.
     - serious
     - CI prints each bench's time, and the budget is kept per bench.
     - CI's printed time by bench
   * - 46
     - On a slower machine the model bench ran past sign-off's 30-minute time-out. Nine DC
       points of the whole chain took 4,670 Newton iterations, and every point fell to gmin
       stepping.
     - serious
     - Every operating point starts cold under the sign-off's ngspice set-up. The iteration
       counts per block and per point are recorded in ``doc/design-notes.md``, and each command
       bench is held to 5 CPU-minutes a corner.
     - CI's printed CPU time per bench

Review of the op-amp at full scale
----------------------------------

A later reading ran the whole chain's loop at full scale at ss, 1.71 V, 85 °C with the high
resistor, a crossing that the sign-off corners do not reach.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 47
     - At full scale with VREF = 1.00 V the 48/1 output device left saturation, and the loop
       gain fell to 55.9 dB at ss, 1.71 V, 85 °C.
     - serious
     - Output device 192/1, mirror 32/2, nulling resistor 11.7 kΩ.
     - opamp_gain_fs; ``make pins``
