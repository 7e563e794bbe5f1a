Design notes
============

These notes give the reasons behind each block. Sizes are quoted from the gm/ID and mismatch tables
that ``make tables`` writes to ``build/tables``. The mismatch sigmas of single devices were measured
while the blocks were sized, with 64 to 192 instances in one tt_mm sample. The block figures in the
tables below come from the benches in ``tb/`` in the run of ``.ci/run`` that the README names, with
the unary array extracted from its layout and every other block on the schematic. Figures of the
whole circuit are in the README's table of results.

Array and bias
--------------

Every source of the array is one unit device, nfet_01v8 of W = 0.55 um and L = 2.1 um, carrying
10 uA (2 LSB) at gm/ID 2.7. The unary, binary and extra-LSB sources and the bias diode therefore share
one threshold shift at every corner. A unary cell is 15 units and a two-high stack (31 LSB), and its
trim adds 7.5 steps of 0.13 LSB at mid code. A binary cell of 1 LSB and the extra LSB are two-high
stacks. The unit's current sigma is 1.44 percent (64 units, tt_mm).

The trim of each cell takes two units (20 uA) and splits them with 30 equal cascode fingers of
0.67 uA into bits of 1, 2, 4 and 8 fingers, and the other 15 fingers are dumped. Separate small trim
sources would have needed long narrow devices on VBN. The steering switches run near 2.7 uA per um,
so that the bits see nearly equal drain voltages.

The switches are nfet_01v8_lvt of L = 0.15 um, which holds the tail near 0.83 V at ss, -40 C, 1.71 V
with OUTP at 1.39 V, the whole full scale through 250 ohm at the low supply. The CAL and REF switches
copy the output switches, so that a cell sinks the same current into its calibration bus as into
OUTP.

The headroom bench prints the least VDS - VDSAT over every unit, cascode and output switch of the
array and over the bias devices, at code 255 with OUTP at its lowest. The devices of the extracted
array are renumbered, so each is copied by a replica of the same size whose terminals follow the
array's nets, and the replica's own operating point gives the figure. The cascodes and switches keep
0.23 to 0.47 V. The units do not reach saturation (49, 30 and 42 mV below their vdsat at tt, ss and ff in
``signoff sim`` on commit d9dd526, with the bias of the CI run), and the upper unit of a two-high
stack is the least, because a stack is one channel twice as long and pinches off at the drain of
its upper unit (88, 71 and 88 mV below for the binary bit-0 stack in the CI run named in the
README). The signed-off bias read -59.5, -54.0 and -51.6 mV on the same bench, and its rebuild
for the overshoot and the gain error put the drains 15 to 31 mV lower. VBC cannot rise to give the units 50 mV: during calibration each binary
cell sinks into REF, about 1.0 V at ss, 85 C, 1.71 V, so its tail sits near REF less the switch's
drop, and a VBC higher by 0.01 V already lifts ``ref_match_hot`` over 0.1 percent, while 50 mV for
the units needs 0.155 to 0.18 V more. The units' saturation voltage rises by 0.18 V from ss, -40 C
to ss, 85 C, while the room under REF hardly moves, so a VBC that tracks it cannot serve both
rows. The row stays on the pending list with the attempts below.

.. list-table::
   :header-rows: 1

   * - Attempt on headroom
     - Result
   * - a fixed offset on VBC, swept from -0.10 to +0.20 V on the schematic
     - 50 mV needs +0.18 V at tt and ff and +0.155 V at ss, and ``ref_match_hot`` crosses 0.1 percent
       at +0.01 V
   * - about 50 feed and stack ratios of the VBC branch
     - the stack alone moves every corner alike, and a weakly limiting PMOS feed left the feed out of
       saturation (row -124 mV at tt)
   * - a VBC feed of long lvt PMOS that follows VDDA
     - -6, 3 and -20 mV at tt, ss and ff with ``ref_match_hot`` at 0.087 percent, but the feed is out of
       saturation at every corner and VBN overshot by 1.1 percent at ss, so it was dropped

The bias copies the 10 uA reference eightfold into a diode of eight units, because 10 uA alone would
charge the pin and the array's gates too slowly. The input is eight two-high stacks of units at
1.25 uA and the copy sixteen (20 uA), and both have lvt cascodes whose gates sit on IREF, so that the
pin has its path as soon as it rises. An lvt PMOS mirror of L = 4 um multiplies the copy by four into
the VBN diode, whose outputs are 1.2 percent wider than the input to centre full scale near 1.276 mA at
tt. VBC is a stack of six units over thirty, fed with 80 uA so that it rises with VBN after
power-down, and the VBN diode's cascode takes a local copy of VBC (three units over fifteen at
40 uA), because the array's gates hold VBC back.

The gain of the bias chain sets full scale for every cell alike, and calibration cannot reach it.
The ``full_scale`` bench (bias and extracted array, codes 255 and 0) gives a sigma of 1.23, 1.48 and
1.11 percent at tt, ss and ff over ten samples a corner in the CI run named in the README, with 8 of
60 readings outside 1.2544 to 1.3056 mA (1.8 to 2.1 percent before the rebuild), against the 0.5 percent aimed at, and the row ``full_scale_mismatch`` stays
on the pending list. The copy of the pin sets most of it (0.92 percent at tt, against 0.71 percent for
the PMOS mirror and 0.62 percent for the diode and the array in a 10-sample split on the schematic
bias). Every gate of the input and the copy sits on the pin, which 10 uA charges, so more area there
slows VBN past its 300 ns. A lower gain error needs the matched gates isolated from the pin, for
example by a pin-side stage in a loop, which adds a feedback amplifier with its own stability row and
changes the architecture.

.. list-table::
   :header-rows: 1

   * - Attempt on the gain sigma
     - Result
   * - two-high stacks at 2.5 uA in the input and the copy
     - 0.68 percent for the copy, but VBN settled in 309, 286 and 322 ns at tt, ss and ff, over 300 ns
   * - a VBN diode of two-high stacks
     - full scale drifted -1.4 percent at ss and +1.1 percent at ff against tt
   * - stacks at 1.25 uA, an eight-unit diode and a 1:4 mirror (kept)
     - 1.23, 1.48 and 1.11 percent at tt, ss and ff, and VBN settled in 269, 252 and 280 ns (CI run)

Trim step and reach
-------------------

The step and reach were set from ``array_dc``, which measures each unary cell at trim codes 0 and 15
against the binary section and the extra LSB, mirrored through the front end, with CAL held at the
reset level. Over 30 mismatch samples at tt (210 cells, schematic array, run with ``signoff sim
signoff/grovedac.toml array_dc`` while the step was chosen) a cell at mid code differed from the
reference by 0.144 LSB (one sigma), with a mean of 0.026 LSB and a worst cell of 0.46 LSB. Without
mismatch the corners lie within 0.04 LSB of each other. The 15 steps of 0.13 LSB reach 0.98 LSB each
way, 6.8 sigma, where the architecture asks for at least 4.5 sigma plus the corner offset (0.68 LSB).
A step of 0.13 LSB leaves at most 0.07 LSB of quantisation between a calibrated cell and the
reference.

