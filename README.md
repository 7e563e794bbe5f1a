# grovedac

grovedac is a self-calibrating 8-bit, 200 MS/s current-steering transmit DAC, a hard macro for the
baseband of a duty-cycled radio on SKY130. Three MSBs drive seven cascoded unary cells of 32 LSB and
five LSBs drive a binary section, with I_LSB = 5 uA (1.275 mA full scale into 250 ohm and 0.5 pF on
each output). At a cold start a 20 MHz controller trims each unary cell with a 4-bit trim source
against the binary section plus one extra LSB. The comparison runs through a PMOS mirror, an
integrating MIM capacitor and a StrongARM latch. The codes survive power-down, so a warm wake-up
only restarts the bias.

```
 IREF 10uA ─► bias ──VBN,VBC──────────────┬───────────────┬──────────────┐
                                          │               │              │
 D[7:0] ─► thermo_decoder ─7+5─► switch_driver x12 ─► unary_cell x7   binary_cell ──► OUTP
 CLK ──► clock_buffer ─────────────┘      (latch)       + trim_cell x7   + extra LSB ──► OUTN
                                                             │ CAL            │ REF
                                               cal_frontend (PMOS mirror, MIM, reset)
                                                             │ CAL, INTN
                                                          strongarm ── CMP ──┐
 CLK_CAL, RST_N, EN ─► grovedac_ctrl (SystemVerilog, 20 MHz) ◄──────────────┘
                        ─► PD, SEL[6:0], REF_EN, INT_RST, STROBE, TRIM[27:0], RDY
```

## Results

All figures are from one run of `.ci/run` on a clean clone of commit 251f547 (2026-12-22), on the
schematic with junction areas and estimated wire loads. Rows on the startup bench are the worst of two
fixed-seed mismatch samples at each corner. The corners are tt (1.80 V, 27 C), ss (1.71 V, -40 C) and
ff (1.89 V, 85 C). The sign-off verdict of that run was SIGNOFF OPEN: every failing item is on
`signoff/pending`. A second run of `.ci/run` on a clean clone of commit 5bc33d1, which changed only
documents and the pending list, gave the same figures and verdict in 27 minutes.

| Row | Figure | Limit | tt | ss | ff |
| --- | --- | --- | --- | --- | --- |
| cold_start | startup.t_cold_us | at most 10 us | 6.555 | 6.559 | 6.555 |
| unary_agree | startup.spread_lsb | at most 0.5 LSB | 0.2218 | 0.1442 | 0.2937 |
| warm_wake | startup.t_warm_ns | at most 500 ns | 450.2 | 450.2 | 450.2 |
| unary_inl | startup.inl_steps_lsb | at most 0.75 LSB | 0.1186 | 0.063 | 0.1306 |
| startup_tt | startup.t_cold_us | at most 10 us | 6.555 |  |  |
| carry_settle | carry.t_settle_ns | at most 3 ns | 0.5802 | 0.6899 | 0.5051 |
| static_error | codes.err_lsb | at most 0.5 LSB | 0.0782 | 0.07651 | 0.07993 |
| full_scale | codes.fs_ma | 1.2544 to 1.3056 mA | 1.27 | 1.26 | 1.281 |
| power | power.power_mw | at most 7.5 mW | 3.029 |  |  |
| pd_current | pdown.i_pd_ua | at most 5 uA |  |  | 0.2408 |
| ctrl_bench | ctrl_bench.failures | at most 0  | 0 |  |  |
| ctrl_reset | ctrl_reset.unknown_outputs | at most 0  | 0 |  |  |
| driver_crossing | driver_cross.cross_frac | at least 0.6 VDDA | 0.8459 | 0.8526 | 0.8135 |
| ref_match | ref_match.ref_err_pct | at most 0.1 % | 0.01588 | 0.03879 | 0.00976 |
| vbn_settle | bias_settle.t_vbn_ns | at most 300 ns | 258 | 247.2 | 262.7 |
| trim_centre | array_dc.balance_code | 1 to 14  | 7.293 | 7.319 | 7.3 |
| decoder_delay | datapath.t_dec_ns | at most 1.5 ns | 0.2713 | 0.3551 | 0.2389 |
| latch_skew | datapath.skew_ps | at most 20 ps | 3.46 | 4.63 | 2.6 |
| mirror_settle | frontend.t_mirror_ns | at most 800 ns | 143.8 | 129.2 | 188.1 |
| cal_window | frontend.v_window_mv | at least 150 mV | 288.6 | 165.4 | 157.5 |
| cal_decision_high | frontend.cmp_pos | at least 1  | 1 | 1 | 1 |
| cal_decision_low | frontend.cmp_neg | at most 0  | 0 | 0 | 0 |

