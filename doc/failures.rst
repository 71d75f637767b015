Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that the design now carries. Figures are schematic figures from the block benches named, unless an entry says extracted core.

Bias cell and DAC
-----------------

Latch-off state found by op
   The string switch was wired to a dead node, and the operating point of bias_op settled at VP = 0 with VPCR near VDD. The switch now feeds VCN. The same run showed that op finds such a state when one exists, which is why bias_ramp ramps VDD in a transient.

Timestep too small on IREF at a code edge
   The reference diode net carried almost no capacitance, so dac_op stopped at a code edge. The reference gates then sat on IREF, joined to VP through a 1.2 kOhm rppd. Since the VP buffer, IREF is the sense node of the reference loop and carries its 0.5 pF through 50 kOhm.

Reference gain error of 0.9 %
   At W = 5 um the 2 by 2 reference stack carried 0.8 to 1.0 % more than one unit at the same gate voltage and V_SD, at every corner (dac_op). The stack devices are trimmed to W = 4.955 um, which brings the DAC error under 0.1 %.

Slow DAC wake of 1.6 to 2.2 us
   With the cascodes cut, every unit sits at zero V_SD in power-down. On wake the units hand back their channel charge, which kicked VP by 155 mV and kept I(A) outside 1 % for 1.6 to 2.2 us. Ten unit-size PMOS MOS capacitors on VP, driven from ENB through an inverter, returned an equal charge (45 to 86 ns in dac_op), but the count mattered: 9 or 11 capacitors gave 0.65 to 1.1 us. They have since been replaced by the VP buffer (Wake resting on a capacitor count).

MOS capacitor as one ng=10 device aborted the transient
   An even finger count takes a different junction-area branch of the kit's model. The capacitors were ten separate ng=1 units until the VP buffer replaced them.

Wake of 644 ns at ss_hot
   VPC landed above its target after sharing charge with VPCR and crept down on 1.6 uA. A 0.2 pF cap_cmim on VPCR makes VPC land below its target, where the stack pulls it up hard.

Wake resting on a capacitor count
   With the ten capacitors, what was left of the kick still decayed at the speed of the reference diode, C(VP)/gm of one unit, about 600 ns. At 3.6 V and -40 C the capacitors over-compensated, VP stood 2.1 mV high 600 ns after EN, and the wake took 832 ns (wake bench, tt at 3.6 V, extracted core). Holding the units at their working V_SD in power-down is not possible, because a unit with its gate on VP and any V_SD carries its 3.2 uA, 99 uA for the DAC against the 2 uA of the sleep row. VP is now driven by a unity-gain buffer whose input is the reference's cascode drain IREF. The buffer delivers the charge, and the reference only has to correct IREF, which carries 0.5 pF instead of the 3 pF on VP. In power-down MR6 makes the reference a diode again and the buffer draws nothing. The first buffer, with a 16 uA tail, 12.5u/8u load devices and 0.5 pF on IREF, rang for 1 us after the wake (dac_op, 0.9 to 1.8 us), because the load gates took 50 ns to come down and the reference loop had no zero. A 50 kOhm rppd in series with 1 pF gave 440 to 570 ns, small 4u/1u load devices and a 32 uA tail 308 to 391 ns, and 0.5 pF behind the 50 kOhm 179 to 322 ns, all with no capacitor on VP (dac_op, four corners). In the whole sink the wake is then 528 to 579 ns at the four corners and the 3.6 V crossings, set by CG and G in the core and no longer by VP, and the buffer adds 34 uA to the supply current (168 uA at tt).

Power-up latch with the VP buffer
   The buffer's tail is a copy of VP, so on the supply ramp VP stayed near VDD, IREF at VSS and the tail off, and the output never came up (powerup, every corner). MR7, a PMOS from VP to IREF with its gate on IREF, conducts only when VP stands a threshold above IREF and pulls VP down. It is off in operation, where VP and IREF are within a few mV. Power-up now takes 116 to 160 ns after the ramp (powerup, four corners).

Mirror headroom when hot
   VCN came from a replica of MC, 17 mV on an rppd and a diode at M20's density at code 4, so DIN carried a whole threshold voltage and fell with temperature while M20's V_DSsat at code 31 rose. M20 kept 0.28 to 0.37 V above V_DSsat when cold but only 24 mV at ff, 2.7 V and 125 C (operating bench). V_GS of MC at code 31 plus that V_DSsat hardly moves with temperature (1.30 V at ff and 1.46 V at ss, cold and hot alike), so VCN now comes from a 2u/8u diode near its zero-TC point at 3.2 uA and 0.29 V on an rppd, whose wcs and bcs corners move the drop the way the process needs. M20 and M21 keep 106 to 192 mV above V_DSsat at code 31 at the four corners and the nine crossings (operating bench, schematic). The price is paid when hot. VCN is up to 0.15 V higher, so MC sits deeper in triode at codes 1 to 4 (A - DIN at code 4 is 19 mV instead of 64 mV at ff_hot), the OTA input device M2 keeps 102 mV at sf and 125 C instead of 128 mV, and the rising step overshoots by 2.8 % at ff_hot instead of at most 0.6 % (step bench, extracted core). With 0.23 V on the rppd instead of 0.29 V the overshoot at ff_hot is 1.6 %, so it follows VCN. c_settle_final stays at 116 to 373 ns over the four corners. When cold DIN is 0.09 to 0.18 V lower, which gives MC room (A - DIN at code 4 is 213 mV at ss_cold) and M23 more headroom.

Narrow copy of the VCN diode
   With the VCN diode at 2u/8u, a 1u/8u copy for the 1.6 uA of VPCR carried more than half of the diode's current, and the DAC units dropped to 0.100 V above V_DSsat at ss_cold (dac_op). MQ1 is now two 2u devices in series, 8u and 8.4u long, which gives 0.116 to 0.146 V at the four corners. MQ2 itself, the 24 um triode device, is three 8.2u devices in series, because the model covers L up to 10 um only.

Operating points through the transient fallback at ss_cold
   The operating points of the wake and powerup benches at ss_cold needed ngspice's transient fallback after the bias cell changed. The node behind it was not in the bias cell or the DAC but DOUT in the core, which now has a power-down switch of its own (Mirror and OTA, DOUT floating in power-down).

I_OUT following a supply ramp
   On a VDD ramp from 2.7 to 3.6 V in 1 us at code 31, with the inputs at VDD, I_OUT stood 16.2 % high while the supply rose and 16.0 % low while it fell (line bench, tt, extracted core with the other blocks as schematics). The reference loop's 0.5 pF behind 50 kOhm (CR1) went to VSS, so IREF had to be charged at the ramp's rate from the reference stack. At 0.9 V/us that is 0.45 uA on top of its 3.2 uA, and VP lagged VDD by 46 mV, which every DAC unit sees as V_SG. CR1 now goes to VDD, where it sets the same loop at a steady supply and asks for no current on a ramp. The deviation from the static line is then 1.78 % at tt, 1.82 % at ss_cold, 1.84 % at ss_hot and 1.78 % at ff_hot (line bench). Over the ramps VDD - VP moves by 6 to 8 mV, VCN by 13 to 16 mV and CG by 13 to 17 mV, and VDD - VPC by 55 to 74 mV, because the cascode replica follows VDD only on its own 1.6 uA (line bench, first circuit with CR1 at VDD). VCN and CG are gates of NMOS devices whose sources sit near VSS, so they stay referred to VSS. The 0.2 pF on VPCR (CV1) went to VDD as well at first, which changed the line figure at tt only from 1.74 to 1.78 % when it went back, but it broke an operating point (Operating points through the transient fallback with the input stages).

