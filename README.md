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
 D[7:0] ─► thermo_decoder ─7+5─► switch_driver x12 ─► unary_array: 7 unary cells with trim,
 CLK ──► clock_buffer ─────────────┘      (latch)       binary section, extra LSB ──► OUTP, OUTN
                                                             │ CAL            │ REF
                                               cal_frontend (PMOS mirror, MIM, reset)
                                                             │ CAL, INTN
                                                          strongarm ── CMP ──┐
 CLK_CAL, RST_N, EN ─► grovedac_ctrl (SystemVerilog, 20 MHz) ◄──────────────┘
                        ─► PD, SEL[6:0], REF_EN, INT_RST, STROBE, TRIM[27:0], RDY
```

The current-source array is drawn (`layout/unary_array.py`), and every bench that holds it
simulates its extracted netlist. The other blocks are simulated as schematics with junction areas
and estimated wire loads. The controller runs through d_cosim in the startup bench, goes through the
kit's stock OpenROAD flow (`flow/`), and the warm wake-up, power and power-down benches simulate the
routed netlist that the flow writes and times (`spice/grovedac_ctrl.cdl`). A real-number SystemVerilog model (`model/grovedac_model.sv`), fed with DC
operating points of the extracted array at each corner and mismatch sample, runs the controller's
RTL and gives the static linearity over all 256 codes and the static SFDR.

## Results

All figures are from one run of `.ci/run` on a clean clone of commit 499f90b (2026-12-23), the last
commit that changed anything CI runs; every figure of its sign-off equals, digit for digit, that of
the run on commit b9c212f an hour earlier, and only the times differ (below). The runs have the
unary array extracted from its layout (C only), every other block on the schematic with junction
areas and estimated wire loads, and the controller through d_cosim in the startup bench and on the
routed netlist of the kit's standard cells in `warm`, `power` and `pdown`. The model rows are the
worst of ten fixed-seed mismatch samples at each corner, rows on the startup and warm benches the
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
`signoff/pending` with three recorded attempts each. unary_array gave SIGNOFF PASS (zero DRC errors
in KLayout and Magic, an LVS match, its rows met at every corner, and the strapped unit caught by
LVS). Stretch rows are marked; they gate nothing.

| Row | Figure | Limit | tt | ss | ff |
| --- | --- | --- | --- | --- | --- |
| inl_cal | model.inl_lsb | at most 0.75 LSB | 0.1962 | 0.2402 | 0.1802 |
| inl_cal_stretch | model.inl_lsb | at most 0.5 LSB (stretch) | 0.1962 | 0.2402 | 0.1802 |
| inl_raw | model.inl_raw_lsb | printed (stretch) | 0.3729 | 0.4398 | 0.3397 |
| sfdr | model.sfdr_dbc | at least 50 dBc (static SFDR) | 67.13 | 67.08 | 67.16 |
| sfdr_stretch | model.sfdr_dbc | at least 56 dBc (stretch) | 67.13 | 67.08 | 67.16 |
| sfdr_dynamic | dynamic.sfdr_dbc | at least 50 dBc (stretch, with switching delay) | 67.78 | 67.78 | 67.79 |
| cold_start | startup.t_cold_us | at most 10 us | 6.600 | 6.600 | 6.600 |
| unary_agree | startup.spread_lsb | at most 0.5 LSB | 0.1142 | 0.1153 | 0.1231 |
| warm_wake | warm.t_warm_ns | at most 500 ns | 350.2 | 350.6 | 350.0 |
| carry_settle | carry.t_settle_ns | at most 3 ns | 0.6105 | 0.7049 | 0.5271 |
| static_error | codes.err_lsb | at most 0.5 LSB | 0.1001 | 0.1024 | 0.1019 |
| full_scale | codes.fs_ma | 1.2544 to 1.3056 mA | 1.276 |  |  |
| power | power.power_mw | at most 7.5 mW | 3.329 |  |  |
| pd_current | pdown.i_pd_ua | at most 5 uA |  |  | 2.289 |
| model_agree | agree.err_lsb | at most 0.3 LSB | 0.0111 |  |  |
| model_agree_cal | agree.cal_err_lsb | at most 0.3 LSB | 0.0065 |  |  |
| model_agree_cal_mismatch | agree.cal_err_lsb | at most 0.3 LSB | 0.0104 |  |  |
| model_agree_draws | agree.cell_diff_lsb | at most 0.05 LSB | 0.0126 |  |  |
| model_agree_gain | agree.gain_err_lsb | printed (stretch) | 0.0187 |  |  |
| model_agree_residual | agree.residual_lsb | printed (stretch) | 0.0049 |  |  |
| model_agree_cal_gain | agree.cal_gain_err_lsb | printed (stretch) | 0.0101 |  |  |
| model_agree_cal_residual | agree.cal_residual_lsb | printed (stretch) | 0.0049 |  |  |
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
| decision_margin | startup.decision_min_mv | printed (stretch) | 0.0764 | 2.361 | 0.5891 |
| cold_rdy_order | startup.cold_rdy_margin_ns | at least 0 ns | 44.79 | 40.87 | 41.19 |
| warm_rdy_order | warm.warm_rdy_margin_ns | at least 0 ns | 35.77 | 51.20 | 25.55 |
| warm_wake_hot | warm.t_warm_ns | at most 500 ns |  | 350.6 |  |
| warm_rdy_order_hot | warm.warm_rdy_margin_ns | at least 0 ns |  | 19.09 |  |
| warm_overshoot | warm.warm_overshoot_pct | printed (stretch) | -8.3e-05 | -1.2e-05 | -2.3e-04 |
| unary_inl | startup.inl_steps_lsb | at most 0.75 LSB | 0.0879 | 0.0884 | 0.0828 |
| driver_crossing | driver_cross.cross_frac | at least 0.6 VDDA | 0.8107 | 0.8199 | 0.7787 |
| ref_match | ref_match.ref_err_pct | at most 0.1 % | 0.0405 | 0.0732 | 0.0316 |
| ref_match_hot | ref_match.ref_err_pct | at most 0.1 % |  | 0.0911 |  |
| cal_window_low_supply | frontend.v_window_mv | at least 150 mV |  |  | 181.3 |
| vbn_settle | bias_settle.t_vbn_ns | at most 300 ns | 269.1 | 251.9 | 280.1 |
| trim_centre_low | array_dc.balance_min | at least 6 | 6.783 | 6.783 | 6.820 |
| trim_centre_high | array_dc.balance_max | at most 9 | 6.783 | 6.783 | 6.820 |
| trim_reach_low | array_dc.balance_min | at least 1 | 3.762 |  |  |
| trim_reach_high | array_dc.balance_max | at most 14 | 10.04 |  |  |
| vbn_capacitance | array_dc.vbn_cap_pf | at most 1.5 pF | 1.411 | 1.437 | 1.387 |
| pd_current_vdda | pdown.i_pd_vdda_ua | printed (stretch) |  |  | 0.1012 |
| pd_current_vddd | pdown.i_pd_vddd_ua | printed (stretch) |  |  | 2.188 |
| decoder_delay | datapath.t_dec_ns | at most 1.5 ns | 0.2712 | 0.3550 | 0.2389 |
| latch_skew | datapath.skew_ps | at most 20 ps | 3.450 | 4.620 | 2.600 |
| mirror_settle | frontend.t_mirror_ns | at most 800 ns | 131.6 | 146.6 | 182.0 |
| cal_window | frontend.v_window_mv | at least 150 mV | 366.0 | 344.3 | 195.5 |
| cal_decision_high | frontend.cmp_pos | at least 1 | 1 | 1 | 1 |
| cal_decision_low | frontend.cmp_neg | at most 0 | 0 | 0 | 0 |
| latch_offset | latch_offset.vos_mv, 3 sigma | at most 25 mV | 6.808 | 6.580 | 7.075 |
| full_scale_mismatch | full_scale.fs_ma | 1.2544 to 1.3056 mA (pending) | 1.268 to 1.330 | 1.251 to 1.326 | 1.286 to 1.340 |
| headroom | headroom.headroom_mv | at least 50 mV (pending) | -88.27 | -71.13 | -87.95 |

The SFDR rows are a static SFDR: the model takes the settled value of each sample, so cell delay and
skew, glitch charge and clock feedthrough are not in them. `sfdr_dynamic` adds each cell's rising and
falling switching delay from the datapath deck to the model's tone at each corner without mismatch,
so it sits above the worst mismatch sample of `sfdr`; glitch charge and clock feedthrough are still
not in it. The warm overshoot is the highest output through either wake above the full scale held
before the power-down; every reading is below the settled level. `full_scale_mismatch` has a sigma
of 1.23, 1.48 and 1.11 percent at tt, ss and ff, and `headroom` is set by the upper unit of the
binary bit-0 stack; the design notes give both with their attempts. `inl_cal` meets its limit of
0.75 LSB, but misses the aim of 0.2 LSB set for the centred search at ss (0.2402 LSB, ss sample 7,
set by binary bits 3 and 4), which stands in `signoff/pending` as `inl_cal_aim`. The agreement rows
compare the model with the transistors at tt, with the trims at 8 (`model_agree`, locked) and with
the trims that the model's search chose, without mismatch and at two mismatch samples whose draws
both decks share (`model_agree_draws` compares unary cell 1 in both). Outside CI, `make tone` played
256 samples of a full-scale tone (25 cycles, 19.53 MHz) through the core on transistors at tt with
the extracted array and trims at mid code: 59.61 dBc on the trees of commits 0e7ad9f and b9c212f,
against 58.54 dBc from the model at trim 8 and 58.92 dBc calibrated for the same record, and 58.89
dBc from the ideal codes.

CPU and wall minutes of each bench in the run of 499f90b, summed over its runs from the run folders
(each single-threaded run, up to eight at once on 8 cores) by `python -m grovedac.runtimes`, which
counts each planted fault's benches to the fault. CPU is what ngspice reports as its analysis time,
or what a command bench reports for ngspice and the model; the flow, the controller benches, Magic,
netgen and the post scripts report none, and their wall minutes are given. The last column is the
CPU of the same bench in the run of b9c212f, whose report counted the faults' model and codes runs
to those benches; the figures here are regrouped from its run folders.

| Bench | Runs | CPU minutes | Wall minutes | CPU minutes, run of b9c212f |
| --- | --- | --- | --- | --- |
| startup | 6 | 68.97 (10.54 to 12.34 a run) | 69.49 | 49.87 (7.22 to 9.25 a run) |
| warm | 8 | 46.75 | 49.78 | 35.15 |
| power | 1 | 13.09 | 13.45 | 10.15 |
| frontend | 4 | 8.86 | 9.13 | 6.97 |
| codes | 3 | 6.83 | 7.02 | 5.97 |
| carry | 3 | 6.51 | 6.68 | 6.51 |
| model | 30 | 6.34 (7.1 to 22.5 s a run) | 6.45 | 4.18 (5.7 to 13.9 s a run) |
| agree | 3 | 6.09 | 6.12 | 3.76 |
| pdown | 1 | 4.44 | 4.77 | 3.42 |
| array_dc, grovedac and unary_array | 36 | 4.57 | 5.99 | 3.44 |
| driver_cross | 3 | 1.06 | 1.10 | 1.05 |
| bias_settle | 3 | 0.99 | 1.09 | 0.91 |
| dynamic | 3 | 0.78 | 0.80 | 0.60 |
| datapath | 3 | 0.73 | 0.77 | 0.63 |
| full_scale | 30 | 0.27 | 1.29 | 0.17 |
| ref_match | 4 | 0.19 | 0.35 | 0.14 |
| latch_offset | 30 | 0.02 | 0.54 | 0.02 |
| headroom | 3 | 0.01 | 0.21 | 0.01 |
| flow | 1 | not reported | 3.14 | not reported |
| ctrl_bench and ctrl_reset | 2 | not reported | under 0.01 | not reported |
| fault: thermometer gate (codes at three corners) | | 6.41 | 10.96 | 3.92 |
| fault: binary unit (layout, extraction, model at 30 samples) | | 4.20 | 6.58 | 3.23 |
| fault: search sign (d_cosim library, ctrl_bench) | | not reported | 0.85 | not reported |
| the array's extraction for grovedac and unary_array, unary_array's DRC and LVS, its fault | | not reported | 0.19 | not reported |
| sum | | 187.11 reported | 206.77 | 140.11 reported |

GNU time gave 11,963.8 s user and 215.4 s system, 203.0 CPU minutes, for the whole `make check`, in
35.0 minutes of wall time. The run of b9c212f, on a tree that simulates the same decks, took 153.3
CPU minutes and 26.2 minutes, and the CI run of 959abf3 316.8 CPU minutes and 50.6 minutes. The same
work cost about a third more CPU in the later run, in every bench alike, with nothing else running
on the machine, so the machine's speed moves the budgets by that much. The model bench meets its 30
CPU seconds a run in both runs. The startup bench met its 10 CPU minutes a run in the run of b9c212f
and missed it in this one (12.34 at ff sample 2); the CPU sum (150) and the wall time (30 minutes)
were missed in this one. All three stay on `signoff/pending`.

## Release

`signoff run --release` was not run on this tree: two rows of grovedac stand in `signoff/pending`
(`full_scale_mismatch` and `headroom`), so no release can be cut. The pending list also holds five
items of the project's own: the startup bench's budget of 10 CPU minutes a run, the CI budget of 150
CPU minutes and 30 minutes of wall time, the gate-level timing of the controller, the controller's
missing junction leakage, and the aim of 0.2 LSB for `inl_cal`.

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
own rows in `signoff/grovedac.toml`, and holds the drawn array alone to DRC, LVS and its own rows in
`signoff/unary_array.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed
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
| layout/ | the gdstk script that draws the unary array, and the script of its picture |
| signoff/ | the sign-off configurations (the whole circuit, and the drawn array alone), the copied limits and the pending list |
| doc/ | datasheet, design review, design notes |
| tests/ | pytest of the measurement code, own inputs in `tests/cases/`, planted faults in `tests/faults/` |

