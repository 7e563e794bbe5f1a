grovedac datasheet
==================

grovedac is an 8-bit, 200 MS/s current-steering transmit DAC for SKY130, built as a hard macro for
the baseband of a duty-cycled radio. It sinks a differential current of up to 1.275 mA into two
loads of 250 ohm to VDDA. Seven unary cells of 32 LSB carry the three MSBs and a binary section the
five LSBs, all built from one unit device in a common-centroid array. At every cold start an
on-macro controller trims the seven unary cells, each with a 4-bit trim of about 0.13 LSB a step,
against the binary section plus one extra LSB, through a PMOS mirror, an integrating MIM capacitor
and a StrongARM latch. The trim codes survive power-down, so a warm wake-up only restarts the bias.

The current-source array, the calibration front end and the StrongARM latch are drawn and
extracted, so the calibration path from the array's CAL and REF buses to CMP is post-layout. Every
other analog block is simulated on its schematic with junction areas and estimated wire loads, and the controller either through d_cosim or
as the routed netlist that the flow times. Static linearity over all codes and mismatch, and the static SFDR, come
from a real-number model fed with DC operating points of the extracted array at the same corner and
sample.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDDA, VSSA
     - supply
     - Array, bias, data path and calibration front end. The output loads return to VDDA.
   * - VDDD, VSSD
     - supply
     - Controller.
   * - IREF
     - input
     - 10 uA sunk into the bias from an external reference. It may be off in power-down. The warm
       wake-up timing holds with at most 1 pF on the pin.
   * - CLK
     - input
     - 200 MHz sample clock, rising edge samples. It may keep running or stop in power-down.
   * - D[7:0]
     - input
     - Offset-binary data.
   * - CLK_CAL
     - input
     - 20 MHz controller clock. It may keep running or stop in power-down.
   * - RST_N
     - input
     - Low clears the stored trim codes. Low at power-on.
   * - EN
     - input
     - High runs the DAC, low powers it down.
   * - RDY
     - output
     - High once the codes are valid and the output follows D.
   * - OUTP, OUTN
     - output
     - OUTP sinks code x I_LSB, OUTN sinks (255 - code) x I_LSB, with I_LSB = 5 uA.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - VDDA, VDDD
     - 1.71
     - 1.80
     - 1.89
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - IREF
     -
     - 10
     -
     - uA
   * - Capacitance on IREF, to VSSA
     -
     -
     - 1
     - pF
   * - CLK
     -
     - 200
     - 200
     - MHz
   * - CLK duty cycle
     -
     - 50
     -
     - %
   * - CLK_CAL
     -
     - 20
     - 20
     - MHz
   * - Load on each output, to VDDA
     -
     - 250 ohm and 0.5 pF
     -
     -

Electrical characteristics
--------------------------

The table gives the minimum, typical and maximum over the corners and mismatch samples of one run
of ``.ci/run``, named in its first line. The corners are tt (1.80 V, 27 C), ss (1.71 V, -40 C) and ff
(1.89 V, 85 C). Typical is the tt figure, or the median of the tt samples. Rows from the model and
the full-scale and latch-offset rows run at each corner with ten fixed-seed mismatch samples, rows of
the startup and warm benches with two, and the other transistor rows without mismatch. The full
scale over mismatch and the headroom of the current sources miss their project limits and stand on
the pending list. Full scale, power, power-down current and the model agreement are
specified at one corner only.

.. include:: characteristics.rst

The SFDR rows are a static SFDR: the model takes the settled value of each sample, so they hold the
array's and the calibration's static errors only. The dynamic row adds each cell's rising and falling
switching delay from the datapath deck at the same corner, as an area error on every step. Glitch
charge, clock feedthrough and the shape of each transition are in neither. The static SFDR is limited
by the 8-bit codes of the record itself: the ideal codes of the 4,096-sample tone give 67.4 dBc. A
record of 256 samples (25 cycles, 19.53 MHz) was played through the core on transistors at tt with
the extracted array and trims at mid code by ``make tone``, outside CI, which keeps the switching
transients in each sample. On the tree of commit b9c212f it gave 59.6 dBc over those 256 samples (the
same as on commit 0e7ad9f),
against 58.5 dBc from the model for the same record with every trim at code 8, 58.9 dBc calibrated,
and 58.9 dBc from the ideal codes.

