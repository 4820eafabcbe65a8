Design review
=============

The plan was reviewed before any design work, from the specification and the plan alone, and
the first transistor-level cut was reviewed again once it worked. Each row below is a case shown
to fail, the fix that went into the plan or the design, and the run that now covers it. Rows 1
to 7 come from the review of the plan, rows 8 to 14 from the review of the first cut. A second
reading of the plan against the specification found that the trip and fall rows must run on
the extracted layout, which row 14 now carries. Rows 15 to 19 come from the review of a change
to the benches, which simulates the deglitch counter as event-driven logic (d_cosim on the RTL,
with kit cells at its pins) in the step bench, the 100 us ramps and the fall bench to save
simulation time. Rows 20 to 28 come from a review of the drawn blocks, the benches, the model and
the documents as landed in commit 830830f, and rows 29 to 33 from a review of the revised plan
(clock watchdog, selectable threshold, the core's floorplan and the model's block terms). Rows 34
and 35 come from the first full sign-offs on the core extracted as one cell.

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
     - The ``[[fault]]`` entry with ``tests/faults/cap_units_27.patch`` in
       ``signoff/baftrip.toml``. In the faults check of the CI run of bf47e77 the model's lowest
       release fell to 1.031 to 1.037 V at the three corners, which fails
       ``model_ramp_release``.
   * - 2
     - The layout fault was aimed at LVS, but ``baftrip.toml`` is of kind models and runs no DRC,
       LVS or extraction, so the drawn blocks would never be judged.
     - high
     - Each drawn block (divider, preamplifier, latch) gets its own configuration of kind analog
       with one row on that block alone. The layout fault lives in ``signoff/divider.toml``.
     - ``signoff/divider.toml``, ``signoff/preamp.toml`` and ``signoff/latch.toml``, each with
       DRC, LVS, extraction and its own row; the layout fault fails LVS in
       ``signoff/divider.toml``.
   * - 3
     - At the planned cost per clock the first bench plan needed about 250 CPU minutes, more than
       30 minutes on 8 cores allow.
     - high
     - The trip ramp spans 1.105 V to 1.055 V and every run stops at its event (first low
       decision, BOR edge). Costs are measured and the budget rechecked in the README.
     - The CPU table that CI prints for every sign-off run beside a reference trip run
       (``scripts/cpu_summary.py``), and rows 8 and 16.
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
     - ``model_agreement``. The systematic term from a run of the core was later found to make
       the row blind to a model error and was replaced by block terms (row 25).
   * - 7
     - Off VREF switches leak at the fast corner and 85 C. Through the 10 kohm source this droops
       VREF by up to 0.6 mV, which nothing in the budget carried.
     - low
     - The budget carries 0.5 mV for it. The VREF NMOS is 0.5 um long for drive at 0.90 V and
       leaks about 30 nA at ff and 85 C, which is the same in both phases and shifts the trip by
       about 0.6 mV.
     - ``trip_spread`` at ff_hot, and the model's leakage term (43 nA, 0.93 mV of trip at
       ff_hot).
   * - 8
     - The first whole sign-off took about 300 CPU minutes, 47 minutes on 8 cores. A CI machine
       with 2 cores would need about three hours against its limit of 120 minutes.
     - high
     - The trip point is found by bisection of a held rail, six decisions a run. The step and
       supply benches start with the counter released from initial conditions, and the function
       sequence is shorter. Every run starts from an operating point in PH1 with the bias
       running, and the trip bench steps at most 5 ns. The rows, corners and sample counts are
       unchanged. A charge tolerance of 1e-15 C stalled and was dropped, and so was a 5 ns step
       in the whole-circuit benches, where one fall run stalled. The step bench, the 100 us
       ramps and the fall bench then took the counter as event-driven logic (rows 15 to 19), and
       the step bench starts with it released by its logic.
     - The user and system time of the whole ``signoff run``, which CI prints and the README
       records with its run: 129 CPU minutes in the CI run of 107d17b. Row 16 keeps the
       machine dependence open.
   * - 9
     - The fall bench took the trip point from its own 15 mV/us decisions, so a decision path
       that lags three clocks would trip 45 mV low and still read about 1.9 us.
     - medium
     - The fall bench first bisects its static trip point over six held levels with the counter
       in reset, returns the rail to 1.20 V until BOR is released, and then falls at 15 mV/us.
       The delay is timed from the crossing of that static trip point.
     - ``fall_delay`` at every corner on the extracted blocks, and a measurement test in which a
       decision three clocks late reads more than 4 us.
   * - 10
     - The function bench's 0.4 us glitch fell inside PH1 and was never sampled, so a counter
       that asserts on one low decision would pass.
     - medium
     - The glitch starts 0.25 us before a sampling instant. The measurement counts the low
       decisions inside it, and anything but exactly one is an error, as is BOR asserting.
     - ``function_tt`` and ``function``, and measurement tests with a glitch that is never seen
       and with a counter that asserts on a single low decision.
   * - 11
     - If CLK stops, the counter gets no PH1 edge and BOR holds its last state however low the
       rail falls. BIAS_OK does not help, because it is sampled on the same edges.
     - medium
     - Closed by row 28: a clock watchdog asserts BOR through the counter's asynchronous clear
       when CLK stops high, low or near half the rail.
     - ``clock_loss_assert`` and ``clock_loss_release`` at every corner, and the watchdog's own
       rows.
   * - 12
     - The step bench applied the step at a strobe, but a step that starts up to about 90 ns
       earlier is still weighed high and asserts later.
     - low
     - A sweep of the step's start over one clock at ss_cold without mismatch
       (``make step-phase``) found the worst phase, and the step bench uses it.
     - ``step_assert`` (40 samples, ss_cold), and the sweep recorded in
       ``doc/notes/step-phase.md``.
   * - 13
     - CLK and RST_N swung to 1.2 V while the rail sat as low as 0.90 V, over-driving the input
       buffer.
     - low
     - Every bench drives CLK and RST_N from shapes scaled by the monitored rail, through 1 kohm
       with 1 ns edges.
     - Every whole-circuit bench and the trip bench (``bench/stimulus.inc``).
   * - 14
     - A coupling of 1 fF from a top plate to a net that moves with the rail between PH1 and PH2
       moves the trip by about 3 mV, while LVS stays clean and the schematic still trips at
       1.080 V. An 8 fF coupling to each side's own Ca bottom plate would move it to 1.056 V.
     - high
     - The top plates run on TopMetal1 over their own rows, with no coupling to any clock line,
       VDD or VREF in the extraction, and with equal couplings to every bottom-plate net on both
       sides. Alternating rows and four bottom-plate lines under every column keep Cb/Ca at
       2.1600 and 2.1604 after extraction. The trip and fall rows simulate the extracted
       divider, preamplifier and latch.
     - ``trip_spread`` and ``fall_delay`` on the extracted blocks, and ``divider_zero`` in
       ``signoff/divider.toml`` (extracted zero within 0.13 mV of the schematic's).
   * - 15
     - Before the logic first runs, d_cosim drives its output 0, so with the counter's BOR as
       that output BOR started low at the operating point and rose 0.6 ns later. The ramp
       measurement then refused every run ("BOR did not start asserted"), and the ramp row
       would have had no figure at any corner.
     - high
     - The logic's output is BOR inverted (released), so a 0 before the logic runs asserts BOR.
       A released start holds the BOR driver's input for the operating point and the first
       nanosecond, until the logic drives it.
     - ``step_assert`` (40 samples, ss_cold), ``fall_delay`` and the clock-loss rows, which run
       the event-driven counter.
   * - 16
     - The sign-off's CPU time depends on the machine by a factor of about 2.4 (364 CPU minutes
       on the machine of the CI run of 2c78c90, 183 for the same work on a later one), so a
       change that meets 150 on one machine can miss it on another.
     - high
     - Open. The budget is judged on the CI run as the plan says. CI now prints the CPU time of
       one reference trip run at typical beside every sign-off run, so the figure of one
       machine can be scaled to another's, and the simulation-budget note records the ratio.
       With the core extracted as one cell the budget is missed on this machine too: the make
       signoff runs of 14dc40a and d7c9cbb took 173.6 and 189.4 CPU minutes beside reference
       trip runs of 26.4 and 29.6 CPU s, and the CI run of 72d9344 157.8 beside 26.1 s. A
       truncation factor of 20 brought it to 131.8 but stalled 2 of 120 trip runs, the fourth
       recorded attempt. The item is listed in ``signoff/pending``.
     - The CPU table that CI prints (``scripts/cpu_summary.py``) and the simulation-budget
       note.
   * - 17
     - d_cosim drives an unknown logic state as 0. With the counter never reset, BOR read as
       released and the released-start step still passed, the unsafe direction.
     - medium
     - The wrapper's output is 1 only when the counter's BOR is exactly 0, so an unknown state
       asserts BOR.
     - ``step_assert``, whose measurement requires BOR low from the start.
   * - 18
     - ngspice lowers the case of the d_cosim path. In a clone whose path has a capital the
       logic did not load, ngspice only warned, and step and fall failed as if the design were
       at fault.
     - medium
     - ``make cosim`` stops with an error on such a path, and the measurement fails any run whose
       log shows that the logic did not load.
     - ``tests/test_measure.py`` (two cases).
   * - 19
     - With the counter event-driven in the ramps, no run would show the counter's kit cells
       leaving reset from 0.90 V, yet the ramp row is the one the specification words on
       transistors.
     - low
     - The 10 us and, since row 23, the 100 us ramps run the counter as the kit's transistors at
       every corner. The function and supply benches do too.
     - ``ramp_release`` (both ramps), ``function`` and ``supply_current``.
   * - 20
     - The trip and fall rows run on the divider, preamplifier and latch extracted one by one and
       joined by ideal nodes in ``bor_core``. The top plates leave the divider 90 um apart and
       enter the preamplifier 14 um apart beside PH1E, PH1EB and NBIAS, and STROBE's pin sits
       0.49 um from the latch inputs. No extraction sees that wiring, although 10 um of
       unbalanced route beside a clock uses most of a 2 mV allowance.
     - high
     - The core is drawn as one cell (``layout/bor_core.py``), with XP and XN leaving the array
       as a mirrored pair over a VSS shield, the clocks entering the divider from the far side
       of its switches and STROBE entering the latch from the top. It is extracted as one cell,
       and every transistor row of ``signoff/baftrip.toml`` runs on that extraction. The top
       plates couple 0.06 fF or less to any clock line, and ``core_trip`` reads the extracted
       core's trip minus its schematic's as -0.25, -0.38 and -0.13 mV at tt, ss_cold and
       ff_hot (core layout note).
     - ``core_trip`` in ``signoff/core.toml``, and every transistor row of
       ``signoff/baftrip.toml`` on the extracted core.
   * - 21
     - The divider's zero holds only because two wiring terms of about 3.7 mV cancel (XP couples
       10.4 fF to BAP and 3.6 fF to BAN, 19.8 fF to BBP and 5.0 fF to BBN). Removing the
       cross-side terms moved the zero 3.8 mV, and 10% more of the own-side coupling 3.1 mV.
     - high
     - The bottom-plate lines run on Metal3 under a Metal4 VSS grid that fills every row and
       column gap of the plates, and the ring dummies sit at the array pitch with both plates on
       VSS. What is left is each strip's edge coupling to the bottom plates, in the bank ratio on
       both sides (XP to BAP 8.00, BBP 17.31, BAN 1.77, BBN 3.81 fF), and the extracted zero
       lies within 0.1 mV of the schematic's. ``make divider-coupling`` scales each group by
       20%. One own-bank group alone moves the zero by 4.9 mV, and both together cancel, as the
       unit array keeps them (divider layout note, commit 08986d9).
     - ``divider_zero`` and the recorded ``make divider-coupling`` run.
   * - 22
     - ``divider_zero`` passes 1.078 to 1.082 V, but the schematic already crosses at 1.0790 V at
       ff_hot, so a layout shift of +2.9 mV passes a row meant to hold it to 2 mV.
     - medium
     - ``divider_zero`` runs the extracted divider and its schematic one after the other in the
       same configuration (``baftrip/layout_shift.py``) and judges the difference against plus
       or minus 2 mV. It reads +0.09, +0.08 and +0.10 mV at tt, ss_cold and ff_hot.
     - ``divider_zero`` in ``signoff/divider.toml``.
   * - 23
     - ``ramp_release`` is worded "on transistors", but the 100 us ramps ran the counter as RTL
       through d_cosim, and the 10 us transistor ramps release only after the ramp ends, so no
       transistor run showed BOR released during a ramp. The step row ran the RTL counter too.
     - high
     - The 100 us ramps run the counter as the kit's cells from reset at every corner. The step
       row keeps the event-driven counter, because a released start of the kit-cell counter
       failed three times (released-state note) and a reset start costs about 60 CPU minutes
       more. ``make step-compare`` runs the first samples at ss_cold both ways, and the README
       and datasheet name the view behind each figure. The event-driven view lives under
       ``bench/``.
     - ``ramp_release`` (100 us ramps on kit cells, 1.1026 to 1.1030 V in the CI run of 107d17b), and the comparison recorded in
       the event-driven counter note.
   * - 24
     - The function measurement passed a waveform cut short at 21 us, before the dip, the
       assertion and the recovery, with 0 errors.
     - high
     - Every measurement requires the run to reach the last event it needs and the expected
       number of PH1 edges in each window, and lists every miss. Whole-circuit measurements
       also require CLK_OK high from the second CLK edge on.
     - ``tests/test_measure.py``: a run cut short in time for every bench's measurement, beside
       the cut-off and garbled cases.
   * - 25
     - ``model_agreement`` could not fail for a model error, because the model's systematic term
       came from the whole core held at 1.080 V, so Cb/Ca cancelled: Cb read 1% high gave the
       same trip.
     - medium
     - The model's nominal trip is built from block terms alone (the extracted Cb/Ca and its
       couplings, the leakage, and the preamplifier, latch and injection terms measured on their
       blocks) and compared with the core's bisection.
     - ``model_agreement`` (+0.15 mV at tt in the CI run of 107d17b), and pytest cases in which 1% more Cb moves the model's trip
       by 10.8 mV and 1 fF from XP to BAP moves it by about 1.5 mV.
   * - 26
     - The latch-noise term was the preamplifier's output noise over A, and the latch's own noise
       was never estimated.
     - medium
     - An estimate of the latch's input-referred noise from .noise of the latch held in
       integration, carried as its own term beside the preamplifier noise, and the noise row's
       estimate includes the compare phase.
     - The model bench at every corner and ``noise`` (0.442 to 0.511 mV in the CI run of 107d17b).
   * - 27
     - The model bench had no test of its arithmetic, and its decks were Python strings, one of
       them a third copy of the bisection loop.
     - medium
     - Known-answer tests from small recorded logs, the decks as plain ``bench/model_*.sp``
       files with ``.param`` inputs, and the bisection loop once, in ``bench/bisection.inc``.
     - ``tests/test_model.py`` and ``tests/test_model_bench.py``.
   * - 28
     - Row 11 was still open: with CLK stopped BOR keeps its last state, and the clock source
       sits on the same rail.
     - high
     - A clock watchdog (``bor_clockwatch``): two half-period timers of rhigh and cap_cmim,
       cleared from a Schmitt-shaped clock and needing no bias. Its CLK_OK clears the counter
       asynchronously like RST_N.
     - ``clock_loss_assert`` and ``clock_loss_release`` at every corner, the watchdog's own rows,
       and the planted fault ``tests/faults/watchdog_never_fires.patch``.
   * - 29
     - Timing the watchdog in whole-circuit runs at both rails and both stop states would cost 30
       to 40 CPU minutes on kit cells, and its fault would rerun it at every corner.
     - high
     - The timeout is a row on ``bor_clockwatch`` alone, a few CPU seconds a run, and the fault
       is aimed there. One whole-circuit clock-loss run a corner uses the event-driven counter
       started released.
     - The watchdog's rows, the clock-loss rows and the CPU table that CI prints.
   * - 30
     - Once the bias is drawn and the core extracted, a fault that patches a schematic alone
       simulates nothing and is no longer caught.
     - high
     - A circuit fault on a drawn block patches its layout script too, and its ``[[fault]]``
       entry rebuilds the layout (``build = "make layout"``), so the extracted core carries the
       fault and LVS still matches. The bias resistor fault shortens XR in ``bor_bias.sp`` and in
       ``layout/bor_bias.py``, the watchdog fault does the same for the timer resistor's return,
       and the 27-unit divider fault redraws the divider's CaP bank.
     - The faults check of ``signoff/baftrip.toml`` and of ``signoff/clockwatch.toml``.
   * - 31
     - At 0.90 V every decision is low, so BOR is asserted before the clock stops and a
       clock-loss run from 0.90 V shows nothing.
     - high
     - The clock-loss bench releases at 1.20 V, stops CLK, takes the rail to 0.90 V and times
       BOR from the last edge, then restores both and counts the release.
     - ``clock_loss_assert`` and ``clock_loss_release``.
   * - 32
     - At the operating point CLK is a DC level, so one timer sits charged and CLK_OK starts low,
       clearing a released start.
     - medium
     - Released-start benches (step, supply, clock loss) set both timer nodes to 0 V by ``.ic``,
       and their measurements require CLK_OK high from the start.
     - ``step_assert``, ``supply_current`` and the clock-loss rows.
   * - 33
     - Once ``signoff/baftrip.toml`` names only the core's layout, a model bench that lists the
       leaf blocks would read their schematics and go blind to the layout.
     - medium
     - The model bench lists ``bor_core`` and reads the top plates' couplings and Cb/Ca from its
       flat extraction (``baftrip/model_bench.py``), and its known-answer tests put 1 fF from XP
       to the Ca bottom plate of a flat core at about -1.5 mV of trip.
     - ``model_agreement`` and ``model_ramp_release``, and the model's tests.
   * - 34
     - The DC operating point of the extracted core is chaotic at ss_cold. In the sign-off of
       bf8bdd2, 13 of the 40 trip samples reached it only through ngspice's transient fallback
       and sample 22 found none, which lost the trip row, and the noise estimate lost its
       ss_cold figure. Where the DC solution converges it can sit on the output latch's
       metastable point (DEC at 0.37 V).
     - high
     - The core's trip, model and trip-ramp benches take their operating point from a power-up
       (``optran 0 0 0 10n 4u 0``): the rail steps on with CLK held high and the core settles
       for 4 us, so the bias starts through its start-up circuit and the latch falls into a real
       state. The noise bench does the same in PH1, keeps a DC point in PH2 with a nodeset on
       the latch and the top plates pinned through 1 kohm and 1 MH, and stops if the top plates
       sit more than 0.2 V from their PH1 levels.
     - ``trip_spread``, ``core_trip``, ``model_agreement`` and ``noise`` at ss_cold (core
       operating-point note).
   * - 35
     - Once ``signoff/baftrip.toml`` named only the core's layout, the model's noise deck ran the
       divider, preamplifier and latch alone as schematics, which carry no wiring on the
       preamplifier outputs. In offset storage their wider bandwidth held 0.32 mV on the top
       plates at ff_hot against 0.125 mV on the extracted core, and the model's noise of one
       decision read 0.75 mV against the noise row's 0.49 mV (make signoff run of 14dc40a).
     - medium
     - The model's noise deck runs the extracted core through the same probe copy as the noise
       row, and takes the noise held on the plates, the preamplifier noise, the VREF leakage and
       the AC rail gain from it. Its PH2 point is a DC solution with the top plates pinned
       through 1 kohm and 1 MH, which the 27-unit fault's core at ss_cold found where plates
       held through 1 Gohm found none; the noise row's deck does the same. The preamplifier's
       gain and offsets, the latch's offsets and noise, and td still come from those blocks
       alone as schematics (model note).
     - ``noise`` and the model's noise terms, which now agree within 0.002 mV, and the faults
       check of ``signoff/baftrip.toml`` (the 27-unit fault runs the model bench).
   * - 36
     - A capacitor behind VREF's source resistance averages the Cb banks' charge, lowering the
       trip below 1.060 V. The fall delay held for one phase only.
     - high
     - The datasheet and README forbid that capacitor and name the phase.
     - No row.
