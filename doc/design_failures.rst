Design failures
===============

Each failure met while the first cut was built, with its cause and fix.

d_cosim ports wider than 32 bits
--------------------------------

A single 40-bit output vector of the controller came out of d_cosim with its bits scattered over the
wrong nodes. The shim that vlnggen compiles sets and reads bits with a 32-bit shift, so a port wider
than 32 bits is undefined. The wrapper now has a 28-bit trim port and a 12-bit control port, and
``make cosim`` compares the generated port list with the order that ``grovedac.sp`` assumes.

Startup bench far over its time budget
--------------------------------------

The first startup run cost about 50 minutes at typical, about 47 time points each CLK period over
9.5 us. XSPICE devices also cut trtol from 7 to 1. The clock buffer now parks CK while REF_EN is
high, the bench stops CLK in power-down as the system does, and ``xtrtol=7`` restores the usual
trtol. With the extracted array the bench still takes 11 CPU minutes a run alone, 21.5 in the CI run of
ad653d4, 40.3 in the CI run of e06112e and 41.8 in that of 3c6e3a5,
against 10, and the time points of each phase are given in the design notes.

Bias cascode gate too high
--------------------------

A four-high stack of units at 20 uA put VBC so high that every cascode of the array sat in triode. A
two-high stack fed with 13.75 uA now places VBC 0.3 V above VBN.

Unit current mismatch above budget
----------------------------------

The first unit (0.65 by 1.7 um) measured 1.72 percent sigma, because the sweep that sized it ran the
device near triode and overstated its gm/ID. The unit is now 0.55 by 2.1 um at 1.44 percent, which
needs the headroom that the lvt switches give back.

Trim steps uneven at ss
-----------------------

Minimum-width steering switches dropped the 8 uA trim bit's node by 55 mV, so the steps differed by
0.57 of a step. The steering switches are now sized for 4 uA per um.

Stale figures in the array bench
--------------------------------

An ``op`` in a control section starts a new plot, and earlier ``let`` results were lost or kept from
the previous point. The array bench keeps results in variables and clears the plots before every
``op``, so a failed operating point prints nothing.

PMOS leakage in the data path
-----------------------------

The plain pfet_01v8 at L = 0.15 um leaks about 48 nA per um at ff, 85 C, and the data path alone
idled at 3 uA. Every PMOS of the data path is now pfet_01v8_hvt, at about 15 percent more delay.

Crossing measured in the wrong window
-------------------------------------

With no data transition, the crossing search found OP and ON crossing under FORCE and printed a low
figure. A crossing more than 2 ns after its clock edge is now discarded, so the figure does not print.

Charge on the mirror gate
-------------------------

Charge that the reset switches left on REF, the mirror gate, was integrated onto CAL alone, an offset
of 20 mV at ff. Dummy switches on REF and half-size dummies on CAL and INTN bring it below 1 mV.

Comparator memory
-----------------

With plain PMOS in the StrongARM latch both outputs dipped below the threshold of the next gate on a
small input, and the decision kept 3 to 5 mV of memory. An lvt PMOS latch holds the losing side high.

Drivers latching the wrong code
-------------------------------

In the first whole-circuit run the output dropped from full scale to zero for one sample every few
tens of nanoseconds after RDY, with the data held at 255. All twelve sense-amplifier latches had
resolved 0. The always-on device between the two input branches of the latch, there to hold the
low side when the clock stops high, pulled the off branch down with the on branch, so the input
differential was small and the load asymmetry of the output gates decided. It is now 4 um long,
and a 1.6 us run after RDY shows no wrong sample (it showed 530 points below 1 mA before).

Decision lost to trapezoidal ringing
------------------------------------

With ngspice's Sparse solver and plain trapezoidal integration, mismatch sample 1 at tt kept trim bit 3
of cell 5 although CAL sat 125 mV below INTN at the strobe. CMP fell to 0 within 1 ns, then the
StrongARM's outputs, their buffers and the SR latch rang in sign from one time point to the next while
the steps grew, and a 1.2 ns step about 6 ns later flipped the latch. The cell ended three codes high
and the unary spread read 0.53 LSB. KLU hid the fault in that sample, so a pass with one solver proved
nothing. Every simulation now runs with ``xmu=0.49``, which damps the trapezoidal rule slightly. The
same sample with Sparse and the damping kept all 28 decisions (code 6 for cell 5, spread 0.14 LSB),
at about 4 percent more time points, where gear integration had doubled the run. On the array of
this release, samples 1 and 2 at tt gave the same 28 decisions with KLU and with Sparse, none of them
against the sign of its own integrated difference. The startup bench now traces every decision in
CI.