The power-down current and the power include the controller, simulated as its routed netlist with
the clock tree that the flow built. The kit's cell netlists carry no junction areas and the routed
wires are not in the netlist, so the controller's junction leakage and the charge of its junction and
wire capacitance are not in those figures. With CLK_CAL running in power-down that charge is most of
the current, so the power-down figure is a lower bound. No block holds a feedback amplifier or a
self-biased loop, so no stability or start-up figure applies. ngspice has no periodic noise analysis, so the comparator's noise is an
estimate from ``.noise`` (``make noise``, outside CI): the white input-referred density of the
StrongARM's input pair at the start of its integration phase, over a bandwidth of one over twice
the time that its drains take to fall by 0.5 V. It gives 0.53 to 0.82 mV at the three corners, which
through the 0.98 pF integrator and the 100 ns window is 5 to 8 nA, under 0.002 LSB, against 23 mV for
a quarter of a microampere. kT/C of the integrator is 64 uV.

Timing
------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Max
     - Unit
   * - D setup before the rising CLK edge
     - 1.5
     -
     - ns
   * - D hold after the rising CLK edge
     - 0.5
     -
     - ns
   * - EN rising to RDY, cold start, CLK_CAL at 20 MHz
     -
     - 10
     - us
   * - EN rising to RDY, warm wake-up
     -
     - 500
     - ns
   * - EN falling to RDY falling
     - asynchronous
     -
     -

At a cold start the output follows D from the first CLK edge after RDY. While the front end is on,
the sample clock is parked inside the macro, so the data path is idle during calibration. RDY falls
with EN without waiting for CLK_CAL. At a warm wake-up the output current rises without overshoot and
is within 1 LSB of full scale 250 to 285 ns after EN, before RDY, which rises 300 or 350 ns after EN
by the phase of EN against CLK_CAL. In power-down the sample clock is parked inside the macro, so
CLK may keep running there.

Calibration
-----------

After RST_N is released, the first rise of EN starts a cold start, and so does any rise of EN while
the codes are not valid. The controller raises REF_EN and the extra LSB, and the bias and front-end
mirror settle for 16 CLK_CAL cycles. It then searches each unary cell in turn, most significant trim
bit first. A decision takes four cycles: the trial code is set and the integrator reset, the cell's
difference from the mirrored reference integrates for two cycles, and STROBE fires the latch. The
trial bit is kept when the cell is weaker than the reference. After 28 decisions the last cell
returns to the output, and RDY rises one cycle later, 6.60 us after EN.

When EN falls, PD removes the bias at once and RDY falls. The trim codes are kept. When EN rises
again with valid codes, the controller waits four cycles after the synchronised EN and raises RDY.
Any low pulse on EN, however short, is caught asynchronously and followed by a new bias wait, and a
pulse during a search restarts it from the first cell. In power-down and after RDY the controller
gates its own clock, so only the EN synchronisers toggle.

Curves
------

The plots are made by ``make plots`` from the waveforms of the CI run named in the characteristics
table and from ``make tone`` on the tree of commit b9c212f.

INL before and after calibration, from the model at tt (mismatch sample 1):

.. image:: inl_model_tt.png

Spectrum of the full-scale tone, from the model at tt (mismatch sample 1) and from transistors at tt:

.. image:: spectrum_tt.png

Cold start and unary steps, from the startup bench at tt (mismatch sample 1):

.. image:: startup_tt.png

Warm wake-up at both phases of EN against CLK_CAL, from the warm bench at tt (mismatch sample 1):

.. image:: warm_tt.png

Settled output against the endpoint line at 32 codes, trims at mid code, transistors at tt:

.. image:: static_error_tt.png

The drawn unary array:

.. image:: unary_array.png

The drawn front end, with the four rows of mirror fingers at the top, the cascodes between the two
integrating capacitors, and the reset switches along the bottom edge, where CAL and REF enter:

.. image:: cal_frontend.png

The drawn StrongARM, with the input quad and its tail on the axis and the latch and SR latch
mirrored about it:

.. image:: strongarm.png
