Behavioural model
=================

The Python model in ``model/`` describes the sink with a handful of equations and tables that the model bench fits from block simulations at the corner being run. It gives the static transfer at every code with its mismatch spread, and a code step of the gate loop. The bench then simulates the full-range step on the transistors and compares the two edge by edge, which is row g of the specification at tt and our own row at the other three corners. The INL record over the 32 codes comes from the model, beside the codes bench's 32 codes at the same corner.

Static transfer
---------------

The DAC drives node A, and at rest A sits at G, the mirror gate. We write the output as

.. code-block:: text

   I_A   = sum over the set bits k of I_k(V_A)  +  I_leak(V_A)  +  I_CC,rest(V_A)
   V_G   = the gate voltage at which M20 carries I_A
   I_OUT = K(V_G) I_A  -  g_ds21(V_G) (V_DIN - V_DOUT)(V_G, V_OUT)  +  g_out(V_G) (V_OUT - 1.0 V)

K is the ratio of M21 to M20 with DOUT held at DIN, g_ds21 the output conductance of the M21 array, and V_DIN - V_DOUT the drain-regulation OTA's offset, which moves a little with V_OUT through the OTA's finite gain. The rest of the output change is current from OUT that passes the mirror by, into the body of the output cascode, and g_out carries it. I_CC,rest is the conveyor's own current into A and G at rest, measured with the two joined. It is a few tens of nA, negligible at code 1 and up, but at code 0 the DAC gives only pA and this current alone sets G, so the output at code 0 (0.49 uA at tt) comes out of the same equations as every other code. V_G is found by bisection in M20's table, which reaches down to 0.05 V for that reason. The copy error at a code is I_OUT / (code x 64 uA) - 1.

Mismatch
~~~~~~~~

The spread comes from the kit's hv MOS mismatch parameters in its ngspice model library (``sg13g2_moshv_mismatch.lib``, the ``delvto`` and ``factuo`` figures that the device models divide by sqrt(W L)): A_VT of 7 mV um and A_beta of 0.5 % um for the hv NMOS, and 4.5 mV um and 0.4 % um for the hv PMOS. The bench reads them from the kit at run time, and the gate areas from the netlist that it simulates. Nothing is fitted from mismatch samples.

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

The gm/I of the DAC unit, the reference cell and the OTA devices come from operating points of named devices, which the bench reads on the schematics, because an extraction renumbers its devices. The INL figure ``model.inl_lsb`` draws 1000 dies with a fixed seed, takes the largest INL magnitude of each over the 32 codes (endpoint fit, each code at the output voltage that the codes bench found for it through the bench LED), and gives the mean plus three sigma. The systematic INL without mismatch is printed beside it as ``inl_systematic_lsb``, with the codes bench's own INL and the largest difference between the two, code by code.

Gate loop
---------

The step is integrated on three nodes, A, G and DIN:

.. code-block:: text

   (C_A + C_F) dV_A/dt - C_F dV_G/dt = I_DAC(t, V_A) - I_MC(V_A - s v_n, V_DIN - s v_n) - (V_A - V_G)/R - I_SA - I_RA
   (C_G + C_F) dV_G/dt - C_F dV_A/dt = (V_A - V_G)/R + I_CC + I_CC,rest - I_RG
   C_DIN dV_DIN/dt                   = I_MC(V_A - s v_n, V_DIN - s v_n) - I_20(V_G, V_DIN)

I_MC is the input cascode's current from A into DIN and I_20 M20's current, both tabled on the core against both of their node voltages. DIN is a node of its own because on the falling edge A collapses onto it with the cascode in triode, and A then rises only as fast as DIN recovers. That is a large-signal event: the cascode's current against A and DIN comes from its table at every step, and C_DIN is only the node's own capacitance. The cascode's gate VCN is a weak bias line, which A and DIN drag through the cascode's capacitances, so the cascode current is read at the gate's deviation v_n. Moving A and DIN down together in the table moves the cascode's body against its source as well, which a move of its gate does not, so v_n is scaled by s = g_m / (g_m + g_mb), 0.83 to 0.84 at the four corners:

.. code-block:: text

   dv_n/dt = k_A(V_A - V_DIN) dV_A/dt + k_DIN dV_DIN/dt - v_n / tau_n

