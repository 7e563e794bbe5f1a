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

RESULTS_TABLE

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
| signoff/ | the sign-off configuration, the copied limits and the pending list |
| doc/ | datasheet, design review, design notes |
| tests/ | pytest of the measurement code, planted faults in `tests/faults/` |

## Make targets

| Target | What it does |
| --- | --- |
| `make all` | gm/ID tables, bench stimulus, the Verilator library for d_cosim, the controller benches |
| `make tables` | `build/tables/`: gm/ID of nfet_01v8, pfet_01v8 and pfet_01v8_lvt at tt, ss and ff, mismatch at tt, inverter delays |
| `make ctrl_bench`, `make ctrl_reset` | the controller's Verilator bench and its Icarus reset test |
| `make test` | pytest of the Python code |
| `make check` | the test command: pytest, then `signoff run` on every configuration |
| `make typical` | the startup bench at typical without mismatch |
| `make plots` | the datasheet plots from the waveforms of the last sign-off run |