.. list-table::
   :header-rows: 1

   * - Figure (array_dc, bias_settle)
     - tt
     - ss
     - ff
   * - trim step (uA)
     - 0.671
     - 0.656
     - 0.685
   * - balance code without mismatch
     - 6.92
     - 6.90
     - 6.96
   * - balance codes over 30 samples at tt
     - 4.32 to 9.52
     -
     -
   * - VBN within 0.1 percent after PD (ns)
     - 272
     - 260
     - 278

The balance moved from code 7.25 to about 6.9 when the lower device of the VBC stack was widened,
and the reach still spans more than 4.5 sigma on the low side. The 30 samples of the CI run, on the
extracted array, balanced between codes 4.32 and 9.52.

Layout of the array
-------------------

``layout/unary_array.py`` draws the block with gdstk and ``make layout`` writes
``build/layout/unary_array.gds``. One unit device cell is placed by reference in an array of 18 by 12
slots (6.3 by 1.4 um) with a ring of dummy columns and rows, whose gate, drain and source sit on VSSA.
Every cell of the array, the seven unary cells and the binary section, takes two columns placed
symmetrically about the array's centre, so all eight share one centroid, and a cell's trim units sit
in its own columns. The cascodes (eight fingers of W = 4 um) and the trim fingers lie in a row beside
the array, and the switches, steering and dump devices and the trim complements in a second row. The
OUTP, OUTN and CAL switches of every unary cell are one template of two W = 4 um fingers, and every
switch drain runs up to the buses, so OUTP and OUTN see alike. The buses run on met4, and straight met2
tracks in each channel join the devices. Ports are labelled on metal in the top cell. The block is
331 by 66 um (21,750 um2), set by the width of the switch row.

.. image:: unary_array.png

The extracted wiring of the array, from the netlist that ``signoff extract`` writes, is given below,
each total including the coupling to other nets. VBN as a whole carries the gates of 152 units, the
eight units of the bias diode and the front end's unit, and ``vbn_settle`` holds it within 300 ns at every corner on the
extracted array. OUTP and OUTN couple by 6.7 fF.

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted wiring (fF)
     - Of it to VSSA (fF)
     - Schematic estimate before (fF)
   * - VBN
     - 108.5
     - 96.3
     - 100
   * - VBC
     - 148.8
     - 65.9
     - 70
   * - OUTP
     - 68.4
     - 23.4
     - 60
   * - OUTN
     - 68.0
     - 23.4
     - 60
   * - CAL
     - 60.0
     - 11.2
     - 40
   * - REF
     - 13.5
     - 4.4
     - 40

The wiring is only part of each node's load. ``array_dc`` prints the whole small-signal
capacitance of VBN and OUTP at 10 MHz, from the imaginary part of the node's admittance, with the
array extracted, the bias and front end as schematics, and the array at its calibration levels.
VBN reads 1.411 pF at tt, 1.437 pF at ss and 1.387 pF at ff in the CI run named in the README, with
the eight-unit VBN diode of the rebuilt bias (1.343, 1.378 and 1.317 pF with the four-unit diode),
against the budget of 1.5 pF that the bias recharges at the warm wake-up, and the project row
``vbn_capacitance`` holds it there. OUTP reads 0.178 pF at tt, 0.167 pF at ss and 0.195 pF at ff, inside the 0.2 pF of the
output pole's budget (250 ohm with 0.5 pF outside and 0.2 pF of array). These figures are from
``signoff sim signoff/grovedac.toml array_dc`` at each corner without mismatch.

Data path
---------

Each of the twelve bits has the same switch_driver, a sense-amplifier flip-flop that evaluates while CK
is high, followed by two cross-coupled NAND outputs. An output can only fall after the other has risen
past the NMOS threshold, and strong pull-ups with weak series pull-downs put the crossing of OP and ON
near 0.85 VDDA, so both switches of a pair conduct through every transition (design review R9). FORCE
holds both outputs low. Every PMOS of the data path is pfet_01v8_hvt, because the plain device leaks
about 48 nA per um at ff, 85 C.

The driver benches load every output with the real switch pair, nfet_01v8_lvt of W = 8 um, with the
CAL switch on the same tail and 36 fF and 180 ohm of wire in a pi, the driver row's 200 um of
minimum metal 2. With that load the clock-to-crossing delay is about 0.40 ns at tt and 0.56 ns at ss,
where the plan allowed 0.2 ns for the switch, and carry settling stays near 0.7 ns.

The thermometer decoder decodes D[7:5] with one gate a level, and the five binary bits pass through the
same number of stages. The clock buffer is a three-input NOR and a trunk driver. HOLD (REF_EN) parks
CK high during calibration, so the latches sit still while the front end integrates, and PD parks it
in power-down, so a sample clock that keeps running there toggles only the pin stage's gates. The
NOR's PMOS stack is PD, HOLD and CLK from VDDA down, with PD and HOLD twice as wide as CLK, so the
pull-up is as strong as the former two-input NOR's and the pin still carries about 25 fF.

.. list-table::
   :header-rows: 1

   * - Figure (driver_cross, datapath)
     - tt
     - ss
     - ff
   * - OP/ON crossing (share of VDDA)
     - 0.811
     - 0.820
     - 0.779
   * - decoder delay (ns)
     - 0.271
     - 0.355
     - 0.239
   * - skew of the twelve crossings (ps)
     - 3.5
     - 4.6
     - 2.6

Calibration front end and comparator
------------------------------------

The mirror is a wide-swing cascoded pair of pfet_01v8_lvt, 450 by 4.5 um, with 400 by 0.5 um
cascodes. Its diode holds REF at 0.82 V at ss, -40 C, 1.71 V, which keeps the binary cascodes
saturated (design review R7). The ratio sigma of the drawn block is 0.19, 0.24 and 0.16 percent at tt,
ss and ff (``mirror_ratio_error``), 0.74 percent at 3 sigma at worst against the budget of 1 percent
(R8). The cascodes were doubled from 200 um, which
lifted the CAL window at ff, 85 C, 1.71 V from 146 to 179 mV. REF was not raised for the binary
cascodes' sake, because the diode's gate-source voltage moves only about 0.155 V between ss and ff: a
mirror twice as wide lifted REF by 0.09 V but left CAL 85 mV of window at ff. The cascode gate comes from a small lvt diode fed by
one array unit, and REF_EN gates that branch, so the front end draws nothing when it is off.

CAL and INTN each carry a 22 by 22 um cap_mim_m3_1 (0.98 pF). INT_RST resets both to REF through
transmission gates, with charge-injection dummies on REF, CAL and INTN. A difference of 0.25 uA
integrates to about 23 mV in the 100 ns window.

