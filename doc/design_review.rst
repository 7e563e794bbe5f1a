Design review
=============

The architecture was reviewed before any design work, by reading it against the specification and
working concrete cases through it. A second reading added cases S1 to S3. After the first cut landed,
its netlists and waveforms were read and the changed plan reviewed again, which added R11 to R16. D1
was found later in the runs of the drawn array, and D2 and D3 while the model and the synthesised
controller were built. The signed-off macro was reviewed against what a user meets beyond the sign-off,
which added R17 to R30. R17 to R27, R29 and R30 are closed or recorded below (R27's budget still
pending), D4 to D6 were found on the way, and R28 (the array's centroid and wiring) is open. Drawing
the calibration loop, the front end and the StrongARM, added D7 to D9. Each
finding below gives the failing case, its severity, the fix, the test or run that covers it and its
status in the run named in the README's table of results.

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
       ``pdown`` and ``power`` simulate the synthesised controller from the kit's cell netlists, so
       ``pd_current`` and ``power`` cover the whole macro (see the README).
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
     - ``warm_wake`` on the warm bench at every corner and sample, at both EN phases, and
       ``warm_wake_hot`` at ss, 85 C, 1.71 V (see R20).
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
     - ``static_error`` at every corner, trims at mid code (met, 0.102 LSB worst).
   * - R6
     - REF_EN rising with the first decision leaves the mirror unsettled, so the MSB of cell 1 is
       always cleared.
     - high
     - REF_EN and the extra LSB rise with the bias wait and stay on through all 28 decisions. The
       bias wait is sixteen CLK_CAL cycles.
     - ``ctrl_bench`` checks REF_EN at every strobe (met). ``unary_agree`` and ``unary_inl`` on the
       startup bench at every corner with mismatch (met, 0.123 and 0.088 LSB worst).
   * - R7
     - A plain pfet_01v8 diode puts REF near 0.3 V at ss, -40 C, so the binary cascodes leave
       saturation during calibration only.
     - high
     - The mirror is pfet_01v8_lvt. Each binary cell's current into REF equals its current into OUTP
       within 0.1 percent.
     - ``ref_match`` at every corner (met, 0.073 percent worst, and 0.091 percent at ss, 85 C, 1.71 V).
   * - R8
     - A 0.4 percent mirror budget needs 11 to 55 pF of mirror gate, which cannot settle in the
       bias wait.
     - medium
     - The mirror budget is 1 percent at 3 sigma, INL is budgeted at 0.5 LSB.
     - ``inl_cal`` with the mirror ratio from the model's DC bench in every sample (see the README).
   * - R9
     - A latch whose outputs cross low turns both NMOS switches off together, and the tail returns as
       a glitch larger than the major-carry step.
     - medium
     - The driver crossing sits at 0.6 VDDA or above.
     - ``driver_crossing`` and ``carry_settle`` at every corner (met, 0.78 VDDA and 0.70 ns worst).
   * - R10
     - The startup bench may take 10 to 25 minutes a run.
     - medium
     - Save only the nodes that figures need, budget 10 minutes a run, record the time.
     - CPU minutes of each bench in the README. The startup bench took 41.8 CPU minutes a run in
       the CI run of 3c6e3a5, over the budget, and stays on the pending list (see R14).
   * - S1
     - CMP stuck at 1 ends every search at code 15. The raw spread of the cells still passes
       ``unary_agree``, and the model runs its own search, so no row sees the 1.3 LSB INL.
     - high
     - A row on the transistor search's own result: endpoint INL at codes 0, 32 ... 224 and 255 from
       the startup bench.
     - ``unary_inl`` at every corner with mismatch (met, 0.088 LSB worst).
   * - S2
     - After a warm wake-up RDY waits for the sixteen-cycle bias wait, about 0.95 us, while
       ``t_warm_ns`` times only the output.
     - high
     - A warm wait of four CLK_CAL cycles, so RDY rises within 350 ns of EN. ``t_warm_ns`` ends at the
       later of RDY rising and the output settling.
     - ``ctrl_bench`` (RDY within 400 ns of EN, met) and ``warm_wake`` (met, 350.6 ns at worst). The warm
       wait
       is now four cycles, and ``warm_rdy_order`` holds RDY behind the settled output (met).
   * - S3
     - With CLK_CAL stopped through power-down, RDY stays high with the bias off and rises early at
       the next wake-up.
     - high
     - RDY is gated by EN and by the sticky flag, and the flag is cleared only after the registered
       RDY has fallen.
     - ``ctrl_bench`` with CLK_CAL stopped in power-down, restarted before and after EN (met).
   * - R11
     - tt, mismatch sample 1, Sparse solver and trapezoidal integration: after cell 5's decision at
       trial code 8 the latch nodes ring in sign from one time point to the next, a 1.2 ns step flips
       the decided latch, and the cell ends three codes high (spread 0.53 LSB).
     - high
     - Every simulation uses damped trapezoidal integration (``xmu=0.49``), chosen by comparing runs
       with both solvers. The startup bench traces every decision against the sign of its own
       integrated difference.
     - The failing sample repeated with Sparse and the damping kept all 28 decisions. On this
       release samples 1 and 2 at tt made the same 28 decisions with KLU and with Sparse.
       ``decisions_wrong`` and ``decision_order`` at every corner and sample (met at every corner and
       sample, 0 and 0).
   * - R12
     - Hold windows ended on the edge that takes the next code, so the interpolated ramp fell inside
       and the same decisions read 0.10, 0.14 and 0.39 LSB of spread.
     - high
     - Every hold window ends 1 ns before the edge that changes the code.
     - Unit test on a staircase with the real latency on a coarse grid (met). Every row re-measured
       in the run named in the README.
   * - R13
     - A 0.2 LSB trim step gives 0.27 LSB of unary spread with ideal decisions, and a 0.1 LSB step
       reaches only 4.4 sigma.
     - medium
     - 30 fingers of 0.67 uA, a step of 0.13 LSB and a reach of 0.98 LSB each way, set from 30
       mismatch samples of ``array_dc`` (0.144 LSB sigma of a cell against the reference).
     - ``trim_reach_low`` and ``trim_reach_high`` with 30 samples at tt, ``trim_centre_low`` and
       ``trim_centre_high`` at every corner (met, codes 3.76 to 10.04 over 30 samples and 6.78 to 6.82 at
       the corners).
   * - R14
     - The startup bench took 13.5 to 17.5 minutes a run on one machine and 3.4 on another, and the
       model, its fault, the extracted array and the flow follow, so a 2-core machine would run CI
       for about 75 minutes before them.
     - high
     - Budget in CPU minutes over every run, faults included: startup 10 a run, CI 150 in all. The
       startup_tt row is dropped. The time points of each phase were counted before anything was
       changed.
     - CPU minutes of each bench in the README, from the CI run (not met in the run named there:
       startup 10.5 to 12.3 CPU minutes a run, 203.0 CPU minutes in all and 35.0 minutes of wall time,
       pending; met in the run of b9c212f an hour earlier on the same decks: startup 7.2 to 9.3, 153.3
       CPU minutes in all, over its 150, and 26.2 minutes; the model bench 22.5 and 13.9 CPU seconds in
       its longest run; the CI run of 959abf3 took 22.5 wall minutes a startup run, 316.8 CPU minutes
       and 50.6 minutes). Bypass, a looser reltol and more damping (xmu=0.4) were
       tried and rejected, with their effects in the design notes.
   * - R15
     - With a reach of 1 LSB each way, a doubled extra LSB is trimmed out to about 0.85 LSB of INL,
       too close to the limit to be a reliable fault.
     - medium
     - The circuit fault is one unit left out of the 16 LSB binary cell, about 1.5 LSB of INL.
     - The fault entry on ``inl_cal``. By arithmetic from ``array_dc`` it gives 1.51 to 1.53 LSB at the
       three corners without mismatch, and the model read 1.44 LSB at each (design notes).
   * - R16
     - A fixed seed draws other values in another deck, so decisions cannot be predicted from the
       DC bench of the same sample.
     - medium
     - Decisions are judged only against the integrated difference of their own run, and the model is
       compared with the transistors only without mismatch.
     - The decision trace on the startup bench (met), and ``model_agree`` at tt without mismatch
       (see the README).
   * - D1
     - At a cold start RDY rose on the CLK_CAL edge that returns cell 7 from CAL to the output, about
       5 ns before the output was within 1 LSB of full scale.
     - medium
     - RDY rises one CLK_CAL cycle after the last cell leaves CAL, so a cold start takes 6.60 us.
     - ``ctrl_bench`` fails when RDY rises within half a cycle of a cell on the CAL bus (met), and
       ``cold_rdy_order`` at every corner and sample (see the README).
   * - D2
     - The model's DC deck fed the bias from a PMOS mirror, as ``array_dc`` does, and its reference
       sat 0.3 percent below that of the transistor benches, about 0.8 LSB at full scale against the
       0.3 LSB of ``model_agree``.
     - medium
     - The DC deck takes the same 10 uA bench reference as the transistor benches.
     - ``model_agree`` at tt (see the README).
   * - D3
     - The gate-level controller under ``ctrl_bench`` with the kit's zero-delay functional models ends
       the cold start one CLK_CAL cycle early (6,550 against 6,600 ns), because the gated clock
       reaches its flops a delta cycle after CLK_CAL.
     - low
     - None in the RTL. The routed controller meets hold at both corners with the clock gate timed
       as the kit's dlclkp.
     - ``flow_hold_slow`` and ``flow_hold_fast`` (see the README). A gate-level run with
       back-annotated delays was not made, and the item stays on the pending list.
   * - R17
     - With CLK at 200 MHz in power-down the clock trunk and the twelve driver latches kept switching:
       215.6 uA at ff, 85 C with every trim at 1111 (pdown deck with CLK running on commit db857bb),
       against 1.71 uA with CLK stopped.
     - high
     - PD parks CK at the clock buffer's pin stage, as HOLD does. The always-off PMOS of the trim
       inverters, the StrongARM's buffers and SR latch, the front end's reset inverter and the bias's
       PD inverter are hvt.
     - ``pd_current`` on ``pdown`` at ff, 85 C with CLK at 200 MHz, CLK_CAL running and every trim at
       1111 from the controller's power-down state (met, 2.289 uA, 0.101 uA from VDDA, in the CI run
       named in the README; 215.6 uA before the fix).
   * - R18
     - Full scale over mismatch spread 1.223 to 1.312 mA (sigma 1.9 percent) against 1.2544 to
       1.3056 mA, from the bias chain's small replicas.
     - high
     - The input and copy of the pin are stacks at 1.25 uA with IREF-gated cascodes, the VBN diode
       eight units and the PMOS mirror 1:4. A gain sigma of 0.5 percent needs matched gates isolated
       from the pin, an architecture change.
     - ``full_scale_mismatch`` on the ``full_scale`` bench at tt, ss and ff over 10 samples
       (missed: sigma 1.23, 1.48 and 1.11 percent at tt, ss and ff and 8 of 60 readings outside, against
       1.8 to 2.1 percent before; pending with three recorded attempts in the design notes).
   * - R19
     - No row measured how far any source sits above saturation, and the units' drains sat at their
       vdsat at ss, -40 C while the notes claimed 0.15 V. The lower VBC device was one 2.75 um device.
     - high
     - VBC is a stack of unit instances. A ``headroom`` bench prints the least VDS - VDSAT of the
       array and the bias. VBC cannot rise for the units without squeezing the binary cascodes into
       REF at ss, 85 C (``ref_match_hot``).
     - ``headroom`` at tt, ss and ff (missed: -88.3, -71.1 and -88.0 mV at tt, ss and ff, against -59.5,
       -54.0 and -51.6 mV on the same bench with the signed-off bias; pending with three recorded
       attempts in the design notes), and in ``make crossings``.
   * - R20
     - The warm wake was judged at one EN phase and never at ss, 85 C, 1.71 V, and the output
       overshot by 17 percent at 189 ns because IREF had no path until VBC rose.
     - high
     - The input and copy cascodes take their gates from IREF, the VBN diode's cascode a local VBC,
       and VBC's feed 80 uA. The warm wake-up has its own bench from the state after a cold start,
       at both EN phases.
     - ``warm_wake``, ``warm_rdy_order`` at every corner and sample, ``warm_wake_hot`` and
       ``warm_rdy_order_hot`` at ss, 85 C, 1.71 V, and the printed ``warm_overshoot`` (met: 350.6 ns at
       worst and at ss, 85 C, 1.71 V, where 350.2 ns was read at one EN phase before; RDY margin at least
       19.1 ns; no overshoot, where 17 percent was read before).
   * - R21
     - ``carry`` read 0 ns when the output never stepped.
     - high
     - The measurement fails when any 127/128 step is under 0.9 LSB.
     - A unit test with one dead step (met), and ``carry_settle`` at every corner (met, 0.705 ns at
       worst).
   * - R22
     - ``make check`` ran signoff with the machine's own python3 and numpy, and ``.ci/run`` installed
       no python3-venv.
     - high
     - The venv comes first on PATH for ``signoff run``, and ``.ci/run`` installs python3 and
       python3-venv when they are missing.
     - ``.ci/run`` on a clean clone (met, the CI run named in the README).
   * - D4
     - The standard-cell controller drove about fifty flops from one and2_0 on the gated clock, 2.5 ns
       an edge, and with mismatch some flops took the next state: RDY never rose at a warm wake-up in
       four of six runs.
     - high
     - A clkbuf_8 on each clock net of the synthesised netlist, as a clock tree places them.
     - ``warm_wake`` with mismatch at every corner (see R20), ``power`` and ``pdown``, which simulate
       the same netlist.
   * - R23
     - The search kept the highest code still below the reference, so every calibrated cell sat 0 to 1
       trim step low, and at tt without mismatch the calibrated INL (0.122 LSB) was barely below the
       raw INL with every trim at 8 (0.127 LSB; ``signoff sim`` on commit 968223c).
     - medium
     - A centred search: each trial holds the trial code through the reset and the first half of the
       integration and the code below it through the second half, so the kept code is the nearest
       one. The controller writes bits only (the trial bit clears and the bits under it set), and the
       model's latch integrates from the fall of INT_RST to the strobe.
     - At tt without mismatch the calibrated INL is 0.026 LSB against a raw 0.127 LSB (the model run
       of the ``agree`` bench in the CI run named in the README, read with the model's endpoint fit).
       ``inl_cal`` at every corner and sample: met, 0.196, 0.240 and 0.180 LSB at worst at tt, ss and ff
       (0.237, 0.255 and 0.269 in the CI run of 959abf3). ``ctrl_bench`` expects the
       nearest code (met, 0 failures), and the planted search fault fails it (203 failed checks). The aim
       of 0.2 LSB at
       every corner and sample is missed at ss, set by binary bits 3 and 4, which the calibration
       does not trim (pending row ``inl_cal_aim``).
   * - R24
     - ``model_agree`` ran with every trim at 8, so a slip in the CAL tables, the mirror or the trim
       wiring would pass, and its 0.181 LSB was a full-scale difference of 1 uA not yet traced.
     - medium
     - The 1 uA was the bench: VBN sat 0.653 mV low in the code-0 window after the run's opening
       full-scale toggling; the bench now rests at code 0 first. Every window ends clear of clock and
       data edges. One transient holds the trims at 8 and then the trims that the model's search
       chose. The core instantiates the bias, the array and the front end first, in the model's DC
       deck's order, so that both decks draw the same mismatch sample. Gain and residual are printed
       apart.
     - ``model_agree`` (locked row unchanged), ``model_agree_cal`` at tt, ``model_agree_cal_mismatch``
       at two samples, ``model_agree_draws`` (unary cell 1 in both decks) and the printed gain and
       residual rows: met, 0.0111 LSB with the trims at 8 (0.181 LSB before), 0.0065 LSB calibrated,
       0.0092 and 0.0104 LSB at the two samples, whose draws differ by 0.0126 and 0.0109 LSB; gain 0.0187
       and residual 0.0049 LSB at trim 8, 0.0101 and 0.0049 LSB calibrated.
   * - R25
     - The model's parameter reader checked only that each cell lay between 28 and 36 LSB, so two
       trim bits swapped in the DC deck would pass.
     - medium
     - The reader fails any trim step outside 0.05 to 0.3 LSB.
     - A unit test on a table with trim bits 1 and 2 swapped (met, in ``make test``). The least real
       step seen was 0.051 LSB (ss, sample 5, cell 2, the carry from code 7 to 8, ``signoff sim`` on
       commit f46380b), so the floor sits 2.0 to 2.5 sigma below the mean step (design notes).
   * - R26
     - The model bench started 134 operating points cold: 68.8 CPU s a run on average and 128 s at most
       in the CI run of 959abf3.
     - medium
     - Three DC sweeps, trim code inner and cell outer, each point from its neighbour, with INTN held,
       reltol 1e-5 and HSPICE compatibility cleared after the netlist is read.
     - The model bench's own CPU count: met, 7.1 to 22.5 CPU seconds a run over the 30 runs in the CI
       run named in the README, and 5.7 to 13.9 in that of b9c212f, against 30.
   * - R27
     - The startup bench took 22.5 wall minutes a run inside the CI run of 959abf3, and CI 50.6
       minutes of wall time; ss windows took 7 to 12 Newton iterations a point.
     - high
     - The deck prints ngspice's counters at the end of the bias wait and of each cell's search
       (``profile.txt``) and saves only the nodes that figures read. The ss iterations came from the
       start: the deck started at full supply and ngspice's transient operating point left the
       circuit in a costly state (and twice never ended, D6). The supplies now ramp from 0 over 10 ns.
     - Each bench's CPU minutes in the CI run named in the README: startup 10.5 to 12.3 CPU minutes a
       run against 10, the whole CI 203.0 CPU minutes and 35.0 minutes of wall time (not met, pending).
       The run of b9c212f an hour earlier, on the same decks with the same figures, read 7.2 to 9.3 a
       startup run, 153.3 CPU minutes and 26.2 minutes, so the machine's speed moves every bench by
       about a third, and the budget holds only on the faster machine (22.5 wall minutes a startup
       run, 316.8 CPU minutes and 50.6 minutes in the CI run of 959abf3).
   * - R29
     - The benches simulated a netlist that python/grovedac/gates.py rebuilt from yosys with a
       latch-and-AND clock gate, not the controller that the flow timed.
     - medium
     - ``warm``, ``power`` and ``pdown`` simulate the routed netlist from OpenROAD's ``write_cdl``
       (``spice/grovedac_ctrl.cdl``, ``make netlist``) with the flow's dlclkp and clock tree, and the
       converter is gone.
     - ``flow_netlist`` (the flow's own netlist against the committed one, met, 0 differences), and
       ``warm``, ``power`` and ``pdown`` on that netlist: met, ``pd_current`` 2.289 uA at ff, ``power``
       3.329 mW at tt and ``warm_wake`` 350.6 ns at worst. No gate-level run with back-annotated
       delays was made (pending row ``gate_level_timing``).
   * - R30
     - The SFDR rows took the settled value of each sample, without cell delay, skew, glitch charge or
       clock feedthrough, and were not called static.
     - medium
     - The README and the datasheet call them a static SFDR. The ``dynamic`` bench adds to the model's
       tone each cell's switching delay from the datapath deck at the same corner.
     - ``sfdr_dynamic`` (stretch): 67.78, 67.78 and 67.79 dBc at tt, ss and ff without mismatch. ``make
       tone`` on the tree of commit 0e7ad9f: 59.61 dBc over
       256 samples (25 cycles), against 58.54 dBc from the model at trim 8 and 58.92 dBc calibrated.
       Glitch charge and clock feedthrough are still not in the dynamic figure.
   * - D5
     - CLK_CAL runs in power-down, and the flow's clock tree put nine clkbuf_16 on the free clock
       (21.96 uA at ff, 85 C); clkbuf_1 only still left five to nine delay buffers there (5.17 uA
       against 5).
     - high
     - CTS runs without insertion-delay balancing and dummy loads, and the hold repair takes the
       skew.
     - ``pd_current`` on ``pdown`` at ff, 85 C: met, 2.289 uA (5.17 uA before). ``flow_hold_slow`` and
       ``flow_hold_fast``, and
       ``warm`` with mismatch at every corner.
   * - D6
     - The startup deck found no operating point at full supply and fell back to the transient
       operating point, which ran past signoff's 60-minute time-out at ff sample 2 and, after more gmin
       and source steps, at ss sample 2 (two CI runs, the second on commit 225d3e7).
     - high
     - The supplies ramp from 0 over the first 10 ns, so the operating point is the unpowered circuit;
       the solver options are gone.
     - Every startup row at the six samples of CI: met at all six samples, none near its time-out.
   * - D7
     - The front end was a schematic with wire estimates of 20, 10 and 10 fF on REF, CAL and INTN, and
       its mirror one device a side, so neither the wiring nor the mismatch of a drawn mirror reached
       the calibration.
     - medium
     - The front end is drawn (``layout/cal_frontend.py``): 24 mirror fingers a side in common
       centroid with a ring of dummies, cascodes alike, the capacitors' bottom plates on VSSA, CAL and
       REF entering alike. Every bench that holds it simulates it extracted: 354.7, 111.7 and 53.9 fF of
       wiring on REF, CAL and INTN.
     - ``mirror_ratio_error`` on the block alone: met, -0.74 to 0.69 percent at 3 sigma at ss. In the
       macro, ``cal_window``, ``cal_decision_high`` and ``cal_decision_low``, ``mirror_settle`` and the
       startup rows: met; the decision's gain fell 4 to 10 percent and its offset moved 2.5 to 4.2 mV
       (design notes).
   * - D8
     - The StrongARM was a schematic with no wiring, so its decision time and the balance of its two
       sides were not known.
     - medium
     - The StrongARM is drawn (``layout/strongarm.py``), mirrored about its axis, the input pair a
       cross-quad with dummies on islands of their own, the crossings between VSSA shields. Its paired
       nets agree within 0.01 fF.
     - ``decision_time`` on the block alone: met, 1.44, 1.83 and 1.27 ns at tt, ss and ff (0.81, 0.95
       and 0.73 on the schematic). ``latch_offset``: met, 6.5 mV at 3 sigma at worst.
   * - D9
     - With the front end extracted, its couplings between VBN and VBC took ngspice to 18 Newton
       iterations a point at ss, -40 C, and both ss startup runs past 60 minutes (CI run of 24092c0).
     - high
     - The macro's benches take the front end's ten couplings to VBN and VBC to VSSA (``make
       frontend_macro``); the block's own configuration keeps them.
     - Every startup row at the six samples of CI: met, at 4.58 to 5.31 iterations a point. The choice
       stands in ``signoff/pending`` as ``frontend_bias_coupling``, since the mechanism was not traced.
   * - D10
     - The datasheet understated the power-down current and gave no IREF capacitance or CLK duty
       cycle.
     - medium
     - The power-down figure is named a lower bound, with at most 1 pF on IREF and 50 % CLK duty.
     - ``controller_junctions`` stays pending.
