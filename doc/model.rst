Behavioural model
=================

The Python model in ``model/`` describes the sink with a handful of equations and tables that the model bench fits from block simulations at the corner being run. It gives the static transfer at every code with its mismatch spread, and the full-range step of the gate loop. The bench then simulates the same step on the transistors and compares the two settling times, which is row g of the specification. The INL record over the 32 codes comes from the model alone.

Static transfer
---------------

The DAC drives node A, and at rest A sits at G, the mirror gate. We write the output as

.. code-block:: text

   I_A   = sum over the set bits k of I_k(V_A)  +  I_leak(V_A)
   V_G   = the gate voltage at which M20 carries I_A
   I_OUT = K(V_G) I_A  -  g_ds21(V_G) (V_DIN - V_DOUT)(V_G, V_OUT)  +  g_out(V_G) (V_OUT - 1.0 V)

K is the ratio of M21 to M20 with DOUT held at DIN, g_ds21 the output conductance of the M21 array, and V_DIN - V_DOUT the drain-regulation OTA's offset, which moves a little with V_OUT through the OTA's finite gain. The offset route alone gives only 0.0002 % from 1.0 to 3.0 V at code 31. The rest of the output change is current from OUT that passes the mirror by, into the body of the output cascode, and g_out carries it. The copy error at a code is I_OUT / (code x 64 uA) - 1.

Mismatch
~~~~~~~~

The spread comes from the kit's hv MOS mismatch parameters in its ngspice model library (``sg13g2_moshv_mismatch.lib``, the ``delvto`` and ``factuo`` figures that the device models divide by sqrt(W L)): A_VT of 7 mV um and A_beta of 0.5 % um for the hv NMOS, and 4.5 mV um and 0.4 % um for the hv PMOS. The bench reads them from the kit at run time. The gate areas are read from the netlist that the bench simulates, and gm/I comes from the simulation. Nothing is fitted from mismatch samples.

.. list-table::
   :header-rows: 1

   * - Part
     - Area
     - Spread in the model
   * - DAC unit (MU0 to MU30)
     - one unit
     - sqrt((gm/I A_VT)^2 + A_beta^2) / sqrt(area), each unit drawn on its own
   * - reference cell (MR1 to MR4)
     - the four devices
     - the same, shared by every unit as a gain error
   * - mirror ratio
     - M20 against the 20 units of M21
     - a V_T part weighted by the gm/I of M20 at the code, and a beta part
   * - OTA offset
     - pair and load of the OTA
     - sqrt(2) (sigma_VT,pair, gm_load/gm_pair sigma_VT,load, beta parts / (gm/I)_pair), seen through g_ds21

The OTA's gm/I is taken from the core's schematic, because the extraction renumbers its devices. Everything else is simulated on the extracted core. The INL figure with mismatch draws 1000 dies with a fixed seed and gives the mean plus three sigma of the largest INL magnitude of each die.

Gate loop
---------

The step is integrated on three nodes, A, G and DIN:

.. code-block:: text

   (C_A + C_F) dV_A/dt - C_F dV_G/dt = I_DAC(t, V_A) - I_MC(V_A - v_n, V_DIN - v_n) - (V_A - V_G)/R - I_SA
   (C_G + C_F) dV_G/dt - C_F dV_A/dt = (V_A - V_G)/R + I_CC
   C_DIN dV_DIN/dt                   = I_MC(V_A - v_n, V_DIN - v_n) - I_20(V_G, V_DIN)

I_MC is the input cascode's current from A into DIN, and I_20 M20's current, both tabled on the core. DIN is a node of its own because on the falling edge A collapses onto it, and A then rises only as fast as DIN recovers. The cascode's gate VCN is a weak bias line, which A and DIN drag through the cascode's capacitances, so the cascode current is read at the gate's deviation v_n:

.. code-block:: text

   dv_n/dt = k_A dV_A/dt + k_DIN dV_DIN/dt - v_n / tau_n

The conveyor's drive I_CC into G and the current I_SA that its sense devices take from A come from its DC sweep against V_G and V_A - V_G. They are read on each side at V_A - V_G - u, where u is how far that side's window reference has left its DC place. The sense device's gate capacitance drags the reference with A, and the coupling capacitor drags it with G:

.. code-block:: text

   du/dt = c_A dV_A/dt - (1 - c_G) dV_G/dt - u / tau_ref

The drive follows its table value through a first-order lag, with the fire delay as time constant while it grows and the release delay while it falls. The output follows K I_20 plus the static terms through one more lag, the drain loop's. Each capacitance and conductance is tabled against V_G at the rest points of codes 2, 8 and 31. The model's step is written in the step bench's format and measured by the step bench's own function, so that both settling times have exactly the same definition.

Where the parameters come from
------------------------------

