# grovedac

grovedac is a self-calibrating 8-bit, 200 MS/s current-steering transmit DAC, a hard macro for the
baseband of a duty-cycled radio on SKY130. Three MSBs drive seven cascoded unary cells of 32 LSB and
five LSBs drive a binary section, with I_LSB = 5 uA (1.275 mA full scale into 250 ohm and 0.5 pF on
each output). At a cold start a 20 MHz controller trims each unary cell with a 4-bit trim source
against the binary section plus one extra LSB. The comparison runs through a PMOS mirror, an
integrating MIM capacitor and a StrongARM latch. The codes survive power-down, so a warm wake-up
only restarts the bias.

```
 IREF 10uA ─► bias ──VBN,VBC──────────────┬──────────────────────────────┐
                                          │                              │
 D[7:0] ─► thermo_decoder ─7+5─► switch_driver x12 ─► unary_array [drawn]: 7 unary cells with trim,
 CLK ──► clock_buffer ─────────────┘      (latch)       binary section, extra LSB ──► OUTP, OUTN
                                                             │ CAL            │ REF
                                               cal_frontend [drawn] (PMOS mirror, MIM, reset)
                                                             │ CAL, INTN
                                                          strongarm [drawn] ── CMP ──┐
 CLK_CAL, RST_N, EN ─► grovedac_ctrl (SystemVerilog, 20 MHz) ◄──────────────────────┘
                        ─► PD, SEL[6:0], REF_EN, INT_RST, STROBE, TRIM[27:0], RDY
```

The blocks marked [drawn] are drawn by short gdstk scripts (`layout/unary_array.py`,
`layout/cal_frontend.py`, `layout/strongarm.py`), and every bench that holds them simulates their
extracted netlists, so the calibration path from the array's CAL and REF buses to CMP is
post-layout. The other blocks are simulated as schematics with junction areas and estimated wire
loads, and so are the wires between blocks. The controller runs through d_cosim in the startup bench, goes through the
kit's stock OpenROAD flow (`flow/`), and the warm wake-up, power and power-down benches simulate the
routed netlist that the flow writes and times (`spice/grovedac_ctrl.cdl`). A real-number SystemVerilog model (`model/grovedac_model.sv`), fed with DC
operating points of the extracted array at each corner and mismatch sample, runs the controller's
RTL and gives the static linearity over all 256 codes and the static SFDR.

## Results

All figures are from one run of `.ci/run` on a clean clone of commit 4d201aa (2026-12-24), whose
figures equal those of the CI run of e0f5b28, the last commit that changed anything that CI
simulates, in every table below; only the CPU minutes differ. The commit after 4d201aa changes
documents and the reasons in `signoff/pending`. The run has the unary array, the calibration front
end and the StrongARM latch extracted from their layouts (C only), the front end in the macro's benches with
its ten couplings to VBN and VBC taken to VSSA (below), every other block on the schematic with
junction areas and estimated wire loads, and the controller through d_cosim in the startup bench and
on the routed netlist of the kit's standard cells in `warm`, `power` and `pdown`. The model rows are
the worst of ten fixed-seed mismatch samples at each corner, rows on the startup and warm benches the
worst of two, `full_scale_mismatch` and `latch_offset` ten a corner, `model_agree_cal_mismatch` and
`model_agree_draws` two at tt, and `trim_reach_low` and `trim_reach_high` the worst of 30 samples at
tt. The corners are tt (1.80 V, 27 C), ss (1.71 V, -40 C) and ff (1.89 V, 85 C); `ref_match_hot`,
`warm_wake_hot` and `warm_rdy_order_hot` run at ss, 85 C, 1.71 V and `cal_window_low_supply` at ff,
85 C, 1.71 V. The flow rows come from one run of the stock flow, which times its slow and fast
Liberty corners together.