Hold windows ending on the clock edge
-------------------------------------

Each held code was averaged over the CLK periods that end on the edge at which the next code is taken.
The simulator's last point before that edge can lie up to 0.5 ns early, and the interpolated ramp
towards the next code then falls inside the window, so a figure moved with the time steps. The same
28 decisions read a unary spread of 0.10, 0.14 and 0.39 LSB under three solver settings, and without
mismatch cell 1 read 31.83 LSB. Every window now ends 1 ns before the edge that changes the code,
which is longer than the clock-to-output delay, and a unit test holds the rule on a staircase with the
real latency.

Clock edge straddled by a time step
-----------------------------------

In one startup run at tt without mismatch the output took code 255 at the falling clock edge, 2.5 ns
early, so cell 7 read 35.8 LSB and the spread 3.8 LSB. The saved nodes showed a single 0.5 ns time
step across the falling edge of CLK and the data edge, with CK, the data and the latch nodes all
moving inside it. The clock came from an XSPICE filesource, which sets no breakpoints. A one-off bench of one
driver with a pulse clock and data edges from 0.1 ns before to 0.4 ns after the falling edge showed no
wrong capture at tt, ss and ff, so the driver was kept. The startup bench now takes its clock from
a pulse source, which sets breakpoints, while the data steps (6.70 to 6.95 us). Elsewhere the data
is held and the cheaper table stays, because resolving every clock edge of the calibration tripled
its time points.

REF headroom at ss, 85 C, 1.71 V
--------------------------------

At ss, 85 C, 1.71 V a binary cell's current into REF differed from its current into OUTP by
0.19 percent, because the REF switch lowered each binary tail by about 45 mV and left the cascodes
0.14 V. Raising REF in the front end cost the CAL window at ff, so the lower device of the VBC stack
was widened to five units instead, which gives the cascodes 0.23 V there (0.089 percent in the CI
run). The wider front-end cascodes then kept the CAL window at ff, 85 C, 1.71 V above 150 mV.

RDY ahead of the output at a cold start
---------------------------------------

RDY rose on the CLK_CAL edge that ended the last decision, which is also the edge that returns cell 7
from CAL to the output, so RDY came about 5 ns before the output was within 1 LSB of full scale
(``startup.cold_rdy_margin_ns`` read -5.3 ns at tt without mismatch, ``signoff sim`` on commit 4a63162). The controller now
raises RDY one cycle after the last cell leaves CAL, ``ctrl_bench`` fails when RDY rises within half
a cycle of a cell on the CAL bus, and the project row ``cold_rdy_order`` holds RDY behind the settled
output at every corner and sample.

Model reference below the transistor benches
--------------------------------------------

The model's first DC deck fed the bias from a PMOS mirror of a 10 uA source, as ``array_dc`` does,
while the transistor benches feed IREF from a 10 uA source with 20 Mohm beside it. The mirror's
output sat 0.3 percent low (a reference of 31.77 against 31.87 LSB at tt), which is about 0.8 LSB at
full scale in the comparison with the transistors. The DC deck now takes the transistor benches'
reference, and ``model_agree`` read 0.181 LSB at tt.

Power bench with the controller on standard cells
-------------------------------------------------

With the controller from the kit's cell netlists the power bench would need a cold start of 6.6 us
before its tone. The operating point now starts every flop of the controller in its state after RDY
through ``.ic`` on its slave latch, and the deck prints no power unless RDY stays high and the gated
clock low through the run. The controller's 3,000 transistors still make the run about four times as
long as the core alone.

Sample clock running in power-down
----------------------------------

PD did not stop CK, so with CLK at 200 MHz in power-down the clock trunk and the twelve driver
latches kept switching. The pdown bench at ff, 85 C with CLK running and every trim at 1111 read
215.6 uA, 214.1 uA of it from VDDA (``signoff sim`` on commit db857bb). PD is now a third input of
the clock buffer's pin-stage NOR, so it parks CK high as HOLD does, and the same bench read 2.60 uA.

