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
     - headroom table in ``cells/lusca_core.spice`` (``make headroom``)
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
     - headroom table in ``cells/lusca_core.spice``; trim_drift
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
     - No gain row is added. The loop gain over the output range is recorded, and vref_window
       holds the summing-node error that the gain serves.
     - vref_window; ``make pins`` (loop gain with Vdet from −0.15 V to 0.58 V at both VREF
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