The StrongARM has an nfet 8 by 1 um input pair and an lvt PMOS latch, followed by buffers and a NOR SR
latch. The ``latch_offset`` bench finds its input offset by bisection of a DC difference between two
inputs on 0.98 pF MIM capacitors, twelve decisions from +-20 mV, over ten samples a corner. In the
CI run named in the README the offset of the extracted latch at 3 sigma about the mean reached 6.5,
6.3 and 6.5 mV at tt, ss and ff (a sigma near 2 mV), which through the integrator and the 100 ns
window is at most 67 nA, 0.013 LSB, against the 25 mV (0.05 LSB) of the ``latch_offset`` row.

.. list-table::
   :header-rows: 1

   * - Figure (frontend, ref_match), CI run of e0f5b28
     - tt
     - ss
     - ff
   * - integration window on CAL (mV)
     - 365.9
     - 345.8
     - 193.5
   * - mirror settled after REF_EN (ns)
     - 143.1
     - 162.4
     - 174.6
   * - binary cell into REF against OUTP, worst (percent)
     - 0.041
     - 0.074
     - 0.032

Layout of the calibration loop
------------------------------

``layout/cal_frontend.py`` draws the front end, 81.4 by 141.6 um (11,527 um2). Each side of the
mirror is 24 fingers of 18.75 by 4.5 um, in two blocks of two rows around a channel at the top of the
block. From the bottom the rows read ABBAAB, BAABBA, BAABBA and ABBAAB in finger pairs that share a
drain (A on the diode side, B on the output side), so both centroids coincide in x and y. The upper
row of each block is shifted by half a pitch, so that its drain stubs pass between those of the lower
row, which moves neither centroid. Every row has a dummy finger at each end and a dummy row on its
outer side, all on VDDA, and an n-tap ring runs round each block. The fingers are 18.75 um wide
because Magic's latch-up rule LU.3 allows no p diffusion further than 15 um from an n tap.

Below the mirror the two cascodes are copies of one template of 16 fingers of 25 by 0.5 um, side by
side on the centre line between the two MIM capacitors (INTN on the left, CAL on the right). The
capacitors' bottom plates are on VSSA, so that a plate's larger coupling to the substrate lands on the
ground that the integrator is referred to and none of it on CAL or INTN. The reset switches run along
the bottom edge with each charge-injection dummy beside its switch, the CAL and INTN groups drawn
alike, and REF and CAL enter at that edge as two identical met4 lines that reach the switch channel
over equal lengths. The bias branch and the off-state devices form a row at the top, and met3 risers
on the centre line join the rows.

``layout/strongarm.py`` draws the StrongARM, 27.4 by 28.3 um (775 um2), mirrored about its vertical
axis: the half with reset_b, reset and CMP is drawn once and placed again mirrored for set_b, set and
cmp_b. The input pair is a cross-quad of four 4 by 1 um fingers (AB over BA) with the tail strip on the
axis, and a dummy finger on its own island beside each drain strip has every terminal on VSSA. The
tail, two 2 by 0.15 um fingers on the axis, has its gate contacted at both ends, and STROBE comes up
the axis on met4. An NMOS row and a PMOS row in each half hold the latch, the precharge devices, the
output inverter and the SR latch. The two crossings, set_b with reset_b and CMP with cmp_b, are pairs
of met2 tracks of equal length between VSSA shields.

Both scripts use the device templates, rows and channels of ``layout/devices.py``, which the array's
script uses too. Each block has a configuration of its own with one row on the extracted block:
``mirror_ratio_error`` (``tb/mirror_ratio.sp``, the block alone with 160 uA out of REF and CAL held at
REF's level, at most 1 percent at 3 sigma about the mean over 50 samples a corner, the budget of
design review R8) and ``decision_time`` (``tb/latch_decision.sp``, STROBE to CMP for 1 mV at the reset
level, both signs, at most 5 ns against the 50 ns before the controller reads CMP).

The extracted wiring of the two blocks, each total including the coupling to other nets, from the
extracted netlists of the CI run named in the README:

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted wiring (fF)
     - Of it to VSSA (fF)
     - Schematic estimate before (fF)
   * - REF
     - 354.7
     - 13.8
     - 20
   * - CAL
     - 111.7
     - 48.9
     - 10
   * - INTN
     - 53.9
     - 47.6
     - 10
   * - drain_p, drain_n
     - 7.21, 7.22
     - 2.72, 2.72
     - none
   * - set_b, reset_b
     - 8.85, 8.86
     - 3.77, 3.77
     - none
   * - set, reset
     - 3.84, 3.84
     - 1.08, 1.08
     - none
   * - CMP, cmp_b
     - 10.18, 10.18
     - 4.05, 4.06
     - none

REF's wiring is small beside the mirror's gates. CAL carries 58 fF more than INTN, mostly the
cascode's drain strips against source_out and the cascode gate. The latch's paired nets agree within
0.01 fF.

The table below compares the CI run of 499f90b, with the front end and the latch on their schematics,
and the CI run of e0f5b28 with both extracted. The block rows' schematic column is from ``signoff sim
--schematic`` of the same bench on the tree of e0f5b28. The decision's integrated difference is read
by ``frontend`` at a weak and a strong trim code (0.545 and 0.8125 uA at tt), and split into a gain and
an offset of the integrator.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic, tt / ss / ff
     - Extracted, tt / ss / ff
   * - mirror ratio error, sigma of 10 model samples (percent)
     - 0.139 / 0.179 / 0.117
     - 0.224 / 0.289 / 0.188
   * - mirror ratio error, sigma of 50 samples of the block alone (percent)
     - 0.214 / 0.275 / 0.180
     - 0.187 / 0.240 / 0.158
   * - CAL window (mV)
     - 366.0 / 344.3 / 195.5
     - 365.9 / 345.8 / 193.5
   * - integration gain of a decision (mV per uA)
     - 62.35 / 58.97 / 55.16
     - 59.32 / 56.47 / 49.87
   * - offset of a decision's integrated difference (mV)
     - 0.29 / 0.54 / -2.20
     - 4.51 / 3.88 / 0.28
   * - ``decision_margin``, least of two samples (mV)
     - 0.076 / 2.361 / 0.589
     - 2.456 / 2.187 / 1.744
   * - ``decision_time`` at 1 mV (ns)
     - 0.81 / 0.95 / 0.73
     - 1.44 / 1.83 / 1.27
   * - ``latch_offset``, 3 sigma of 10 samples (mV)
     - 6.81 / 6.58 / 7.08
     - 6.53 / 6.30 / 6.47
   * - ``unary_agree``, worst of two samples (LSB)
     - 0.114 / 0.115 / 0.123
     - 0.113 / 0.095 / 0.103
   * - ``inl_cal``, worst of ten samples (LSB)
     - 0.196 / 0.240 / 0.180
     - 0.282 / 0.235 / 0.215

