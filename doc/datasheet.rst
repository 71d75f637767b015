Tausink datasheet
=================

Tausink sinks code x 64 uA into its OUT pin, from 64 uA at code 1 to 1.984 mA at code 31, for an indicator LED whose anode sits on a board rail. It runs from one 2.7 to 3.6 V supply at -40 to 125 C, takes a 3.2 uA reference current, powers down to leakage with EN low, and settles a full-range code step in a few hundred ns. Every figure on this page is a schematic figure (transistors of the kit with estimated wire loads), because the core is not laid out yet, and each names the run that made it. No figure here comes from the model or from an extracted layout.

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

The rows below come from the whole signoff run on the circuits of commit 8640bef, on the schematic, at tt, ss_cold, ss_hot and ff_hot. A blank tt entry means the specification does not hold the row at tt.

.. list-table::
   :header-rows: 1

   * - Row
     - Specification
     - tt
     - Worst corner
   * - function: worst code error, codes 1 to 31, through the LED
     - at most 3 %
     - 0.038 %
     - 0.49 % (ff_hot)
   * - a: copy error at code 4, mean and 3 sigma of 30 seeds, OUT at 1.0 V
     - within 3 %
     - -1.81 to +1.58 %
     - -1.97 to +1.81 % (ss_cold)
   * - a: copy error at code 31, same
     - within 3 %
     - -0.83 to +0.73 %
     - -0.90 to +0.84 % (ss_cold)
   * - b: output change from 1.0 to 3.0 V at code 31
     - at most 0.2 %
     -
     - 0.101 % (ss_hot)
   * - c: settling of code 2 to 31 and back
     - at most 500 ns
     - 216 ns
     - 280 ns (ss_hot)
   * - c: conveyor boost
     - at least 2
     - 5.1
     - 4.6 (ff_hot)
   * - c: overshoot
     - reported
     - 3.0 %
     - 3.0 % (tt)
   * - c stretch: settling
     - at most 200 ns
     - 216 ns
     - 280 ns (ss_hot), missed
   * - d: supply current with EN low, less I(IREF)
     - at most 2 uA
     -
     - 0.036 uA (ff_hot)
   * - e: EN rising to 1 % of code 31
     - at most 2 us
     - 856 ns
     - 856 ns (tt)
   * - f: supply current at code 31, less I(IREF)
     - at most 260 uA
     - 134 uA
     -
   * - g: model settling against the transistors
     - within 20 %
     - not built
     - not built
   * - INL from the model (stretch)
     - at most 0.5 LSB
     - not built
     - not built
   * - drain-loop phase margin
     - at least 45 deg
     - 68.0 deg
     - 67.0 deg (ff_hot)

.. figure:: plots/step.png

   Step from code 2 to 31 and back at speed 11, at the four corners (step bench of the same run, schematic).

.. figure:: plots/codes.png

   Code error through the bench LED without mismatch, at the four corners (codes bench of the same run, schematic).

Block figures
-------------

These come from the block benches, run at the four corners while the blocks were designed (schematic, no mismatch). Each bench holds its own cell with ideal stand-ins for its neighbours, and mirror_op holds the mirror and the OTA together.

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
   * - sink_ota (ota_ac)
     - DC gain
     - 56.9 dB
     - 57.1 dB
     - 52.5 dB
     - 55.4 dB
   * - sink_ota (ota_ac)
     - slew rate into 3 pF
     - 5.31 V/us
     - 5.20 V/us
     - 5.18 V/us
     - 5.42 V/us
   * - sink_ota with sink_mirror (mirror_op)
     - OTA output margin below the top of its range, code 31
     - 386 mV
     - 247 mV
     - 173 mV
     - 428 mV

The bias cell's margin of DIN above V_DSsat at ff_hot is only 23 mV, which is the edge of triode that the plan accepts at 125 C, because the OTA keeps DOUT at DIN. At ss_hot the working CG sits only 34 mV below the OTA's -3 dB range top (mirror_op), so the OTA runs at about 51 dB there.

Settling is measured on the current into OUT (through the bench LED with 20 pF at the pin), from the 50 % point of the code4 pin edge until the current stays within 1 % of the step (18.56 uA) of its final value. The bench also prints the time to within 1 % of the final value. It is longer on the falling edge, where that band is only 1.28 uA (1 % of code 2).

Unmet and open items
--------------------

The rows of the specification that are not met yet, and the parts that are not built, are listed in ``signoff/pending``:

- The Python model is not built, so row g and the INL stretch row have no figure.
- The core is not laid out, so rows a, b and c, which the specification holds after extraction, are met on the schematic only, and the core area is not reported.
- The settling stretch of 200 ns is missed at tt (216 ns), ss_hot (280 ns) and ff_hot (253 ns). It gates nothing.
- No planted faults exist yet.
- At code 1 the output reaches 1 % of 64 uA 4.7 us after EN rises at tt (4.4 us at ss_cold), and 1.6 us after a step from code 0 (lowcode bench, signoff sim at tt and ss_cold, schematic). No row holds code 1, but the slow tail is not understood yet.
- The largest gate-oxide stress at ff_hot and the open-LED case are not benched yet.
- The operating points of the power-down and speed-00 runs converge only through ngspice's transient fallback.
