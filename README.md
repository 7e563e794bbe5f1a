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
and estimated wire loads. The controller runs through d_cosim in the startup bench and from the
kit's standard-cell netlists in the power and power-down benches, and goes through the kit's stock
OpenROAD flow (`flow/`). A real-number SystemVerilog model (`model/grovedac_model.sv`), fed with DC
operating points of the extracted array at each corner and mismatch sample, runs the controller's
RTL and gives the static linearity over all 256 codes and the SFDR.

## Results

All figures are from one run of `.ci/run` on a clean clone of commit 3c6e3a5 (2026-12-22 and 23), with the
unary array extracted from its layout (C only), every other block on the schematic with junction
areas and estimated wire loads, and the controller through d_cosim in the startup bench and on the
kit's standard cells in `power` and `pdown`. The model rows are the worst of ten fixed-seed mismatch
samples at each corner, rows on the startup bench the worst of two, and `trim_reach_low` and
`trim_reach_high` the worst of 30 samples at tt. The corners are tt (1.80 V, 27 C), ss (1.71 V, -40 C)
and ff (1.89 V, 85 C); `ref_match_hot` runs at ss, 85 C, 1.71 V and `cal_window_low_supply` at ff,
85 C, 1.71 V. The flow rows come from one run of the stock flow, which times its slow and fast
Liberty corners together. The verdict was SIGNOFF PASS for grovedac (every row met, and the three
planted faults caught, among them the binary unit left out, at 1.24 to 1.60 LSB of `inl_cal`) and
SIGNOFF PASS for unary_array (zero DRC errors in KLayout and Magic, an LVS match, its rows met at
every corner, and the strapped unit caught by LVS). Stretch rows are marked; they gate nothing.

| Row | Figure | Limit | tt | ss | ff |
| --- | --- | --- | --- | --- | --- |
| inl_cal | model.inl_lsb | at most 0.75 LSB | 0.2546 | 0.3019 | 0.2371 |
| inl_cal_stretch | model.inl_lsb | at most 0.5 LSB (stretch) | 0.2546 | 0.3019 | 0.2371 |
| inl_raw | model.inl_raw_lsb | printed (stretch) | 0.4389 | 0.5071 | 0.4036 |
| sfdr | model.sfdr_dbc | at least 50 dBc | 64.54 | 63.21 | 65.79 |
| sfdr_stretch | model.sfdr_dbc | at least 56 dBc (stretch) | 64.54 | 63.21 | 65.79 |
| cold_start | startup.t_cold_us | at most 10 us | 6.6 | 6.6 | 6.6 |
| unary_agree | startup.spread_lsb | at most 0.5 LSB | 0.1495 | 0.1277 | 0.1129 |
| warm_wake | startup.t_warm_ns | at most 500 ns | 350.2 | 350.2 | 350.1 |
| carry_settle | carry.t_settle_ns | at most 3 ns | 0.6378 | 0.7293 | 0.5196 |
| static_error | codes.err_lsb | at most 0.5 LSB | 0.08997 | 0.09246 | 0.08715 |
| full_scale | codes.fs_ma | 1.2544 to 1.3056 mA | 1.275 |  |  |
| power | power.power_mw | at most 7.5 mW | 3.087 |  |  |
| pd_current | pdown.i_pd_ua | at most 5 uA |  |  | 1.71 |
| model_agree | agree.err_lsb | at most 0.3 LSB | 0.1814 |  |  |
| ctrl_bench | ctrl_bench.failures | at most 0 | 0 |  |  |
| ctrl_reset | ctrl_reset.unknown_outputs | at most 0 | 0 |  |  |
| flow_setup_slow | flow.setup_slack_slow_ns | at least 0 ns | 27.46 |  |  |
| flow_setup_fast | flow.setup_slack_fast_ns | at least 0 ns | 29.03 |  |  |
| flow_hold_slow | flow.hold_slack_slow_ns | at least 0 ns | 0.3874 |  |  |
| flow_hold_fast | flow.hold_slack_fast_ns | at least 0 ns | 0.1019 |  |  |
| flow_violations | flow.violations | at most 0 | 0 |  |  |
| decisions_wrong | startup.decisions_wrong | at most 0 | 0 | 0 | 0 |
| decision_order | startup.order_breaks | at most 0 | 0 | 0 | 0 |
| decision_margin | startup.decision_min_mv | printed (stretch) | 1.198 | 0.387 | 0.105 |
| cold_rdy_order | startup.cold_rdy_margin_ns | at least 0 ns | 44.74 | 44.84 | 41.16 |
| warm_rdy_order | startup.warm_rdy_margin_ns | at least 0 ns | 79.31 | 90.99 | 73.26 |
| unary_inl | startup.inl_steps_lsb | at most 0.75 LSB | 0.1637 | 0.1899 | 0.1272 |
| driver_crossing | driver_cross.cross_frac | at least 0.6 VDDA | 0.8107 | 0.8199 | 0.7787 |
| ref_match | ref_match.ref_err_pct | at most 0.1 % | 0.0334 | 0.06444 | 0.02482 |
| ref_match_hot | ref_match.ref_err_pct | at most 0.1 % |  | 0.08924 |  |
| cal_window_low_supply | frontend.v_window_mv | at least 150 mV |  |  | 183.2 |
| vbn_settle | bias_settle.t_vbn_ns | at most 300 ns | 272 | 260 | 278.2 |
| trim_centre_low | array_dc.balance_min | at least 6 | 6.925 | 6.901 | 6.961 |
| trim_centre_high | array_dc.balance_max | at most 9 | 6.925 | 6.901 | 6.961 |
| trim_reach_low | array_dc.balance_min | at least 1 | 4.321 |  |  |
| trim_reach_high | array_dc.balance_max | at most 14 | 9.522 |  |  |
| vbn_capacitance | array_dc.vbn_cap_pf | at most 1.5 pF | 1.343 | 1.378 | 1.317 |
| decoder_delay | datapath.t_dec_ns | at most 1.5 ns | 0.2712 | 0.355 | 0.2389 |
| latch_skew | datapath.skew_ps | at most 20 ps | 3.46 | 4.62 | 2.6 |
| mirror_settle | frontend.t_mirror_ns | at most 800 ns | 210.5 | 185.3 | 264.7 |
| cal_window | frontend.v_window_mv | at least 150 mV | 374.4 | 350.7 | 202.7 |
| cal_decision_high | frontend.cmp_pos | at least 1 | 1 | 1 | 1 |
| cal_decision_low | frontend.cmp_neg | at most 0 | 0 | 0 | 0 |