## Make targets

| Target | What it does |
| --- | --- |
| `make all` | gm/ID tables, bench stimulus, the Verilator library for d_cosim, the model, the routed controller's `.ic` files, the controller benches, the array layout |
| `make model` | `build/model/grovedac_model`, the real-number model under Verilator |
| `make cells` | the `.ic` files of the routed controller's state after RDY and of its power-down state after a cold start, in `build/ctrl/`, checked against the kit's cells |
| `make flow` | the controller through the stock OpenROAD flow, with its slack, violations and differences from the committed netlist |
| `make netlist` | `spice/grovedac_ctrl.cdl` renewed from the RTL through the flow (`write_cdl`), and the `.ic` files rewritten |
| `make tone` | a 256-sample tone through the core on transistors at tt, and the model's SFDR for the same record, outside CI |
| `make noise` | the StrongARM's noise estimate from `.noise` at the three corners, outside CI |
| `make layout` | `build/layout/unary_array.gds`, the drawn unary array |
| `make picture` | `doc/unary_array.png` from that layout, through KLayout |
| `make tables` | `build/tables/`: gm/ID of nfet_01v8, pfet_01v8 and pfet_01v8_lvt at tt, ss and ff, mismatch at tt, inverter delays |
| `make ctrl_bench`, `make ctrl_reset` | the controller's Verilator bench and its Icarus reset test |
| `make test` | pytest of the Python code |
| `make check` | the test command: pytest, then `signoff run` on every configuration |
| `make typical` | the startup bench at typical without mismatch |
| `make startup_mismatch` | the startup bench at five mismatch samples a corner, outside CI |
| `make crossings` | each block's shortest bench at the crossings of process, temperature, supply and passives beyond the three corners (`tb/crossings.toml`), outside CI |
| `make plots` | the datasheet plots from the waveforms of the last sign-off run (startup, warm wake-up, static error, model INL) and of `make tone` |