The verdict was SIGNOFF OPEN for grovedac: 46 of its 48 specification items passed, every other
project row was met, and the three planted faults were caught (the search sign by `ctrl_bench` with
203 failed checks, the binary unit left out at 1.27 to 1.57 LSB of `inl_cal`, the thermometer gate at
32.06 LSB of `static_error`). The two rows that failed, `full_scale_mismatch` and `headroom`, stand in
`signoff/pending` with three recorded attempts each. unary_array, cal_frontend and strongarm each gave
SIGNOFF PASS: zero DRC errors in KLayout and Magic, an LVS match, their rows met at every corner, and
each planted layout fault caught by LVS (the strapped unit, a mirror finger's gate on VDDA, and one
finger of the input pair gated by INN). Stretch rows are marked; they gate nothing.

| Row | Figure | Limit | tt | ss | ff |
| --- | --- | --- | --- | --- | --- |
| inl_cal | model.inl_lsb | at most 0.75 LSB | 0.2817 | 0.2349 | 0.2146 |
| inl_cal_stretch | model.inl_lsb | at most 0.5 LSB (stretch) | 0.2817 | 0.2349 | 0.2146 |
| inl_raw | model.inl_raw_lsb | printed (stretch) | 0.3729 | 0.4398 | 0.3397 |
| sfdr | model.sfdr_dbc | at least 50 dBc (static SFDR) | 66.56 | 67.09 | 67.18 |
| sfdr_stretch | model.sfdr_dbc | at least 56 dBc (stretch) | 66.56 | 67.09 | 67.18 |
| sfdr_dynamic | dynamic.sfdr_dbc | at least 50 dBc (stretch, with switching delay) | 67.78 | 67.78 | 67.79 |
| cold_start | startup.t_cold_us | at most 10 us | 6.600 | 6.600 | 6.600 |
| unary_agree | startup.spread_lsb | at most 0.5 LSB | 0.1133 | 0.0945 | 0.1033 |
| warm_wake | warm.t_warm_ns | at most 500 ns | 350.2 | 350.6 | 349.9 |
| carry_settle | carry.t_settle_ns | at most 3 ns | 0.6106 | 0.7056 | 0.5272 |
| static_error | codes.err_lsb | at most 0.5 LSB | 0.0999 | 0.1027 | 0.1019 |
| full_scale | codes.fs_ma | 1.2544 to 1.3056 mA | 1.276 |  |  |
| power | power.power_mw | at most 7.5 mW | 3.329 |  |  |
| pd_current | pdown.i_pd_ua | at most 5 uA |  |  | 2.289 |
| model_agree | agree.err_lsb | at most 0.3 LSB | 0.0102 |  |  |
| model_agree_cal | agree.cal_err_lsb | at most 0.3 LSB | 0.0065 |  |  |
| model_agree_cal_mismatch | agree.cal_err_lsb | at most 0.3 LSB | 0.0090 |  |  |
| model_agree_draws | agree.cell_diff_lsb | at most 0.05 LSB | 0.0113 |  |  |
| model_agree_gain | agree.gain_err_lsb | printed (stretch) | 0.0171 |  |  |
| model_agree_residual | agree.residual_lsb | printed (stretch) | 0.0045 |  |  |
| model_agree_cal_gain | agree.cal_gain_err_lsb | printed (stretch) | 0.0100 |  |  |
| model_agree_cal_residual | agree.cal_residual_lsb | printed (stretch) | 0.0045 |  |  |
| ctrl_bench | ctrl_bench.failures | at most 0 | 0 |  |  |
| ctrl_reset | ctrl_reset.unknown_outputs | at most 0 | 0 |  |  |
| flow_setup_slow | flow.setup_slack_slow_ns | at least 0 ns | 27.59 |  |  |
| flow_setup_fast | flow.setup_slack_fast_ns | at least 0 ns | 29.08 |  |  |
| flow_hold_slow | flow.hold_slack_slow_ns | at least 0 ns | 0.5975 |  |  |
| flow_hold_fast | flow.hold_slack_fast_ns | at least 0 ns | 0.1134 |  |  |
| flow_violations | flow.violations | at most 0 | 0 |  |  |
| flow_netlist | flow.netlist_differences | at most 0 | 0 |  |  |
| decisions_wrong | startup.decisions_wrong | at most 0 | 0 | 0 | 0 |
| decision_order | startup.order_breaks | at most 0 | 0 | 0 | 0 |
| decision_margin | startup.decision_min_mv | printed (stretch) | 2.456 | 2.187 | 1.744 |
| cold_rdy_order | startup.cold_rdy_margin_ns | at least 0 ns | 44.79 | 44.56 | 44.74 |
| warm_rdy_order | warm.warm_rdy_margin_ns | at least 0 ns | 35.74 | 51.34 | 25.83 |
| warm_wake_hot | warm.t_warm_ns | at most 500 ns |  | 350.5 |  |
| warm_rdy_order_hot | warm.warm_rdy_margin_ns | at least 0 ns |  | 19.11 |  |
| warm_overshoot | warm.warm_overshoot_pct | printed (stretch) | -8.3e-05 | -1.2e-05 | -2.3e-04 |
| unary_inl | startup.inl_steps_lsb | at most 0.75 LSB | 0.0697 | 0.0827 | 0.1598 |
| driver_crossing | driver_cross.cross_frac | at least 0.6 VDDA | 0.8107 | 0.8199 | 0.7787 |
| ref_match | ref_match.ref_err_pct | at most 0.1 % | 0.0412 | 0.0737 | 0.0315 |
| ref_match_hot | ref_match.ref_err_pct | at most 0.1 % |  | 0.0916 |  |
| cal_window_low_supply | frontend.v_window_mv | at least 150 mV |  |  | 179.6 |
| vbn_settle | bias_settle.t_vbn_ns | at most 300 ns | 269.1 | 251.9 | 280.1 |
| trim_centre_low | array_dc.balance_min | at least 6 | 6.784 | 6.783 | 6.820 |
| trim_centre_high | array_dc.balance_max | at most 9 | 6.784 | 6.783 | 6.820 |
| trim_reach_low | array_dc.balance_min | at least 1 | 3.440 |  |  |
| trim_reach_high | array_dc.balance_max | at most 14 | 9.511 |  |  |
| vbn_capacitance | array_dc.vbn_cap_pf | at most 1.5 pF | 1.412 | 1.439 | 1.388 |
| pd_current_vdda | pdown.i_pd_vdda_ua | printed (stretch) |  |  | 0.1012 |
| pd_current_vddd | pdown.i_pd_vddd_ua | printed (stretch) |  |  | 2.188 |
| decoder_delay | datapath.t_dec_ns | at most 1.5 ns | 0.2712 | 0.3550 | 0.2389 |
| latch_skew | datapath.skew_ps | at most 20 ps | 3.450 | 4.620 | 2.600 |
| mirror_settle | frontend.t_mirror_ns | at most 800 ns | 143.1 | 162.4 | 174.6 |
| cal_window | frontend.v_window_mv | at least 150 mV | 365.9 | 345.8 | 193.5 |
| cal_decision_high | frontend.cmp_pos | at least 1 | 1 | 1 | 1 |
| cal_decision_low | frontend.cmp_neg | at most 0 | 0 | 0 | 0 |
| latch_offset | latch_offset.vos_mv, 3 sigma | at most 25 mV | 6.530 | 6.300 | 6.466 |
| full_scale_mismatch | full_scale.fs_ma | 1.2544 to 1.3056 mA (pending) | 1.268 to 1.330 | 1.251 to 1.326 | 1.286 to 1.340 |
| headroom | headroom.headroom_mv | at least 50 mV (pending) | -88.27 | -71.13 | -87.95 |

