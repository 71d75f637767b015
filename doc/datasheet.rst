Tausink datasheet
=================

Tausink sinks code x 64 uA into its OUT pin, from 64 uA at code 1 to 1.984 mA at code 31, for an indicator LED whose anode sits on a board rail. It runs from one 2.7 to 3.6 V supply at -40 to 125 C, takes a 3.2 uA reference current, powers down to leakage with EN low, and settles a full-range code step in a few hundred ns. The core (the 1:20 mirror, both cascodes and the drain-regulation OTA) is laid out, and the row figures on this page simulate it as extracted from that layout, while the bias cell, the DAC and the conveyor stay schematics with estimated wire loads. Each figure names the run that made it and says which it is. No figure here comes from the model, which is not built yet.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Range
     - Function
   * - VDD
     - supply
     - 2.7 to 3.6 V
     - single supply
   * - VSS
     - ground
     - 0 V
     - ground and substrate
   * - IREF
     - input
     - about VDD - 1.2 V
     - the bench sinks 3.2 uA from this pin, also in power-down
   * - EN
     - input
     - CMOS
     - high enables, low powers down to leakage
   * - code0 to code4
     - input
     - CMOS
     - sink current = code x 64 uA, code4 is the MSB
   * - speed0, speed1
     - input
     - CMOS
     - conveyor output segments of weight 1 and 2, 00 leaves the conveyor off
   * - OUT
     - output
     - 1.0 to 3.0 V
     - sink output, to the LED cathode

Operating conditions
--------------------

The corners of the sign-off are tt (3.3 V, 27 C), ss_cold (2.7 V, -40 C, worst-case passives), ss_hot (2.7 V, 125 C, worst-case passives) and ff_hot (3.6 V, 125 C, best-case passives). The kit rates the gate oxide of its 3.3 V devices at 3.3 V, so operation between 3.3 and 3.6 V is a listed stress and not a rated condition. The devices driven by the pins (the EN, code and speed inverters and switches) and the bias cell's power-down devices see up to 3.6 V across their gate oxide there. They have L of at least 0.6 um (NMOS) or 0.5 um (PMOS).

Results
-------

The rows below come from one whole ``make check`` (the test command that ``.ci/run`` calls) at commit c3b71ee, which ran ``signoff run`` on both configurations at tt, ss_cold, ss_hot and ff_hot. In every row of the sink the core is its extracted layout (capacitance only) and the other cells are schematics. A blank tt entry means the specification does not hold the row at tt. Margin is the distance from the worst corner to the limit.

.. list-table::
   :header-rows: 1

   * - Row
     - Specification
     - tt
     - Worst corner
     - Margin
   * - function: worst code error, codes 1 to 31, through the LED
     - at most 3 %
     - 0.065 %
     - 0.33 % (ff_hot)
     - 2.67 %
   * - a: copy error at code 4, mean and 3 sigma of 30 seeds, OUT at 1.0 V
     - within 3 %
     - -1.82 to +1.79 %
     - -1.97 to +1.94 % (ss_cold)
     - 1.03 %
   * - a: copy error at code 31, same
     - within 3 %
     - -0.92 to +0.91 %
     - -1.00 to +1.02 % (ss_cold)
     - 1.98 %
   * - b: output change from 1.0 to 3.0 V at code 31
     - at most 0.2 %
     -
     - 0.101 % (ss_hot)
     - 0.099 %
   * - c: settling of code 2 to 31 and back, 1 % of the step
     - at most 500 ns
     - 66.6 ns
     - 117.9 ns (ss_cold)
     - 382 ns
   * - c: settling to 1 % of the final value, both edges
     - at most 500 ns
     - 302.3 ns
     - 370.5 ns (ff_hot)
     - 130 ns
   * - c: conveyor boost
     - at least 2
     - 3.45
     - 3.23 (ff_hot)
     - 1.23
   * - c: overshoot
     - reported
     - 0.46 %
     - 0.60 % (ss_cold)
     -
   * - c stretch: settling, 1 % of the step
     - at most 200 ns
     - 66.6 ns
     - 117.9 ns (ss_cold)
     - 82 ns
   * - d: supply current with EN low, less I(IREF)
     - at most 2 uA
     -
     - 0.036 uA (ff_hot)
     - 1.96 uA
   * - e: EN rising to 1 % of code 31
     - at most 2 us
     - 505 ns
     - 554 ns (ss_hot)
     - 1.45 us
   * - f: supply current at code 31, less I(IREF)
     - at most 260 uA
     - 134 uA
     -
     - 126 uA
   * - g: model settling against the transistors
     - within 20 %
     - not built
     - not built
     -
   * - INL from the model (stretch)
     - at most 0.5 LSB
     - not built
     - not built
     -
   * - drain-loop phase margin
     - at least 45 deg
     - 63.2 deg
     - 62.0 deg (ff_hot)
     - 17.0 deg
   * - gate-loop phase margin, conveyor at rest
     - at least 45 deg
     - 77.8 deg
     - 77.0 deg (ss_cold)
     - 32.0 deg
   * - start-up, VDD ramped in 10 us with EN high
     - at most 2 us
     - 23 ns
     - 61 ns (ss_cold)
     - 1.94 us
   * - core alone, drain-loop phase margin (core_loop, extracted core)
     - at least 45 deg
     - 66.7 deg
     - 63.0 deg (ss_cold)
     - 18.0 deg
   * - core area (layout)
     - reported
     - 23,194 um2
     -
     -

The core's own configuration passed whole in the same run: zero errors in the kit's DRC deck, 83 devices and 12 ports matched by netgen, 1,355 fF of extracted wiring capacitance, and its planted fault caught.

