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

The table below still holds the figures of the CI run of 959abf3. Main has changed since then (centred
search, model sweeps, agreement with the calibration, the dynamic bench, and the routed controller
netlist), and the CI run of 225d3e7 failed: a startup run at ss sample 2 hit its 60-minute time-out in
the transient operating point, the warm bench's RDY never rose at ss sample 2 on the routed
controller, and the three planted faults errored. The table has not been renewed from a run of the
current tree.

All figures are from one run of `.ci/run` on a clean clone of commit 959abf3 (2026-12-23), with the
unary array extracted from its layout (C only), every other block on the schematic with junction
areas and estimated wire loads, and the controller through d_cosim in the startup bench and on the
kit's standard cells in `warm`, `power` and `pdown`. The model rows are the worst of ten fixed-seed
mismatch samples at each corner, rows on the startup and warm benches the worst of two,
`full_scale_mismatch` and `latch_offset` ten a corner, and `trim_reach_low` and `trim_reach_high` the
worst of 30 samples at tt. The corners are tt (1.80 V, 27 C), ss (1.71 V, -40 C) and ff (1.89 V,
85 C); `ref_match_hot`, `warm_wake_hot` and `warm_rdy_order_hot` run at ss, 85 C, 1.71 V and
`cal_window_low_supply` at ff, 85 C, 1.71 V. The flow rows come from one run of the stock flow, which
times its slow and fast Liberty corners together.

The verdict was SIGNOFF OPEN for grovedac: every row of the specification and every other project row
was met and the three planted faults were caught (the binary unit left out at 1.27 to 1.57 LSB of
`inl_cal`), and the two rows that failed, `full_scale_mismatch` and `headroom`, stand in
`signoff/pending` with three recorded attempts each. unary_array gave SIGNOFF PASS (zero DRC errors in
KLayout and Magic, an LVS match, its rows met at every corner, and the strapped unit caught by LVS).
Stretch rows are marked; they gate nothing.

| Row | Figure | Limit | tt | ss | ff |
| --- | --- | --- | --- | --- | --- |
| inl_cal | model.inl_lsb | at most 0.75 LSB | 0.2370 | 0.2552 | 0.2687 |
| inl_cal_stretch | model.inl_lsb | at most 0.5 LSB (stretch) | 0.2370 | 0.2552 | 0.2687 |
| inl_raw | model.inl_raw_lsb | printed (stretch) | 0.3729 | 0.4398 | 0.3397 |
| sfdr | model.sfdr_dbc | at least 50 dBc (static SFDR) | 66.88 | 65.68 | 67.16 |
| sfdr_stretch | model.sfdr_dbc | at least 56 dBc (stretch) | 66.88 | 65.68 | 67.16 |
| cold_start | startup.t_cold_us | at most 10 us | 6.600 | 6.600 | 6.600 |
| unary_agree | startup.spread_lsb | at most 0.5 LSB | 0.1056 | 0.1080 | 0.1225 |
| warm_wake | warm.t_warm_ns | at most 500 ns | 350.0 | 350.5 | 349.8 |
| carry_settle | carry.t_settle_ns | at most 3 ns | 0.6105 | 0.7049 | 0.5271 |
| static_error | codes.err_lsb | at most 0.5 LSB | 0.1001 | 0.1024 | 0.1019 |
| full_scale | codes.fs_ma | 1.2544 to 1.3056 mA | 1.276 |  |  |
| power | power.power_mw | at most 7.5 mW | 3.330 |  |  |
| pd_current | pdown.i_pd_ua | at most 5 uA |  |  | 2.654 |
| model_agree | agree.err_lsb | at most 0.3 LSB | 0.0094 |  |  |
| ctrl_bench | ctrl_bench.failures | at most 0 | 0 |  |  |
| ctrl_reset | ctrl_reset.unknown_outputs | at most 0 | 0 |  |  |
| flow_setup_slow | flow.setup_slack_slow_ns | at least 0 ns | 27.46 |  |  |
| flow_setup_fast | flow.setup_slack_fast_ns | at least 0 ns | 29.03 |  |  |
| flow_hold_slow | flow.hold_slack_slow_ns | at least 0 ns | 0.3874 |  |  |
| flow_hold_fast | flow.hold_slack_fast_ns | at least 0 ns | 0.1019 |  |  |
| flow_violations | flow.violations | at most 0 | 0 |  |  |
| decisions_wrong | startup.decisions_wrong | at most 0 | 0 | 0 | 0 |
| decision_order | startup.order_breaks | at most 0 | 0 | 0 | 0 |
| decision_margin | startup.decision_min_mv | printed (stretch) | 2.576 | 3.297 | 0.627 |
| cold_rdy_order | startup.cold_rdy_margin_ns | at least 0 ns | 44.79 | 44.62 | 44.74 |
| warm_rdy_order | warm.warm_rdy_margin_ns | at least 0 ns | 35.70 | 50.89 | 25.76 |
| warm_wake_hot | warm.t_warm_ns | at most 500 ns |  | 350.4 |  |
| warm_rdy_order_hot | warm.warm_rdy_margin_ns | at least 0 ns |  | 19.07 |  |
| warm_overshoot | warm.warm_overshoot_pct | printed (stretch) | 0.000 | 0.000 | 0.000 |
| unary_inl | startup.inl_steps_lsb | at most 0.75 LSB | 0.1480 | 0.1634 | 0.1357 |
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
| pd_current_vdda | pdown.i_pd_vdda_ua | printed (stretch) |  |  | 0.101 |
| pd_current_vddd | pdown.i_pd_vddd_ua | printed (stretch) |  |  | 2.553 |
| decoder_delay | datapath.t_dec_ns | at most 1.5 ns | 0.2712 | 0.3550 | 0.2389 |
| latch_skew | datapath.skew_ps | at most 20 ps | 3.45 | 4.62 | 2.60 |
| mirror_settle | frontend.t_mirror_ns | at most 800 ns | 131.6 | 146.6 | 182.0 |
| cal_window | frontend.v_window_mv | at least 150 mV | 366.0 | 344.3 | 195.5 |
| cal_decision_high | frontend.cmp_pos | at least 1 | 1 | 1 | 1 |
| cal_decision_low | frontend.cmp_neg | at most 0 | 0 | 0 | 0 |
| latch_offset | latch_offset.vos_mv, 3 sigma | at most 25 mV | 6.81 | 6.58 | 7.08 |
| full_scale_mismatch | full_scale.fs_ma | 1.2544 to 1.3056 mA (pending) | 1.268 to 1.330 | 1.251 to 1.326 | 1.286 to 1.340 |
| headroom | headroom.headroom_mv | at least 50 mV (pending) | -88.27 | -71.13 | -87.95 |

