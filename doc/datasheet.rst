Tausink datasheet
=================

Tausink sinks code x 64 uA into its OUT pin, from 64 uA at code 1 to 1.984 mA at code 31, for an indicator LED whose anode sits on a board rail. It runs from one 2.7 to 3.6 V supply at -40 to 125 C, takes a 3.2 uA reference current, powers down to leakage with EN low, and settles a full-range code step in a few hundred ns. The core (the 1:20 mirror, both cascodes and the drain-regulation OTA) is laid out, and the row figures on this page simulate it as extracted from that layout, while the bias cell, the DAC and the conveyor stay schematics with estimated wire loads. Those three blocks each have a configuration of their own with one row on the block alone, met on their schematics and open until they are drawn. Row g and the INL record come from the Python model in ``model/`` (described in ``doc/model.rst``), which fits its parameters from block simulations at the same corner. Each figure names the run that made it and says whether it comes from the model, a schematic or the extraction.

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
     - 3.2 uA reference, sunk from this pin. It must be present before EN rises and stay in power-down, and the figures hold for a reference with no capacitance of its own at IREF (Operating conditions).
   * - EN
     - input
     - 0 to VDD, low below 0.3 VDD, high above 0.7 VDD
     - high enables, low powers down to leakage
   * - code0 to code4
     - input
     - 0 to VDD, low below 0.3 VDD, high above 0.7 VDD
     - sink current = code x 64 uA, code4 is the MSB
   * - speed0, speed1
     - input
     - 0 to VDD, low below 0.3 VDD, high above 0.7 VDD
     - conveyor output segments of weight 1 and 2, 00 leaves the conveyor off. Row c is met at speed 11. At speed 01 the falling edge's settling to 1 % of the final value misses the 500 ns limit at ff_hot.
   * - OUT
     - output
     - 1.0 to 3.0 V
     - sink output, to the LED cathode

Operating conditions
--------------------

The corners of the sign-off are tt (3.3 V, 27 C), ss_cold (2.7 V, -40 C, worst-case passives), ss_hot (2.7 V, 125 C, worst-case passives) and ff_hot (3.6 V, 125 C, best-case passives). The output is held from 1.0 to 3.0 V. The bench sinks 3.2 uA from IREF in every mode, and drives the code, speed and EN pins through 1 kOhm with 2 ns edges.

The figures hold for a reference with no capacitance of its own at IREF, as the bench's source has none. IREF sits about 1.2 V below VDD and follows it, so capacitance from IREF to VSS draws C dVDD/dt from the 3.2 uA while VDD moves, and the DAC and the mirror copy that. I_OUT then follows a supply ramp far less closely than the own row own_line_ramp says, and start-up ends later.

IREF must carry its 3.2 uA before EN rises, and keep it in power-down. A reference that arrives after EN makes I_OUT overshoot several times the code-31 current for over a microsecond.

Input levels
~~~~~~~~~~~~

EN, the code bits and the speed bits each drive a stage of their own inside the sink. Its first inverter switches near half of VDD and its second restores full swing, so an input at 0.3 VDD or below reads as low and one at 0.7 VDD or above as high, and the rest of the sink sees rail levels either way. The code and speed stages are NOR gates with ENB, so they draw nothing in power-down. The EN stage is weak (0.3u/10u devices), because it is the only one that stays powered there.

.. list-table::
   :header-rows: 1

   * - Input
     - V_IL
     - V_IH
     - Switching point, falling input
     - Switching point, rising input
     - Input current at 0.3 and 0.7 VDD
   * - EN, speed0, speed1
     - 0.3 VDD
     - 0.7 VDD
     - 0.36 to 0.40 VDD
     - 0.41 to 0.47 VDD
     - below 0.01 pA
   * - code0 to code4
     - 0.3 VDD
     - 0.7 VDD
     - 0.46 to 0.47 VDD
     - 0.48 to 0.50 VDD
     - below 0.01 pA

