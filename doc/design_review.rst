Design review
=============

The plan was reviewed twice before any circuit was drawn, by readers who had no part in it. Each finding below is a failing case worked by hand from the plan, with the fix that the design now carries and the bench that shows the fault absent. Cases 15 to 17 come from the second reading. Cases FC1 to FC6 come from a reading of the first circuit, its waveforms and its runs at nine crossings. Cases MR1 to MR13 come from a reading of the drawn core, its extraction, the model and the measurement code, which fed the measurements with made-up waveforms.

The last column says what was run for the case. Figures from the row benches come from the make check run named in the README (commit ce9c3c6), where the drawn core (mirror, cascodes and OTA) is simulated from its extracted layout and the bias cell, the DAC and the conveyor from their schematics. The block benches (bias_op, bias_ramp, dac_op, ccii_dc, ccii_tran, ota_ac, mirror_op, operating) run on schematics only, because they probe devices by their schematic names. The crossing figures come from ``make crossings`` (doc/crossings.rst), on schematics.

The conveyor's series resistor is now 50 kOhm instead of the 150 kOhm of the reviewed plan (FC1). The cases that rest on R (2, 9 and 12) were run again with the new value, but the change has not had a second reading of its own. Neither have the later changes of the bias cell (the VP buffer for FC4 and the VCN string for FC6) the core's power-down switch on DOUT, and the conveyor's longer keeper MKD (row OP), which were checked only by the benches named below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case in the plan
     - Severity
     - Fix
     - Test or run
   * - 1
     - With VP pulled to VDD in power-down, only the bench's 3.2 uA discharges the 4 to 5 pF on VP, so EN to 1 % of code 31 takes 1.7 to 2.5 us.
     - serious
     - The reference cell stays biased in power-down. The DAC is cut by VPC at VDD, the string and the OTA tail by their bias lines, and CG is held at a defined voltage.
     - wake bench at the four corners (489 to 554 ns, with the settling of VP, CG and G printed), sleep bench at ff_hot (0.036 uA)
   * - 2
     - With R = 30 kOhm the plain diode (speed 00) covers most of the rising step in 100 ns, so the boost ratio is 1.05 to 1.6 against a minimum of 2.
     - serious
     - R weak enough that speed 00 stays slow, and the boost measured as the ratio of the times to half the rising step. R is 50 kOhm since FC1, with C_F across it.
     - step bench at the four corners (ccii_boost 3.00 to 4.62), make crossings (2.96 at the lowest, ff with worst-case passives at 3.6 V and 125 C)
   * - 3
     - Source-follower output devices stop short of the gate voltage at both ends of G's range.
     - serious
     - Common-source output devices, a PMOS from VDD and an NMOS to VSS.
     - ccii_dc at G = 0.65, 1.0, 1.3 and 1.55 V at the four corners, reading the current 0.3 V beyond the window edge that the same sweep finds: at least 361 uA up and 532 uA down (ss_hot, schematic), make crossings (335 uA up and 507 uA down at the least, ss with best-case passives at 125 C), and the step bench's peak conveyor currents (222 to 425 uA) at the four corners
   * - 4
     - An unbiased dead-zone stage moves the output gates in 1 to 3.6 us.
     - serious
     - A few uA of bias per side from VBO, cut in power-down, with the output devices off inside the window.
     - ccii_tran at the four corners (fire delays 2.5 to 3.6 ns, rest current of the cell 6.8 to 7.0 uA, schematic, commit ce9c3c6)
   * - 5
     - The OTA output cannot reach CG at the slow corners with M23 at an inversion coefficient near 11.
     - serious
     - M23 at an inversion coefficient of 2 to 4 (1.6 mm at L = 0.5 um), a 20 uA OTA tail, 100 mV of output margin.
     - rout and loop benches at their corners (0.121 % at most, 61.0 degrees at least), mirror_op at the four corners, operating bench at the four corners (OTA output-side margin 127 mV at the least, ss_hot) and in make crossings (202 mV at sf and -40 C, 102 mV at sf and 125 C)
   * - 6
     - Copy error mean plus 3 sigma of 2.7 to 3.0 % with a single-unit reference and an I x R cascode bias.
     - serious
     - A four-unit replica reference with its own cascode, the cold gm/I in the budget, a 160 um2 mirror unit.
     - copy bench with 30 seeds at the four corners (code 4 within -1.47 and +1.77 %, extracted core), codes bench printing the DAC gain against I(IREF) of the same run at the four corners (gain error +0.025 % at tt, +0.046 % at ss_cold, -0.083 % at ss_hot and -0.057 % at ff_hot, make check at ce9c3c6)
   * - 7
     - DIN follows an I x R voltage, and the mirror runs in triode at code 31.
     - serious
     - VCN from a replica of the input cascode on a replica of M20 plus an rppd drop, 50 dB of OTA gain.
     - operating bench at codes 1, 4 and 31 (tt, ss_hot, ff_hot), bias_op at the four corners, copy bench at ff_hot
   * - 8
     - Gate oxide sees 3.6 V at the top of the supply range.
     - serious
     - L of at least 0.6 um (NMOS) and 0.5 um (PMOS) on every pin-driven device, and the stress listed in the datasheet. The supply range is not reduced.
     - gate_stress bench at ff_hot (schematic): the largest ``|VGS|`` of a signal-path device while enabled is 1.50 V, and five conveyor devices see 3.34 to 3.48 V from gate to drain, listed in the datasheet with the power-down stresses
   * - 9
     - Codes 1 and 2 never fire the CCII with R = 30 kOhm.
     - minor
     - R = 150 kOhm in the first circuit, so R x 3.2 uA exceeded V_w. At 50 kOhm (FC1) it no longer does.
     - With R at 50 kOhm (FC1), R x 3.2 uA is 0.16 V and a step to code 1 no longer fires the conveyor. The slow node is G, charged by the DAC's 3.2 uA alone through R, and on the wake also the conveyor's pull-up reference (Design failures, Slow code-1 tail). lowcode at the four corners (extracted core): EN to 1 % of 64 uA in 1.99 to 2.94 us, code 0 to 1 in 1.00 to 1.32 us, commit ce9c3c6. No row holds code 1, so the tail is recorded in the datasheet and not mended
   * - 10
     - The sleep bench subtracted a nominal reference current.
     - minor
     - I(IREF) is measured in the same run and subtracted.
     - sleep bench at ff_hot and supply bench at tt, both with I(IREF) taken from the same run
   * - 11
     - An open LED that reconnects overshoots by about 15 %.
     - minor
     - Reported in the datasheet. Three kinds of limit on CG in the core were tried and none was kept, because the kick comes from the DOUT step through M23 within 1 ns, and the one clamp that keeps CG off the rail (a PMOS on DIN) costs the drain loop half its gain at ss_hot (Design failures, CG at the rail when an open LED reconnects, listed as pending)
     - open_led bench at the four corners (overshoot 85 to 108 % of the code-31 current, back within 1 % after 126 to 233 ns, CG up to 2.70 to 3.01 V on reconnection, commit ce9c3c6, extracted core), make crossings (CG at the supply for ss with best-case passives at 125 C, schematic)
   * - 12
     - The code-2 time constant is 155 to 161 ns when hot, not 100 ns.
     - minor
     - R = 150 kOhm brought the hand-over error to 2 uA. At 50 kOhm (FC1) the window's linear tail is faster, and the step settles well inside its row.
     - step bench at the four corners (143.4 ns at the slowest, ss_cold) with R at 50 kOhm
   * - 13
     - CCII rest leakage through R costs -0.9 % at code 1.
     - minor
     - The dead-zone stage holds the output gates at their rails.
     - ccii_dc at the four corners (output devices' rest current under 0.03 nA; the sense devices take 0.9 nA from A at G = 0.65 V and up to 34 nA at G = 1.55 V at ff_hot), operating bench at ff_hot (A - G of -0.04 mV at codes 1 and 4, under 1 nA in R, schematic, commit ce9c3c6)
   * - 14
     - The falling edge drags DIN down and the output undershoots code 2.
     - minor
     - A fast common-source pull-down and a 20 uA OTA tail.
     - step bench at the four corners (lowest DIN 0.46 to 0.50 V, undershoot 0.013 % of the step at tt, ss_cold and ss_hot and 0.22 % at ff_hot)
   * - 15
     - Power-down turns off the reference cascode when it shares VPC, VP falls to VSS, and the sleep figure hides real leakage behind the 3.2 uA that the bench still draws.
     - serious
     - The reference cascode has its own gate line, pulled to VSS in power-down. Only the DAC's VPC goes to VDD.
     - own row on the sleep bench at the four corners (VDD - VP of 1.21 to 1.34 V after 20 us of power-down), bias_op
   * - 16
     - On a full-range step the CCII's 5 ns release moves G by 150 mV, A crosses the window and the opposite side fires.
     - serious
     - A proportional drive that tapers to zero at the window edge.
     - own row on the step bench at the four corners (no opposite-side firing), ccii_tran
   * - 17
     - The bias loop can rest with VP at VSS and the cascode lines at VDD when VDD rises with EN high, and no bench ramps VDD.
     - serious
     - VPCR from a PMOS diode pulled down by an NMOS copy, so a low VP pulls the cascode lines down.
     - own row on the powerup bench at the four corners (the whole sink reaches code 31 116 to 160 ns after a 10 us ramp), bias_ramp on the bias cell alone
   * - FC1
     - On the step from code 31 to 2, A collapses onto DIN and then recovers on the few uA between the DAC and M20, so settling to 1 % of the final value takes 480 to 575 ns (1.07 to 1.14 us with layout loads).
     - serious
     - Partly fixed, and out of reach at its cause with this mirror after three recorded attempts. R is 50 kOhm and the pull-down window 0.2 V, so the linear tail inside the window is three times faster, and the pull-up sense device is half as wide, which takes capacitance off A. The input cascode MC is still in triode at low codes (A - DIN is 10 to 15 mV at code 2). A VCN that follows G through a PMOS follower kept MC saturated and A 80 mV above DIN on the falling edge, but DIN then moves 0.21 V with the code, and the drain loop pays for that swing on every step: c_settle_final rose to 299 to 402 ns and the rising overshoot to 6 % on the schematic, fast or slow (Design failures, Code-following VCN). At ff_hot no fixed DIN keeps MC saturated at code 2 and M20 100 mV above its V_DSsat of 0.42 V at code 31. The follower was not kept. A catch from G to A, the review's first direction, held A near G but kept the pull-down from firing, and c_settle_final rose to 443 to 719 ns at the four corners, because the charge left on G after the pull-down lets go leaves only as M20's excess over the DAC current, whatever joins A and G (Design failures, Catch from G to A on the falling edge). Listed as pending, with FC6
     - locked row c_settle_final at the four corners on the extracted core (121 to 374 ns, make check), make step-loaded (236 ns at tt, 409 ns at ss_hot with layout loads, schematic), make crossings (406 ns at the slowest, ff with worst-case passives at 3.6 V and 125 C)
   * - FC2
     - The pull-up lets go with A 244 to 322 mV above G, and the charge left on A overshoots the rising edge by 3 %.
     - serious
     - Partly fixed, and out of reach without a new drive after three recorded attempts. A carries less capacitance, so the overshoot is 0.32 to 0.65 % (2.77 % at ff_hot, where the VCN of FC6 raises it), but the release still comes 292 to 365 mV above G. A window narrowed to 180 kOhm on RWU let go 235 to 300 mV above G and raised the overshoot at ff_hot to 3.01 % (4.12 % with layout loads), MTU at 3 uA overshot by 2.53 to 6.30 %, and a 0.12 V window with 3 uA on MTU let go 79 to 121 mV above G but overshot by 3.5 to 5.5 % and took c_settle_final to 577 ns at ff_hot (Design failures, Narrower pull-up window and a weaker pull-up threshold, and Pull-up released near A = G). A falls only once M20 carries more than the DAC, that is once G has passed its target, so a drive held until A nears G overshoots, while the charge that A holds at the 0.3 V release completes the edge through R (listed as pending)
     - step bench prints A - G at each release (292 to 365 mV rising, -76 to -151 mV falling, four corners, extracted core, make check), make step-loaded (overshoot 1.92 % at tt and 2.04 % at ss_hot with layout loads, schematic)
   * - FC3
     - The well of the pull-up sense device sits on A and is in no netlist.
     - serious
     - Fixed. The sense device is 160 um (10 um fingers) instead of 320 um, and its well junction is in the schematic as one diode on A with the kit's NWell figures (ddnwpsub at xd = 0): 45 to 50 fF at 0.6 V, and 0.49 nA of leakage out of A at 125 C, 0.015 % of code 1. signoff refuses a cell that calls ddnwpsub itself, so the card is our own (a tool row in the pending list), and it starts off in the operating point (Design failures, Kit junction parts stopped the cold operating points)
     - tests/test_nwell_junction.py (the card against the kit's ddnwpsub at -40, 27 and 125 C), every run of make check, make step-loaded and make crossings carries the junction (171 crossing simulations, none failed)
   * - FC4
     - The wake rests on the charge that ten MOS capacitors on VP hand back against the DAC units.
     - serious
     - Fixed. VP is driven by a unity-gain buffer from the reference's cascode drain, which delivers the channel charge of the DAC units on wake, and the ten MOS capacitors are gone. The buffer adds 34 uA to the supply current (Design failures, Wake resting on a capacitor count)
     - wake bench at the four corners (526 to 577 ns, make check), own row with 30 mismatch seeds at ss_hot (569 to 585 ns), make crossings (498 to 548 ns at the nine crossings, 514 ns at tt and 498 ns at ff at 3.6 V and -40 C, schematic)
   * - FC5
     - Devices outside the model's range.
     - minor
     - Fixed. The conveyor's devices are in range (series stacks for the narrow devices, 10 um fingers), and MQ2 in the bias cell is three 8.2 um devices in series
     - checks/device_range.py on every built netlist in make check (250 devices, no miss)
   * - FC6
     - M20 and M21 sit 23 mV above V_DSsat at code 31 at ff, 2.7 V and 125 C.
     - serious
     - Fixed. VCN comes from a diode near its zero-TC point and an rppd drop, because V_GS of MC plus V_DSsat of M20 at code 31 hardly moves with temperature. The price is a deeper triode of MC at low codes when hot and a rising overshoot of 2.8 % at ff_hot (Design failures, Mirror headroom when hot)
     - operating bench at the four corners (M20 at code 31 165, 192, 153 and 128 mV above V_DSsat at tt, ss_cold, ss_hot and ff_hot, commit ce9c3c6, schematic) and in make crossings (106 to 191 mV at the nine crossings, the least at ss with best-case passives at 125 C)
   * - OP
     - Operating points that ngspice reaches only through its transient fallback: the wake and powerup benches in power-down at ss_cold, and code 1 at ss_cold in the codes bench and eight loop analyses.
     - minor
     - Open again. With the input stages in, code 1 at ss_cold in the codes bench and six loop analyses take the fallback again (signoff/pending, op_fallback). Earlier it was fixed for every run of the make check: MPD holds DOUT at VSS in power-down (it had no path to either rail). At code 1 no node lacked a level; the loop from G through the pull-down drivers' gate decided whether Newton converged, and the outcome followed the solver's factoring order. The keeper MKD is two 0.3u/10u devices instead of 7.5u ones (22 nA at ss_cold), with which it converges; 15 um fell back again, so this is not a margin, and a wider MTD, which also converged, slowed the falling edge to 210 to 219 ns (Design failures, Code-1 operating points through the transient fallback at ss_cold)
     - make check at ce9c3c6: no analysis of the sink's runs took the fallback (the one that did is the step bench at ss_cold on the copy with the planted resistor fault); codes, loop and step benches at the four corners on the same circuits (none)
   * - MR1
     - Row g compares the slower edge of each side, the model's rise with the transistors' fall, so it reads 5.3 % while the model misses by +82 % on the rise, -32 % on the fall and -55 % on settling to the final value (tt).
     - serious
     - settle_error_pct is the worst of three errors taken edge by edge: rise with rise, fall with fall, final value with final value.
     - model bench (row g at tt, own row own_model_settle_corners at the other corners), tests/test_model_settling.py with unequal edges in both orders
   * - MR2
     - The model's DIN capacitance takes the input cascode's g_m from Re(Y_DD), which is almost all g_ds where the cascode is in triode, so C_DIN comes out 6.95 pF at ss_hot and 9.47 pF at ff_hot against 0.4 pF measured, and the falling edge takes 757 and 657 ns against 58 and 52 ns.
     - serious
     - g_m from the cascode's own table or an AC injection at VCN, and k_DIN at each code's operating point.
     - model bench at the four corners, tests/test_model.py with g_ds at DIN
   * - MR3
     - One linear C_DIN cannot hold both step sizes. On a one-code step the model gives 1617 and 1998 ns against 434 and 507 ns (ss_hot), and the C_DIN that fits it makes the full-range fall 186 ns against 58 ns.
     - serious
     - DIN from the table of the input cascode's current against A and DIN, not a capacitance.
     - ``make model-unseen``: steps the fit never saw (2 to 16 and 8 to 31) at the four corners, against the transistors
   * - MR4
     - The model's INL leaves out the current at code 0 (0.49 uA at tt on the transistors) and the mismatch.
     - minor
     - Code 0 from the equations, and inl_lsb as mean plus 3 sigma over the model's mismatch samples.
     - model bench against the codes bench's 32 codes at the same corner, tests/test_model.py
   * - MR5
     - Nobody else can call the model. Its only entry needs the sign-off environment and nine decks before anything runs.
     - minor
     - Parameter files per corner from the model bench, and a short command line and Python call with units.
     - tests/test_model_calls.py on the parameter files, the command line and bad input (unknown corner, code 32, missing file)
   * - MR6
     - The step measurement passes a falling edge that never comes. A waveform held at code 31 after the falling code edge reads settle_fall_ns 0 and passes c_settle and c_settle_final, and settle_final, the copy, wake and VDD - VP figures had no known-answer test.
     - serious
     - The step measurement fails unless the output ends within 1 % of the step of code 2 before the rising edge and after the falling edge, and of code 31 after the rising edge. Each figure behind a locked row has a known-answer test.
     - tests/test_measure.py: settle_final with the slow edge swapped, a waveform held at code 31, levels one code off, and the copy, wake, sleep and VDD - VP figures with known answers, factors of 2 and missing input
   * - MR7
     - The layout-rule check passes an empty layout, because a missing layer is an empty region and no N+ counts as clean.
     - serious
     - A layout with no Activ, no substrate tie or no metal fails, and layers on datatypes the check does not read are named.
     - tests/cases/layout_rules (an empty cell, every shape on datatype 5, and a case for each missing layer), tests/test_layout_rules.py, ``make layout-rules`` on the built core
   * - MR8
     - Smaller slips: the sleep figure was printed with as_printed, a 0 V probe sat inside the assembly, ``make layout`` rewrote the committed plot, a test skipped without ngspice, and two keeper comments gave wrong sizes.
     - minor
     - The sleep row is judged as printed, and the measurement refuses a supply current more than 1 nA under the reference. The probe vdac sits in the codes bench between ADAC and A. ``make layout`` plots into build/layout and ``make layout-plot`` copies the plot into doc/plots. The Tian-probe test fails without ngspice. The keeper comments give each device's size and the stack's total.
     - sleep bench (row d without as_printed), codes bench with its own probe, tests/test_measure.py (sleep refusal, Tian probe in ngspice), ``make layout`` leaving the work tree clean
   * - MR9
     - Three attempts were claimed where the failure log recorded one (fc2_pullup_release), and fc1_a_collapse did not try the review's first direction, a catch that holds A near G.
     - minor
     - Each attempt is recorded with its figures, run and corners, and a row with fewer than three recorded attempts stays open.
     - Design failures, Conveyor: a catch from G to A, the narrower pull-up window run again and a 3 uA pull-up threshold, each at the four corners (step bench, extracted core, and step_loaded for the pull-up), with signoff/pending to match
   * - MR10
     - The VP buffer is a feedback amplifier, and no bench opens its loop.
     - serious
     - A loop bench on the bias cell alone, opened between the pins VPO and VP.
     - bias_loop bench, locked row bias_loop_phase_margin of the bias cell's own configuration (signoff/sink_bias.toml)
   * - MR11
     - The tool row on the NWell junction says less than is true. signoff refuses a cell that calls ddnwpsub, but the kit's diode library is loaded in every run, and the card is also kept because the kit's junction stopped cold operating points.
     - minor
     - The pending row says exactly what signoff refuses, and the failure log gives the design reason for the card.
     - signoff/pending (sink_ccii_ddnwpsub), Design failures, Kit junction parts stopped the cold operating points, tests/test_nwell_junction.py
   * - MR12
     - The inputs have no defined levels. With every input at 2.7 V and VDD at 3.6 V the sink runs partly powered down (I_OUT 11.6 % low at ss and 125 C), although 0.75 VDD passes as a CMOS high.
     - serious
     - Every input has a stage of its own: a first inverter that switches near half of VDD and a second that restores full swing. The code and speed stages are NOR gates with ENB, so they draw no crowbar current in power-down. V_IH and V_IL are in the datasheet's pin table (Design failures, Bias cell, Inputs at 0.7 VDD left the sink partly powered down).
     - levels bench with own rows own_input_levels and own_sleep_input_low at the four corners, inputs bench for the thresholds (no row)
   * - MR13
     - VP does not follow VDD. A supply step of 0.9 V in 1 us at code 31 moves I_OUT by 16 % at tt, and in 100 ns takes it to 5.0 mA.
     - serious
     - The reference loop's capacitor CR1 goes to VDD instead of VSS, so a ramp no longer has to charge IREF through the reference stack and VP follows VDD. VCN and CG are gates of NMOS devices with their sources near VSS and stay referred to VSS. The 0.2 pF on VPCR stays at VSS, because at VDD it broke the cold operating points (Design failures, Bias cell, I_OUT following a supply ramp).
     - line bench (VDD ramped 2.7 to 3.6 V in 1 us and back at code 31) with own row own_line_ramp