The drawn blocks' own rows, on each block alone and extracted:

| Configuration | Row | Figure | Limit | tt | ss | ff |
| --- | --- | --- | --- | --- | --- | --- |
| unary_array | trim_centre_low | array_dc.balance_min | at least 6 | 6.784 | 6.783 | 6.820 |
| unary_array | trim_centre_high | array_dc.balance_max | at most 9 | 6.784 | 6.783 | 6.820 |
| cal_frontend | mirror_ratio_error | mirror_ratio.ratio_error_pct, 3 sigma of 50 samples | -1 to 1 % | -0.580 to 0.542 | -0.743 to 0.694 | -0.491 to 0.455 |
| strongarm | decision_time | latch_decision.decision_ns | at most 5 ns | 1.443 | 1.825 | 1.268 |

The SFDR rows are a static SFDR: the model takes the settled value of each sample, so cell delay and
skew, glitch charge and clock feedthrough are not in them. `sfdr_dynamic` adds each cell's rising and
falling switching delay from the datapath deck to the model's tone at each corner without mismatch,
so it sits above the worst mismatch sample of `sfdr`; glitch charge and clock feedthrough are still
not in it. The warm overshoot is the highest output through either wake above the full scale held
before the power-down; every reading is below the settled level. `full_scale_mismatch` has a sigma
of 1.23, 1.48 and 1.11 percent at tt, ss and ff, and `headroom` is set by the upper unit of the
binary bit-0 stack; the design notes give both with their attempts. `pd_current` is a lower bound,
because the controller is simulated without its junction and wire capacitance, which CLK_CAL
charges in power-down. `inl_cal` meets its limit of 0.75 LSB, but misses the aim of 0.2 LSB set
for the centred search at every corner (0.2817 LSB at tt sample 7), which stands in
`signoff/pending` as `inl_cal_aim`. The agreement rows compare the model with the transistors at tt, with the trims at 8 (`model_agree`, locked) and with
the trims that the model's search chose, without mismatch and at two mismatch samples whose draws
both decks share (`model_agree_draws` compares unary cell 1 in both). Outside CI, `make tone` played
256 samples of a full-scale tone (25 cycles, 19.53 MHz) through the core on transistors at tt with
the extracted array and trims at mid code: 59.61 dBc on the trees of commits 0e7ad9f and b9c212f,
against 58.54 dBc from the model at trim 8 and 58.92 dBc calibrated for the same record, and 58.89
dBc from the ideal codes.

