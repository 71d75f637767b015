Design review
=============

The plan was reviewed twice before any circuit was drawn, by readers who had no part in it. Each finding below is a failing case worked by hand from the plan, with the fix that the design now carries and the bench that shows the fault absent. Cases 15 to 17 come from the second reading. The last column says what was run for the case, on the schematic. Figures from the row benches come from the signoff run named in the README, and the block benches (bias_op, bias_ramp, dac_op, ccii_dc, ccii_tran, ota_ac, mirror_op) were run at the four corners while the blocks were designed. Nothing in this table was run on an extracted layout, because the core is not drawn yet.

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
     - wake bench at the four corners (395 to 856 ns, with the settling of VP, CG and G printed), sleep bench at ff_hot (0.036 uA)
   * - 2
     - With R = 30 kOhm the plain diode (speed 00) covers most of the rising step in 100 ns, so the boost ratio is 1.05 to 1.6 against a minimum of 2.
     - serious
     - R of about 150 kOhm with C_F across it, and the boost measured as the ratio of the times to half the rising step.
     - step bench at the four corners (ccii_boost 4.6 to 9.9), ccii_tran
   * - 3
     - Source-follower output devices stop short of the gate voltage at both ends of G's range.
     - serious
     - Common-source output devices, a PMOS from VDD and an NMOS to VSS.
     - ccii_dc at G = 0.65, 1.0, 1.3 and 1.55 V, and the step bench's peak conveyor currents (220 to 370 uA) at the four corners
   * - 4
     - An unbiased dead-zone stage moves the output gates in 1 to 3.6 us.
     - serious
     - A few uA of bias per side from VBO, cut in power-down, with the output devices off inside the window.
     - ccii_tran (fire and release delays, rest current)
   * - 5
     - The OTA output cannot reach CG at the slow corners with M23 at an inversion coefficient near 11.
     - serious
     - M23 at an inversion coefficient of 2 to 4 (1.6 mm at L = 0.5 um), a 20 uA OTA tail, 100 mV of output margin.
     - rout and loop benches at their corners (0.10 % at most, 67 degrees at least), mirror_op at the four corners, operating bench at tt, ss_hot and ff_hot. The sf crossing was run by hand only, and ss_cold's operating point waits for the crossings target
   * - 6
     - Copy error mean plus 3 sigma of 2.7 to 3.0 % with a single-unit reference and an I x R cascode bias.
     - serious
     - A four-unit replica reference with its own cascode, the cold gm/I in the budget, a 160 um2 mirror unit.
     - copy bench with 30 seeds at the four corners (code 4 within -1.97 and +1.81 %). The codes bench does not print the DAC gain yet (listed as pending)
   * - 7
     - DIN follows an I x R voltage, and the mirror runs in triode at code 31.
     - serious
     - VCN from a replica of the input cascode on a replica of M20 plus an rppd drop, 50 dB of OTA gain.
     - operating bench at codes 1, 4 and 31 (tt, ss_hot, ff_hot), bias_op at the four corners, copy bench at ff_hot
   * - 8
     - Gate oxide sees 3.6 V at the top of the supply range.
     - serious
     - L of at least 0.6 um (NMOS) and 0.5 um (PMOS) on every pin-driven device, and the stress listed in the datasheet. The supply range is not reduced.
     - not run: no bench prints the largest VGS at ff_hot yet (listed as pending)
   * - 9
     - Codes 1 and 2 never fire the CCII with R = 30 kOhm.
     - minor
     - R = 150 kOhm, so R x 3.2 uA exceeds V_w.
     - lowcode bench at tt and ss_cold: the conveyor fires at code 1, but the output then creeps to its final value, 4.4 to 4.7 us to 1 % on wake and 1.6 us for a step from code 0. Listed as pending
   * - 10
     - The sleep bench subtracted a nominal reference current.
     - minor
     - I(IREF) is measured in the same run and subtracted.
     - sleep bench at ff_hot and supply bench at tt, both with I(IREF) taken from the same run
   * - 11
     - An open LED that reconnects overshoots by about 15 %.
     - minor
     - Reported in the datasheet once measured.
     - not run: listed as pending
   * - 12
     - The code-2 time constant is 155 to 161 ns when hot, not 100 ns.
     - minor
     - R = 150 kOhm brings the hand-over error to 2 uA.
     - step bench at ss_hot and ff_hot (280 and 253 ns)
   * - 13
     - CCII rest leakage through R costs -0.9 % at code 1.
     - minor
     - The dead-zone stage holds the output gates at their rails.
     - ccii_dc (rest current), operating bench at ff_hot (A - G of -0.11 mV at codes 1 and 4, under 1 nA in R)
   * - 14
     - The falling edge drags DIN down and the output undershoots code 2.
     - minor
     - A fast common-source pull-down and a 20 uA OTA tail.
     - step bench at the four corners (lowest DIN 0.34 to 0.49 V, undershoot 0.8 to 2.2 % of the step)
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
     - own row on the powerup bench at the four corners (the whole sink reaches code 31 22 to 84 ns after a 10 us ramp), bias_ramp on the bias cell alone
