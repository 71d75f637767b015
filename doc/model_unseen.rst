Model on steps the fit never saw
================================

The model is fitted at each corner from the block decks of the model bench, which see only the step from code 2 to 31. This record holds that step beside two that the fit never saw, code 2 to 16 and 8 to 31 and back, each simulated on the transistors and on the model, and measured edge by edge with the step bench's own functions. The error is abs(model - transistors) / transistors.

Made by make model-unseen at commit 23e86882c7867e2e446531ace32f981b3cbe52d8, with sink_bias from its schematic, sink_dac from its schematic, sink_ccii from its schematic, sink_core extracted from its layout.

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
     - 74.8
     - 36.4
     - 105.4
   * - tt
     - 2 to 31
     - fall, 1 % of the step
     - 80.7
     - 63.0
     - 28.0
   * - tt
     - 2 to 31
     - rise, 1 % of the final value
     - 73.6
     - 35.9
     - 105.3
   * - tt
     - 2 to 31
     - fall, 1 % of the final value
     - 479.9
     - 330.4
     - 45.2
   * - tt
     - 2 to 16
     - rise, 1 % of the step
     - 124.5
     - 121.0
     - 2.9
   * - tt
     - 2 to 16
     - fall, 1 % of the step
     - 207.2
     - 189.1
     - 9.6
   * - tt
     - 2 to 16
     - rise, 1 % of the final value
     - 121.7
     - 118.3
     - 2.9
   * - tt
     - 2 to 16
     - fall, 1 % of the final value
     - 374.3
     - 374.1
     - 0.1
   * - tt
     - 8 to 31
     - rise, 1 % of the step
     - 68.9
     - 30.1
     - 129.0
   * - tt
     - 8 to 31
     - fall, 1 % of the step
     - 94.3
     - 105.1
     - 10.2
   * - tt
     - 8 to 31
     - rise, 1 % of the final value
     - 64.2
     - 28.8
     - 123.1
   * - tt
     - 8 to 31
     - fall, 1 % of the final value
     - 137.9
     - 157.3
     - 12.4
   * - ss_cold
     - 2 to 31
     - rise, 1 % of the step
     - 75.6
     - 47.2
     - 60.2
   * - ss_cold
     - 2 to 31
     - fall, 1 % of the step
     - 163.4
     - 144.0
     - 13.4
   * - ss_cold
     - 2 to 31
     - rise, 1 % of the final value
     - 74.6
     - 46.2
     - 61.6
   * - ss_cold
     - 2 to 31
     - fall, 1 % of the final value
     - 426.2
     - 373.8
     - 14.0
   * - ss_cold
     - 2 to 16
     - rise, 1 % of the step
     - 120.9
     - 119.3
     - 1.4
   * - ss_cold
     - 2 to 16
     - fall, 1 % of the step
     - 231.2
     - 227.0
     - 1.9
   * - ss_cold
     - 2 to 16
     - rise, 1 % of the final value
     - 118.8
     - 117.2
     - 1.4
   * - ss_cold
     - 2 to 16
     - fall, 1 % of the final value
     - 409.8
     - 384.9
     - 6.5
   * - ss_cold
     - 8 to 31
     - rise, 1 % of the step
     - 69.1
     - 40.5
     - 70.8
   * - ss_cold
     - 8 to 31
     - fall, 1 % of the step
     - 23.5
     - 26.1
     - 10.1
   * - ss_cold
     - 8 to 31
     - rise, 1 % of the final value
     - 65.5
     - 37.6
     - 74.4
   * - ss_cold
     - 8 to 31
     - fall, 1 % of the final value
     - 29.7
     - 66.9
     - 55.7
   * - ss_hot
     - 2 to 31
     - rise, 1 % of the step
     - 111.0
     - 57.5
     - 93.3
   * - ss_hot
     - 2 to 31
     - fall, 1 % of the step
     - 108.4
     - 58.3
     - 85.9
   * - ss_hot
     - 2 to 31
     - rise, 1 % of the final value
     - 109.6
     - 56.9
     - 92.6
   * - ss_hot
     - 2 to 31
     - fall, 1 % of the final value
     - 282.5
     - 120.9
     - 133.6
   * - ss_hot
     - 2 to 16
     - rise, 1 % of the step
     - 170.8
     - 159.4
     - 7.2
   * - ss_hot
     - 2 to 16
     - fall, 1 % of the step
     - 214.8
     - 116.3
     - 84.7
   * - ss_hot
     - 2 to 16
     - rise, 1 % of the final value
     - 167.3
     - 156.0
     - 7.3
   * - ss_hot
     - 2 to 16
     - fall, 1 % of the final value
     - 526.2
     - 330.9
     - 59.0
   * - ss_hot
     - 8 to 31
     - rise, 1 % of the step
     - 105.3
     - 83.2
     - 26.5
   * - ss_hot
     - 8 to 31
     - fall, 1 % of the step
     - 167.3
     - 147.9
     - 13.1
   * - ss_hot
     - 8 to 31
     - rise, 1 % of the final value
     - 99.2
     - 76.3
     - 29.9
   * - ss_hot
     - 8 to 31
     - fall, 1 % of the final value
     - 215.6
     - 201.9
     - 6.8
   * - ff_hot
     - 2 to 31
     - rise, 1 % of the step
     - 88.6
     - 108.9
     - 18.6
   * - ff_hot
     - 2 to 31
     - fall, 1 % of the step
     - 63.4
     - 52.2
     - 21.4
   * - ff_hot
     - 2 to 31
     - rise, 1 % of the final value
     - 86.9
     - 106.7
     - 18.6
   * - ff_hot
     - 2 to 31
     - fall, 1 % of the final value
     - 995.4
     - 208.8
     - 376.8
   * - ff_hot
     - 2 to 16
     - rise, 1 % of the step
     - 149.3
     - 110.6
     - 35.0
   * - ff_hot
     - 2 to 16
     - fall, 1 % of the step
     - 266.9
     - 78.7
     - 239.1
   * - ff_hot
     - 2 to 16
     - rise, 1 % of the final value
     - 144.9
     - 104.5
     - 38.7
   * - ff_hot
     - 2 to 16
     - fall, 1 % of the final value
     - 700.2
     - 356.6
     - 96.4
   * - ff_hot
     - 8 to 31
     - rise, 1 % of the step
     - 89.9
     - 43.0
     - 109.1
   * - ff_hot
     - 8 to 31
     - fall, 1 % of the step
     - 147.5
     - 143.1
     - 3.1
   * - ff_hot
     - 8 to 31
     - rise, 1 % of the final value
     - 82.8
     - 39.7
     - 108.8
   * - ff_hot
     - 8 to 31
     - fall, 1 % of the final value
     - 196.1
     - 201.3
     - 2.6
