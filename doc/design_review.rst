Design review
=============

The architecture was reviewed before any design work, by reading it against the specification and working
concrete cases through it. A second reading added cases S1 to S3. Each finding below gives the
failing case, its severity, the fix, the test or run that covers it and its status in the run named
in the README's table of results.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R1
     - EN low with CLK_CAL running: about 43 flip-flops at 50 fJ a cycle draw about 24 uA at ff, 85 C,
       which the d_cosim controller does not show.
     - high
     - The controller gates its own clock in power-down and after RDY, so only the EN synchroniser
       toggles.
     - ``ctrl_bench`` checks that the gated clock is still in power-down and after RDY (met).
       ``pd_current`` covers VDDA and the interface inverters only until the controller is
       synthesised, which stays on the pending list.
   * - R2
     - EN high before RST_N is released, or EN dropped after two cells: the search never runs again
       and cells keep code 0.
     - high
     - A codes-valid flag that only the 28th decision sets and RST_N clears. While EN is high and the
       flag is clear the search runs, or restarts from cell 1.
     - ``ctrl_bench``: power-on with EN high, RST_N during a search, EN dropped in each phase of a
       decision (met).
   * - R3
     - The EN synchroniser in the wake-up path adds up to 150 ns, so the bias wait and output settling
       no longer fit in 500 ns.
     - high
     - EN drives PD directly on both edges, VBN carries at most 1.5 pF, and the startup bench raises
       EN 1 ns after a CLK_CAL edge.
     - ``warm_wake`` on the startup bench at every corner (met, 450.2 ns).
   * - R4
     - A 25 ns low pulse on EN between CLK_CAL edges discharges the bias while RDY stays high, or
       spoils the decision in progress.
     - high
     - Any low pulse on EN sets a sticky flag asynchronously. The controller drops RDY, aborts a
       search, waits for the bias and restarts.
     - ``ctrl_bench``: pulses of 10, 30 and 70 ns in each phase of a decision and after RDY (met).
   * - R5
     - Unary and binary units of different width shift apart by 3 percent between ss and ff, about
       1 LSB on each unary cell.
     - high
     - One unit device for every source of the array. A smaller source is a series stack of units.
     - ``static_error`` at every corner, trims at mid code (met, 0.080 LSB worst).
   * - R6
     - REF_EN rising with the first decision leaves the mirror unsettled, so the MSB of cell 1 is
       always cleared.
     - high
     - REF_EN and the extra LSB rise with the bias wait and stay on through all 28 decisions. The
       bias wait is sixteen CLK_CAL cycles.
     - ``ctrl_bench`` checks REF_EN at every strobe (met). ``unary_agree`` and ``unary_inl`` on the
       startup bench at every corner with mismatch (met, 0.29 and 0.13 LSB worst).
   * - R7
     - A plain pfet_01v8 diode puts REF near 0.3 V at ss, -40 C, so the binary cascodes leave
       saturation during calibration only.
     - high
     - The mirror is pfet_01v8_lvt. Each binary cell's current into REF equals its current into OUTP
       within 0.1 percent.
     - ``ref_match`` at every corner (met, 0.039 percent worst).
   * - R8
     - A 0.4 percent mirror budget needs 11 to 55 pF of mirror gate, which cannot settle in the
       bias wait.
     - medium
     - The mirror budget is 1 percent at 3 sigma, INL is budgeted at 0.5 LSB.
     - ``inl_cal`` with the mirror ratio from its own DC bench (not built, pending).
   * - R9
     - A latch whose outputs cross low turns both NMOS switches off together, and the tail returns as
       a glitch larger than the major-carry step.
     - medium
     - The driver crossing sits at 0.6 VDDA or above.
     - ``driver_crossing`` and ``carry_settle`` at every corner (met, 0.81 VDDA and 0.69 ns worst).
   * - R10
     - The startup bench may take 10 to 25 minutes a run.
     - medium
     - Save only the nodes that figures need, budget 10 minutes a run, record the time.
     - Wall time of each bench in the README. The startup bench takes 13.5 to 17.5 minutes a run,
       over the budget, and stays on the pending list.
   * - S1
     - CMP stuck at 1 ends every search at code 15. The raw spread of the cells still passes
       ``unary_agree``, and the model runs its own search, so no row sees the 1.3 LSB INL.
     - high
     - A row on the transistor search's own result: endpoint INL at codes 0, 32 ... 224 and 255 from
       the startup bench.
     - ``unary_inl`` at every corner with mismatch (met, 0.13 LSB worst).
   * - S2
     - After a warm wake-up RDY waits for the sixteen-cycle bias wait, about 0.95 us, while
       ``t_warm_ns`` times only the output.
     - high
     - A warm wait of six CLK_CAL cycles, so RDY rises within 450 ns of EN. ``t_warm_ns`` ends at the
       later of RDY rising and the output settling.
     - ``ctrl_bench`` (RDY within 455 ns of EN, met) and ``warm_wake`` (met, 450.2 ns).
   * - S3
     - With CLK_CAL stopped through power-down, RDY stays high with the bias off and rises early at
       the next wake-up.
     - high
     - RDY is gated by EN and by the sticky flag, and the flag is cleared only after the registered
       RDY has fallen.
     - ``ctrl_bench`` with CLK_CAL stopped in power-down, restarted before and after EN (met).