The SFDR rows are a static SFDR: the model takes the settled value of each sample, so cell delay and
skew, glitch charge and clock feedthrough are not in them. The warm overshoot is the highest output
through either wake above the full scale held before the power-down; the output now rises without
overshoot (the largest reading, -0.0002 percent, is below the settled level). `full_scale_mismatch`
has a sigma of 1.23, 1.48 and 1.11 percent at tt, ss and ff (8 of 60 readings outside), and
`headroom` is set by the upper unit of the binary bit-0 stack; the design notes give both with their
attempts. The model and the transistors are compared only at tt without mismatch, because a fixed seed
draws other values in another deck. Outside CI, `make tone` played 256 samples of a full-scale tone
through the core on transistors at tt with the extracted array and trims at mid code: 59.7 dBc on
commit 5d53705, a record of 256 samples (25 cycles, 19.53 MHz), against 58.6 dBc from the model for
the same record and 58.9 dBc from the ideal codes. It was not repeated with the rebuilt bias.

Wall minutes of each bench in that run, summed over its runs from the run folders (each
single-threaded run, up to eight at once on 8 cores): startup 134.8 (six runs, 22.5 a run), model
53.0 (30 runs), warm 46.7 (eight runs, 5.8 a run), codes 16.5, power 12.8, frontend 11.9, carry
10.7, array_dc 6.0 (33 runs), pdown 4.6, agree 3.8, flow 3.4, driver_cross 1.6, bias_settle 1.5,
full_scale 1.5 (30 runs), datapath 1.2, latch_offset 0.8 (30 runs), ref_match 0.4, ctrl_bench and
ctrl_reset 0.4, headroom 0.2, the three planted faults of grovedac 14.9 (the binary unit 9.6, the
thermometer gate 4.9, the search sign 0.4), and the whole unary_array configuration (DRC, LVS,
extraction, array_dc at three corners, its fault) 0.8. Their sum is 327.4 wall minutes. GNU time gave
316.8 CPU minutes (user and system) for the whole `make check`, in 50.6 minutes of wall time, against
395.7 CPU minutes and 59.7 minutes in the CI run of 3c6e3a5. The startup bench (budget 10 CPU minutes
a run), the sum (budget 150) and the wall time (budget 30 minutes) are still over their budgets,
which stays on `signoff/pending`.

## Release

`signoff run --release` was not run on this tree: two rows of grovedac stand in `signoff/pending`
(`full_scale_mismatch` and `headroom`), so no release can be cut. The pending list also holds five
items of the project's own: the startup bench's budget of 10 CPU minutes a run and the CI budget of
150 CPU minutes and 30 minutes of wall time, the model bench's budget of 1 CPU minute a run, the
gate-level timing of the controller, and the controller's missing junction leakage.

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