Against the run of 499f90b, which simulated the front end and the latch as schematics, the
extraction moved these figures (the design notes give each at every corner). The mirror's ratio
error over ten model samples went from a sigma of 0.14, 0.18 and 0.12 percent to 0.22, 0.29 and 0.19
percent at tt, ss and ff, with each of the 24 fingers a side drawing its own mismatch; the block
alone over 50 samples gives 0.19, 0.24 and 0.16 percent extracted against 0.21, 0.28 and 0.18 on the
schematic, so the rise over ten samples lies within their spread. The CAL window moved by at most
2.0 mV, the mirror settled 11 to 16 ns later at tt and ss and 7 ns earlier at ff,
and the integrated difference of a decision lost 4 to 10 percent of its gain, with its offset moved by
2.5 to 4.2 mV (under 0.015 LSB). The worst `inl_cal` rose from 0.1962 to 0.2817 LSB at tt, at a
sample whose mirror draw changed, and fell from 0.2402 to 0.2349 LSB at ss. `unary_agree` fell
by at most 0.021 LSB, and the latch's decision time at 1 mV went from 0.81, 0.95 and 0.73 ns to 1.44,
1.83 and 1.27 ns. No row moved past its limit. The macro's benches take the front end's couplings
to the two bias lines VBN and VBC (ten capacitors of 0.01 to 0.37 fF) to VSSA: kept as couplings,
they took ngspice to 18 Newton iterations a point at ss, -40 C, and both ss startup runs past
signoff's 60 minutes in the CI run of 24092c0. That choice stands in `signoff/pending` as
`frontend_bias_coupling`.

CPU and wall minutes of each bench in the run of 4d201aa, summed over its runs from the run folders
(each single-threaded run, up to eight at once on 8 cores) by `python -m grovedac.runtimes`, which
counts each planted fault's benches to the fault. CPU is what ngspice reports as its analysis time,
or what a command bench reports for ngspice and the model; the flow, the controller benches, Magic,
netgen and the post scripts report none, and their wall minutes are given. The last column is the
same bench in the run of e0f5b28, on the same decks.