Plain PMOS leaking with the trims at 1111
-----------------------------------------

With CK parked, 1.06 uA of VDDA was still drawn at ff, 85 C. The 28 trim inverters of the array hold
their PMOS off across the whole supply when a bit is 1 (31.8 nA each for a plain pfet of 0.84 um,
0.06 nA for the hvt one), and so do half of the StrongARM's buffers and SR latch between decisions,
the front end's reset inverter and the bias's PD inverter. These are now pfet_01v8_hvt, drawn on the
kit's hvtp layer in the array, and pdown read 1.56 uA, 0.02 uA of it from VDDA.

Output overshoot at the warm wake-up
------------------------------------

The output overshot by 15 to 17 percent about 190 ns into a warm wake-up. The input cascode of the
bias had its gate on VBC, which restarts from zero after power-down, so IREF had no path until VBC
rose, climbed to 1.05 V against 0.86 V settled and then overdrove the copy and the VBC feed. VBC
overshot and VBN reached 1.29 V against 1.20 V. The input and copy cascodes are now gated from IREF
itself, and bias_settle reads no overshoot of VBN or of the output at any corner.

VBN diode waiting for VBC
-------------------------

With the input fixed, the diode's own cascode on VBC still held VBN back while the array's gates
loaded VBC, and VBN overshot by 4.8 percent at tt and 13 percent at ss (output 11 and 26 percent).
The diode's cascode now takes a local copy of VBC, and the VBC feed carries 80 uA.

Bias replicas of other geometry
-------------------------------

Two attempts on the way to the rebuilt bias broke the tracking between corners. A copy stage without
a cascode, whose drain sat on the PMOS mirror's gate, put full scale at ss 2.9 percent below tt, and
a VBN diode of two-high stacks drifted -1.4 percent at ss and +1.1 percent at ff against the single
units of the array. The copy is cascoded from IREF and the VBN diode is single units, like the array.
A plain pfet in the VBC feed went into triode under VBC (full scale +7 percent, VBN overshoot 45
percent), so the feed stays lvt.

Gated clock of the standard-cell controller without a buffer
------------------------------------------------------------

In the first warm bench with mismatch, RDY never rose at tt sample 1, came a cycle late or early in
other samples, and at ss the trims were disturbed. The gate-level netlist drove the gated clock of
about fifty flops from one and2_0, whose edge took about 2.5 ns, so with mismatch some flops switched
before others saw their clock, and the later ones took the next state (at tt sample 1 the WAIT to
READY edge moved the count and one state bit but not the others). ``make cells`` now puts a
clkbuf_8 on each clock net, as the flow's clock tree places buffers, and every warm run passes. A
clkbuf_1 on the free clock, tried to save power-down current, brought the failure back in three of
four warm runs at tt.

Warm bench drivers left to the operating point
----------------------------------------------

The first cut of the warm bench left the drivers' output latches to the operating point, and four
binary latches came up the wrong way (1.159 instead of 1.275 mA). The first CLK edge then moved VBC
by 55 mV, which was still settling 60 ns later, so the settled reference read 0.7 LSB low and the
settling read 13 ns late. The bench sets the twelve latches to code 255 with ``.ic``.

Model sweeps as costly as cold operating points
-----------------------------------------------

The first DC sweeps of the model deck took 13,781 Newton iterations, as many as the 134 operating
points they replaced. Under HSPICE compatibility ngspice 45 solves every DC sweep point cold. The
deck clears the compatibility after the netlist is read, and the sweeps take about 2,000. INTN had
also been left floating with INT_RST low, which cost 100 iterations an operating point against 34
with INTN held at the REF level.

Negative binary conductance from neighbour-started points
---------------------------------------------------------

With each sweep point started from its neighbour, the default reltol of 1e-3 passed points with
currents up to 4.4 nA off, and binary bit 3 read an output conductance of -9.06 nS at tt. The deck
sets reltol to 1e-5, which holds every reading within 10 pA of a cold operating point.

Calibrated agreement drawn apart
--------------------------------

The first calibrated agreement at two mismatch samples read 3.02 and 2.21 LSB, and unary cell 1 read
157.60 uA in the core against 162.32 uA in the model's DC deck. The core instantiated the clock
buffer, decoder and drivers, and the fixture a latch load, ahead of the bias and the array, so the
core took other mismatch values. The bias, array and front end now come first in the core, in the DC
deck's order, and the load after the core; the two decks then agree within 0.013 LSB on that cell.

