Design review
=============

The plan of lusca-power was reviewed before any design work. Reviewers who had no part in the
plan worked concrete cases through it by hand from the kit's model files and ran no simulation.
Each finding below was checked against the plan, and the plan was changed as stated. No limit of
the specification was eased. The last column names the row or run of this project that covers
the finding. A row name refers to ``signoff/lusca_power.toml``.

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