| Bench | Runs | CPU minutes | Wall minutes | CPU minutes, run of e0f5b28 |
| --- | --- | --- | --- | --- |
| startup | 6 | 63.55 (9.61 to 11.48 a run) | 64.01 | 76.25 (11.20 to 14.66 a run) |
| warm | 8 | 40.37 | 43.09 | 51.46 |
| power | 1 | 11.88 | 12.23 | 13.33 |
| frontend | 4 | 11.09 | 11.40 | 12.68 |
| carry | 3 | 6.96 | 7.17 | 8.96 |
| codes | 3 | 6.62 | 6.78 | 8.49 |
| agree | 3 | 6.45 | 6.47 | 7.25 |
| pdown | 1 | 3.32 | 3.65 | 4.85 |
| model | 30 | 4.57 | 4.66 | 4.34 |
| array_dc, grovedac and unary_array | 36 | 4.73 | 6.12 | 5.01 |
| bias_settle | 3 | 0.83 | 0.94 | 1.32 |
| driver_cross | 3 | 1.01 | 1.05 | 1.13 |
| dynamic | 3 | 1.00 | 1.01 | 1.04 |
| datapath | 3 | 0.76 | 0.81 | 0.84 |
| full_scale | 30 | 0.29 | 1.44 | 0.26 |
| ref_match | 4 | 0.17 | 0.32 | 0.26 |
| mirror_ratio (cal_frontend) | 150 | 0.09 | 1.42 | 0.08 |
| latch_decision (strongarm) | 3 | 0.06 | 0.15 | 0.07 |
| latch_offset | 30 | 0.03 | 0.72 | 0.03 |
| headroom | 3 | 0.01 | 0.19 | 0.01 |
| flow | 1 | not reported | 3.03 | not reported |
| ctrl_bench and ctrl_reset | 2 | not reported | under 0.01 | not reported |
| fault: thermometer gate (codes at three corners) | | 5.66 | 9.62 | 7.56 |
| fault: binary unit (layout, extraction, model at 30 samples) | | 4.32 | 6.72 | 5.06 |
| fault: search sign (d_cosim library, ctrl_bench) | | not reported | 0.80 | not reported |
| extraction, DRC, LVS and the layout fault of the three drawn blocks | | not reported | 0.61 | not reported |
| sum | | 173.76 reported | 194.42 | 210.30 reported |

GNU time gave 11,240.9 s user and 229.4 s system, 191.2 CPU minutes, for the whole `make check`, in
32.4 minutes of wall time, against 228.6 and 37.9 in the run of e0f5b28. The decks are the same and
each startup run took the same time points and Newton iterations (20,271 to 22,609 points), so the
difference is the machine's speed. The startup bench missed its 10 CPU minutes a run (11.48 at ff
sample 2), and the CPU sum (150) and the wall time (30 minutes) were missed; all three stay on
`signoff/pending`. The model bench ran 7.1 to 12.9 CPU seconds a run, within its 30.

## Release

`signoff run --release` was not run on this tree: two rows of grovedac stand in `signoff/pending`
(`full_scale_mismatch` and `headroom`), so no release can be cut. The pending list also holds six
items of the project's own: the startup bench's budget of 10 CPU minutes a run, the CI budget of 150
CPU minutes and 30 minutes of wall time, the gate-level timing of the controller, the controller's
missing junction leakage and capacitance, the aim of 0.2 LSB for `inl_cal`, and the front end's
couplings to VBN and VBC taken to ground in the macro's benches. It also holds what is not built
yet: the array's centroid and wiring (design review R28), and the specification's later work, the
10-bit version and the I/Q pair.

## Use

Two commands do all the set-up on a fresh machine of the project's kind. Each makes a venv in
`build/venv` with numpy, matplotlib, gdstk and pytest, and builds everything from source first.

```
make typical    # the whole circuit at typical, with the controller in the loop, prints its figures
make check      # the test command: pytest, then signoff run on every configuration in signoff/
```

`.ci/run` installs the system packages that the build uses and then runs `make check`, under GNU
time for the CPU of the whole check. `make check` ends with the minutes of every bench, from the run
folders that `signoff` leaves in `build/signoff/`.