No figure moved past its limit or its margin. The decision loses 4 to 10 percent of its gain, while
CAL gains about 100 fF of wiring on about 1.1 pF, and its offset moves by 2.5 to 4.2 mV, under 0.015
LSB against the 0.05 LSB of the latch's budget. Every decision kept its sign (``cal_decision_high``,
``cal_decision_low`` and ``decisions_wrong`` met). The latch decides in about twice the time, half
of it in the latch and half in the SR latch's 21 um CMP and cmp_b tracks, and still 48 ns before the
controller reads CMP. ``inl_cal`` rose at tt sample 7, whose mirror draw went from -0.16 to +0.20
percent with the fingers drawn apart: the mirror error is common to the unary cells, so it shifts them
all against the binary section, which the calibration does not trim. ``mirror_ratio_error`` was
sized for that with a 1 percent budget.

The macro's benches take the front end's ten couplings to VBN and VBC (0.01 to 0.37 fF each, most
of them between the bias branch's gates and its inner nodes) to VSSA, through ``make
frontend_macro``, and the front end's own configuration holds Magic's netlist as it is. With the
couplings kept, ngspice took 18 Newton iterations a point at ss, -40 C from the bias wait on, and both
ss startup runs of the CI run of 24092c0 passed signoff's 60 minutes. Hand runs of a copy of that
deck to 0.4 us, which are ngspice alone and not signoff's simulation, located it. Removing the
couplings of either bias line, or grounding them, brought 4.6 to 5.4 iterations a point back, while
removing those of the switching nodes, the mirror, the bias branch's inner nodes, VDDA or the
dummies did not, and neither did ``cshunt=1e-16`` or ``xmu=0.45``. Both sets tried that left a
capacitive path between VBN and VBC through the front end kept the 18 iterations. Grounded, the startup bench at tt gave the same
figures as with the couplings kept to three digits (``unary_agree`` 0.113262 against 0.113214 LSB) at
4.6 in place of 5.2 iterations a point. The mechanism was not traced, so the choice stands on the
pending list.

Controller
----------

The controller is ``rtl/grovedac_ctrl.sv``. EN drives PD without a clock on both edges. Any low pulse
on EN sets a sticky flag asynchronously, and RDY is gated by EN and by that flag, so RDY falls at once
even with CLK_CAL stopped. The flag is cleared one cycle after the registered RDY has fallen (state
ACK) or when the synchronised EN returns in power-down, and is ignored for the two cycles that its
synchroniser still shows the old value. A cold start waits sixteen cycles with REF_EN high and then
runs 28 decisions of four cycles. The edge that ends the last decision returns cell 7 from CAL to
the output, and RDY rises one cycle later (``cold_rdy_order`` holds it behind the output). A warm wake-up waits four cycles and raises RDY 300 to 350 ns after
EN, depending on the phase of EN, once VBN has settled (``warm_rdy_order`` holds RDY behind the output). The controller gates its own clock in power-down and after RDY, so only the two synchronisers
toggle. Every output but PD and RDY comes straight from a flip-flop. PD is EN inverted, and RDY is the
registered RDY gated by EN and by the sticky flag, so neither waits for a clock.

The warm wake-up has a bench of its own, ``warm``. It starts from the state after a cold start: every
flop of the controller on the kit's cells from ``.ic`` in its state after RDY, the drivers' latches at
code 255, and the operating point of the analog with EN high. EN then falls with the reference, rises
1 ns after a CLK_CAL edge, falls again and rises 1 ns before an edge, which gives the latest and the
earliest RDY. CLK is held low, as the system stops it in power-down; with CLK running the run took
8.4 times the time points and gave the same times within 0.1 ns. The bench prints the later wake-up
and the smaller RDY margin of the two, and the output's peak against its settled full scale. In the CI run named in the README the output
was within 1 LSB of full scale 251 to 276 ns after EN at the three corners and 283 ns at ss, 85 C,
1.71 V, in both samples and at both phases. RDY rose at 350 ns with EN after an edge and 302 ns
with EN before one, so RDY sets the wake-up time, and the least RDY margin was 19.1 ns, at ss, 85 C,
1.71 V. The output rose without overshoot.
Before the bias was rebuilt, the output overshot to 1.47 mA at tt (15 percent) about 190 ns into the
wake, because IREF had no path until VBC rose (see the design failures).

.. list-table::
   :header-rows: 1

   * - Output
     - Meaning
   * - PD
     - not EN, combinational
   * - REF_EN
     - high from the start of the cold bias wait to the last decision
   * - INT_RST
     - high outside the search and in the first cycle of each decision
   * - STROBE
     - high in the fourth cycle of each decision
   * - SEL[6:0]
     - one-hot, the cell under search
   * - TRIM[27:0]
     - four bits a cell, cell 1 in TRIM[3:0]
   * - RDY
     - codes valid, EN high and no EN-low pulse pending

In ngspice the controller runs through d_cosim from the Verilator library that ``make cosim`` builds.
Its ports are a 4-bit input and outputs of 12 and 28 bits, because the d_cosim shim handles no port
wider than 32 bits. Every output enters the analog through a transistor inverter of the size of the
kit's hd inverters, and CMP leaves the SR latch into such an inverter's input.

Comparator noise
----------------

ngspice devices are silent in transient, so the StrongARM's noise is an estimate from ``.noise``
(``tb/strongarm_noise.sp``, ``make noise``, outside CI). A copy of its input pair and tail is biased
as at the start of the integration phase, STROBE high, drains held at VDDA and inputs at 0.9 V, and
the white input-referred density is read at 100 MHz. The latch itself, with equal inputs, gives the
integration time from STROBE to the drains 0.5 V down, where the NMOS pair of the latch starts to
regenerate, and the noise bandwidth is one over twice that time. The figures below are from ``signoff
sim`` at each corner on commit adf19f6. Referred to current through the 0.98 pF
integrator over its 100 ns window, the noise is far below the 20 mV resolution that the decision
trace allows and below the latch's offset (2.8 to 4.2 mV).

.. list-table::
   :header-rows: 1

   * - Corner
     - density (nV per root Hz)
     - integration time (ps)
     - input noise (mV rms)
     - referred to current (nA rms)
   * - tt
     - 12.0
     - 160
     - 0.67
     - 6.6
   * - ss
     - 10.1
     - 177
     - 0.53
     - 5.2
   * - ff
     - 13.6
     - 138
     - 0.82
     - 8.0

The controller on standard cells
--------------------------------

The benches that hold the controller on transistors (``warm``, ``power`` and ``pdown``) simulate the
routed netlist that the flow times. ``flow/run`` ends with OpenROAD's ``write_cdl`` on the final
database, in the pin order of the kit's CDL of sky130_fd_sc_hd, and the netlist is committed as
``spice/grovedac_ctrl.cdl`` (``make netlist`` renews it from the RTL and rewrites the ``.ic`` files).
The flow was run four times from different folders and the netlists were identical byte for byte, so
the ``flow`` bench compares the netlist of its own run with the committed one and the row
``flow_netlist`` fails on any difference. ``make cells`` checks every cell against the kit's CDL and
SPICE, finds each flop's register and bit from its instance name, and writes the ``.ic`` files of
the states after RDY and in power-down; an unknown or missing flop stops the build. The clock gate is
the dlclkp_1 that the flow timed, and the clock tree is the flow's own. The routed netlist of the
centred-search RTL holds 1,064 instances, 60 of them flops, with taps and fill cells and no decap.
``spice/grovedac_cells.sp`` is the macro with this controller in place of d_cosim, with the same
interface inverters, and each bridge replaced by one inv_1.

CLK_CAL keeps running in power-down, so every buffer of the free clock's branch toggles at 20 MHz.
The flow's default clock tree put nine clkbuf_16 on that branch and pdown read 21.96 uA; with
``CTS_BUF_LIST`` set to clkbuf_2 it read 5.42 uA and with clkbuf_1, the committed setting, 5.17 uA
(``signoff sim`` on the netlist of commit 36de44e), against 2.65 uA on the netlist that yosys wrote
before with one clkbuf_8 on each clock net. That clock tree still added five to nine delay buffers to
the free branch to match the gated tree's insertion delay, and ``-delay_buffer_derate 0`` did not
remove them.

CTS now runs without insertion-delay balancing and without dummy loads (``CTS_ARGS`` in
``flow/config.mk``, which restates the stock flags and the buffer list), so the free clock keeps its
three clkbuf_1 drivers, the gated tree a clkbuf_1 root and four leaves, and the hold repair that
follows takes the skew between them with 17 dlygate4sd3_1 on data paths (10 before), which do not
toggle in power-down. On that netlist (1,049 instances, 60 flops, 462 cells with devices) pdown
read 2.29 uA at ff, 85 C, 2.19 uA of it from VDDD (``signoff sim`` on the tree of commit b9c212f, and
the same in the CI run of b9c212f). The flow's slack stayed positive (hold 0.598 and 0.113 ns, slow
and fast). On the netlist with delay buffers on the free clock, the warm bench's RDY never rose at ss sample 2 in the CI run of
225d3e7; on the new netlist both ss samples and both samples at ss, 85 C, 1.71 V rose at 350.5 to
350.6 ns (``signoff sim``, same tree). The old failure was not traced further.

