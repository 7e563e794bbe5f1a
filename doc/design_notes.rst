Design notes
============

These notes give the reasons behind each block of the first cut. Sizes are quoted from the gm/ID and
mismatch tables that ``make tables`` writes to ``build/tables``. The mismatch sigmas were measured
while the blocks were sized, with 64 to 192 instances in one tt_mm sample. The block figures in the
tables below come from the benches in ``tb/`` in the run of ``.ci/run`` on commit 251f547 that the
README names, on the schematic. Figures of the whole circuit are in the README's table of results.

Array and bias
--------------

Every source of the array is one unit device, nfet_01v8 of W = 0.55 um and L = 2.1 um, carrying
10 uA (2 LSB) at gm/ID 2.7. The unary, binary and extra-LSB sources and the bias diode therefore share
one threshold shift at every corner. A unary cell is 15 units and a four-high stack (about 30.5 LSB),
a binary cell of 1 LSB and the extra LSB are two-high stacks. The unit's current sigma is 1.44 percent
(64 units, tt_mm), which gives 0.08 LSB on the 16 LSB cell and about 0.16 LSB on a unary cell against
the 32 LSB reference. The trim reach of 15 steps of 0.2 LSB is about nine of those sigmas.

The trim cell takes two units (20 uA) and splits them with 1 uA cascode fingers into bits of 1, 2, 4
and 8 uA, with 5 uA always dumped. Separate long trim sources would have loaded VBN with about 70 fF a
cell. Steering switches are sized for 4 uA per um so that the bits see equal drain voltages.

The switches are nfet_01v8_lvt of L = 0.15 um, which holds TAIL near 0.84 V at ss, 1.71 V. With OUTP
at 1.35 V the units, cascode and switch then keep 0.15, 0.16 and 0.40 V above their saturation
voltage. The CAL and REF switches copy the output switches, so that a cell sinks the same current into
its calibration bus as into OUTP.

The bias copies the 10 uA reference fourfold into a diode of four units, through an lvt PMOS mirror at
L = 4 um, because 10 uA alone would charge the pin and the 1.3 pF of array gates too slowly. VBC comes
from a two-high unit stack fed by an uncascoded copy of IREF, so the bias cannot rest at zero current.

.. list-table::
   :header-rows: 1

   * - Figure (array_dc, bias_settle)
     - tt
     - ss
     - ff
   * - unary cell at trim 0000 (uA)
     - 151.08
     - 148.50
     - 153.75
   * - trim step (uA)
     - 0.988
     - 0.966
     - 1.009
   * - balance code of a unary cell
     - 7.29
     - 7.32
     - 7.30
   * - VBN within 0.1 percent after PD (ns)
     - 258
     - 247
     - 263

Data path
---------

Each of the twelve bits has the same switch_driver, a sense-amplifier flip-flop that evaluates while CK
is high, followed by two cross-coupled NAND outputs. An output can only fall after the other has risen
past the NMOS threshold, and strong pull-ups with weak series pull-downs put the crossing of OP and ON
near 0.85 VDDA, so both switches of a pair conduct through every transition (design review R9). FORCE
holds both outputs low. Every PMOS of the data path is pfet_01v8_hvt, because the plain device leaks
about 48 nA per um at ff, 85 C.

The thermometer decoder decodes D[7:5] with one gate a level, and the five binary bits pass through the
same number of stages. The clock buffer is a NOR and a trunk driver. HOLD (REF_EN) parks CK high
during calibration, so the latches sit still while the front end integrates.

.. list-table::
   :header-rows: 1

   * - Figure (driver_cross, datapath)
     - tt
     - ss
     - ff
   * - OP/ON crossing (share of VDDA)
     - 0.846
     - 0.853
     - 0.814
   * - CK to crossing (ns)
     - 0.222
     - 0.294
     - 0.210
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

The mirror is a wide-swing cascoded pair of pfet_01v8_lvt, 450 by 4.5 um, with 200 by 0.5 um
cascodes. Its diode holds REF at 0.82 V at ss, -40 C, 1.71 V, which keeps the binary cascodes
saturated (design review R7). The ratio sigma is 0.19 percent (3 by 64 tt_mm instances), 0.58 percent
at 3 sigma against the budget of 1 percent (R8). The cascode gate comes from a small lvt diode fed by
one array unit, and REF_EN gates that branch, so the front end draws nothing when it is off.

CAL and INTN each carry a 22 by 22 um cap_mim_m3_1 (0.98 pF). INT_RST resets both to REF through
transmission gates, with charge-injection dummies on REF, CAL and INTN. A difference of 0.25 uA
integrates to about 23 mV in the 100 ns window.

The StrongARM has an nfet 8 by 1 um input pair and an lvt PMOS latch, followed by buffers and a NOR SR
latch. Its offset sigma is 2.8 mV at tt and 4.2 mV at ff, which refers to 0.02 to 0.03 LSB at 3 sigma
against 0.05 LSB.

.. list-table::
   :header-rows: 1

   * - Figure (frontend, ref_match)
     - tt
     - ss
     - ff
   * - integration window on CAL (mV)
     - 288.6
     - 165.4
     - 157.5
   * - mirror settled after REF_EN (ns)
     - 144
     - 129
     - 188
   * - REF level (V)
     - 1.071
     - 0.822
     - 1.308
   * - binary cell into REF against OUTP, worst (percent)
     - 0.016
     - 0.039
     - 0.010

Controller
----------

The controller is ``rtl/grovedac_ctrl.sv``. EN drives PD without a clock on both edges. Any low pulse
on EN sets a sticky flag asynchronously, and RDY is gated by EN and by that flag, so RDY falls at once
even with CLK_CAL stopped. The flag is cleared one cycle after the registered RDY has fallen (state
ACK) or when the synchronised EN returns in power-down, and is ignored for the two cycles that its
synchroniser still shows the old value. A cold start waits sixteen cycles with REF_EN high and then
runs 28 decisions of four cycles. A warm wake-up waits six cycles and raises RDY, about 450 ns after
EN. The controller gates its own clock in power-down and after RDY, so only the two synchronisers
toggle. All outputs come from flip-flops.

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

Crossings run outside the corners
---------------------------------

While the blocks were sized, some block benches were also run at crossings that the specification's ranges allow. At ss, 85 C,
1.71 V the binary cells' current into REF differs from that into OUTP by 0.19 percent, against 0.1
percent, because the unit's saturation voltage rises to 0.61 V there and calibration pushes the
cascodes into triode. The driver crossing stayed between 0.81 and 0.87 VDDA at fs, 1.89 V, -40 C,
ff, 1.71 V, 85 C, sf, 1.71 V, -40 C and fs, 1.71 V, 85 C. These runs are not complete for every block,
so the crossings stay on the pending list.