The project needs the sign-off command `signoff`, which is installed on the machine. It judges every
row of `signoff/grovedac.limits.toml` (the specification's limits, copied unchanged) and the project's
own rows in `signoff/grovedac.toml`, and holds each drawn block alone to DRC, LVS and its own rows in
`signoff/unary_array.toml`, `signoff/cal_frontend.toml` and `signoff/strongarm.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, with its reason.

The other tools are the machine's own: ngspice 45 with d_cosim, Verilator, Icarus Verilog, yosys,
OpenROAD with the stock flow under `$FLOW_HOME` (platform sky130hd), Magic, netgen, KLayout and the
sky130A kit under `$PDK_ROOT`.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| spice/ | one subcircuit a file (`unary_array.sp` holds the whole current-source array), `grovedac_core.sp` (all analog blocks) and `grovedac.sp` (with the controller through d_cosim), `grovedac_cells.sp` and the routed controller `grovedac_ctrl.cdl` (generated by `make netlist`) |
| rtl/ | `grovedac_ctrl.sv`, its clock gate and the d_cosim wrapper |
| model/ | the real-number model of the array, front end and latch around the controller's RTL |
| flow/ | the controller's configuration, constraints and run script for the stock OpenROAD flow |
| tb/ | ngspice benches, the command benches `model`, `dynamic`, `agree` and `flow`, the controller's SystemVerilog benches, and the benches run outside CI (`tb/outside.toml`) |
| python/grovedac/ | gm/ID, mismatch and delay tables, bench stimulus, waveform measurements, the model's parameters and figures, the flow's report reader and netlist comparison, the `.ic` writer of the routed controller, the datasheet table and plots, the minutes of each bench of a sign-off run |
| layout/ | the gdstk scripts that draw the unary array, the front end and the StrongARM, the device templates, rows and channels that they share (`devices.py`), and the script of their pictures |
| signoff/ | the sign-off configurations (the whole circuit, and each drawn block alone), the copied limits and the pending list |
| doc/ | datasheet, design review, design notes |
| tests/ | pytest of the measurement code, own inputs in `tests/cases/`, planted faults in `tests/faults/` |

## Make targets

| Target | What it does |
| --- | --- |
| `make all` | gm/ID tables, bench stimulus, the Verilator library for d_cosim, the model, the routed controller's `.ic` files, the controller benches, the layouts of the drawn blocks |
| `make model` | `build/model/grovedac_model`, the real-number model under Verilator |
| `make cells` | the `.ic` files of the routed controller's state after RDY and of its power-down state after a cold start, in `build/ctrl/`, checked against the kit's cells |
| `make flow` | the controller through the stock OpenROAD flow, with its slack, violations and differences from the committed netlist |
| `make netlist` | `spice/grovedac_ctrl.cdl` renewed from the RTL through the flow (`write_cdl`), and the `.ic` files rewritten |
| `make tone` | a 256-sample tone through the core on transistors at tt, and the model's SFDR for the same record, outside CI |
| `make noise` | the StrongARM's noise estimate from `.noise` at the three corners, outside CI |
| `make layout` | `build/layout/unary_array.gds`, `cal_frontend.gds` and `strongarm.gds`, the drawn blocks (`make layout-NAME` draws one) |
| `make picture` | `doc/unary_array.png`, `cal_frontend.png` and `strongarm.png` from those layouts, through KLayout |
| `make tables` | `build/tables/`: gm/ID of nfet_01v8, pfet_01v8 and pfet_01v8_lvt at tt, ss and ff, mismatch at tt, inverter delays |
| `make ctrl_bench`, `make ctrl_reset` | the controller's Verilator bench and its Icarus reset test |
| `make test` | pytest of the Python code |
| `make check` | the test command: pytest, then `signoff run` on every configuration |
| `make typical` | the startup bench at typical without mismatch |
| `make startup_mismatch` | the startup bench at five mismatch samples a corner, outside CI |
| `make crossings` | each block's shortest bench at the crossings of process, temperature, supply and passives beyond the three corners (`tb/crossings.toml`), outside CI |
| `make plots` | the datasheet plots from the waveforms of the last sign-off run (startup, warm wake-up, static error, model INL) and of `make tone` |