``pdown`` simulates that macro at ff, 85 C with CLK at 200 MHz, CLK_CAL running and the reference
off. Every flop starts from ``.ic`` in its power-down state after a cold start (state OFF, codes
valid, every trim at 1111, the leakiest, the EN synchronisers low, the EN-low flag high and the
clock gated), from ``build/ctrl/grovedac_ctrl_power_down.ic``. The deck prints the current only if
the gated clock stays low and the codes-valid flop and the first and last trim outputs stay high
through the run. The kit's SPICE and CDL of sky130_fd_sc_hd carry no junction areas for any cell
that the controller uses, and the netlist holds no routed wires, so the controller's junction
leakage and the charge of its junction and wire capacitance are not in the VDDD part, which is
therefore a lower bound.

``power`` plays the tone on the same macro. A cold start would add 6.6 us of simulation, so the
operating point starts every flop in its state after RDY, trims at mid code, through ``.ic`` on the
slave latch of each flop (``build/ctrl/grovedac_ctrl_ready.ic``, written with the netlist). The deck
prints ``power_mw`` only if RDY stays high and the gated clock low through the run. In the CI run
named in the README it read 3.330 mW, 4 uW of it from VDDD; the rebuilt bias draws about 0.24 mW
more than the signed-off one (3.087 mW). The
controller adds about 3,000 transistors, which makes the run about four times as long as the core
alone.

The gate-level netlist was also run once in Verilator under ``tb/ctrl_bench.sv`` with the kit's
functional cell models. It passed every check, but the cold start read 6,550 ns and the warm wake-up
300 ns, one CLK_CAL cycle earlier than the RTL. With zero-delay models the gated clock reaches its
flops a delta cycle after CLK_CAL, so a flop behind the gate can take data that a CLK_CAL flop has
just launched. The routed controller meets hold at both corners (below), but the gate-level run was
not repeated with back-annotated delays, so the difference stays on the pending list.

The controller's flow
---------------------

``flow/run`` puts the RTL through the kit's stock OpenROAD flow on sky130hd with
``flow/config.mk`` and ``flow/constraint.sdc``. CLK_CAL is timed at 50 ns with 0.1 ns of uncertainty
and a 5 percent derate (early 0.95, late 1.05). CORNERS is slow and fast, with ss_100C_1v60 and
ff_n40C_1v95, which bracket the specification's supply and temperature. Inputs and outputs are
timed against CLK_CAL with 10 ns of external delay. The one false path is EN into the first stage of
its synchroniser, and EN's paths to PD, RDY and the set of the sticky flag stay timed. RST_N is not
synchronised, so its recovery and removal are timed too. For the flow the clock gate is the kit's
dlclkp_1 (``GROVEDAC_SKY130_ICG``), so OpenSTA checks its enable against CLK_CAL, and every other build
keeps the latch and AND of the RTL. ``flow/final_slack.tcl`` writes the worst setup and hold slack of
each corner on the final parasitics, because the flow's own report gives only the worse of the two.

The controller places in 89.9 by 89.9 um at 45 percent utilisation, 304 cells after synthesis (60
flip-flops and the clock gate), 440 after routing without fill. A run takes about 5 minutes on one
thread, most of it in routing. In ``signoff sim signoff/grovedac.toml flow`` on commit 61d037d the
setup slack was 27.46 ns slow and 29.03 ns fast, the hold slack 0.387 ns slow and 0.102 ns fast, and
the routed block had no DRC or antenna violation. The clock gate's own checks, read from the same
result, leave 46.65 ns of setup and 0.63 ns of hold.

The real-number model
---------------------

``model/grovedac_model.sv`` holds two modules. ``grovedac_array`` is the array, the front end and the
latch in real currents, read from a parameter file. ``grovedac_model`` runs the controller's RTL
against it from reset to RDY, sweeps the 256 codes with the found trims and again with every trim at
code 8, and plays 4,096 samples of a full-scale tone of 389 cycles through the loads. The integrator
adds the mirrored reference less the selected cell's current into CAL, at whatever trim the cell
holds, from the fall of INT_RST to the rise of STROBE, and the latch takes the sign. Each output
settles to

.. math::

   V = \frac{V_{DDA} - R\,(I_0 - G\,V_0)}{1 + R\,G}