.. figure:: plots/step.png

   Step from code 2 to 31 and back at speed 11, at the four corners (step bench of the same run, extracted core).

.. figure:: plots/codes.png

   Code error through the bench LED without mismatch, at the four corners (codes bench of the same run, extracted core).

.. figure:: plots/sink_core_layout.png

   The drawn core (make layout). The mirror array sits in the middle with M20 at its centre and a ring of dummies, the output cascode units to its right, and the OTA with its compensation capacitor above it.

Block figures
-------------

These come from the block benches, run at the four corners while the blocks were designed (schematic, no mismatch). Each bench holds its own cell with ideal stand-ins for its neighbours. The OTA and the mirror were separate cells then. They are now one cell, sink_core, with the same devices, and ota_ac and mirror_op hold its schematic. ota_ac was run again at tt on sink_core's schematic and gave the same gain and slew rate. The other corners of those two rows have not been run again.

.. list-table::
   :header-rows: 1

   * - Block
     - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - sink_bias (bias_op)
     - VDD - VP
     - 1.276 V
     - 1.332 V
     - 1.336 V
     - 1.207 V
   * - sink_bias (bias_op)
     - DIN at code 31 above V_DSsat of M20
     - 233 mV
     - 367 mV
     - 104 mV
     - 23 mV
   * - sink_bias (bias_op)
     - bias current enabled, less IREF
     - 6.89 uA
     - 6.84 uA
     - 6.83 uA
     - 6.91 uA
   * - sink_dac (dac_op)
     - worst code error against code x 3.2 uA
     - +0.027 %
     - +0.042 %
     - -0.081 %
     - -0.051 %
   * - sink_dac (dac_op)
     - compliance of A at 2.7 V
     - 2.14 V
     - 2.21 V
     - 2.03 V
     - 2.05 V
   * - sink_ccii (ccii_dc, one signoff sim at the four corners on the circuits of commit 3db83ef, with the junction on A and the drive read at V_w + 0.3 V)
     - pull-up window edge (1 uA), over G = 0.65 to 1.55 V
     - 250 to 284 mV
     - 256 to 306 mV
     - 300 to 342 mV
     - 242 to 272 mV
   * - sink_ccii (ccii_dc, same run)
     - pull-down window edge (1 uA), same
     - -160 to -204 mV
     - -180 to -240 mV
     - -190 to -246 mV
     - -146 to -188 mV
   * - sink_ccii (ccii_dc, same run)
     - least pull-up current 0.3 V beyond the window edge, same
     - 593 uA
     - 482 uA
     - 361 uA
     - 532 uA
   * - sink_ccii (ccii_dc, same run)
     - least pull-down current 0.3 V beyond the window edge, same
     - 1074 uA
     - 728 uA
     - 532 uA
     - 758 uA
   * - OTA (ota_ac)
     - DC gain
     - 56.9 dB
     - 57.1 dB
     - 52.5 dB
     - 55.4 dB
   * - OTA (ota_ac)
     - slew rate into 3 pF
     - 5.31 V/us
     - 5.20 V/us
     - 5.18 V/us
     - 5.42 V/us
   * - OTA with the mirror (mirror_op)
     - OTA output margin below the top of its range, code 31
     - 386 mV
     - 247 mV
     - 173 mV
     - 428 mV

The bias cell's margin of DIN above V_DSsat at ff_hot is only 23 mV, which is the edge of triode that the plan accepts at 125 C, because the OTA keeps DOUT at DIN. At ss_hot the working CG sits only 34 mV below the OTA's -3 dB range top (mirror_op), so the OTA runs at about 51 dB there.

Settling is measured on the current into OUT (through the bench LED with 20 pF at the pin), from the 50 % point of the code4 pin edge until the current stays within 1 % of the step (18.56 uA) of its final value. The bench also prints the time to within 1 % of the final value. It is longer on the falling edge, where that band is only 1.28 uA (1 % of code 2).

Unmet and open items
--------------------

Every row of the specification that runs is met. The items below are listed in ``signoff/pending``:

- The Python model is not built, so row g and the INL stretch row have no figure, and the circuit fault that must move a model figure is not planted yet.
- On the falling edge A still collapses onto DIN, because the input cascode is in triode at low codes. Settling to 1 % of the final value meets 500 ns (at most 370.5 ns), but the cause stays after three recorded attempts: a VCN that follows the code keeps the cascode saturated, but the drain loop then pays for DIN's swing on every step (Design failures, Code-following VCN for the triode input cascode).
- The pull-up still lets go with A 308 to 376 mV above G, after three recorded attempts. The overshoot it leaves is 0.43 to 0.60 %.
- signoff does not take the kit's NWell junction device, so the junction of the pull-up sense device's well on A is a diode card of our own with the kit's figures (45 to 50 fF at 0.6 V, 0.49 nA at 125 C), held to the kit's device by a test.
- The wake still rests on the charge that the MOS capacitors on VP return, and M20 and M21 have only 25 to 84 mV above V_DSsat at code 31 at four of the crossings (doc/crossings.rst). No row is missed there.
- At code 1 the output reaches 1 % of 64 uA 1.9 to 2.9 us after EN rises, and 0.89 to 1.24 us after a step from code 0 (lowcode, four corners, schematic). No row holds code 1.
- The largest gate-oxide stress at ff_hot, the DAC gain in the codes bench and the open-LED case are not benched yet.
- The operating points of the wake and powerup benches at ss_cold, and of one copy sample at ss_cold, converge only through ngspice's transient fallback.
- MQ2 in the bias cell is 24 um long, beyond the model's 10 um.