The switching points come from the inputs bench (``signoff sim signoff/tausink.toml inputs --corner tt,ss_cold,ss_hot,ff_hot --at vdd=2.7,3.6`` at commit 7440f7b, schematics), which ramps each pin from 0.7 to 0.3 VDD and back in 1 us and reads the pin's voltage where the first stage crosses half of VDD. The code stage was measured on code0 and code4, which share one generated stage with the other bits. The closest point to a limit is EN falling at ff_hot and 2.7 V, 0.978 V against a V_IL of 0.81 V. The pins reach MOS gates only, and the kit's models carry no gate current, so the input current is the simulator's noise floor. With the inputs at these levels I_OUT does not move against full-swing inputs, and the supply current with EN at 0.3 VDD stays under 0.5 uA at ff_hot (own rows own_input_levels and own_sleep_input_low, Results).

Gate stress
~~~~~~~~~~~

The kit rates the gate oxide of its 3.3 V devices at 3.3 V, so operation between 3.3 and 3.6 V is a listed stress and not a rated condition. Every device that sees more than 3.0 V there has L of at least 0.6 um (NMOS) or 0.5 um (PMOS). The gate_stress bench (``signoff sim signoff/tausink.toml gate_stress --schematic --corner ff_hot`` at commit ac8bd62, with the input stages) writes every node at codes 0, 1 and 31, in power-down and through a full step, and prints the largest stress of each device. While the sink is enabled, the largest ``|VGS|`` of a signal-path device is 1.50 V (the OTA input device M2, during the step). Five conveyor devices see more than 3.3 V from gate to drain at 3.6 V:

.. list-table::
   :header-rows: 1

   * - Device
     - L
     - Largest ``|VGD|`` at ff_hot
     - When
   * - MMNU (conveyor, pull-up mirror)
     - 0.6 um NMOS
     - 3.48 V
     - during the full step
   * - MMPD (conveyor, pull-down mirror)
     - 0.5 um PMOS
     - 3.365 V
     - during the full step
   * - MOU1 to MOU3 (conveyor, pull-up output)
     - 0.5 um PMOS
     - 3.34 V
     - at code 0, with their gates at VDD and G at 0.26 V