where I0 and G are the sums of the current and output conductance of the cells on that side, read at
V0, and R is 250 ohm. Between samples each output moves by the exact step response of R and its
0.5 pF. OUTN takes each cell's OUTP reading, because the two switches of a pair are drawn alike.

``tb/model_dc.sp`` takes the parameters from three DC sweeps of the extracted array, with the bias and
front end as schematics and the bench reference of the transistor benches: each unary cell into CAL
at its 16 trim codes with CAL and INTN held at the REF level and its neighbour on OUTP (trim code
inner, cell outer), every cell alone on OUTP, and each binary cell at three OUTP levels, the last at
the REF level. A binary cell's current into REF is its OUTP current with OUTP held at the REF level,
because REFEN steers every binary cell to REF at once. The extra LSB is the REF sum less the binary
cells. Each point starts from its neighbour, which needs ``reltol=1e-5`` to hold every reading within
10 pA of a cold operating point. Under HSPICE compatibility ngspice 45 solves every DC sweep point
cold, so the deck clears it after the netlist is read, and the circuit and its mismatch draws stay as
read. The sweeps take about 2,000 Newton iterations where the 134 cold operating points took about
13,800. A run of the bench costs 5.1 to 14.2 CPU seconds at every corner and sample (30 fixed-seed
samples and the three corners, ``signoff sim`` on commit f46380b), 5.7 to 13.9 in the CI run of
b9c212f and 7.1 to 22.5 in that of 499f90b, against 68.8 on average and 128 at most in the CI run of 959abf3. The figures agree with
the cold operating points to the printed digit.

The parameter reader fails a table in which any trim step, code k+1 less code k of a cell's CAL or
OUTP current, lies outside 0.05 to 0.3 LSB, so two trim bits swapped in the deck stop the bench
instead of scrambling the search. Over the 210 cells of the 30 samples the step from code 7 to 8,
where all four bits change, has a mean of 0.134 to 0.136 LSB and a sigma of 0.035 to 0.041 LSB, and
its least reading was 0.0510 LSB (ss, sample 5, cell 2). The floor sits 2.0 to 2.5 sigma below the
mean there, so another draw of the array or the bias can trip it on a real cell. A floor that no
sample reaches needs the trim's carry matched to about 0.019 LSB, four times the finger area.

The search judges each trial half a step low: the trial code is held through the reset and the first
half of the integration, and the code below it through the second half, so the kept code is the one
nearest the reference. With the search that kept the highest code below the reference, every cell sat
0 to 1 step low, and at tt without mismatch the calibrated INL (0.122 LSB) was barely below the raw
INL (0.127 LSB, every trim at 8; ``signoff sim`` on commit 968223c). With the centred search every cell ends at code 7 (balance 6.78 in ``array_dc``)
and the calibrated INL is 0.026 LSB (``signoff sim``, tt, no mismatch, commit 1c84ed2). Over the ten
samples a corner the worst calibrated INL fell from 0.237, 0.255 and 0.269 LSB to 0.196, 0.240 and
0.180 LSB at tt, ss and ff (``signoff sim`` on the tree of commit 217e787, and the same in the CI run
of b9c212f). The rest is the binary
section, which the calibration does not trim: at the worst sample (ss, sample 7, code 203) bits 3 and
4 read -0.133 and +0.171 LSB against their weights, and the unary segment starts lie within 0.074 LSB.
The aim of 0.2 LSB at every corner and sample is therefore missed at ss by the binary section's
matching, and stands on the pending list.

The ``dynamic`` bench prints the model's SFDR with each cell's switching delay, a stretch figure
beside the static ``sfdr``. It runs the datapath deck (schematic decoder, clock buffer and drivers)
and the model's DC deck at its corner without mismatch, takes each cell's rising and falling delay
from its driver crossings, and adds to each sample of the model's tone the area error of every cell
that switches, its step times its delay from the mean. Glitch charge, clock feedthrough, the shape of
the transition and the tail's settling are not in it. A skew of 3 to 5 ps moves the SFDR by about
0.001 dB (67.77 dBc at tt, ``signoff sim`` on commit ea2bcd9); 100 ps on one cell in the unit test
costs about 12 dB. Three runs cost about 38 CPU seconds.

The ``agree`` bench compares the model with the core on transistors (extracted array) at the 32 spread
codes, first with every trim at code 8 (the locked ``model_agree``) and then, in the same transient,
with the trims that the model's own search chose (``model_agree_cal``). It runs the model first and
writes the data, clock and trim tables of the transient from its trims. The core's clock is one pulse
a code, each code held for two periods, and every level is averaged from 1.5 ns after the pulse's
falling edge to 0.2 ns before the next data edge, so no window holds a clock edge. On a running clock,
ending the window before the re-latch edge left the falling edge's feedthrough in it, uncancelled by
the next rising edge, and read 0.033 LSB. The bench prints the full-scale difference (gain) and the
worst difference after the endpoints are matched (residual) apart. At a mismatch sample both decks
draw the same array, because the core now instantiates the bias, the array and the front end first
and in the DC deck's order; ``model_agree_draws`` compares unary cell 1 at trim 8 in both (0.011 to
0.013 LSB apart at two samples, where a cell drawn apart differs by about 0.1 LSB).

The 0.181 LSB that ``model_agree`` once read (1.2743 mA of full scale on transistors against 1.2753
mA in the model) came from the bench. The run began with the output toggled between 0 and 255, and
VBN had not recovered from it when code 0 was held: it sat 0.653 mV below its operating point over
that window, which is 0.18 percent on every unit at gm/ID 2.7, about 2.2 uA less on OUTN. The error
fell along the sequence (-0.181 LSB at code 0, under 0.01 from code 41 on). The bench now rests 16
quiet periods after two pulses at code 0, and VBN sits within about 5 uV of its DC value in every
window. At tt the agreement then read 0.0111 LSB with the trims at 8 (gain 0.0187 LSB, residual
0.0049 LSB) and 0.0065 LSB calibrated, and 0.0092 to 0.0104 LSB calibrated at two mismatch samples
(``signoff sim`` on the tree of commit 0e7ad9f).

The controller's bench runs around ``grovedac_array`` with the parameters of a model run at tt without
mismatch (``tests/cases/model_tt.params``). The bench moves each cell's CAL currents so that the cell
balances at its own target code, and expects the code nearest that target, the highest whose midpoint
with the code below lies under the reference. The targets sit at least 0.1 step from a midpoint. The
planted search fault gives 203 failed checks there.

The binary-unit fault
---------------------

The circuit fault leaves one unit out of the 16 LSB binary cell in the schematic and the layout, so
that cell sinks 14 LSB and the reference 30 LSB. The unary cells reach at most 1 LSB below their
balance, so the search ends at code 0 and every cell stays near 31 LSB, one LSB above the reference.
From the offsets and steps that ``array_dc`` measured at each corner without mismatch in the CI run of
e06112e, the arithmetic below gives the endpoint INL that the model must then show.