The model and the transistors are compared only at tt without mismatch, because a fixed seed draws
other values in another deck. Outside CI, `make tone` played 256 samples of a full-scale tone through
the core on transistors at tt with the extracted array and trims at mid code: 59.7 dBc on commit
5d53705, against 58.6 dBc from the model for the same record and 58.9 dBc from the ideal codes.

CPU minutes of each bench in that run, summed over its runs from the run folders (wall time of each
single-threaded run, up to eight at once on 8 cores): startup 251.0 (six runs, 41.8 a run), model
36.7 (30 runs), frontend 26.8, codes 18.1, power 17.8, carry 10.5, array_dc 7.4 (33 runs), flow 5.3,
pdown 5.0, agree 4.4, driver_cross 3.7, datapath 2.1, bias_settle 2.0, ref_match 0.6, ctrl_bench and
ctrl_reset 0.5, the three planted faults of grovedac 13.2 (the binary unit 7.8, the thermometer gate
5.0, the search sign 0.5), and the whole unary_array configuration (DRC, LVS, extraction, array_dc at
three corners, its fault) 0.8. Their sum is 405.8 minutes. GNU time gave 395.7 CPU minutes (user and
system) for the whole `make check`, in 59.7 minutes of wall time. The model bench's own count of
its CPU time (ngspice and the model, from rusage) was 42.7 s a run on average and 95 s at most. The
startup bench (budget 10 CPU minutes a run), the model bench in 4 of its 30 runs (budget 1 CPU
minute a run), the sum (budget 150) and the wall time (budget 30 minutes) are over their budgets,
which stays on `signoff/pending`. An earlier run of `.ci/run` on commit 0a9041a, which differs in the
runner of the two command benches, the benches run outside CI and the documents, gave the same
figures in 423.4 CPU minutes and 65.5 minutes.

## Release

`signoff run --release` holds every check to the release bars, with nothing open. It was run on
unary_array (tree of commit 3c6e3a5) and gave SIGNOFF PASS. It was not run on grovedac, whose whole
run costs about 420 CPU minutes. In the CI run above every row and check of grovedac passed and no
item of either configuration stands in `signoff/pending`, so no row or check of either
configuration was open in that run. The pending list holds five items of the project's own: the startup
bench's budget of 10 CPU minutes a run and the CI budget of 150 CPU minutes and 30 minutes of wall
time, both missed after three recorded attempts, the model bench's budget of 1 CPU minute a run,
missed in 4 of 30 runs, the gate-level timing of the controller in zero-delay simulation, and the
controller's missing junction leakage. They are budgets and
estimates of the design, not rows of the specification, and they stay open until they are met.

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
| spice/ | one subcircuit a file (`unary_array.sp` holds the whole current-source array), `grovedac_core.sp` (all analog blocks) and `grovedac.sp` (with the controller through d_cosim) |
| rtl/ | `grovedac_ctrl.sv`, its clock gate, the d_cosim wrapper and the yosys script of the standard-cell netlist |
| model/ | the real-number model of the array, front end and latch around the controller's RTL |
| flow/ | the controller's configuration, constraints and run script for the stock OpenROAD flow |
| tb/ | ngspice benches, the command benches `model`, `agree` and `flow`, the controller's SystemVerilog benches, and the benches run outside CI (`tb/outside.toml`) |
| python/grovedac/ | gm/ID, mismatch and delay tables, bench stimulus, waveform measurements, the model's parameters and figures, the flow's report reader, the standard-cell netlist writer, the datasheet table and plots, the minutes of each bench of a sign-off run |
| layout/ | the gdstk script that draws the unary array, and the script of its picture |
| signoff/ | the sign-off configurations (the whole circuit, and the drawn array alone), the copied limits and the pending list |
| doc/ | datasheet, design review, design notes |
| tests/ | pytest of the measurement code, own inputs in `tests/cases/`, planted faults in `tests/faults/` |

## Make targets

| Target | What it does |
| --- | --- |
| `make all` | gm/ID tables, bench stimulus, the Verilator library for d_cosim, the model, the standard-cell controller, the controller benches, the array layout |
| `make model` | `build/model/grovedac_model`, the real-number model under Verilator |
| `make cells` | the controller synthesised onto sky130_fd_sc_hd, as a SPICE subcircuit in `build/ctrl/`, with the `.ic` file of its state after RDY |
| `make flow` | the controller through the stock OpenROAD flow, with its slack and violations |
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
| `make plots` | the datasheet plots from the waveforms of the last sign-off run and of `make tone` |