Every deck includes the corner's header and the netlists that signoff hands the bench: sink_core as extracted from its layout, sink_bias, sink_dac and sink_ccii as schematics.

.. list-table::
   :header-rows: 1

   * - Deck
     - Circuit
     - Parameters
   * - dac
     - bias cell and DAC, A held by a source and swept, one bit at a time
     - I_k(V_A), I_leak(V_A), the reference current, gm/I of a unit and of the reference cell
   * - mirror
     - bias cell and the core with A at G: one with its drain loop closed, one with DOUT held at DIN +/- 20 mV, and the core's schematic for the OTA
     - I_20(V_G), K, g_ds21, V_DIN - V_DOUT at 1.0 and 3.0 V, g_out, gm/I of the OTA pair and load
   * - cascode
     - bias cell and the core with A, DIN and G held
     - I_MC(V_A, V_DIN), I_20(V_G, V_DIN)
   * - cascode_gate
     - the same with A, then DIN, stepped
     - k_A, k_DIN, tau_n
   * - loop
     - the whole sink at codes 2, 8 and 31 with the bench LED and 20 pF, unit AC currents into A, G and DIN
     - R and g_m20 at 10 kHz, C_F, C_A and C_G at 40 MHz, C_DIN at 1 MHz, the output lag
   * - conveyor_dc
     - bias cell and two conveyors on the same A and G, at speed 11 and 00
     - I_CC and I_SA against V_G and V_A - V_G
   * - conveyor_tran
     - the same with A stepped 0.45 V above and 0.35 V below G, then G stepped
     - c_A, c_G, tau_ref, the fire and release delays
   * - static
     - the whole sink at every code, OUT at 1.0 V, and code 31 at 3.0 V
     - the transistors' figures beside the model's
   * - step
     - the step bench's own circuit (``benches/step.spice``)
     - the transistors' settling time

C_DIN is read at 1 MHz, where the falling-edge tail lives. At that frequency the cascode gate's deviation shows in the DIN admittance as a negative capacitance of g_MC k_DIN tau_n / (1 + (w tau_n)^2). The model carries v_n on its own, so that share is taken out before C_DIN is read. The share is one pole's worth, and at ff_hot it leaves C_DIN negative at code 31, so C_DIN is never taken below what the node shows at 40 MHz, where the slow nodes have dropped out. The steps of the conveyor are the sizes that the full-range step produces (A - G peaks near 0.5 V on the rising edge and -0.4 V on the falling edge). The fire delays depend on the overdrive, so they are only right at about that size.

The fit writes ``model_parameters.json`` into the run folder, and the model reads it back from there. A missing file, text that is not JSON, a missing or non-numeric entry, a table whose axis does not rise, or rows of the wrong length are refused with the name of the entry.

What the model leaves out
-------------------------

The DAC switches are taken as ramps over the code pins' 2 ns edges, without their charge injection. The conveyor's drive depends on the overdrive's history only through u and the lag, so steps of other sizes, codes far from the full range, and the conveyor's speed 01 and 10 are not covered. The output lag is first order, and the current into the pad's capacitance is left out. The static model takes the conveyor's rest current out of A as zero, and the mismatch leaves out the cascodes, the switches and the conveyor. The model is fitted and checked at one corner at a time and does not extrapolate in supply or temperature. Its settling agrees with the transistors at tt and ss_cold but not at the hot corners (see below), where the falling-edge tail depends on C_DIN and on the cascode gate more than the fit can follow.

Results
-------

The figures below come from the model bench of the whole ``make check`` at commit ce9c3c6 (tt). In that run sink_core is the extraction of its layout (capacitance only), and the other three cells are schematics. The model figures are the model's, fitted in the same run, and the transistor figures come from the same run on the same netlists.

.. list-table::
   :header-rows: 1

   * - Figure
     - Model
     - Transistors
   * - settling of code 2 to 31 and back, 1 % of the step, slower edge
     - 66.3 ns (rising)
     - 63.0 ns (falling)
   * - row g: ``|model - transistors| / transistors``
     - 5.3 % (at most 20 %, met)
     -
   * - rising edge, falling edge
     - 66.3 ns, 42.7 ns
     - 36.4 ns, 63.0 ns
   * - settling to 1 % of the final value
     - 150 ns
     - 330 ns
   * - overshoot
     - 0.41 %
     - 0.32 %
   * - conveyor boost (half the rising step, speed 00 over speed 11)
     - 3.57
     - 3.56
   * - INL, endpoint fit over the 32 codes, OUT at 1.0 V, no mismatch
     - 0.0006 LSB
     - 0.0069 LSB
   * - INL with mismatch, mean + 3 sigma of the worst code, 1000 dies
     - 0.046 LSB
     -
   * - copy error at code 4, OUT at 1.0 V
     - +0.024 %, sigma 0.58 %
     - +0.026 %
   * - copy error at code 31, OUT at 1.0 V
     - +0.019 %, sigma 0.27 %
     - +0.022 %
   * - output change from 1.0 to 3.0 V at code 31
     - 0.115 %
     - 0.115 %
   * - time of the model's step and INL record, against the transistors' step bench
     - 3.5 s
     - 97 s (ratio 0.036)