Inputs at 0.7 VDD left the sink partly powered down
   EN drove the gates of MG3, MB3, MR6 and MG1 directly, and the code and speed pins drove the DAC's switches and the conveyor's segment switches. With every input at 2.7 V and VDD at 3.6 V, MG3 saw 0.9 V of V_SG and pulled VPC up, and the sink settled 11.6 % low at ss, 125 C and code 31 (figure of the design review, not rerun here). Every input now has its own stage, whose first inverter switches near half of VDD, so that an input at 0.3 or 0.7 VDD still gives a full-swing output from the second inverter. The EN and speed stages are weak (a 0.3u/10u PMOS over a 0.3u/10u NMOS). The code and speed stages are NOR gates with ENB and hold their outputs in power-down, so they draw no crowbar current there, and only the EN stage counts in the sleep current. With EN at 0.3 VDD and the other inputs at their levels, the supply current less I(IREF) is 0.48 uA at ff_hot and 3.6 V (levels bench), against 0.04 uA with EN at 0 V (sleep bench). I_OUT with the inputs at 0.7 and 0.3 VDD equals I_OUT with full-swing inputs to within the bench's resolution at codes 1 and 31, 2.7 and 3.6 V and every corner (levels bench).

Code edges 8.6 ns late through a weak input stage
   The first code stages had the EN stage's sizes (0.3u/10u devices), and with the inverter behind them they delayed every code edge by 8.6 ns. The boost of the conveyor, which compares the times to half the rising step at speed 00 and 11, fell from 3.56 to 2.62 at tt and to 2.35 at ff_hot (step bench, extracted core, against the same bench on the cells before the change at tt). The code stages now have a 0.5u/2u PMOS and a 0.3u/4u NMOS, which switch at about 0.48 VDD and pass an edge through both stages in about 2 ns. Their crowbar current is 1.3 uA each at 0.3 VDD and ff_hot, and it flows only while EN is high. The boost is then 3.25 at tt, 4.17 at ss_cold, 4.00 at ss_hot and 2.80 at ff_hot, and c_settle_final at ss_cold is 375.7 ns (step bench). The EN and speed stages keep the weak sizes, because the speed bits are static and the EN stage is the only one that draws current in power-down.

Operating points through the transient fallback with the input stages
   With two NMOS in series in each first stage and the gating PMOS of the NOR stages left open in power-down, a stack node floated with both of its devices off, and the power-down operating point of the wake bench at tt needed the transient fallback. With CV1 on VPCR referred to VDD, that fallback then failed at the codes bench's code 1 and the loop bench at ss_cold (timestep too small at VPCR's stack node Q3, and at the conveyor's well junction DWU). Each first stage now has one NMOS, a small NMOS keeper holds the gated PMOS node at VSS in power-down, and CV1 is back at VSS. The wake and sleep benches then take their operating points directly at every corner. The codes bench's code 1 at ss_cold still needs the transient fallback, as it did earlier in the design (Assembly, Code-1 operating points through the transient fallback at ss_cold), and swapping any one of the three cells back to its earlier schematic did not make that operating point converge directly. This stays open.

