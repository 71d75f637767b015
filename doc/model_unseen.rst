Model on steps the fit never saw
================================

The model is fitted at each corner from the block decks of the model bench, which see only the step from code 2 to 31. This record holds that step beside two that the fit never saw, code 2 to 16 and 8 to 31 and back, each simulated on the transistors and on the model, and measured edge by edge with the step bench's own functions. The error is abs(model - transistors) / transistors.

Made by make model-unseen at commit 81240716f9cdc3c1a3dd17bfe21371ce67c250fd, with sink_bias from its schematic, sink_dac from its schematic, sink_ccii from its schematic, sink_core extracted from its layout.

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
     - 76.1
     - 36.4
     - 109.0
   * - tt
     - 2 to 31
     - fall, 1 % of the step
     - 95.2
     - 63.0
     - 51.1
   * - tt
     - 2 to 31
     - rise, 1 % of the final value
     - 75.0
     - 35.9
     - 109.1
   * - tt
     - 2 to 31
     - fall, 1 % of the final value
     - 486.6
     - 330.4
     - 47.3
   * - tt
     - 2 to 16
     - rise, 1 % of the step
     - 126.6
     - 121.0
     - 4.6
   * - tt
     - 2 to 16
     - fall, 1 % of the step
     - 211.7
     - 189.1
     - 12.0
   * - tt
     - 2 to 16
     - rise, 1 % of the final value
     - 123.9
     - 118.3
     - 4.7
   * - tt
     - 2 to 16
     - fall, 1 % of the final value
     - 378.5
     - 374.1
     - 1.2
   * - tt
     - 8 to 31
     - rise, 1 % of the step
     - 71.9
     - 30.1
     - 139.1
   * - tt
     - 8 to 31
     - fall, 1 % of the step
     - 79.8
     - 105.1
     - 24.1
   * - tt
     - 8 to 31
     - rise, 1 % of the final value
     - 67.4
     - 28.8
     - 134.3
   * - tt
     - 8 to 31
     - fall, 1 % of the final value
     - 127.9
     - 157.3
     - 18.7
   * - ss_cold
     - 2 to 31
     - rise, 1 % of the step
     - 76.3
     - 47.2
     - 61.8
   * - ss_cold
     - 2 to 31
     - fall, 1 % of the step
     - 172.0
     - 144.0
     - 19.4
   * - ss_cold
     - 2 to 31
     - rise, 1 % of the final value
     - 75.4
     - 46.2
     - 63.2
   * - ss_cold
     - 2 to 31
     - fall, 1 % of the final value
     - 433.1
     - 373.8
     - 15.8
   * - ss_cold
     - 2 to 16
     - rise, 1 % of the step
     - 122.3
     - 119.3
     - 2.6
   * - ss_cold
     - 2 to 16
     - fall, 1 % of the step
     - 235.8
     - 227.0
     - 3.9
   * - ss_cold
     - 2 to 16
     - rise, 1 % of the final value
     - 120.2
     - 117.2
     - 2.6
   * - ss_cold
     - 2 to 16
     - fall, 1 % of the final value
     - 413.3
     - 384.9
     - 7.4
   * - ss_cold
     - 8 to 31
     - rise, 1 % of the step
     - 71.4
     - 40.5
     - 76.5
   * - ss_cold
     - 8 to 31
     - fall, 1 % of the step
     - 40.2
     - 26.1
     - 53.9
   * - ss_cold
     - 8 to 31
     - rise, 1 % of the final value
     - 67.9
     - 37.6
     - 80.7
   * - ss_cold
     - 8 to 31
     - fall, 1 % of the final value
     - 78.1
     - 66.9
     - 16.6
   * - ss_hot
     - 2 to 31
     - rise, 1 % of the step
     - 112.9
     - 57.5
     - 96.6
   * - ss_hot
     - 2 to 31
     - fall, 1 % of the step
     - 111.6
     - 58.3
     - 91.4
   * - ss_hot
     - 2 to 31
     - rise, 1 % of the final value
     - 111.5
     - 56.9
     - 96.0
   * - ss_hot
     - 2 to 31
     - fall, 1 % of the final value
     - 288.3
     - 120.9
     - 138.4
   * - ss_hot
     - 2 to 16
     - rise, 1 % of the step
     - 174.6
     - 159.4
     - 9.5
   * - ss_hot
     - 2 to 16
     - fall, 1 % of the step
     - 216.3
     - 116.3
     - 86.1
   * - ss_hot
     - 2 to 16
     - rise, 1 % of the final value
     - 171.1
     - 156.0
     - 9.7
   * - ss_hot
     - 2 to 16
     - fall, 1 % of the final value
     - 525.9
     - 330.9
     - 58.9
   * - ss_hot
     - 8 to 31
     - rise, 1 % of the step
     - 108.1
     - 83.2
     - 29.8
   * - ss_hot
     - 8 to 31
     - fall, 1 % of the step
     - 166.4
     - 147.9
     - 12.5
   * - ss_hot
     - 8 to 31
     - rise, 1 % of the final value
     - 102.1
     - 76.3
     - 33.7
   * - ss_hot
     - 8 to 31
     - fall, 1 % of the final value
     - 215.6
     - 201.9
     - 6.8
   * - ff_hot
     - 2 to 31
     - rise, 1 % of the step
     - 93.3
     - 108.9
     - 14.3
   * - ff_hot
     - 2 to 31
     - fall, 1 % of the step
     - 64.9
     - 52.2
     - 24.3
   * - ff_hot
     - 2 to 31
     - rise, 1 % of the final value
     - 91.6
     - 106.7
     - 14.1
   * - ff_hot
     - 2 to 31
     - fall, 1 % of the final value
     - 995.6
     - 208.8
     - 376.9
   * - ff_hot
     - 2 to 16
     - rise, 1 % of the step
     - 155.9
     - 110.6
     - 41.0
   * - ff_hot
     - 2 to 16
     - fall, 1 % of the step
     - 269.1
     - 78.7
     - 241.8
   * - ff_hot
     - 2 to 16
     - rise, 1 % of the final value
     - 151.6
     - 104.5
     - 45.1
   * - ff_hot
     - 2 to 16
     - fall, 1 % of the final value
     - 700.4
     - 356.6
     - 96.4
   * - ff_hot
     - 8 to 31
     - rise, 1 % of the step
     - 93.4
     - 43.0
     - 117.2
   * - ff_hot
     - 8 to 31
     - fall, 1 % of the step
     - 144.8
     - 143.1
     - 1.2
   * - ff_hot
     - 8 to 31
     - rise, 1 % of the final value
     - 86.5
     - 39.7
     - 118.1
   * - ff_hot
     - 8 to 31
     - fall, 1 % of the final value
     - 194.2
     - 201.3
     - 3.5