Rows of the specification that are not built yet, and so not measured: `inl_cal`, `sfdr` and their
stretch rows (the real-number model), `model_agree` (the agree bench), and the five flow rows of the
controller. `pd_current` and `power` cover VDDA and the controller's interface inverters only, because
the controller draws no current inside d_cosim. `carry_settle` and `warm_wake` are on the schematic
array, because the array is not drawn yet.

Wall time of each bench in that run, with up to eight simulations at once on 8 cores: startup 13.5 to
17.5 minutes a run (seven runs), codes 2.7 to 3.5, carry 3.0 to 3.8, power 3.5, pdown 1.0, frontend 1.1
to 2.3, driver_cross 1.0 to 1.8, datapath 0.8 to 1.1, bias_settle 0.5, array_dc and ref_match under 0.1
minutes. The planted faults took 2.4 minutes.
The whole `.ci/run` took 29 minutes. The startup bench is over its budget of 10 minutes a run, which is
listed on `signoff/pending`.

## Use

Two commands do all the set-up on a fresh machine of the project's kind. Each makes a venv in
`build/venv` with numpy, matplotlib, gdstk and pytest, and builds everything from source first.

```
make typical    # the whole circuit at typical, with the controller in the loop, prints its figures
make check      # the test command: pytest, then signoff run on every configuration in signoff/
```

`.ci/run` installs the system packages that the build uses and then runs `make check`.

The project needs the sign-off command `signoff`, which is installed on the machine. It judges every
row of `signoff/grovedac.limits.toml` (the specification's limits, copied unchanged) and the project's
own rows in `signoff/grovedac.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, with its reason.

The other tools are the machine's own: ngspice 45 with d_cosim, Verilator, Icarus Verilog and the
sky130A kit under `$PDK_ROOT`.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| spice/ | one subcircuit a file, `grovedac_core.sp` (all analog blocks) and `grovedac.sp` (with the controller through d_cosim) |
| rtl/ | `grovedac_ctrl.sv`, its clock gate, and the d_cosim wrapper |
| tb/ | ngspice benches and the controller's SystemVerilog benches |
| python/grovedac/ | gm/ID, mismatch and delay tables, bench stimulus, waveform measurements |
| layout/ | the gdstk script that draws the unary array, and the script of its picture |
| signoff/ | the sign-off configurations (the whole circuit, and the drawn array alone), the copied limits and the pending list |
| doc/ | datasheet, design review, design notes |
| tests/ | pytest of the measurement code, planted faults in `tests/faults/` |

## Make targets

| Target | What it does |
| --- | --- |
| `make all` | gm/ID tables, bench stimulus, the Verilator library for d_cosim, the controller benches, the array layout |
| `make layout` | `build/layout/unary_array.gds`, the drawn unary array |
| `make picture` | `doc/unary_array.png` from that layout, through KLayout |
| `make tables` | `build/tables/`: gm/ID of nfet_01v8, pfet_01v8 and pfet_01v8_lvt at tt, ss and ff, mismatch at tt, inverter delays |
| `make ctrl_bench`, `make ctrl_reset` | the controller's Verilator bench and its Icarus reset test |
| `make test` | pytest of the Python code |
| `make check` | the test command: pytest, then `signoff run` on every configuration |
| `make typical` | the startup bench at typical without mismatch |
| `make plots` | the datasheet plots from the waveforms of the last sign-off run |