Controller bench targets on the new decision points
---------------------------------------------------

With the centred search a cell is judged at the midpoint of two codes, so three of the controller
bench's targets (7.5, 5.5 and 1.5 steps), chosen halfway between codes for the old search, became
ties, and the ideal model array of the unit tests, balanced at 7.5, gave code 8 where 7 was expected.
The targets moved to 7.2, 5.8 and 1.2 and the ideal array to 7.2.

Startup deck started at full supply
-----------------------------------

The startup deck started with both supplies at 1.8 V, and ngspice found no operating point for the
whole macro at any corner; the macro holds latches with more than one stable state there (the
StrongARM, its SR latch, the driver latches), and which of them stopped the Newton loop was not traced.
ngspice then fell back to its transient operating point, which converged at
most samples but ran past signoff's 60-minute time-out at ff mismatch sample 2 in one CI run, and at
ss sample 2 in the next after more gmin and source steps were added. The deck now ramps VDDA, VDDD and
the reference supply from 0 over the first 10 ns, with RST_N low until 20 ns and EN low until 51 ns,
so the operating point is the unpowered circuit. The solver options are gone. ``signoff sim`` of the
startup bench at the six samples of CI (two at each corner) then met every startup row, and the
runs became cheaper: 6.1 to 6.2 CPU minutes of solver time at tt, 8.3 to 8.9 at ss (about 17 at ss
sample 1 before) and 9.3 at ff, with 3.9 to 6.5 Newton iterations a point in every window, where the
search windows at ss had taken 7 to 12.

Free clock buffered for insertion delay
---------------------------------------

CLK_CAL keeps running in power-down, so every buffer on the free clock draws current there. The flow's
default clock tree put nine clkbuf_16 on it (21.96 uA from VDDD at ff, 85 C); clkbuf_2 only gave
eleven buffers and 5.42 uA, clkbuf_1 fourteen and 5.17 uA, over the 5 uA of ``pd_current``. CTS kept
five to nine delay buffers on the free clock to balance its insertion delay against the gated tree.
The flow now runs CTS without insertion-delay balancing and without dummy loads, and leaves the skew
to its hold repair: 2.29 uA at ff, 85 C, with both hold slacks positive.

Front-end mirror fingers too wide for the latch-up rule
-------------------------------------------------------

The first front-end layout split each 450 um side of the mirror into 16 fingers of 28.125 um in two
rows. The middle of each finger then lay about 16 um from every n tap, and Magic's rule LU.3 (p
diffusion within 15 um of an n tap) failed. Each side is now 24 fingers of 18.75 um in four rows,
two blocks of two rows around a channel, with an n-tap ring round each block.

StrongARM dummies on the drain nets
-----------------------------------

The input quad's row-end dummies first shared the drain strips, with their gates on VSSA and both
diffusions on drain_p or drain_n. LVS keeps such a device, since its source and drain are not on
the gate's net, and the extraction put its junction and gate overlap on the drains, which cost
0.2 ns of decision time. The dummies now sit on islands of their own, 0.27 um from the drain strips,
with every terminal on VSSA, so LVS drops them and the drains carry nothing extra.

StrongARM tail contacted from one side
--------------------------------------

The tail's gate was first contacted at its left end only, so STROBE reached one side of the input
quad before the other and coupled unevenly into INP and INN. The gate bar now lies below the device,
contacted at both ends, and STROBE comes up the block's axis on met4.

Front-end couplings between the bias lines
------------------------------------------

With the front end extracted in every bench, both startup runs at ss of the CI run of 24092c0 passed
signoff's 60 minutes: from the bias wait on, ngspice took 18 Newton iterations a point where the
schematic front end took 5. The front end's extraction couples VBN and VBC, by 0.01 to 0.37 fF, to its
bias branch's inner nodes, the cascode gate and each other, which closes capacitive paths between the
two bias lines. Hand runs of the deck that removed the couplings of either line, or grounded them,
brought the iterations back, while removing those of the switching nodes, the mirror, the inner
nodes or VDDA did not. The macro's benches now take those
ten couplings to VSSA, the front end's own configuration keeps them, and the choice stands on the
pending list because the mechanism was not traced.