Operating points of the levels bench
   With the inputs at 0.7 and 0.3 VDD from the start, the operating point failed at tt and 2.7 V (gmin and source stepping, then the transient fallback, stopped on the conveyor's well junction DWU), and so did power-down at code 21 and speed 01 at tt and 3.6 V. The bench now starts every case with EN high and the inputs at full swing, and moves them to their levels through 1 kOhm with 2 ns edges at 0.5 us.

Assembly
--------

Wake of 2.2 us at ss_hot with a slow conveyor
   In the first assemblies (the series resistor alone, then an early conveyor) G rose from 0 V at about 2 V/us after EN, because the conveyor's reference nodes started from their power-down rails. A then sat near VDD, the DAC units lost their V_SD, VP was kicked by 85 mV and VPC by 0.3 V, and the output took 2.2 us to settle at ss_hot (wake bench). The conveyor that the design now carries brings G to its target within about 50 ns of EN (wake bench at ss_hot), so the DAC keeps its bias, and the wake takes 395 to 856 ns over the four corners.

Slow code-1 tail
   At code 1 the DAC gives 3.2 uA, and R x 3.2 uA is only 0.16 V, under the pull-up window of 0.24 to 0.34 V. The conveyor never fires, so G is charged through R by the DAC current alone (lowcode at tt, schematic: A - G peaks at 128 mV on the step from code 0 and at 170 mV on the wake). On the step, G climbs 0.21 V from its code-0 level of 0.41 V into about 5.5 pF (the mirror gates, C_F and the conveyor's reference capacitors, from the charge through R), which takes 0.53 us to 90 %, and the diode loop through R then settles A - G with a time constant of 125 to 180 ns, so the output is within 1 % 1.0 us after the edge. On the wake G starts from 0 V, and the conveyor's pull-up reference (gbuf, up_ref_top and up_ref, biased from VBO with about 2 uA) takes 2 to 3.6 us to settle (four corners, extracted core). While up_ref falls, CQU (about 1.2 pF from up_ref to G) draws current out of G, and that alone holds the output 1.4 % low 2 us after EN. A fix needs R x I_DAC above the window (R above 106 kOhm for the 0.34 V window at ss_hot), which the falling-edge tail rules out (Conveyor, Slow falling-edge tail to the final value), or a G that is precharged at code 0 together with a faster reference chain. A keep-alive current into A at code 0 only, tried at bench level (tt, schematic), raised G at code 0 to 0.49 and 0.51 V with 0.16 and 0.32 uA but shortened the step only from 1000 to 880 and 834 ns, and gave 3.3 and 6.5 uA at the output at code 0. None of these is in the design, because no row of the specification holds code 1.

Code-1 operating points through the transient fallback at ss_cold
   With the sink enabled at code 1 and ss_cold, the operating point converged only through ngspice's transient fallback, in the codes bench (code 1 alone, codes 0 and 2 to 31 converged after dynamic gmin stepping) and in eight analyses of the loop bench (both loops at code 1, OUT at 1.0 and 3.0 V), with the core extracted (``signoff sim`` of both benches at ss_cold at commit c04c4b7, and again at 387c2d4: 1 and 8 fallbacks). The runs named below are ngspice runs of the code-1 deck cut from that codes run, unless an entry names a bench.

   No node without a defined level was found. 1 GOhm to VSS on the conveyor, bias and DAC nodes (x_off, speed_on, the sense, mirror, gate and reference nodes, gbuf, gbuf_top, the keeper midpoints, VM, VT, NB, SB, RZ, IREF, VP, VPCR, X0, X1, Y0, Y1, DIN and A) left the fallback in place, and so did 1 GOhm to VDD on each of the 69 nodes of the sink but dn_seg1 and dn_seg2, 100 MOhm from A and 10 MOhm from G to VSS, and 1 GOhm from every node to ground at once (ngspice's ``rshunt``, which then converged by source stepping, 1.25 uA low from the load of the shunts). ``.nodeset`` at the fallback's levels or at the direct solution (below) did not help either, nor did an ideal RR1, the junction diode on A without ``off``, or, as probes only, 1000 Newton iterations, reltol 1e-3, abstol 1e-10, gmin at 1e-14 or 1e-10, pivrel at 0.1 or 0.5, pivtol at 1e-20, trapezoidal integration or KLU (which fails outright). The code-1 deck converged after dynamic gmin stepping when the extraction's 48 wiring capacitors were left out. Capacitors are open at DC, so those are the same equations, and they give the direct solution that the fallback is measured against: I_OUT 64.0296 uA, against 64.0290 uA from the fallback (0.0009 %), A and G both at 0.724356 V, and dn_sense at 1.817 V, which the fallback leaves at 2.021 V.

   The capacitors only change the order in which ngspice factors the matrix, and the outcome turned on it: with any one of the 48 left out the deck still fell back 48 times in 48, and with any one of them alone 35 times in 48. The conveyor's pull-down drivers are what it turns on. With MOD1 to MOD3 left out the deck converged in 48 of 48 such runs, and so it did with any one of them left out, or with their gates taken from a fixed 2.44 mV source instead of dn_gate (6 to 8 runs each), while the same drivers with their sources on VSS instead of dn_seg1 and dn_seg2 still fell back. At rest dn_gate sits 2.4 mV above VSS, where MTD in triode takes the 43 nA that MMPD copies from the diode MDPD, which the keeper MKD holds at 33 nA, and each driver carries about 1e-17 A. The loop from G through gbuf, dn_ref, MXD, the mirror and dn_gate back to the drivers is where Newton loses its way, not a node without a level.

   Two sizes in that loop were tried. A wider MTD (5.5, 6 and 8 um against 3 um) converged, but MTD sets where the pull-down stops (Conveyor, Pull-down release point moved by its threshold), and at 6 um c_settle rose to 210 to 219 ns from 58 to 143 ns and c_settle_final to 441 to 575 ns (step bench, four corners, extracted core, against the same bench on 387c2d4), so it is not taken. 3.5 to 5 um still fell back. A longer keeper MKD converged at 10 um but fell back at 15 um, so the outcome is not monotonic in the size and no size is a margin in the circuit's own terms. The keeper now has two 0.3u/10u devices in series instead of 7.5 um ones, which gives 22 nA at ss_cold instead of 33 nA. With it the codes, loop and step benches converge without the fallback at all four corners (``signoff sim`` of each at the four corners, on the circuits of commit ce9c3c6), and their figures hardly move: function 0.046 to 0.374 % (0.045 to 0.374 % before), c_settle 58.3 to 144.0 ns (58.1 to 143.4 ns), c_settle_final 121 to 374 ns (116 to 373 ns), and the smallest phase margins 61.0 deg for the drain loop and 75.8 deg for the gate loop, both at ss_cold (60.8 and 75.8 deg before). Because the outcome turns on the factoring order, a later change of layout or model can bring the fallback back; ``signoff`` notes every analysis that takes it.

Overshoot when an open LED reconnects
   With the LED away from the pin for 1 us at code 31 (open_led bench), OUT and DOUT fall to 0 V and the OTA drives CG to the top of its range, 1.75 to 1.97 V against 1.13 to 1.65 V at work. When the LED returns, its own 30 pF shares its charge with the pin and OUT jumps to about 1.4 V within a few ns. M23 is fully on, so DOUT follows OUT, and the drain step couples G up by 181 to 195 mV through the M21 array. The LED current then peaks 85 to 115 % above the code-31 current and stays more than 10 % above it for the first 20 to 29 ns, undershoots by 11 to 44 % when the pull-down fires, and stays within 1 % of its final value after 111 to 243 ns (four corners, extracted core). At the nine crossings (schematic) the overshoot reaches 131 % (tt at 3.6 V and -40 C), and the kick takes CG to 2.55 to 3.36 V, which is VDD itself for ss with best-case passives at 2.7 V and 125 C. An ideal clamp on CG, tried at bench level at tt, cut the overshoot from 102 % to 70 % (clamp at 1.65 V) and 63 % (1.55 V, 0.21 V above CG at work), with 123 and 104 ns of recovery. Most of the kick on G comes from the DOUT step, not from CG, so the clamp is not in the core.

Conveyor
--------

Slow falling-edge tail to the final value
   At code 2 the input cascode MC sits in triode at rest, so DIN's capacitance adds to A (1.6 to 1.7 pF in all). With R at 150 kOhm the linear loop inside the window decayed over about 370 ns, and settling to 1 % of the final value took 565 to 575 ns at ss_hot. R is now 50 kOhm, the pull-down window 0.2 V with a 1.5 uA threshold on MTD, and the pull-up sense device 160 um, which gives 271 to 370 ns on the extracted core. The triode cascode itself is still open.

Pull-up overshoot with a strong sense device
   With MXU at 40 um and a pull-up gain of 13.5 the rising edge overshot by 39 % at ss_hot and fired the pull-down, and a gain of 6.75 still overshot by 14 %. The pull-up keeps a gain of 3.9 with the 6 uA threshold on MTU, and MXU is 160 um so that the pull-up still gives 0.3 mA at ss_hot.

Pull-down release point moved by its threshold
   With 0.5 to 1 uA on MTD the pull-down let go late at ff_hot (12 to 24 % undershoot), partly because dn_ref lags G by up to 50 mV during the fall, and with 2 uA it let go early at ss_cold (23 % short). 1.5 uA together with R at 50 kOhm lands on the target at every corner.

Kit junction parts stopped the cold operating points
   Putting the sense device's well junction in as a kit device failed three ways: isolbox stopped the power-down operating point of lowcode at ss_cold, dantenna stopped copy sample 29 at ss_cold, and signoff refuses a cell that calls ddnwpsub ("has no .subckt ddnwpsub", also with the kit's diodes.lib in the configuration's include). The kit's ddnwpsub cards, netlisted as plain diodes, stopped the same lowcode operating point: its two capacitance cards carry no current (is 1e-25), and either one alone was enough. With the capacitance carried on the current cards, two diodes on A then stopped the sf_cold operating points of the codes, sleep and wake benches (make crossings), and so did a single diode, even a plain is = 1e-15 one, while a resistor or a capacitor on A did not: ngspice starts a junction at its forward critical voltage, and a junction with its cathode on A or G started that way kept the power-down operating point from converging. The junction is now one diode card with the kit's figures (models/nwell_junction.lib), started off, and it converges at the four corners and the nine crossings. tests/test_nwell_junction.py shows the same capacitance as the kit's ddnwpsub (46, 50 and 45 fF at -40, 27 and 125 C) and the same leakage at 125 C (0.485 nA).

   The card is kept for two reasons. signoff's schematic reader refuses a cell that calls ddnwpsub, although every run already loads the kit's diode library that defines it (the header of each run deck loads cornerDIO.lib, which includes diodes.lib). That part is the tool's and stands in the pending list. A subcircuit named ddnwpsub in the cell's own netlist is no way round it: signoff then accepted the cell, but ngspice reached the kit's cards of that name and stopped on them ("Undefined parameter [xds]", ``signoff sim`` at tt of a one-line bench on a copy of the conveyor's netlist). The other part is a design matter. The kit's junction, as a device and as its own diode cards, stopped cold operating points (above), and that would keep the card even if signoff took the kit's device.

Code-following VCN for the triode input cascode
   MC sits in triode at low codes because VCN is fixed for M20's headroom at code 31. A PMOS follower from G (100u/0.5u on 3.2 uA, VCN = G + 0.35 to 0.55 V) made VCN follow the code: at rest A - DIN became 139 to 194 mV at code 1, M20 kept 0.12 to 0.45 V above V_DSsat at code 31, and on the falling edge A stayed 80 mV above DIN at ss_hot. But DIN then moves 0.21 V between codes 2 and 31, DOUT and CG have to follow it through the drain loop, and G overshoots: on the schematic (step bench, four corners, with the junction on A still a fixed 60 fF) c_settle became 128 to 175 ns, c_settle_final 299 to 402 ns and the rising overshoot 1.8 to 6.0 %, against 55 to 106 ns, 188 to 320 ns and 0.50 to 0.68 % with the fixed VCN. A 0.5 pF capacitor from G to VCN changed none of these, and 2 pF from VCN to VSS, which lets VCN follow slowly, made them worse (291 to 438 ns, overshoot up to 4.8 %). At ff_hot, MC saturated at code 2 needs DIN at or under 0.40 V and M20 100 mV above V_DSsat at code 31 needs DIN at or over 0.52 V, so DIN has to move with the code, and the drain loop pays for that swing on every step. M20's V_DSsat of 0.42 V at code 31 (W/L 10) closes the window. The follower was not kept.

Catch from G to A on the falling edge
   The first fix direction of the design review for the falling-edge tail (FC1) was a catch that holds A near G. We tried it as an NMOS from G to A (drain G, source A, 20u/0.6u in two fingers, a copy of MXD), which carries nothing at rest because A equals G there, and pours G's charge into A once A falls below G. Its gate went on two levels of the pull-down reference: dn_ref_top, one VGS of MR2D at 1 uA above G, and dn_ref, 0.2 V lower. Each was a line added to a copy of the conveyor's netlist and run through the step bench (``signoff sim`` at the four corners with the core extracted, on the circuits of commit 8ad3ceb). The catch made the falling edge slower at every corner:

   =======  ==========================  ==========================  ==========================
   Corner   No catch                    Gate on dn_ref_top          Gate on dn_ref
   =======  ==========================  ==========================  ==========================
   tt       63.0 / 330.4 ns, 394 uA     320.2 / 592.6 ns, 37 uA     200.2 / 455.5 ns, 242 uA
   ss_cold  144.0 / 373.8 ns, 353 uA    293.5 / 542.1 ns, none      220.4 / 443.2 ns, 192 uA
   ss_hot   58.3 / 120.9 ns, 352 uA     379.3 / 711.5 ns, 41 uA     224.7 / 527.7 ns, 222 uA
   ff_hot   108.9 / 208.8 ns, 365 uA    372.7 / 718.6 ns, 95 uA     163.6 / 543.2 ns, 247 uA
   =======  ==========================  ==========================  ==========================

   Each entry gives c_settle, c_settle_final and the peak pull-down current on the falling edge. With its gate on dn_ref_top the pull-down did not fire at ss_cold at all, so the step measurement stopped on the missing release, and the figures there were read from the same waveform by the same functions. The catch keeps A close to G, so A - G reaches the pull-down's window late or not at all, and G then comes down through A, MC and M20, which is the diode connection again. Once the pull-down has let go, the charge that G still holds above its target leaves only as M20's excess over the DAC current, whichever path it takes from G to A, so the tail keeps the time constant C_G / gm20 of the plain diode and no element between A and G can shorten it. The rising edge hardly moved (settle_rise within 1.5 ns, overshoot within 0.06 %), but with the gate on dn_ref_top ccii_boost fell by 0.13 to 0.31 (3.56 to 3.30 at tt), which we take to be the catch conducting from A to G at speed 00 as well. Neither catch was kept.

Pull-up released near A = G
   With the pull-up window at 0.12 V (RWU 120 kOhm) and 3 uA on MTU, the pull-up let go 79 to 121 mV above G instead of 308 to 376 mV, but the rising edge overshot by 3.5 to 5.5 % (4.7 to 7.2 % with layout loads) and c_settle_final reached 577 ns at ff_hot, over the 500 ns row (schematic, step and step_loaded benches, with the junction on A still a fixed 60 fF). A only falls once M20 carries more than the DAC, that is once G has passed its target, so a pull-up held until A nears G drives G past its target first. The charge that A holds at the 0.3 V release is what completes the edge through R. The window stays at 0.24 V with 6 uA on MTU.

Narrower pull-up window and a weaker pull-up threshold
   Two more ways of letting the pull-up go nearer A = G were run on copies of the conveyor's netlist, through the step bench with and without the layout loads of design review case FC1 (``signoff sim`` of step and step_loaded at the four corners with the core extracted, on the circuits of commit 8ad3ceb). A narrower window had RWU at 43.3 um instead of 57.7 um (180 instead of 240 kOhm at 1 uA), which moved the pull-up's 1 uA edge from 0.24 to 0.28 V to 0.19 to 0.22 V at tt (ccii_block). A weaker threshold had MTU at 6u/4u in one finger, 3 uA instead of 6 uA, which keeps the drive on longer at the same window.

   =======  =========================  =========================  =========================
   Corner   As drawn                   Window at 180 kOhm         MTU at 3 uA
   =======  =========================  =========================  =========================
   tt       293 mV, 0.32 / 1.55 %      235 mV, 0.27 / 1.43 %      255 mV, 3.44 / 5.36 %
   ss_cold  311 mV, 0.45 / 1.55 %      248 mV, 0.34 / 1.04 %      282 mV, 2.53 / 4.12 %
   ss_hot   365 mV, 0.65 / 1.88 %      298 mV, 0.41 / 1.46 %      321 mV, 3.72 / 5.09 %
   ff_hot   292 mV, 2.77 / 3.93 %      236 mV, 3.01 / 4.12 %      240 mV, 6.30 / 7.89 %
   =======  =========================  =========================  =========================

   Each entry gives A - G where the pull-up lets go, and the rising overshoot without and with the layout loads. The narrower window lets go about 60 mV nearer G and trims the overshoot at three corners, but raises it at ff_hot, and the release stays 235 to 300 mV above G. c_settle_final moved to 342, 375, 164 and 166 ns (330, 374, 121 and 209 ns as drawn). The weaker threshold lets go only 30 to 50 mV nearer G and overshoots two to eleven times as much, because the pull-up then keeps driving G after it has passed its target. Neither was kept. An earlier pass had put the narrower window's overshoot with layout loads at 2.3 to 4.8 %, but that run was not recorded, and the figures above replace it.

Copy figures moved with the device count
   Two unconnected dummy devices in the conveyor moved the code-4 copy error at tt from -1.81 to -1.99 %. The mismatch draws follow the order of the devices in the netlist, so a change in one cell reshuffles the mirror's draws. Cells are compared with the conveyor expanded last, and the 40 nA once blamed on a faster conveyor variant was in fact this reshuffle (its current into A at G = 0.65 V is 0.2 nA).

Pull-up release read against fixed window edges
   ccii_tran timed the release from fixed 0.3 and 0.2 V window edges, while the cell's pull-up edge moves from 0.24 to 0.34 V with G and the corner, so it printed a pull-up release delay of -20.4 ns at ss_hot. The bench now sweeps a still copy of the cell at the G levels that the transient reached, finds each edge at the 10 uA that times the drive, and times fire and release against that edge. The pull-down now lets go 16 to 21.5 ns after A - G comes back inside its edge, and the pull-up 1.5 to 4.6 ns before it, at the four corners and the nine crossings (schematic).

Conveyor devices over 3.3 V at 3.6 V
   At ff_hot (3.6 V) the gate_stress bench finds five conveyor devices with more than 3.3 V between gate and drain while the sink is enabled: MOU1 to MOU3 (3.34 V at code 0, where up_gate sits at VDD and G near 0.26 V), MMNU (3.48 V during the full step) and MMPD (3.35 V during the step). The same five reach 3.35 to 3.50 V at ff with worst-case passives and 125 C, while at 3.6 V and -40 C no signal-path device passes 3.25 V. The dead-zone stage holds their gates at a rail, so nearly the whole supply lands between gate and drain. All five have the lengths of the pin-driven devices (0.5 um PMOS, 0.6 um NMOS). In power-down, 17 signal-path devices of the bias cell and the conveyor see the full 3.6 V, because their gates and drains are pulled to opposite rails. This is listed as a stress, not changed.

Mirror and OTA
--------------

Drain-loop phase margin of 36 to 51 degrees
   With an 80/8 um pair and a 6/12 um load, the pair's pole and the load's own pole sat near the 8 MHz crossover (mirror_op). The pair is now 80/6 um, the load 4/8 um, and a 0.73 pF cap_cmim on the OTA output sets the crossover at 3 to 7 MHz.

OTA gain collapsing before the output-range margin reaches zero
   With a 40/2 um pair at ss_hot the gain was 42 dB at CG = 1.4 V, because the output device's gds rises softly near the top of the range. The pair keeps L = 6 um.

Output change of 0.13 % from 1.0 to 3.0 V
   First taken for a lack of loop gain, but DIN - DOUT stays under 0.2 mV. Summing the device currents showed about 2.6 uA of impact-ionisation current from drain to bulk in M23 at 2.5 V of V_DS. Neither a longer nor a wider M23 reduced it in a device sweep. It stays within the 0.2 % of the specification, and a second cascode would change the architecture.

DOUT floating in power-down
   With EN low, M21 and M23 are both off and DOUT had no path to either rail, so the operating points of the wake and powerup benches at ss_cold converged only through ngspice's transient fallback. 1 GOhm from DOUT to VSS made both converge directly, while the same on DIN, the OTA tail or the cascode nodes of the DAC did not. MPD, a 1u/0.6u NMOS switch on ENB like MPG and MPC, now holds DOUT at VSS in power-down. At ss_cold (extracted core) the wake operating point then converges after dynamic gmin stepping, in the nominal run and in all 30 mismatch samples, and the powerup one directly, although ENB is still low with the supply at 0 V. The copy bench at ss_cold (30 samples, sample 19 included) needs no fallback either. The sleep current at ff_hot stays at 0.035 uA and the wake at 526 ns (tt) and 579 ns (ss_hot). The 3-sigma copy error at code 4 and ss_cold is -1.47/+1.77 %, the same as in the make check just before the switch went in (commit 711aea3), where it had already moved from -1.97/+1.94 % with the new devices of the bias cell (Conveyor, Copy figures moved with the device count).

CG at the rail when an open LED reconnects
   On reconnection the pin, DOUT with it, rises by 1.15 V within 1 ns, and M23's gate capacitance passes about 0.8 of that step to CG. At ss with best-case passives, 2.7 V and 125 C, CG goes from its open level of 1.75 V to 2.71 V, the supply plus the junction of the OTA's output device (open_led bench, schematic). We tried three kinds of limit in the core, each at schematic level on the same bench. None is in the core.

   ======================================================  =============  ==========  ============  ==========
   Limit on CG                                             CG max (V)     Overshoot   Back to 1 %   Loop gain
   ======================================================  =============  ==========  ============  ==========
   none                                                    2.71 / 3.04    86 / 102 %  211 / 165 ns  48.6 dB
   PMOS 40u/0.5u, source and bulk CG, gate VCN, to VSS     2.69 / 2.98    84 / 98 %   181 / 125 ns  not run
   the same PMOS at 200u/0.5u                              2.68 / 2.95    80 / 89 %   198 / 261 ns  not run
   three 100u/0.5u NMOS diodes from CG to VSS              2.66 / 2.93    85 / 95 %   193 / 129 ns  not run
   PMOS 20u/0.5u, source CG, gate DIN, bulk VDD, to VSS    2.54 / -       71 / - %    152 / - ns    29.2 dB
   the same PMOS at 40u/0.5u                               2.48 / 2.74    66 / 72 %   153 / 63 ns   23.9 dB
   the same PMOS at 200u/0.5u                              2.32 / 2.56    62 / 71 %   139 / 96 ns   11.9 dB
   ======================================================  =============  ==========  ============  ==========

   CG max, overshoot and recovery are given at ss_bcs_hot / tt (a dash where tt was not run). Loop gain is the drain loop's DC gain at code 31 with OUT at 1.0 V and ss_hot (loop bench).

   The PMOS on VCN stays off at work, because CG sits 0.05 to 0.22 V below VCN at every corner and crossing, but it turns on only about a threshold above VCN, and the kick is over within 1 ns, faster than it can take the charge. The diode stack conducts at work when hot (at ff_hot it lowers CG at code 31 by 19 mV and the output by 2.3 uA). The PMOS on DIN works another way. It lowers the open level of CG (1.61 V instead of 1.75 V at ss_bcs_hot with 40u), since CG stands at DIN plus M23's V_GS at work and only a little higher while open, and that keeps the kick off the rail. With 40u the overshoot falls to 53 to 75 % at the four corners and the loop's phase margin stays at 60.6 deg or more, but at ss_hot and code 31 CG at work is 1.44 V with DIN at 0.58 V, where the device already conducts, and the drain loop's gain there drops from 48.6 to 23.9 dB (the output change at ss_hot goes from 0.080 to 0.087 %). Even at 20u the gain is 29.2 dB, so the margin between work and the open level, about 0.2 V at ss_hot, is too small for a fixed threshold.

Core layout
-----------

Thick-oxide ring too narrow on one side (TGO.f)
   The kit's ``sg13g2::hvnwell_draw`` drew the top side of the NWell ring's ThickGateOx 0.84 um wide, under the 0.86 um minimum, while the other three sides were 0.86 um. The ring is now built from 0.3 um hvnsc taps, which gives a thick-oxide strip of about 0.98 um.

Gate vias silently missing
   ``sg13g2::via1_draw`` printed "Via1 width must be at least 0.2um" for 0.2 um boxes, painted nothing and let the script go on, so the gate contacts would have been missing from the GDS with no error. The layout script draws its gate vias with a small procedure of its own.

Magic exits 0 when its script stops
   A Tcl error ends the script, but Magic still returns 0, and an old GDS could stand in for a new one. The make rule removes the GDS first and fails when no new one is written.

Benches
-------

Slew rate read as 1.9 V/us
   A 0.1 V input step does not steer the whole tail of a strong-inversion pair. ota_ac steps the input by 0.6 V.

Stand-in sources drove A to 20 V in power-down
   The ideal current sources of the first dac_op had no compliance. The stand-ins now stop at VDD.

B-source PWL lines
   A B-source PWL extrapolates its last segment and sets no breakpoints, and a DC sweep feeds its sweep value to B-sources as time. Code lines are V-source PWLs.

False release in ccii_tran
   A fixed 0.3 V window in the bench reported a 14 ns pull-down release against the cell's 0.2 V window. The bench takes its thresholds from the cell.

Conveyor drive read short of its test point
   ccii_dc read the conveyor's current at a fixed 0.6 V from A = G (the first plan's 0.3 V window plus 0.3 V) and held A at 0.3 V or more, so at G = 0.65 V it read the pull-down 0.35 V from A = G, inside V_w + 0.3 V, and printed 188 uA at ss_hot against the 0.3 mA of the review. The bench now finds each window edge first and reads the current 0.3 V beyond it, with A down to 0.1 V: 532 uA down and 361 uA up at the least (ss_hot).

Layout loads on a net that no longer existed
   After the gate was split into the conveyor side and the mirror side, ``xdut.xcore.g`` was gone, and a capacitor tied to it floated with only a singular-matrix warning. The loads sit on ``xdut.g`` and the other nets of the assembly, and the loaded step is checked for a settling change.

Cascode gate probe in the assembly
   The first rout and operating benches probed CG inside the core, where the net is a port that takes the assembly's name. They probe ``xdut.cg``.

Model
-----

Unless an entry names its run, the figures in this section come from the model bench run on its own, with the header and netlists of a ``signoff sim`` run at tt (extracted core), while the model was built. The transistors' settling time in each of those is 66.6 ns.

Conveyor drive from its DC sweep alone
   The first model read the conveyor's drive straight from its DC sweep. Its step settled in 756 ns, with 106 % overshoot. Right after firing the conveyor gives only about half of its DC drive (553 against 969 uA, 0.6 V beyond the window at G = 1.0 V), because the sense device's gate capacitance drags the window reference along with A, and the reference then recovers over about 0.6 us. The sense devices also take current from A, which the first model left out. A table from fast ramps of A - G in place of the DC sweep gave 516 ns (674 %). The conveyor fires late on the way out and lets go late on the way back, so one table cannot hold both. The model now reads the DC sweep through a shift of each side's reference, with its own coupling to A and G and its own recovery, and carries the sense current (209 ns, 214 %).

Two nodes could not hold the falling edge
   On the falling edge A collapses onto DIN and then rises only as fast as DIN recovers. With C_A tabled against V_A the two-node model reached 194 ns (191 %). DIN as a third node with its capacitance read at 40 MHz gave 157 ns, the conveyor's delays measured at the step's own overdrive 150 ns, and the cascode gate VCN, which A kicks by 42 mV as it collapses, as one more state 143 ns (115 %).

C_DIN read where the cascode gate hides it
   C_DIN from the three-port at 40 MHz came out at 0.66 to 1.2 pF, and below 1 MHz it was even negative at code 31, because the deviation of VCN shows in the DIN admittance as a negative capacitance of g_MC k_DIN tau_n. The model carries that deviation on its own, so its share is now taken out, and C_DIN is read at 1 MHz, where the falling-edge tail lives. That gives 1.3 to 2.2 pF, and the model settles in 75.9 ns (14 %, row g met). The settling figure is steep in C_DIN (1.5 times the 40 MHz value alone moved it from 143 to 74 ns), so row g rests on this fit.

Output change from the offset route only
   The first static model carried the whole output conductance through the OTA offset and g_ds21, which gives 0.0002 % from 1.0 to 3.0 V at code 31 against 0.083 % on the transistors. The core's closed drain loop shows the same 0.083 %, so the rest is current from OUT that passes the mirror by. It is in the model as g_out, from the core's closed loop.

C_DIN negative at ff_hot
   With the cascode gate's share taken out at 1 MHz, C_DIN still came out at -0.25 pF at code 31 in a signoff sim run of the model bench at ff_hot (extracted core), and the fit stopped the bench. The share is one pole's worth and does not describe the DIN admittance there. C_DIN was then never taken below its value at 40 MHz (0.92 pF at that point). The floor went when the share came to be taken with the cascode's own g_m and C_DIN came to be read at 40 MHz (below, attempt 2).

Row g compared different edges
   Row g used to compare the slower edge of each side, which at tt paired the model's rising edge (66.3 ns) with the transistors' falling edge (63.0 ns) and gave 5.3 %. Edge by edge the same run missed by 82 % on the rising edge, 32 % on the falling edge and 55 % on the falling edge's settling to 1 % of its final value (model bench at tt, ``signoff sim`` on the code of 8ad3ceb with the edge-by-edge figure added, extracted core). The figure is now the worst of the four edge-by-edge errors, and the attempts below are held to it.

Cascode g_m read from the real part of Y_DD
   C_DIN was read at 1 MHz with the cascode gate's share g_MC k_DIN tau_n / (1 + (w tau_n)^2) taken out, and g_MC was the real part of Y_DD. Where the input cascode is in triode that is mostly its g_ds: at code 2 and ss_hot Re(Y_DD) is 796 uS against a g_m of 54 uS from the cascode's own table and a VCN sweep (model bench in ``make model-unseen`` at 8124071, ss_hot, extracted core). The share came out about fifteen times too large, and the model's falling edge at ss_hot took 757 ns against 58 ns, a 1197 % miss, and 1346 ns against 121 ns to 1 % of the final value (the same bench on the code of 8ad3ceb). k_DIN and tau_n also came from one typed-in point (A at 1.05 V, DIN at 0.59 V) for every code. The fit now takes g_m from the table and reads VCN's response to A and DIN at each code's own rest point in the loop deck.

Row g and the own row at the other corners
   Seven attempts were made on the per-edge figure. Attempts 1 to 4 were fitted and run again (``benches/model.py --refit``) on the block decks and transistor steps of ``make model-unseen`` at 23e8688, the same simulations for each, at tt, ss_cold, ss_hot and ff_hot with the core extracted and the other cells as schematics. The figures are the worst per-edge errors, with the rising edge, the falling edge and the falling edge to 1 % of its final value in brackets.

   1. The cascode's g_m from its own table, k_A, k_DIN and tau_n at each code from the loop deck, C_DIN at 1 MHz with that share out, and the conveyor's fire delay as a first-order lag (commit 3087330): 174 % at tt (80, 174, 68), 43.7 % at ss_cold (43, 34, 23), 279 % at ss_hot (102, 215, 279) and 384 % at ff_hot (20, 234, 384). C_DIN at code 2 and tt was 0.66 pF.
   2. C_DIN read at 40 MHz, because with the right g_m the node's capacitance is flat within 10 % from 10 to 80 MHz and the single-pole share fits VCN worst at 1 MHz: 88.1 % at tt (88, 59, 48), 58.5 % at ss_cold (57, 20, 16), 160 % at ss_hot (67, 119, 160) and 378 % at ff_hot (43, 28, 378). C_DIN at code 2 and tt was 1.19 pF.
   3. The fire delay as a delay: the drive grows only after its table value has held for the fire delay. Replayed along the transistors' own A and G (step at tt), the lag gave 6 % less pull-up charge over the first 100 ns and the delay 0.8 % less: 88.2 % at tt (88, 39, 46), 59.2 % at ss_cold (58, 16, 15), 139 % at ss_hot (58, 92, 139) and 377 % at ff_hot (45, 25, 377).
   4. k_A against the cascode's V_DS instead of V_G, kept in 7. Replayed along the transistors' A and DIN at tt (a step with VCN saved), VCN's deviation had been 15 mV too high for the first 15 ns of the rising edge, and with k_A against V_DS it follows VCN within 3 mV on both edges: 105 % at tt (105, 28, 45), 61.6 % at ss_cold (60, 13, 14), 134 % at ss_hot (93, 86, 134) and 377 % at ff_hot (19, 21, 377).
   5. c_G fitted with G moving 0.2 V toward A while the conveyor drives, as it does in a step, in place of G moving away from A (conveyor_tran deck changed, not kept). c_G came out at 0.78 for the pull-up (0.80 before) and 0.65 for the pull-down (0.59): 106 % at tt (106, 95, 28) and 62.4 % at ss_cold (61, 15, 12), model bench run with ``--only conveyor_tran`` on the block decks of a ``signoff sim`` of the model bench at each corner (decks of 3087330).

   6. c_A and the fire delays fitted on the A steps of a full-range step, 0.7 V up from G at 0.7 V and 0.5 V down from G at 1.0 V, in place of 0.45 V up and 0.35 V down from 1.0 V (conveyor_tran deck changed, not kept). Replayed along the transistors' step at tt, the pull-up's charge after its first 12 ns had called for c_A of 0.145 against the fitted 0.136, so a larger coupling at the larger step was suspected. The fit gave 0.075 for the pull-up and 0.089 for the pull-down (0.136 and 0.087 before) and fire delays of 1.2 ns (2.6 and 2.1 ns): 109 % at tt (109, 72, 38) and 67.7 % at ss_cold (67, 20, 14), model bench run with ``--only conveyor_tran`` on the block decks of ``make model-unseen`` at 23e8688.

   7. The deviation of VCN scaled by s = g_m / (g_m + g_mb) before the cascode's table is read, kept. Replayed along the transistors' step at tt, the table read at the measured deviation gave 2 uA less than the cascode carried from 30 to 60 ns after the rising code edge, with VCN 10 mV low. Moving A and DIN down together in the table also moves the cascode's body against its source, and a small sweep of VCN alone (the cascode_gate deck) gives s of 0.83 to 0.84 at the four corners. The cascode's g_m in the C_A and C_DIN fit is s times the table's as well: 109 % at tt (109, 51, 47), 63.2 % at ss_cold (62, 19, 16), 138 % at ss_hot (97, 91, 138) and 377 % at ff_hot (14, 24, 377), on the decks of ``make model-unseen`` at 23e8688 with the cascode_gate deck run as well (``--only cascode_gate``). The figures of ``make model-unseen`` at 8124071 are the same.

   Each sub-model holds the transistors when it is replayed along the transistors' own waveforms (a step at tt with VCN and the currents into the cascode, the conveyor and the DAC saved, extracted core): the cascode current from its table, with VCN as measured, lies within 2 uA of the cascode's current, and the pull-up charge over the first 100 ns within 1 %. The effective C_G from the charge into G over the step is 10.8 pF on both the model and the transistors (ss_cold). The step's settling is steep in all of them, though. The 1 % band of the full-range step is 2 mV of G at code 31. In the model at tt the conveyor lets go 35 ns after the rising code edge with G 11 mV short of its final value, against 3 mV on the transistors, which is about 2 % less charge from the conveyor over the edge. In a sensitivity run on the block decks of a ``signoff sim`` of the model bench at tt (model of attempt 4), 0.8 times the sense current moved the model's rising edge from 75 to 34 ns (36 ns on the transistors) and its falling edge from 81 to 27 ns (63 ns), and 0.97 times C_G moved the falling edge from 81 to 59 ns. At ff_hot the falling edge to 1 % of the final value takes 995 ns against 209 ns (attempts 4 and 7). There, 80 to 100 ns after the falling code edge, when the conveyor has let go, G sits 10 mV above its final value in the model and 0.4 to 2.4 mV below it on the transistors. From above, M20 takes more than the DAC gives, A stays collapsed onto DIN, and G creeps down through R at 0.007 mV/ns. From below, A and DIN recover at once. The tail's length thus turns on the sign of a few mV at the release. Best figures: at tt 88.1 % (attempt 2), at ss_cold 43.7 % (attempt 1), at ss_hot 134 % (attempt 4) and at ff_hot 377 % (attempts 4 and 7). Row g stays missed at tt, and the own row is listed in ``signoff/pending``.

   Attempts 8 to 10 were run on the block decks and transistor step of a ``signoff sim signoff/tausink.toml model --corner tt`` at e288dc4 (core extracted, other cells as schematics), fitted and run again with ``benches/model.py --refit``, and the kept model was then run as a whole bench. The figures are given per edge: rise, fall, rise to 1 % of the final value and fall to 1 % of the final value, against 36.4, 63.0, 35.9 and 330 ns on the transistors.

   8. The sense current at its table value at once, with the drive keeping its fire delay and release lag (not kept). The earlier model passed I_SA through the drive's delay and lag, although the sense device is the input stage, with its source on A: 76.7, 121, 75.6 and 500 ns (111, 93, 111 and 51 %).
   9. The reference's shares of A and G read at the sense device's state. A step deck at tt with the up reference and the sense device's current saved showed, by a least-squares fit of the reference's moves on A's and G's, a share of A of 0.22 while the pull-up drives 70 uA and 0.13 to 0.14 near its release, and the constant shares (0.136 and 0.80) had u 15 mV short of the shift that the sense current calls for 40 ns after the rising code edge. A new deck (conveyor_ac) gives c_A and c_G from the reference's AC response at 20 MHz with A - G from -0.6 to 0.6 V at G = 1.0 V, and the reference's DC slope against G from two operating points. With these, u follows the sense current's shift within 3 mV over the first 50 ns. The model, with the fire delay and the lagged sense current of before, gave 75.6, 116, 74.5 and 470 ns (108, 84, 108 and 42 %), run on the parameters of the refit with these tables added (not kept on its own).
   10. The drive through a first-order lag whose time constant is read at the drive's own current, from the phase of the drive's AC response to A in the same deck (3.9 ns at 5 uA, 1.0 ns at 80 uA, 0.52 ns at 330 uA and 0.30 ns at 1 mA for the pull-up at tt), in place of the fire and release delays, with the shares of attempt 9 and the sense current of attempt 8 (kept). Along the transistors' rising edge the drive had stood 7 % above the DC drive at the same sense current 16 ns after the code edge and 55 % above it at 28 ns, which is a lag of 0.6 to 1.3 ns at those currents, and the release delay from the step deck was 0.1 ns, the fit's floor. The conveyor_tran deck now steps A only, for tau_ref. The model bench at tt (``signoff sim signoff/tausink.toml model --corner tt -j 2`` at f8019d8, extracted core) gives 37.1, 66.0, 36.7 and 438 ns (1.9, 4.7, 2.3 and 32.5 %, so ``settle_error_pct`` is 32.5 %), with overshoot 0.60 against 0.32 % and conveyor boost 3.48 against 3.56. The rising edge and the falling edge now hold the transistors. The falling edge's tail to 1 % of its final value does not. There the output decays from 12 uA above its final value 100 ns after the falling code edge with a nearly constant time constant of about 140 ns in the model, while on the transistors the decay quickens (from 0.73 to 0.42 of its value per 40 ns between 100 and 460 ns). A and DIN rise back more slowly on the transistors than in the model until about 200 ns and faster after. Fitted from 150 to 450 ns after the falling code edge, G decays with 125 ns on the transistors and 137 ns in the model, but on the transistors toward a point 0.38 mV below its final value, which it passes at about 500 ns. G then stays up to 0.14 mV below its final value until about 1.2 us, which is 0.5 % of the final output at code 2. That slow return matches the references' recovery (tau_ref of 625 and 684 ns at tt), and at code 2 the conveyor's rest current of a few tens of nA sets G's place. The model takes that rest current from the DC sweep at G alone, without the reference shift. Row g stays missed at tt, on that edge only.

   ``make model-unseen`` at f8019d8 (core extracted, other cells as schematics) ran the model of attempt 10 at all four corners. Per edge (rise, fall, rise to the final value, fall to the final value): tt 1.9, 4.7, 2.3 and 32.5 %, ss_cold 17, 3.1, 18 and 6.3 % (17.8 %, own row met there), ss_hot 14, 114, 14 and 148 % (148 %, against 138 % with the model of attempt 7) and ff_hot 60, 14, 60 and 365 % (365 %, against 377 %). The rising edge at ff_hot now takes 43 ns against 109 ns on the transistors, which overshoot by 2.8 % (0.43 % in the model). On the unseen steps the worst per-edge error of code 8 to 31 went from 139 to 12.4 % at tt, from 81 to 53 % at ss_cold, from 34 to 22 % at ss_hot and from 118 to 9.8 % at ff_hot, and that of code 2 to 16 from 12.0 to 15.6 % at tt, 7.4 to 7.9 % at ss_cold, 86 to 88 % at ss_hot and 242 to 210 % at ff_hot. Best figures now: at tt 32.5 % (attempt 10), at ss_cold 17.8 % (attempt 10), at ss_hot 134 % (attempt 4) and at ff_hot 365 % (attempt 10). The model of attempt 10 is kept. Row g stays missed at tt and is listed in ``signoff/pending``, as is the own row.

   11. The currents through the window references' capacitances to A and G while the references recover, kept. A step deck at tt with both references, gbuf, VCN and the sense devices' currents saved (extracted core, circuits of f7da275) showed that over the falling edge's tail at code 2 the pull-up's reference sits 9 mV above its DC place 0.4 us after the falling code edge and 4.6 mV at 0.8 us, recovering at the references' pace. At 0.8 us its coupling capacitor to G (1.2 pF) takes about 9 nA out of G, and the pull-down's about 1 nA more, which is what holds G 0.14 mV below its final value there. The sense devices' own currents were then within 0.3 nA of their final values, so the rest current read at G alone was not the cause. The lumped C_A and C_G, read at 40 MHz, keep each reference on its capacitive divider and carry none of this charge. The model now adds c_A C_ref u / tau_ref out of A and c_G C_ref u / tau_ref out of G for each side, with C_ref the reference's own capacitance from a unit AC current into it at 20 MHz with A and G held (a new step in the conveyor_ac deck, 1.37 pF for the pull-up and 0.345 pF for the pull-down at tt with A at G). The model bench at tt (``signoff sim signoff/tausink.toml model --corner tt -j 2`` at 5db5f7a, core extracted, other cells as schematics) gives 37.3, 66.0, 36.9 and 386 ns against 38.6, 64.7, 38.1 and 332 ns on the transistors (3.5, 2.0, 3.1 and 16.3 %), so ``settle_error_pct`` is 16.3 % and row g is met. The same bench at the commit before (f7da275, the model of attempt 10 on the same circuits) gave 37.1, 66.0, 36.7 and 438 ns (4.0, 1.9, 3.6 and 31.9 %). The model's G now undershoots its final value in the tail as well, by 0.02 mV against 0.14 mV, because its pull-down reference still recovers with the 684 ns of the conveyor_tran deck and its sense device keeps about 12 nA flowing into A 0.8 us after the falling code edge, where the transistors' reference is back within 3 mV of its DC place. The same bench at the other corners at 5db5f7a gives, per edge, ss_cold 11.9, 5.2, 12.5 and 1.8 % (12.5 %, own row met), ss_hot 10.1, 107, 9.8 and 148 % (148 %) and ff_hot 60.6, 10.2, 60.2 and 342 % (342 %). The model of attempt 10, fitted and run again on the same block decks and transistor steps (``benches/model.py --refit`` with the code of f7da275), gives 11.6, 4.3, 12.1 and 5.8 % at ss_cold (12.1 %), 9.0, 104, 8.7 and 143 % at ss_hot (143 %) and 60.8, 9.7, 60.4 and 360 % at ff_hot (360 %). The recovery currents thus shorten the falling tail at ss_cold and ff_hot as at tt, but at ss_hot the model's falling edge, already twice as slow as the transistors', gets slower still, and the worst figure there goes from 143 to 148 %, and at ss_cold from 12.1 to 12.5 % (on the rising edge to the final value, which the recovery currents barely touch). Best figures now: at tt 16.3 % (attempt 11, row g met), at ss_cold 12.5 % (attempt 11; 12.1 % with the model of attempt 10 on the same runs), at ss_hot 134 % (attempt 4) and at ff_hot 342 % (attempt 11). On the steps that the fit never saw at tt (``benches/model.py --unseen`` on the run at 5db5f7a), the worst per-edge error of code 2 to 16 is 16.7 % (rise, fall, rise to the final value and fall to the final value 16.5, 1.1, 16.7 and 11.2 %) and of code 8 to 31 5.4 % (5.4, 0.4, 5.2 and 3.2 %). The model of attempt 10, run on the parameters of the bench at f7da275 against the same transistor steps, gave 17.1 % (16.8, 0.7, 17.1 and 7.0 %) and 6.0 % (4.7, 1.0, 4.6 and 6.0 %), so the falling tail of code 2 to 16 is the one edge there that moved away from the transistors. The model of attempt 11 is kept. The own row stays listed in ``signoff/pending``.