k_A follows the cascode's V_DS rather than the code. Where the cascode is in triode (A - DIN of 38 mV at code 2 and tt) its drain capacitance is large and k_A is 0.15, and in saturation (0.52 V at code 31) it is 0.08. On the rising edge A leaves triode within a few ns, and reading k_A against V_G instead had VCN 15 mV too high for the first 15 ns, with 10 uA too much cascode current (the model's VCN equation replayed along a transistor step at tt with VCN saved, extracted core).

The conveyor's drive I_CC into G and the current I_SA that its sense devices take from A come from its DC sweep against V_G and V_A - V_G. They are read on each side at V_A - V_G - u, where u is how far that side's window reference has left its DC place. The reference sits on a capacitive divider between A (the sense device's gate capacitance) and G (the coupling capacitor), and the sense device's share grows as it turns on: for the pull-up at tt it is 0.11 inside the window and 0.20 at 0.45 V beyond it (model bench at tt at f8019d8, extracted core). The shares c_A and c_G are therefore read at the sense device's own state, x = V_A - V_G - u, and the reference's DC place moves with G by its slope s_ref (0.97 for the pull-up at tt):

.. code-block:: text

   du/dt = c_A(x) dV_A/dt - (s_ref - c_G(x)) dV_G/dt - u / tau_ref

C_A and C_G are read at 40 MHz, where each reference simply rides on its divider. As a reference recovers toward its DC place, it also moves the charge on its capacitances to A and G, and that current is not in C_A and C_G. With C_ref the reference's own capacitance with A and G held, each side adds

.. code-block:: text

   I_RA = c_A(x) C_ref(x) u / tau_ref,   I_RG = c_G(x) C_ref(x) u / tau_ref

This matters in the falling edge's tail at code 2, where the DAC gives only 6.4 uA. After the falling edge the pull-up's reference sits a few mV above its DC place and recovers over several hundred ns, and its 1.2 pF coupling capacitor to G takes about 9 nA out of G while it does, the pull-down's about 1 nA more. On the transistors G therefore undershoots its final value by about 0.14 mV and comes back at the references' pace (a step deck at tt with both references saved, extracted core, 0.8 us after the falling code edge). Without these currents the model's G decayed straight onto its final value, and its tail to 1 % of the final value took 438 ns against 332 ns (model bench at tt at f7da275, extracted core).

The sense device has its source on A, so I_SA follows its table value at once. The drive reaches the output segments through two mirrors, whose time constant C / g_m grows as their current falls. The drive follows its table value through a first-order lag, and the lag's time constant is read at the drive's present current: in the same run it is 3.9 ns at 5 uA, 1.0 ns at 80 uA and 0.3 ns at 1 mA for the pull-up. Replayed along the transistors' own full-range step at tt (a step deck with the up reference and the sense current saved, extracted core), u from these shares stays within 3 mV of the shift that the sense device's own current calls for over the first 50 ns of the rising edge. With constant shares it fell 15 mV short by 40 ns. The output follows K I_20 plus the static terms through one more first-order lag, the drain loop's. Each capacitance, conductance and coupling of the loop is tabled against V_G at the rest points of codes 2, 8 and 31.

Step measurement
~~~~~~~~~~~~~~~~

The model's step is written in the step bench's format and measured by the step bench's own functions (``measure.edge_figures`` and ``measure.settle_time``), so that both sides have exactly the same definition. Each edge gives two times: settling to 1 % of the step, and settling to 1 % of the final value. ``model.settle_error_pct`` is the worst of four errors, each abs(model - transistors) / transistors on the same edge: the rising edge, the falling edge, and each edge to 1 % of its final value. The measurement fails when the output does not rise by the driven step within 20 %, or does not come back to where it started.

Where the parameters come from
------------------------------

The block decks are plain ngspice decks in ``benches/model/``. The bench puts the corner's header and the netlists that signoff hands it after each deck's title line, so the corner reaches a deck as its parameters (vdd, temperature and the kit's corner). The transistors' step is the step bench's own circuit (``benches/step.spice``) and the 32 codes are the codes bench's own deck (``benches/codes.sp``). ``TAUSINK_MODEL_JOBS`` sets how many decks run at once (2 unless set).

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
     - I_MC(V_A, V_DIN) on a 10 mV grid, I_20(V_G, V_DIN)
   * - cascode_gate
     - the same with the core's VCN 10 mV either side of the bias cell's, A at 1.5 V
     - s
   * - loop
     - the whole sink at codes 2, 8 and 31 with the bench LED and 20 pF, unit AC currents into A, G and DIN, VCN observed
     - R and g_m20 at 10 kHz, C_F, C_A, C_G and C_DIN at 40 MHz, k_A, k_DIN and tau_n, the output lag
   * - conveyor_dc
     - bias cell and two conveyors on the same A and G, at speed 11 and 00, and a third with A and G joined
     - I_CC and I_SA against V_G and V_A - V_G, I_CC,rest
   * - conveyor_tran
     - the same two with A stepped 0.45 V above and 0.35 V below G
     - tau_ref
   * - conveyor_ac
     - the same two at G = 1.0 V and A from 0.6 V below to 0.6 V above it, with a unit AC voltage at 20 MHz on A and then on G, and the references at G = 0.95 and 1.05 V
     - c_A(x) and c_G(x) on each side, s_ref, the drive's lag against its current, and C_ref(x) from a unit AC current into each reference with A and G held
   * - static
     - the whole sink at codes 4 and 31, OUT at 1.0 V, and code 31 at 3.0 V
     - the transistors' copy errors and output change
   * - codes (the codes bench's deck)
     - the whole sink at every code through the bench LED
     - the transistors' 32 codes and their output voltages
   * - step (the step bench's circuit)
     - code 2 to 31 and back
     - the transistors' settling

VCN's response to A and to DIN comes from the loop deck at each code's own rest point: with the three-port admittance Y of A, G and DIN, VCN against V_A with G and DIN held is sum_j Z_VCN,j Y_j,A, and a high-pass k j w tau / (1 + j w tau) is fitted to it (tau from the phase, k from the magnitude, medians over the points between 9 and 80 degrees). The cascode's g_m at that point is s times -(dI_MC/dV_A + dI_MC/dV_DIN) from its own table. The real part of Y_DD would hold the cascode's g_ds as well, which in triode is most of it (796 uS against a g_m of 54 uS at code 2 and ss_hot, in the run of ``make model-unseen`` below). The cascode gate's share, g_m k tau / (1 + (w tau)^2), is then taken out of C_A and C_DIN. With the right g_m, C_DIN at tt and code 2 reads 0.57 pF at 1 MHz and 1.19 pF at 40 MHz, and it stays within 10 % of the latter from 10 to 80 MHz. The single pole fits VCN's response worst at the low end, so we read C_DIN at 40 MHz.

The bench writes ``parameters_CORNER.json`` into its run folder, with a ``generated_by`` entry that names the command, the commit (and whether the working tree differed from it), the corner and which cells were extractions. The model reads the file back from there before it runs. A missing file, text that is not JSON, a missing or non-numeric entry, a table whose axis does not rise, or rows of the wrong length are refused with the name of the entry.

Using the model
---------------

The four corners' parameter files are committed as ``model/parameters_tt.json`` and so on. They are generated files: ``make model-unseen`` writes them under ``build/`` and ``make model-files`` copies them into ``model/`` (with ``doc/model_unseen.rst``), so that a build never rewrites a committed file. The command line gives the output current and a step, with units:

.. code-block:: text

   $ python3 -m model current --corner tt --code 31 --vout 1.0
   $ python3 -m model step --corner ss_hot --from 2 --to 31 --out step.txt

``current`` prints I_OUT in uA and the copy error, and ``step`` prints the four settling times of code FROM to TO and back in ns, and writes the waveform in the step bench's format with ``--out``. ``--parameters FILE`` takes another parameter file. An unknown corner, a code outside 0 to 31, V_OUT outside 1.0 to 3.0 V, a step that does not go up first, a missing or garbled parameter file, or one that does not say how it was made, gives a one-line error and exit 1. From Python, ``model.load_corner("tt")``, ``model.output_current_a(p, code, vout_v)`` and ``model.step(p, code_from, code_to)`` do the same.

What the model leaves out
-------------------------

The DAC switches are taken as ramps over the code pins' 2 ns edges, without their charge injection (the DAC gives 152 uA for about 2 ns on the rising code edge at tt, against 99 uA at rest). The conveyor's reference shares, their capacitance and the drive's lag are read at G = 1.0 V only, and the lag is a single pole taken from the drive's phase at 20 MHz, at DC operating points. The speeds 01 and 10 are not covered. k_A, k_DIN and tau_n come from a single pole, which VCN follows only roughly above 20 MHz. The output lag is first order, and the current into the pad's capacitance is left out. Each reference recovers with the single time constant of the conveyor_tran deck, where A steps and G is held. After the full-range falling edge the transistors' pull-down reference comes back much sooner than that (3 mV above its DC place 0.8 us after the falling code edge in the step deck named above, against 32 mV in the model fitted at tt at 5db5f7a), so the model's pull-down sense device still puts about 12 nA into A there. The mismatch leaves out the cascodes, the switches and the conveyor. The model is fitted and checked at one corner at a time and does not extrapolate in supply or temperature.

Results
-------

The step figures below come from the model bench (``signoff sim signoff/tausink.toml model --corner CORNER -j 2``) at commit 5db5f7a, run once at each of the four corners. In every run sink_core is the extraction of its layout (capacitance only) and the other three cells are schematics. The model figures are the model's, fitted in the same run, and the transistor figures come from the same run on the same netlists. ``make model-unseen`` has not been run on this model, so the committed parameter files and the record of the unseen steps still belong to the model before it. The model reads its own format only and refuses a parameter file of an earlier model.

.. list-table:: Code 2 to 31 and back, model against transistors (ns), and the error of each edge
   :header-rows: 1

   * - Edge
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - rise, 1 % of the step
     - 37.3 / 38.6 (3.5 %)
     - 55.4 / 49.5 (11.9 %)
     - 66.4 / 60.3 (10.1 %)
     - 43.7 / 110.7 (60.6 %)
   * - fall, 1 % of the step
     - 66.0 / 64.7 (2.0 %)
     - 138.2 / 145.8 (5.2 %)
     - 126.5 / 61.1 (107 %)
     - 59.8 / 54.3 (10.2 %)
   * - rise, 1 % of the final value
     - 36.9 / 38.1 (3.1 %)
     - 54.6 / 48.6 (12.5 %)
     - 65.6 / 59.8 (9.8 %)
     - 43.3 / 108.6 (60.2 %)
   * - fall, 1 % of the final value
     - 386 / 332 (16.3 %)
     - 369 / 376 (1.8 %)
     - 306 / 123 (148 %)
     - 933 / 211 (342 %)
   * - ``settle_error_pct``, at most 20 %
     - 16.3 % (row g, met)
     - 12.5 % (own row, met)
     - 148 % (own row, missed)
     - 342 % (own row, missed)

The model holds the transistors on every edge at tt and ss_cold. At tt the falling edge's tail to 1 % of its final value took 438 ns in the model before the references' recovery currents were added (31.9 %, the same bench at f7da275). On the transistors G undershoots its final value by 0.14 mV in that tail and comes back at the references' pace, and the model now undershoots too, though by only 0.02 mV (Design failures, Model, Row g and the own row at the other corners). At ss_hot the model's falling edge is twice as slow as the transistors', and at ff_hot its rising edge is faster, without the transistors' 2.75 % overshoot (0.43 % in the model), and its falling tail far longer. The overshoot is 0.62 against 0.32 % at tt, and the conveyor boost 3.53 against 3.25.

On the steps that the fit never saw (``doc/model_unseen.rst``, ``make model-unseen`` at f8019d8, the model before the recovery currents), the worst per-edge error of code 2 to 16 is 15.6 % at tt, 7.9 % at ss_cold, 88 % at ss_hot and 210 % at ff_hot, and of code 8 to 31 it is 12.4 %, 53 %, 22 % and 9.8 %. At tt the present model gives 16.7 % for code 2 to 16 and 5.4 % for code 8 to 31 (``benches/model.py --unseen`` on the run at 5db5f7a), against 17.1 and 6.0 % for the model before it on the same transistor steps. The earlier model, with constant shares and fixed delays, gave 12.0, 7.4, 86 and 242 % for code 2 to 16 and 139, 81, 34 and 118 % for code 8 to 31 (``make model-unseen`` at 8124071).

The static figures below and the fitted loop come from ``make model-unseen`` at 8124071. The static model and the loop fit have not changed since, and at tt the run at f8019d8 gives the same code-0 output (0.495 against 0.493 uA) and the same INL (0.047 LSB).

.. list-table:: Static figures, model against transistors
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - output at code 0, OUT through the bench LED
     - 0.494 / 0.493 uA
     - 0.200 / 0.199 uA
     - 0.810 / 0.809 uA
     - 1.498 / 1.496 uA
   * - largest error over codes 1 to 31 against the codes bench
     - 0.030 %
     - 0.035 %
     - 0.028 %
     - 0.041 %
   * - INL, endpoint fit, no mismatch
     - 0.0069 / 0.0069 LSB
     - 0.0030 / 0.0030 LSB
     - 0.0119 / 0.0122 LSB
     - 0.0184 / 0.0189 LSB
   * - largest INL difference, code by code
     - 0.0006 LSB
     - 0.0002 LSB
     - 0.0012 LSB
     - 0.0017 LSB
   * - INL with mismatch, mean + 3 sigma of 1000 dies (``inl_lsb``)
     - 0.047 LSB
     - 0.049 LSB
     - 0.044 LSB
     - 0.052 LSB
   * - copy error at code 4, OUT at 1.0 V (model sigma)
     - +0.025 / +0.026 % (0.58 %)
     - +0.043 / +0.044 % (0.63 %)
     - -0.113 / -0.113 % (0.47 %)
     - -0.031 / -0.030 % (0.50 %)
   * - copy error at code 31, OUT at 1.0 V (model sigma)
     - +0.016 / +0.022 % (0.27 %)
     - +0.042 / +0.044 % (0.30 %)
     - -0.104 / -0.095 % (0.21 %)
     - -0.084 / -0.073 % (0.23 %)
   * - output change from 1.0 to 3.0 V at code 31
     - 0.115 / 0.115 %
     - 0.121 / 0.121 %
     - 0.080 / 0.080 %
     - 0.097 / 0.097 %

The INL row of the specification (stretch, at most 0.5 LSB) holds mean + 3 sigma with mismatch. At f8019d8 the model's step and its 32 codes took 4.7 to 6.8 s, against 51 to 83 s for the transistors' step in the same runs (a ratio of 0.06 to 0.13), with other simulations sharing the machine.

The fitted loop at the three rest points at tt, from the same run:

.. list-table::
   :header-rows: 1

   * - Code
     - V_G
     - A - DIN
     - C_A
     - C_G
     - C_DIN
     - g_m20
     - g_MC
     - k_A
     - k_DIN
     - tau_n
   * - 2
     - 0.671 V
     - 38 mV
     - 0.20 pF
     - 9.9 pF
     - 1.19 pF
     - 81 uS
     - 137 uS
     - 0.149
     - 0.250
     - 15.4 ns
   * - 8
     - 0.813 V
     - 217 mV
     - 0.21 pF
     - 10.9 pF
     - 1.09 pF
     - 196 uS
     - 469 uS
     - 0.090
     - 0.334
     - 17.5 ns
   * - 31
     - 1.048 V
     - 522 mV
     - 0.25 pF
     - 11.6 pF
     - 0.88 pF
     - 439 uS
     - 1182 uS
     - 0.080
     - 0.394
     - 18.6 ns

R is 50.0 kOhm and C_F 0.39 pF at every code, and s is 0.837. In the same runs the model bench took 2 min 49 s to 3 min 26 s a corner from its first deck to its figures, with two decks at a time, and its ten decks took 5 min 0 s to 5 min 51 s of CPU time, with other simulations sharing the machine. ``make model-unseen`` took 19 min 11 s for the four corners, of which the unseen steps took 1 min 21 s to 1 min 51 s a corner.

Running it
----------

The bench runs as one command of the sink's configuration (``signoff sim signoff/tausink.toml model --corner tt``), and ``python3 benches/model.py --refit`` with the same SIGNOFF variables fits and runs the model again on the outputs already in the run folder. ``--only DECK`` simulates named decks again first. ``python3 benches/model.py --unseen RUN`` runs the unseen steps in the run folder of a model bench, and ``--record FOLDER`` writes the record of ``make model-unseen``. The bench exits non-zero when a simulation fails, prints an error line or writes no output, or when a fit, a measurement or the parameter file is refused.