.. list-table::
   :header-rows: 1

   * - Corner
     - offset at mid code (LSB)
     - step (LSB)
     - calibrated cell (LSB)
     - INL without the fault (LSB)
     - INL with the fault (LSB)
   * - tt
     - 0.077
     - 0.1342
     - 31.07
     - 0.11
     - 1.52
   * - ss
     - 0.079
     - 0.1312
     - 31.10
     - 0.10
     - 1.53
   * - ff
     - 0.074
     - 0.1370
     - 31.05
     - 0.11
     - 1.51

Each clears 0.75 LSB by more than 0.7 LSB. The patched layout still matches its schematic in
netgen, because the left-out unit becomes a dummy. The model bench on a patched copy of commit
819645a read 1.439, 1.441 and 1.439 LSB at tt, ss and ff without mismatch, and SFDR of 50.6 dBc.

The transistor tone
-------------------

``make tone`` plays a record of 256 samples, a full-scale tone of 25 cycles (19.53 MHz), through the
core at tt with the extracted array and trims at mid code, and reads each sample as the mean of the
differential output over its whole CLK period, so the switching transients stay in the record. It
runs outside CI. On the tree of commit 0e7ad9f (rebuilt bias, centred search) it read 59.61 dBc with
an amplitude of 1.2586 mA, in 6.9 wall minutes, and the same on the tree of commit b9c212f (313.8 CPU
seconds). For the same 256-sample record the model at tt
without mismatch gives 58.54 dBc with every trim at code 8 and 58.92 dBc calibrated, and the ideal
codes alone give 58.89 dBc. A record this short is limited by the 8-bit codes, so the two agree within
about 1 dB and neither shows a dynamic spur above the rounding of the codes. The model's 4,096-sample
record (the ``sfdr`` rows) is not limited that way.

Simulation time of the startup bench
------------------------------------

The startup bench runs the whole circuit for 6.95 us: the bias wait, 28 decisions and the unary steps
on about 1,400 devices with the extracted array, 7,327 circuit equations in all. The deck stops the
transient on the CLK_CAL edges that end the bias wait and each cell's search, and prints ngspice's
own counters there, so every run writes ``profile.txt`` with the time points, Newton iterations and
CPU seconds of each window. The table below is from ``signoff sim`` at tt without mismatch on commit
3065f26, with a few other simulations on the machine, and from the two ss samples of the same
command at ss.

.. list-table::
   :header-rows: 1

   * - Window
     - tt points
     - tt iterations a point
     - tt CPU s
     - ss sample 1 iterations a point
     - ss sample 1 CPU s
   * - bias wait, 0 to 1.0 us
     - 3,186
     - 4.74
     - 80.8
     - 6.85
     - 117.4
   * - cell 1 to cell 7 search, 0.8 us each
     - 1,930 to 2,006
     - 4.45 to 4.87
     - 42.7 to 49.3
     - 6.91 to 12.05
     - 71.3 to 207.1
   * - RDY and unary steps, 6.6 to 6.95 us
     - 3,633
     - 4.60
     - 94.9
     - 4.60
     - 91.6
   * - whole run
     - 20,566
     - 4.6
     - 497.5
     - 8.0
     - 1,024

The window that took 22 Newton iterations a point at tt in an earlier layout of the trim sources
(cell 4, trial bit 2) is gone at tt: no window there takes more than 4.9. At ss, -40 C it came back
in a milder form in the run of the table: every search window took 7 to 12 iterations a point, the
worst in cell 5 of sample 1, and already the bias wait took 8.5 from 0.3 us on, while the front end
sat in reset and nothing but CLK_CAL moved. A shunt of 1e12 ohm on every node, gmin of 1e-10, the
same run without mismatch and the same run at 27 C all left 6 to 9 iterations a point after 0.3 us
(hand runs of the deck to 1 us). The cause was the deck's start, below.

ngspice's statistics over the first 0.4 us at tt say where the time goes. Device evaluation (the load)
takes 75 percent of the analysis time, factoring 11 percent and truncation 3 percent. The same span
with the array's schematic took 43.1 s against 48.8 s extracted, with 6,637 equations against 7,327,
so the extraction adds about 13 percent. Removing every coupling capacitor of the extracted array
changed the first 1.8 us by 3 percent (119.5 against 115.6 CPU s), so the crossings of the array's
wiring are not what costs. CLK_CAL edges of 1 ns in place of 100 ps gave 5,388 points to 1.8 us
against 5,154. The device count is the cost: the seven cells' 30 trim fingers, steering switches and
inverters are 210 of the array's 672 devices, and every device is evaluated at every iteration.

The extra iterations at ss came from the start. The deck started at full supply, where ngspice found
no operating point for the whole macro and fell back to its transient operating point, which left
the circuit in a state that cost iterations for the whole run (and at two mismatch samples never
ended; see the design failures). The deck now ramps VDDA, VDDD and the reference supply from 0 over
the first 10 ns, so the operating point is the unpowered circuit and every latch and the bias take
their state in the ramp with RST_N low. With that start, ``signoff sim`` of the bench at CI's six
samples (tree of commit b9c212f, two to six simulations on the machine) read:

.. list-table::
   :header-rows: 1

   * - Corner
     - Solver CPU minutes, samples 1 and 2
     - Iterations a point, least and most window
   * - tt
     - 6.10, 6.22
     - 4.38 to 4.93
   * - ss
     - 8.31, 8.89
     - 4.53 to 5.83
   * - ff
     - 9.34, 9.29
     - 3.88 to 6.54

Inside CI, with eight simulations at once, each run's CPU time grows with the load on the shared
cache: the CI run of b9c212f read 7.48 and 7.22 CPU minutes at tt, 8.22 and 8.65 at ss and 9.25 and
8.99 at ff, within the budget of 10 a run, where the CI run of 959abf3 had taken 22.5 wall minutes a
run. The CI run of 499f90b an hour later, on the same decks with the same figures and nothing else
on the machine, read 10.86 and 10.54 at tt, 11.56 and 11.53 at ss and 12.01 and 12.34 at ff, and
every other bench about a third more as well. The budget therefore holds only on the faster machine,
and stays on the pending list; a margin against that spread needs about a third less work a run. Earlier attempts with solver settings are below, and none is kept.

.. list-table::
   :header-rows: 1

   * - Setting
     - Run
     - Effect on time
     - Effect on figures
   * - ``bypass=1``
     - whole bench, tt, no mismatch
     - device load 22 percent less
     - unary cells 31.79 to 32.10 LSB instead of 31.997 to 32.006, spread 0.31 instead of 0.009 LSB
   * - ``reltol=2e-3``
     - whole bench, tt, no mismatch
     - 29 percent fewer points to 3.3 us
     - warm wake-up 368 instead of 350 ns, RDY 17.5 ns before the output is within 1 LSB
   * - ``xmu=0.4`` in place of 0.49
     - to 4.1 us, tt, no mismatch
     - 22,111 points instead of 15,241
     - not judged
   * - ``itl4=30``, ``rshunt=1e12``
     - to 3.3 us, tt, no mismatch
     - the same iterations, and 3 percent more points
     - not judged

