Model on steps the fit never saw
================================

The model is fitted at each corner from the block decks of the model bench, which see only the step from code 2 to 31. This record holds that step beside two that the fit never saw, code 2 to 16 and 8 to 31 and back, each simulated on the transistors and on the model, and measured edge by edge with the step bench's own functions. The error is abs(model - transistors) / transistors.

Made by make model-unseen at commit 93e64310407df2f0e5801a88da53ddf7428cb32c, with sink_bias from its schematic, sink_dac from its schematic, sink_ccii from its schematic, sink_core extracted from its layout.

.. list-table::
   :header-rows: 1

   * - Corner
     - Step
     - Edge
     - Model (ns)
     - Transistors (ns)
     - Error (%)
   * - tt
     - 2 to 31
     - rise, 1 % of the step
     - 37.3
     - 38.6
     - 3.5
   * - tt
     - 2 to 31
     - fall, 1 % of the step
     - 66.0
     - 64.7
     - 2.0
   * - tt
     - 2 to 31
     - rise, 1 % of the final value
     - 36.9
     - 38.1
     - 3.1
   * - tt
     - 2 to 31
     - fall, 1 % of the final value
     - 386.3
     - 332.1
     - 16.3
   * - tt
     - 2 to 16
     - rise, 1 % of the step
     - 102.8
     - 123.1
     - 16.5
   * - tt
     - 2 to 16
     - fall, 1 % of the step
     - 188.7
     - 190.8
     - 1.1
   * - tt
     - 2 to 16
     - rise, 1 % of the final value
     - 100.3
     - 120.5
     - 16.7
   * - tt
     - 2 to 16
     - fall, 1 % of the final value
     - 333.9
     - 375.8
     - 11.2
   * - tt
     - 8 to 31
     - rise, 1 % of the step
     - 34.0
     - 32.3
     - 5.4
   * - tt
     - 8 to 31
     - fall, 1 % of the step
     - 107.5
     - 107.0
     - 0.4
   * - tt
     - 8 to 31
     - rise, 1 % of the final value
     - 32.5
     - 30.9
     - 5.2
   * - tt
     - 8 to 31
     - fall, 1 % of the final value
     - 154.2
     - 159.2
     - 3.2
   * - ss_cold
     - 2 to 31
     - rise, 1 % of the step
     - 55.4
     - 49.5
     - 11.9
   * - ss_cold
     - 2 to 31
     - fall, 1 % of the step
     - 138.2
     - 145.8
     - 5.2
   * - ss_cold
     - 2 to 31
     - rise, 1 % of the final value
     - 54.6
     - 48.6
     - 12.5
   * - ss_cold
     - 2 to 31
     - fall, 1 % of the final value
     - 369.1
     - 375.7
     - 1.8
   * - ss_cold
     - 2 to 16
     - rise, 1 % of the step
     - 110.4
     - 121.5
     - 9.1
   * - ss_cold
     - 2 to 16
     - fall, 1 % of the step
     - 209.5
     - 228.8
     - 8.4
   * - ss_cold
     - 2 to 16
     - rise, 1 % of the final value
     - 108.4
     - 119.4
     - 9.2
   * - ss_cold
     - 2 to 16
     - fall, 1 % of the final value
     - 369.3
     - 386.8
     - 4.5
   * - ss_cold
     - 8 to 31
     - rise, 1 % of the step
     - 51.0
     - 42.9
     - 18.9
   * - ss_cold
     - 8 to 31
     - fall, 1 % of the step
     - 26.5
     - 28.0
     - 5.2
   * - ss_cold
     - 8 to 31
     - rise, 1 % of the final value
     - 47.6
     - 39.9
     - 19.4
   * - ss_cold
     - 8 to 31
     - fall, 1 % of the final value
     - 106.2
     - 69.4
     - 53.0
   * - ss_hot
     - 2 to 31
     - rise, 1 % of the step
     - 66.4
     - 60.3
     - 10.1
   * - ss_hot
     - 2 to 31
     - fall, 1 % of the step
     - 126.5
     - 61.1
     - 107.0
   * - ss_hot
     - 2 to 31
     - rise, 1 % of the final value
     - 65.6
     - 59.7
     - 9.8
   * - ss_hot
     - 2 to 31
     - fall, 1 % of the final value
     - 306.0
     - 123.4
     - 147.9
   * - ss_hot
     - 2 to 16
     - rise, 1 % of the step
     - 144.8
     - 162.3
     - 10.8
   * - ss_hot
     - 2 to 16
     - fall, 1 % of the step
     - 221.3
     - 119.1
     - 85.8
   * - ss_hot
     - 2 to 16
     - rise, 1 % of the final value
     - 141.6
     - 158.8
     - 10.9
   * - ss_hot
     - 2 to 16
     - fall, 1 % of the final value
     - 538.3
     - 333.8
     - 61.2
   * - ss_hot
     - 8 to 31
     - rise, 1 % of the step
     - 65.8
     - 86.1
     - 23.6
   * - ss_hot
     - 8 to 31
     - fall, 1 % of the step
     - 161.1
     - 150.7
     - 6.9
   * - ss_hot
     - 8 to 31
     - rise, 1 % of the final value
     - 62.1
     - 79.2
     - 21.7
   * - ss_hot
     - 8 to 31
     - fall, 1 % of the final value
     - 213.5
     - 204.7
     - 4.3
   * - ff_hot
     - 2 to 31
     - rise, 1 % of the step
     - 43.7
     - 110.7
     - 60.6
   * - ff_hot
     - 2 to 31
     - fall, 1 % of the step
     - 59.8
     - 54.3
     - 10.2
   * - ff_hot
     - 2 to 31
     - rise, 1 % of the final value
     - 43.2
     - 108.6
     - 60.2
   * - ff_hot
     - 2 to 31
     - fall, 1 % of the final value
     - 933.2
     - 211.0
     - 342.2
   * - ff_hot
     - 2 to 16
     - rise, 1 % of the step
     - 122.5
     - 113.1
     - 8.3
   * - ff_hot
     - 2 to 16
     - fall, 1 % of the step
     - 243.5
     - 80.8
     - 201.5
   * - ff_hot
     - 2 to 16
     - rise, 1 % of the final value
     - 118.7
     - 107.0
     - 10.9
   * - ff_hot
     - 2 to 16
     - fall, 1 % of the final value
     - 622.5
     - 358.6
     - 73.6
   * - ff_hot
     - 8 to 31
     - rise, 1 % of the step
     - 46.2
     - 45.4
     - 1.8
   * - ff_hot
     - 8 to 31
     - fall, 1 % of the step
     - 158.9
     - 145.1
     - 9.5
   * - ff_hot
     - 8 to 31
     - rise, 1 % of the final value
     - 42.7
     - 42.0
     - 1.7
   * - ff_hot
     - 8 to 31
     - fall, 1 % of the final value
     - 211.7
     - 203.4
     - 4.1