The INL row of the specification (stretch, at most 0.5 LSB) is the systematic figure, so it holds no mismatch. With mismatch the model's three sigma is 1.75 % at code 4 and 0.80 % at code 31, against -1.39 to +1.64 % and -0.71 to +0.83 % from the 30 seeds on the transistors in the same make check. The transistors' time is the step bench's whole run, which holds the speed 00 transient as well, and both times were taken while other simulations shared the machine. The model does not hold the falling edge's tail to the final value (142 against 328 ns): on the transistors that tail is set by A collapsing onto DIN with the input cascode in triode at code 2, and the model's DIN node recovers faster.

The fitted loop at the three rest points, from the same run:

.. list-table::
   :header-rows: 1

   * - Code
     - V_G
     - R
     - C_F
     - C_A
     - C_G
     - C_DIN
     - g_m20
   * - 2
     - 0.671 V
     - 50.0 kOhm
     - 0.39 pF
     - 0.22 pF
     - 9.9 pF
     - 1.74 pF
     - 81 uS
   * - 8
     - 0.813 V
     - 50.0 kOhm
     - 0.39 pF
     - 0.25 pF
     - 10.9 pF
     - 1.44 pF
     - 196 uS
   * - 31
     - 1.047 V
     - 50.0 kOhm
     - 0.39 pF
     - 0.33 pF
     - 11.6 pF
     - 0.77 pF
     - 439 uS

The conveyor's window references move by 0.136 (pull-up) and 0.087 (pull-down) of a step of A and recover over 0.63 and 0.68 us, so its drive right after firing is only about half of its DC drive. The cascode gate moves by 0.10 of a step of A and 0.36 of a step of DIN and recovers over 19 ns.

Other corners
~~~~~~~~~~~~~

The same bench ran at the other three corners with ``signoff sim signoff/tausink.toml model --corner ss_cold,ss_hot,ff_hot -j 2 --out build/model_corners`` at commit ce9c3c6, with sink_core extracted and the other cells as schematics. Row g holds at tt only, so these figures gate nothing. The command exits 1 all the same, because it judges row g at the corners that it is asked for.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ss_hot
     - ff_hot
   * - settling, model against transistors (slower edge of each)
     - 110.6 against 144.0 ns (23.2 %)
     - 757 against 58.3 ns (1197 %)
     - 657 against 108.9 ns (504 %)
   * - rising edge, model against transistors
     - 69.1 against 47.2 ns
     - 47.6 against 57.5 ns
     - 85.2 against 108.9 ns
   * - falling edge, model against transistors
     - 110.6 against 144.0 ns
     - 757 against 58.3 ns
     - 657 against 52.2 ns
   * - overshoot
     - 0.61 against 0.45 %
     - 2.74 against 0.65 %
     - 2.55 against 2.77 %
   * - INL, no mismatch
     - 0.0002 against 0.0030 LSB
     - 0.0013 against 0.0122 LSB
     - 0.0017 against 0.0189 LSB
   * - INL with mismatch, mean + 3 sigma
     - 0.049 LSB
     - 0.039 LSB
     - 0.040 LSB
   * - copy error at code 4 (model sigma)
     - +0.044 against +0.044 % (0.63 %)
     - -0.082 against -0.113 % (0.47 %)
     - -0.051 against -0.030 % (0.50 %)
   * - copy error at code 31 (model sigma)
     - +0.042 against +0.044 % (0.30 %)
     - -0.093 against -0.095 % (0.21 %)
     - -0.068 against -0.073 % (0.23 %)
   * - output change from 1.0 to 3.0 V at code 31
     - 0.121 against 0.121 %
     - 0.080 against 0.080 %
     - 0.097 against 0.097 %

The static figures hold at every corner. The step does not hold when hot: since the VCN string was changed to keep M20 out of triode when hot, the input cascode sits deeper in triode at low codes there, and the model's falling edge then takes 657 to 757 ns against 52 to 58 ns on the transistors (Design failures, Model, Falling edge at the hot corners). At the commit before that change (044b0d8) the same bench missed by 43 and 79 % at ss_hot and ff_hot, on the rising edge.

Running it
----------

The bench runs as one command of the sink's configuration (``signoff sim signoff/tausink.toml model --corner tt``), and ``python3 benches/model.py --refit`` with the same SIGNOFF variables fits and runs the model again on the outputs already in the run folder. ``--only DECK`` simulates named decks again first. The bench exits non-zero when a simulation fails, prints an error line, writes no output, or when a fit or the parameter file is refused.