With the front end and the latch drawn, each startup run holds 140 more devices, the front end's
167 against 27, of which 64 are dummies with every terminal on VDDA. In the CI run of e0f5b28 the six
runs took 20,271 to 22,609 time points at 4.58 to 5.31 Newton iterations a point, as in the run of
499f90b (20,271 to 22,668 at 4.59 to 5.32), and 11.20, 11.73, 12.68, 12.08, 13.79 and 14.66 CPU
minutes at tt, ss and ff, samples 1 and 2, against 10.86, 10.54, 11.56, 11.53, 12.01 and 12.34: 7, 7
and 17 percent more, so the rise is in the cost of each iteration. The CI run of 4d201aa, on the
same decks and time points, took 9.61, 9.86, 10.80, 10.65, 11.15 and 11.48 CPU minutes, so the
machine's speed alone moves a run by a sixth. With the front end's couplings to VBN and
VBC kept (previous section), the same tt runs had taken 5.1 to 5.2 iterations a point, and the ss
runs did not end within 60 minutes. The StrongARM's extraction added no iterations: with it alone
extracted, two tt runs took 4.56 and 4.58 a point, against 4.60 and 4.62 with both blocks on their
schematics (``signoff sim`` at tt, four runs at once).

The bench saves only the nodes that its figures read: the load current, RDY and VDDA for the cold
start and the steps, CLK_CAL, CAL, INTN, STROBE and CMP for the decision trace, and the seven selects
and 28 trims, which the deck resamples on a 10 ns grid.

Crossings
---------

``make crossings`` runs each block's shortest bench at crossings of process, temperature, supply and
passives that the specification's ranges allow beyond the three corners (``tb/crossings.toml``). The
table below is from its run on the circuits and benches of commit 959abf3, the CI run's, with the extracted
array in every bench that holds it. Every row is met at every crossing but ``headroom``, which is
missed there as at the corners, least at slow_hot_low (-109.3 mV); it stands on the pending list.
The tightest met figure is ``vbn_settle`` at ss, 85 C, 1.71 V (291.7 ns against 300, 297.8 ns with
the signed-off bias). The slow crossings with passives high and low read alike in every figure,
so the res and cap corners do not reach these benches, whose only kit passive is the MIM capacitor of
the integrator. Where a row was missed in an earlier run on the schematic array, the block was mended and the
case kept as a project row: ``ref_match_hot`` (ss, 85 C, 1.71 V, mended in the VBC stack) and
``cal_window_low_supply`` (ff, 85 C, 1.71 V, mended with the wider front-end cascodes).

.. list-table:: Block figures at the crossings (make crossings)
   :header-rows: 1

   * - Row
     - Limit
     - slow_cold
     - fast_hot_low
     - slow_hot_low
     - slow_passives_low
     - fast_passives_high
   * - vbn_settle (ns)
     - at most 300
     - 251.9
     - 278.2
     - 291.7
     - 251.9
     - 280.1
   * - trim_centre_low
     - at least 6
     - 6.783
     - 6.773
     - 6.853
     - 6.783
     - 6.82
   * - trim_centre_high
     - at most 9
     - 6.783
     - 6.773
     - 6.853
     - 6.783
     - 6.82
   * - vbn_capacitance (pF)
     - at most 1.5
     - 1.437
     - 1.411
     - 1.427
     - 1.437
     - 1.387
   * - driver_crossing (VDDA)
     - at least 0.6
     - 0.8199
     - 0.7884
     - 0.8309
     - 0.8199
     - 0.7787
   * - decoder_delay (ns)
     - at most 1.5
     - 0.355
     - 0.2738
     - 0.3572
     - 0.355
     - 0.2389
   * - latch_skew (ps)
     - at most 20
     - 4.62
     - 3.09
     - 4.46
     - 4.62
     - 2.6
   * - mirror_settle (ns)
     - at most 800
     - 146.6
     - 185.2
     - 148.5
     - 146.6
     - 193.1
   * - cal_window (mV)
     - at least 150
     - 344.3
     - 181.3
     - 251.4
     - 344.3
     - 195.5
   * - cal_decision_high
     - at least 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - cal_decision_low
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ref_match (%)
     - at most 0.1
     - 0.07317
     - 0.04385
     - 0.09112
     - 0.07317
     - 0.03156
   * - headroom (mV)
     - at least 50
     - -71.13
     - -96.71
     - -109.3
     - -71.13
     - -87.95

Longer mismatch run
-------------------

``make startup_mismatch`` runs the startup bench at five mismatch samples a corner, with the extracted
array. The table below is from its one run, on commit 7e7ad40 (RTL with RDY one cycle after the last
cell leaves CAL), and every row of the startup bench was met in all 15 runs. The runs took 43 minutes
each on average, seven to ten at once on 8 cores, 642 minutes in all.

.. list-table:: Startup bench over five mismatch samples a corner (make startup_mismatch)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - cold start, worst (us)
     - 6.600
     - 6.600
     - 6.600
   * - warm wake-up, worst (ns)
     - 350.2
     - 350.2
     - 350.2
   * - unary spread, worst (LSB)
     - 0.150
     - 0.167
     - 0.144
   * - unary INL at the steps, worst (LSB)
     - 0.164
     - 0.190
     - 0.127
   * - decisions against their own integrated difference
     - 0 wrong of 140
     - 0 wrong of 140
     - 0 wrong of 140
   * - cells whose difference does not fall with the code
     - 0
     - 0
     - 0
   * - smallest integrated difference at a strobe (mV)
     - 1.198
     - 0.387
     - 0.105
   * - RDY after the output settles, cold start, least (ns)
     - 44.7
     - 44.8
     - 40.6
   * - RDY after the output settles, warm wake-up, least (ns)
     - 79.3
     - 91.0
     - 72.8
   * - full scale, mean (mA)
     - 1.276
     - 1.266
     - 1.288
   * - full scale, sigma over the five samples (mA)
     - 0.023
     - 0.026
     - 0.022
   * - full scale, range (mA)
     - 1.238 to 1.300
     - 1.223 to 1.293
     - 1.252 to 1.312

Full scale (``startup.fs_ua``, code 255 less zero current) has a sigma of 0.024 mA over all 15 runs,
1.9 percent of its mean of 1.277 mA, against 1.275 mA in the codes bench at tt without mismatch. The
array's 165 units average their own mismatch to about 0.1 percent, so nearly all of it comes from the
few devices of the bias, which set every cell alike. It moves the gain and not the linearity, and the
calibration does not reach it. A system that needs its output swing within 2 percent trims
the 10 uA reference.
