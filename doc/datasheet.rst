grovedac datasheet
==================

grovedac is an 8-bit, 200 MS/s current-steering transmit DAC for SKY130, built as a hard macro for
the baseband of a duty-cycled radio. It sinks a differential current of up to 1.275 mA into two
loads of 250 ohm to VDDA. Seven unary cells carry the three MSBs and a binary section the five LSBs.
At every cold start an on-macro controller trims the seven unary cells against the binary section,
and the trim codes survive power-down, so a warm wake-up needs only the bias to restart.

The current-source array is drawn, and every figure below is simulated with its extracted netlist
and every other block on the schematic with junction areas and estimated wire loads. The
real-number model is not built, so the static linearity over all codes and mismatch and the SFDR
are not characterised yet.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDDA, VSSA
     - supply
     - 1.71 to 1.89 V. Array, bias, data path and calibration front end.
   * - VDDD, VSSD
     - supply
     - Controller supply, same range.
   * - IREF
     - input
     - 10 uA sunk into the bias, from an external reference. It may be off in power-down.
   * - CLK
     - input
     - 200 MHz sample clock, rising edge samples. It may stop in power-down.
   * - D[7:0]
     - input
     - Offset-binary data, stable from 1.5 ns before to 0.5 ns after each rising CLK edge.
   * - CLK_CAL
     - input
     - 20 MHz controller clock. It may keep running or stop in power-down.
   * - RST_N
     - input
     - Low clears the stored trim codes. Low at power-on.
   * - EN
     - input
     - High runs the DAC, low powers it down. The first EN after RST_N runs the calibration.
   * - RDY
     - output
     - High once the codes are valid and the output follows D. Low at once when EN falls.
   * - OUTP, OUTN
     - output
     - OUTP sinks code x 5 uA, OUTN sinks (255 - code) x 5 uA.

Operation
---------

After RST_N is released, the first rise of EN starts a cold start. The bias and the calibration front
end settle for 16 CLK_CAL cycles, and then each unary cell in turn is compared with the binary section
plus one extra LSB over four 4-cycle decisions, most significant trim bit first. The last decision
returns cell 7 to the output, and RDY rises one CLK_CAL cycle later, 6.60 us after EN with CLK_CAL
at 20 MHz. While the front end is on, the sample clock is parked inside the
macro, so the data path is idle during calibration and the output does not follow D until RDY.

When EN falls the bias is removed at once, without the controller's clock, and RDY falls with it. The
trim codes are kept. When EN rises again with valid codes, RDY rises four CLK_CAL cycles after the
synchronised EN, 350 ns after EN at the slowest phase, and after the output has settled within
1 LSB. At a cold start the output follows D from the first CLK edge after RDY. Any low pulse on EN, however short, is caught
and followed by a new bias wait, and a pulse during a calibration restarts it from the first cell.

Characteristics
---------------

Figures from the run of ``.ci/run`` on commit e06112e named in the README, with the extracted
array. Where
mismatch applies, the worst of two fixed-seed samples a corner is given.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - tt
     - ss
     - ff
     - Limit
   * - Full-scale current, code 255 less code 0
     - trims at mid code
     - 1.275 mA
     - 1.264 mA
     - 1.287 mA
     - 1.2544 to 1.3056 mA at tt
   * - Settled error against the endpoint line
     - 32 codes, trims at mid code
     - 0.090 LSB
     - 0.092 LSB
     - 0.087 LSB
     - 0.5 LSB
   * - Endpoint INL at codes 0, 32 ... 224, 255
     - after calibration
     - 0.16 LSB
     - 0.19 LSB
     - 0.13 LSB
     - 0.75 LSB
   * - Spread of the seven unary cells
     - after calibration
     - 0.15 LSB
     - 0.13 LSB
     - 0.11 LSB
     - 0.5 LSB
   * - Cold start, EN to output within 1 LSB and RDY
     - CLK_CAL 20 MHz
     - 6.60 us
     - 6.60 us
     - 6.60 us
     - 10 us
   * - Warm wake-up, EN to output within 1 LSB and RDY
     - EN 1 ns after a CLK_CAL edge
     - 350.2 ns
     - 350.2 ns
     - 350.1 ns
     - 500 ns
   * - Major-carry settling to 0.5 LSB
     - codes 127 and 128, differential
     - 0.64 ns
     - 0.73 ns
     - 0.52 ns
     - 3 ns
   * - Power, VDDA
     - 200 MS/s, full-scale tone near 19 MHz
     - 3.08 mW
     - not run
     - not run
     - 7.5 mW at tt
   * - Power-down current, VDDA and VDDD
     - EN low, CLK stopped, reference off
     - not run
     - not run
     - 0.24 uA
     - 5 uA at ff, 85 C

Power and power-down current do not include the controller's own logic, which runs in d_cosim and
draws no current there. Static linearity over all codes and mismatch, and SFDR, wait for the
real-number model.

Plots
-----

The plots are made by ``make plots`` from the waveforms of the run named in the README.

.. image:: startup_tt.png

.. image:: static_error_tt.png

The drawn unary array:

.. image:: unary_array.png