In power-down the devices whose gate or drain is pulled to a rail (the bias cell's cascode replica, the conveyor's bias copies, output mirrors and output devices, listed in the bench's log) see the full supply, and the pin-driven inverters and switches see 3.6 V whenever their input is at a rail. All of them have the lengths above. The input stages' first inverters are weak, so an input edge kicks their outputs past a rail through the gate-to-drain capacitance. On a code edge at ff_hot the first stage's output (KB in the DAC) is kicked to 3.855 V, 0.255 V above the supply, and the restoring inverter behind it sees that much on its gate for a few ns. Its devices have L of 0.6 um (NMOS) and 0.5 um (PMOS). An EN edge kicks ENS, the output of the EN stage's weak first inverter in the bias cell, well beyond both rails for a few ns through the same coupling, so ME1, ME2, ME4 and ME5 then see well over the supply. The gate_stress bench does not drive EN edges, because it holds EN at a static level. At the 3.6 V crossings the five conveyor devices reach 3.35 to 3.50 V (ff with worst-case passives at 125 C, ``make crossings`` on the circuits of commit ce9c3c6, before the input stages; not run again).

Results
-------

The rows below come from one whole ``make check`` (the test command that ``.ci/run`` calls) at commit b107908, which ran ``signoff run`` on the five configurations at tt, ss_cold, ss_hot and ff_hot. In every row of the sink the core is its extracted layout (capacitance only) and the bias cell, the DAC and the conveyor are schematics. Row g and its own row compare the model with that circuit, and the INL row is the model's own. A blank tt entry means the specification does not hold the row at tt. Margin is the distance from the worst corner to the limit.

.. list-table::
   :header-rows: 1

   * - Row
     - Specification
     - Source
     - tt
     - Worst corner
     - Margin
   * - function_tt: worst code error, codes 1 to 31, through the LED
     - at most 3 % at tt
     - extracted core, other blocks schematic
     - 0.074 %
     -
     - 2.93 %
   * - function: the same
     - at most 3 %
     - extracted core, other blocks schematic
     - 0.074 %
     - 0.374 % (ff_hot)
     - 2.63 %
   * - a: copy error at code 4, mean and 3 sigma, OUT at 1.0 V
     - within 3 %
     - extracted core, other blocks schematic, 30 seeds
     - -1.70 to +2.00 %
     - -1.84 to +2.18 % (ss_cold)
     - 0.82 %
   * - a: copy error at code 31, same
     - within 3 %
     - extracted core, other blocks schematic, 30 seeds
     - -0.90 to +1.02 %
     - -0.97 to +1.15 % (ss_cold)
     - 1.85 %
   * - b: output change from 1.0 to 3.0 V at code 31
     - at most 0.2 % at ss_cold and ss_hot
     - extracted core, other blocks schematic
     -
     - 0.121 % (ss_cold)
     - 0.079 %
   * - c: settling of code 2 to 31 and back at speed 11, 1 % of the step
     - at most 500 ns
     - extracted core, other blocks schematic
     - 64.7 ns
     - 145.8 ns (ss_cold)
     - 354.2 ns
   * - c: settling to 1 % of the final value, both edges, speed 11
     - at most 500 ns
     - extracted core, other blocks schematic
     - 332.1 ns
     - 375.7 ns (ss_cold)
     - 124.3 ns
   * - c: conveyor boost (time to half the rising step, speed 00 over speed 11)
     - at least 2
     - extracted core, other blocks schematic
     - 3.25
     - 2.80 (ff_hot)
     - 0.80
   * - c: overshoot, larger of the two edges, speed 11
     - reported
     - extracted core, other blocks schematic
     - 0.32 %
     - 2.75 % (ff_hot)
     -
   * - c stretch: the same settling, speed 11
     - at most 200 ns
     - extracted core, other blocks schematic
     - 64.7 ns
     - 145.8 ns (ss_cold)
     - 54.2 ns
   * - d: supply current with EN low, less I(IREF)
     - at most 2 uA at ff_hot
     - extracted core, other blocks schematic
     -
     - 0.039 uA (ff_hot)
     - 1.961 uA
   * - e: EN rising to 1 % of code 31
     - at most 2000 ns
     - extracted core, other blocks schematic
     - 531 ns
     - 585 ns (ss_hot)
     - 1,415 ns
   * - f: supply current at code 31, less I(IREF)
     - at most 260 uA at tt
     - extracted core, other blocks schematic
     - 168.1 uA
     -
     - 91.9 uA
   * - g: model settling against the transistors, worst same-edge error
     - within 20 % at tt
     - model against the extracted core
     - 16.3 %
     -
     - 3.7 %
   * - INL over the 32 codes, endpoint fit, mean and 3 sigma of the model's mismatch samples (stretch)
     - at most 0.5 LSB at tt
     - model
     - 0.047 LSB
     -
     - 0.453 LSB
   * - drain-loop phase margin, codes 1 and 31, OUT at 1.0 and 3.0 V
     - at least 45 deg
     - extracted core, other blocks schematic
     - 62.7 deg
     - 61.0 deg (ss_cold)
     - 16.0 deg
   * - gate-loop phase margin, codes 1, 4 and 31, OUT at 1.0 and 3.0 V
     - at least 45 deg
     - extracted core, other blocks schematic
     - 76.5 deg
     - 75.8 deg (ss_cold)
     - 30.8 deg
   * - start-up: VDD ramped in 10 us, EN high, end of ramp to 1 % of code 31
     - at most 2000 ns
     - extracted core, other blocks schematic
     - 0 ns
     - 0 ns at every corner, I_OUT settles within the ramp
     - 2,000 ns
   * - own: VDD - VP in power-down, reference still biased
     - 1.0 to 1.6 V
     - extracted core, other blocks schematic
     - 1.28 V
     - 1.21 V to 1.34 V
     - 0.21 V
   * - own: opposite-side conveyor firings on the full step
     - none
     - extracted core, other blocks schematic
     - 0
     - 0 at every corner
     -
   * - own: wake with 30 mismatch seeds at ss_hot, every seed
     - at most 2000 ns
     - extracted core, other blocks schematic, 30 seeds
     -
     - 576 to 590 ns (ss_hot, 30 seeds)
     - 1,410 ns
   * - own: model against the transistors at ss_cold, ss_hot and ff_hot, worst same-edge error
     - within 20 %
     - model against the extracted core
     -
     - 342.2 % (ff_hot)
     - missed by 322.2 %
   * - own: change of I_OUT with inputs at 0.7 and 0.3 VDD, codes 1 and 31, VDD 2.7 and 3.6 V
     - at most 0.1 %
     - extracted core, other blocks schematic
     - 0 %
     - 0 % at every corner, below the bench's resolution of 1e-6 %
     - 0.1 %
   * - own: supply current less I(IREF), EN at 0.3 VDD
     - at most 2 uA at ff_hot
     - extracted core, other blocks schematic
     -
     - 0.48 uA (ff_hot)
     - 1.52 uA
   * - own: I_OUT against its static line, VDD ramped 2.7 to 3.6 V in 1 us and back, code 31, no capacitance at IREF
     - at most 5 %
     - extracted core, other blocks schematic
     - 1.78 %
     - 1.84 % (ss_hot)
     - 3.16 %
   * - core alone: drain-loop phase margin (core_loop)
     - at least 45 deg
     - extraction of the core alone
     - 66.7 deg
     - 63.0 deg (ss_cold)
     - 18.0 deg
   * - core area
     - reported
     - layout
     - 23,194 um2
     -
     -

The sink's configuration ended in SIGNOFF OPEN in that run: every locked row is met, its two planted circuit faults were caught, and the one row it misses, the model's own row at ss_hot and ff_hot, stands in ``signoff/pending``. The core's configuration ended in SIGNOFF PASS: zero errors in the kit's DRC deck, an LVS match in netgen, its row on the extraction (core_loop, 63.0 to 70.7 deg) and its planted fault. The three block configurations ended in SIGNOFF OPEN with only their not-drawn rows open (Block configurations). The codes bench at code 1, the loop bench and the levels bench took ngspice's transient fallback at ss_cold (Unmet and open items). The copy rows' spread is wider than in the make check at ce9c3c6 (code 4 at ss_cold -1.47 to +1.77 % there), with the same devices in the copy path and 30 fixed seeds. We put it down to the input stages' added devices changing each seed's draws, as new devices in the bias cell did before (Design failures, Conveyor, Copy figures moved with the device count), but that was not checked with more seeds. Start-up reads 0 ns because I_OUT is within 1 % of its final value when the 10 us ramp ends. That holds for a reference with no capacitance at IREF, and capacitance there makes start-up end later (Operating conditions). Before the reference capacitor went to VDD it took 124 to 160 ns after the ramp.

.. figure:: plots/step.png

   Step from code 2 to 31 and back at speed 11, at the four corners (step bench of the make check at b107908, extracted core).

.. figure:: plots/speeds.png

   The rising step at the four speed settings, tt (``signoff sim signoff/tausink.toml step --corner tt --at speed=0,1,2,3`` at commit 29f243f, extracted core; the step measurement refuses speed 00, which has no conveyor release, and the curve is drawn from its waveform). Speed 00 leaves the conveyor off, so the plain diode connection through R moves the gate.

.. figure:: plots/copy.png

   Copy error of the 30 mismatch seeds at codes 4 and 31, OUT at 1.0 V, at the four corners (copy bench of the make check at b107908, extracted core). The lines mark the specification's 3 %.

.. figure:: plots/iv.png

   I(OUT) against V(OUT) from 0 to 3.3 V at code 31, tt (``signoff sim signoff/tausink.toml iv --corner tt`` at commit 29f243f, extracted core). The output is held from 1.0 to 3.0 V by the specification.

.. figure:: plots/wake.png

   EN rising at code 31 after 5 us of power-down, at the four corners (wake bench of the make check at b107908, extracted core).

.. figure:: plots/codes.png

   Code error through the bench LED without mismatch, at the four corners (codes bench of the make check at b107908, extracted core).

.. figure:: plots/sink_core_layout.png

   The drawn core (make layout), 23,194 um2 (220.5 x 105.2 um). The mirror array sits in the middle with M20 at its centre and a ring of dummies, the output cascode units to its right, and the OTA with its compensation capacitor above it.

Settling is measured on the current into OUT (through the bench LED with 20 pF at the pin), from the 50 % point of the code4 pin edge until the current stays within 1 % of the step (18.56 uA) of its final value. The bench also prints the time to within 1 % of the final value, which is longer on the falling edge, where that band is only 1.28 uA (1 % of code 2).

Model
-----

The model bench runs in every ``make check`` at the four corners. It fits the model from block simulations of the same netlists (DAC bit currents, the mirror and the input cascode as tables, OTA offset, the capacitances of A, G and DIN, the conveyor's DC drive, its references' coupling, capacitance and recovery, and the lag of its mirrors), runs the model, and simulates the transistors' full-range step beside it. The step is measured on both with the step bench's own functions, edge by edge. Row g takes the worst of the four edges at tt, and the own row own_model_settle_corners the same at the other three corners. The figures below come from the model bench of the make check at commit b107908 (the core extracted, the other blocks schematics).

.. list-table::
   :header-rows: 1


Row g is met at tt with 16.3 %, set by the falling edge's tail to the final value, which the model takes 386 ns to cover against 332 ns on the transistors. At ss_cold every edge lies within 12.5 %. At ss_hot the model's falling edge is twice as slow as the transistors', and at ff_hot its rising edge misses the transistors' 2.75 % overshoot and its falling tail runs far longer, so the own row is missed there after eleven recorded attempts (Design failures, Model).

The static figures at tt from the same run:

.. list-table::
   :header-rows: 1

   * - Figure
     - Model
     - Transistors
   * - INL over the 32 codes, endpoint fit, without mismatch
     - 0.0069 LSB
     - 0.0069 LSB (codes bench, same run)
   * - INL with mismatch, mean and 3 sigma of the largest INL of 1000 model dies (fixed seed), the stretch row
     - 0.020 and 0.047 LSB
     -
   * - current at code 0
     - 0.495 uA
     - 0.493 uA
   * - copy error at code 4, nominal and sigma
     - +0.025 %, sigma 0.58 %
     - +0.026 % (nominal)
   * - copy error at code 31, nominal and sigma
     - +0.016 %, sigma 0.27 %
     - +0.022 % (nominal)
   * - output change from 1.0 to 3.0 V at code 31
     - 0.115 %
     - 0.115 %
   * - overshoot, larger of the two edges
     - 0.62 %
     - 0.32 %
   * - conveyor boost
     - 3.53
     - 3.25
   * - time for the step and the INL record, over the transistors' time for one step
     - 6.6 s against 105 s, 0.063
     -

The code-by-code INL of the model lies within 0.002 LSB of the transistors' at every corner, and the mismatch INL (mean + 3 sigma) is 0.044 to 0.052 LSB over the four corners (``make model-unseen`` at commit 93e6431).

Steps that the fit never saw, code 2 to 16 and 8 to 31 and back, were run on the transistors and the model at the four corners by ``make model-unseen`` at commit 93e6431 (outside CI, record in ``doc/model_unseen.rst``). The worst per-edge error is 16.7 and 5.4 % at tt, 9.2 and 53.0 % at ss_cold, 85.8 and 23.6 % at ss_hot and 201.5 and 9.5 % at ff_hot. The misses follow the full-range step's: the falling edge at the hot corners, and at ss_cold the 8 to 31 step's falling tail to its final value.

The model can be called without the sign-off environment, from the committed parameter files that ``make model-unseen`` and ``make model-files`` write (``python3 -m model current --corner tt --code 31 --vout 1.0``, ``python3 -m model step --corner ss_hot --from 2 --to 31``).

Planted faults
--------------

Each fault is a patch that signoff applies to a copy of the project and that must fail the row named.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Row it fails
   * - core_ties_left_out (layout)
     - the substrate-tie loop of the core steps by six rows
     - our LU.b measurement (make layout-rules)
   * - ccii_resistor_short (circuit)
     - the conveyor's series resistor drawn 2.4 um long instead of 24 um
     - c_ccii_fires
   * - dac_bit4_unit_short (circuit)
     - the last unit of the DAC's most significant bit left out of the schematic
     - function_tt

The DAC fault also moves the model. On a copy of commit f7da275 with the patch applied, ``signoff sim signoff/tausink.toml model codes --corner tt`` found 6.22 % at code 16 on the codes bench, against the 3 % of the function row. The model, fitted in the same run from the patched DAC's block simulations, gives a systematic INL of 0.503 LSB and a copy error of -3.21 % at code 31 and -6.23 % at code 16 (read from the parameter file that run wrote), against 0.0069 LSB and +0.016 % on the present circuits. The model bench itself then stops with no figure, because the transistors' full-range step ends at 1920.9 uA, outside 1 % of the step from code 31, and the step measurement refuses a step that does not reach its code. The circuit faults patch the schematics, and the DAC fault's patch was taken again against the schematic with the code input stages.

Block configurations
--------------------

The DAC, the conveyor and the bias cell each have a configuration of their own (``signoff/sink_dac.toml``, ``signoff/sink_ccii.toml`` and ``signoff/sink_bias.toml``) with one locked row on the block alone. Each bench takes what the block needs from its neighbour's schematic by a plain include: the DAC is biased by the bias cell on the bench's 3.2 uA, the conveyor takes VBO from the bias cell, and the VP buffer is loaded by the DAC's gates at code 31. None of the three is drawn yet, so signoff fails each row as not drawn although it is met on the schematic, the rows stand in ``signoff/pending``, and the configurations end in SIGNOFF OPEN. The figures below come from the make check at commit b107908 (schematics, four corners, no mismatch).

.. list-table::
   :header-rows: 1

   * - Row
     - Bench
     - Limit
     - tt
     - Worst corner
   * - dac_full_scale: I_A at code 31 against 31 x 3.2 uA, A from 0.45 to 1.55 V
     - dac_block
     - within 3 %
     - +0.025 %
     - -0.086 % (ss_hot), +0.046 % the other extreme
   * - own_dac_full_scale: the same against the copy budget's mean
     - dac_block
     - within 0.3 %
     - +0.025 %
     - -0.086 % (ss_hot), +0.046 % the other extreme
   * - ccii_drive: the smaller drive into G 0.3 V beyond the window edge, G from 0.65 to 1.55 V, speed 11
     - ccii_block
     - at least 300 uA
     - 582 uA
     - 357 uA (ss_hot, pull-up)
   * - bias_loop_phase_margin: the VP buffer's loop opened between VPO and VP (Tian probe)
     - bias_loop
     - at least 45 deg
     - 53.6 deg
     - 52.3 deg (ff_hot)

A swept from 0.45 to 1.55 V covers the 0.47 to 1.52 V that A spans on the full step at the four corners. The DAC's worst point is A at 1.55 V at ss_hot, where the unit cascodes come nearest to triode.

Block figures
-------------

These come from the block benches at the four corners (``signoff sim signoff/tausink.toml operating bias_op dac_op ccii_dc ccii_tran ota_ac mirror_op --schematic`` at commit ce9c3c6, schematics, no mismatch). That was before the input stages, the VPO pin and the reference capacitor on VDD, and the table was not run again on the present circuits. The block benches that the block configurations judge (dac_block, ccii_block, bias_loop) are under Block configurations, on the present circuits. Each bench holds its own cell with stand-ins for its neighbours, except operating, which runs the whole sink.

.. list-table::
   :header-rows: 1

   * - Block (bench)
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
     - 165 mV
     - 192 mV
     - 153 mV
     - 127 mV
   * - sink_bias (bias_op)
     - time for VP to settle after EN rises
     - 51 ns
     - 96 ns
     - 121 ns
     - 89 ns
   * - sink_dac (dac_op)
     - worst code error against code x 3.2 uA
     - +0.025 %
     - +0.046 %
     - -0.083 %
     - -0.056 %
   * - sink_dac (dac_op)
     - units above V_DSsat
     - 130 mV
     - 116 mV
     - 131 mV
     - 146 mV
   * - sink_dac (dac_op)
     - compliance of A
     - 2.14 V
     - 2.20 V
     - 2.03 V
     - 2.05 V
   * - sink_dac (dac_op)
     - DAC wake to 1 %
     - 181 ns
     - 185 ns
     - 249 ns
     - 324 ns
   * - sink_ccii (ccii_dc), G = 0.65 to 1.55 V
     - pull-up window edge (1 uA)
     - 248 to 282 mV
     - 255 to 305 mV
     - 299 to 341 mV
     - 241 to 271 mV
   * - sink_ccii (ccii_dc), same
     - pull-down window edge (1 uA)
     - -160 to -203 mV
     - -180 to -239 mV
     - -189 to -246 mV
     - -146 to -188 mV
   * - sink_ccii (ccii_dc), same
     - least pull-up current 0.3 V beyond the edge
     - 589 uA
     - 481 uA
     - 360 uA
     - 531 uA
   * - sink_ccii (ccii_dc), same
     - least pull-down current 0.3 V beyond the edge
     - 1071 uA
     - 725 uA
     - 532 uA
     - 759 uA
   * - sink_ccii (ccii_tran)
     - fire delay, pull-up and pull-down
     - 2.9 and 2.5 ns
     - 2.7 and 2.5 ns
     - 3.6 and 3.1 ns
     - 3.4 and 2.8 ns
   * - sink_ccii (ccii_tran)
     - release against the window edge, pull-up and pull-down
     - -2.4 and +17.6 ns
     - -4.2 and +16.4 ns
     - -4.6 and +20.4 ns
     - -2.0 and +21.5 ns
   * - OTA (ota_ac, core schematic)
     - DC gain
     - 56.9 dB
     - 57.1 dB
     - 52.5 dB
     - 55.4 dB
   * - OTA (ota_ac, core schematic)
     - slew rate into 3 pF
     - 5.31 V/us
     - 5.20 V/us
     - 5.18 V/us
     - 5.42 V/us
   * - whole sink (operating)
     - M20 at code 31 above V_DSsat, OUT at 1.0 V
     - 165 mV
     - 192 mV
     - 153 mV
     - 128 mV
   * - whole sink (operating)
     - OTA output-side device above V_DSsat, code 31
     - 371 mV
     - 231 mV
     - 127 mV
     - 405 mV
   * - whole sink (operating)
     - M23 above V_DSsat, code 31, OUT at 1.0 V
     - 330 mV
     - 350 mV
     - 237 mV
     - 280 mV

The pull-up lets go a few ns before A - G comes back through its window edge (negative release in ccii_tran), which we have not explained. The mirror_op bench, which holds the core with a fixed stand-in for VCN, is not listed, because its stand-in predates the present VCN string.

Abnormal cases
--------------

The runs in this section were made on the circuits of commit ce9c3c6, before the input stages and the reference capacitor on VDD, and were not made again on the present circuits.

Code 1
~~~~~~

No row holds code 1, but its settling is slow and recorded here. At code 1 the DAC gives 3.2 uA, and R x 3.2 uA (0.16 V) stays inside the conveyor's window, so the conveyor never fires and the DAC current alone charges the mirror gate through R. The lowcode bench (``signoff sim signoff/tausink.toml lowcode open_led`` at the four corners, commit ce9c3c6, extracted core) gives:

.. list-table::
   :header-rows: 1

   * - Case
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - EN rising at code 1 to 1 % of 64 uA
     - 2.56 us
     - 2.94 us
     - 2.54 us
     - 1.99 us
   * - code 0 to 1, to 1 % of 64 uA
     - 1.08 us
     - 1.00 us
     - 1.30 us
     - 1.32 us

On the wake the conveyor's pull-up reference (gbuf, up_ref) settles last, 2.6 to 3.6 us after EN, and its coupling capacitor draws current out of G while it does (Design failures, Slow code-1 tail).

Open LED
~~~~~~~~

With the LED away from the pin for 1 us at code 31 (open_led bench, ``signoff sim signoff/tausink.toml lowcode open_led`` at the four corners, commit ce9c3c6, extracted core), OUT and DOUT fall to 0 V and the OTA drives CG to the top of its range. When the LED returns, its own capacitance shares its charge with the pin, the DOUT step couples into G through the M21 array, and the LED current overshoots before the pull-down catches it:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - overshoot, in % of the code-31 current, from 10 ns after reconnection
     - 99 %
     - 108 %
     - 85 %
     - 89 %
   * - undershoot
     - 25 %
     - 32 %
     - 16 %
     - 15 %
   * - back within 1 % of the final value
     - 173 ns
     - 126 ns
     - 215 ns
     - 233 ns
   * - CG at work, while open, highest after reconnection
     - 1.35, 1.91, 3.01 V
     - 1.44, 1.83, 3.01 V
     - 1.44, 1.79, 2.70 V
     - 1.26, 1.89, 2.85 V
   * - G kicked up on reconnection
     - 181 mV
     - 177 mV
     - 195 mV
     - 192 mV

The kick takes CG to the supply at 2.7 V (the ss corners). Limits on CG in the core were tried and none was kept, because the kick arrives through M23 within 1 ns and the one clamp that holds CG off the rail costs the drain loop half its gain at ss_hot (Design failures, CG at the rail when an open LED reconnects). This stays in the pending list.

Unmet and open items
--------------------

Every locked row of the sink is met, row g included. The items below stay in ``signoff/pending``:

- The three blocks that are not drawn yet (the DAC, the conveyor and the bias cell) fail their rows as not drawn, although each is met on its schematic (Block configurations). Their configurations end in SIGNOFF OPEN until the blocks are drawn.
- The model's own row at the other corners (own_model_settle_corners) is met at ss_cold and missed at ss_hot and ff_hot after eleven recorded attempts (Model, and Design failures, Model). Row g holds at tt only, as the specification asks.
- On the falling edge A still collapses onto DIN, because the input cascode is in triode at low codes. Settling to 1 % of the final value meets 500 ns, but the cause stays after three recorded attempts, one of them a catch from G to A (Design failures, Conveyor).
- The pull-up lets go with A well above G, after three recorded attempts. The overshoot it leaves is reported in row c.
- signoff's schematic reader refuses a cell that calls the kit's NWell junction ddnwpsub, although every run loads the kit's diode library, so the junction of the pull-up sense device's well on A is a diode card of our own with the kit's figures (45 to 50 fF at 0.6 V, 0.49 nA at 125 C), held to the kit's device by a test. The card is also kept because the kit's junction stopped cold operating points.
- CG reaches the supply when an open LED reconnects (see Abnormal cases), after three kinds of limit were tried.
- Operating points: with the input stages in, code 1 at ss_cold in the codes bench, some analyses of the loop bench and one of the levels bench at ss_cold reach their operating point only through ngspice's transient fallback again, and then converge with their rows met. Earlier the same fallback was traced to the order in which ngspice factors the matrix in the conveyor's pull-down loop rather than to a node without a level, and a keeper size removed it. Swapping any one of the three changed cells back did not remove it this time, so it stays open (Design failures, Bias cell, Operating points through the transient fallback with the input stages). signoff notes every bench that takes the fallback.
