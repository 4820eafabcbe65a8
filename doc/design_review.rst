Design review
=============

The plan was reviewed before any design work, from the specification and the plan alone. Each
row below is a case shown to fail, the fix that went into the plan or the design, and the run
that now covers it. Rows 1 to 7 come from the first review, row 8 from a second reading of the
plan against the specification.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A planted divider slip of 26 CaP units moves the trip to 1.059 V, so the model's release on
       a 1 ms ramp stays near 1.061 V and passes ``model_ramp_release``. The fault would catch
       nothing.
     - high
     - Plant 27 CaP units instead (trip 1.039 V, model release near 1.041 V), which fails the
       row at every corner.
     - The model and its fault are not built yet. Both stand in ``signoff/pending``.
   * - 2
     - The layout fault was aimed at LVS, but ``baftrip.toml`` is of kind models and runs no DRC,
       LVS or extraction, so the drawn blocks would never be judged.
     - high
     - Each drawn block (divider, preamplifier, latch) gets its own configuration of kind analog
       with one row on that block alone. The layout fault lives in ``signoff/divider.toml``.
     - The layout is not drawn yet. The three configurations and the layout fault stand in
       ``signoff/pending``.
   * - 3
     - At the planned cost per clock the first bench plan needed about 250 CPU minutes, more than
       30 minutes on 8 cores allow.
     - high
     - The trip ramp spans 1.105 V to 1.055 V and every run stops at its event (first low
       decision, BOR edge). Costs are measured and the budget rechecked in the README.
     - Measured in CI: 3.6 CPU s a clock for the core and 8.3 for the whole circuit, 317 CPU
       minutes and 47 minutes on 8 cores. The budget does not close yet and stands in
       ``signoff/pending``.
   * - 4
     - A BIAS_OK threshold at half the bias current sits 7% under the slow-cold current, so with
       mismatch some step samples never release BOR.
     - medium
     - BIAS_OK trips at a fixed share, about 0.18, of the running bias current (0.05 uA at
       ss_cold, 0.09 uA at tt, 0.18 uA at ff_hot), far above zero and far below the running
       current at every corner, because its detector resistor is the same rhigh as the bias
       resistor.
     - ``step_assert`` (40 samples, slow and cold), ``bias_startup`` and the ramp and function rows.
   * - 5
     - Benches measured from the first clock, so a decision made before offset storage was valid,
       or a BOR still held by reset, could be read as a figure.
     - medium
     - Decisions count from the third PH1 edge after BIAS_OK rises (the second full offset
       storage). Whole-circuit benches hold 1.20 V until BOR is released and print no figure
       otherwise. The trip is the first low decision after at least five high ones.
     - ``baftrip/measure.py`` and its tests, and every bench.
   * - 6
     - A model with random terms only would sit up to 4 mV from the transistors, outside the
       3 mV of ``model_agreement``.
     - low
     - The model takes a systematic term from a run without mismatch at 1.080 V at each corner,
       and the systematic budget is 3 mV.
     - ``model_agreement``, pending with the model.
   * - 7
     - Off VREF switches leak at the fast corner and 85 C. Through the 10 kohm source this droops
       VREF by up to 0.6 mV, which nothing in the budget carried.
     - low
     - The budget carries 0.5 mV for it. The VREF NMOS is 0.5 um long for drive at 0.90 V and
       leaks about 30 nA at ff and 85 C, which is the same in both phases and shifts the trip by
       about 0.6 mV.
     - ``trip_spread`` at ff_hot.
   * - 8
     - Trip spread and fall delay are bound on the extracted layout, but the plan runs them only
       on schematics. An 8 fF coupling from each top plate to its own Ca bottom plate would move
       the trip to 1.056 V while LVS stays clean.
     - high
     - Run ``trip`` and ``fall`` with the extracted divider, preamplifier and latch in the circuit
       once they are drawn, the rest as schematic.
     - Both rows stay in ``signoff/pending`` until the extracted netlists are used.
