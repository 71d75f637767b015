# Tausink

Tausink is a 5-bit current sink for an indicator LED, built in IHP SG13G2 on its 3.3 V sg13_hv devices. It sinks 64 uA per code step, up to 1.984 mA at code 31, from a 2.7 to 3.6 V supply and with its output anywhere from 1.0 to 3.0 V. A binary-weighted PMOS DAC copies the bench's 3.2 uA reference into node A, and a 1:20 NMOS mirror multiplies that into the output. The mirror gate is about 4 pF, so a plain diode connection would follow a full-range step slowly. We drive the gate with non-linear current-conveyor (NL-CCII) feedback instead. A reaches the gate G through a 50 kOhm rppd resistor, and a class-AB conveyor stage stays off while A - G lies inside a dead zone of 0.2 to 0.3 V. Outside it the conveyor slews G hard, and inside it the diode connection through the resistor settles the last percent linearly. An OTA holds the output mirror drain at the input mirror drain (an input-referred regulated cascode), which gives the output resistance and removes the drain-voltage error between the two sides.

```
          IREF   EN                code[4:0]            speed[1:0]
            |    |                     |                     |
       +----v----v---+  VP, VPC  +-----v--------+   A   +----v------+
 VDD --|  sink_bias  |---------->|   sink_dac   |--+--->| sink_ccii |
       +------+------+           +--------------+  |    | R, C_F,   |
              | VCN, VBO, ENB                      |    | dead zone |
       +------v------------------------------------v-+  +-----+-----+
       | sink_core (drawn): input cascode MC,        |        | G
       | M20, M21 x20 in a common-centroid array,    |<-------+
       | output cascode M23, drain-regulation OTA    |-------------> OUT
       | (+ is DIN, - is DOUT, output CGO = CG)      |
       +---------------------------------------------+
```

The core (mirror, both cascodes and the OTA) is laid out in Magic. Its layout passes the kit's DRC and an LVS match in netgen, and every row of the sink is simulated with the core extracted from that layout. The bias cell, the DAC and the conveyor are simulated from their schematics, with estimated wire loads.

## Results

The figures below come from one whole `make check` (the test command that `.ci/run` calls) at commit c3b71ee, which ran `signoff run` on `signoff/tausink.toml` and `signoff/sink_core.toml` at tt, ss_cold, ss_hot and ff_hot. In that run the core is the extraction of its layout (capacitance only) and the other three cells are schematics. Nothing here comes from the model, which is not built yet. The typical figure is given first and the worst corner after it.

| Row | Specification | Typical (tt) | Worst corner | Status |
|---|---|---|---|---|
| function: worst code error, codes 1 to 31, through the LED | at most 3 % | 0.065 % | 0.33 % (ff_hot) | met |
| a: copy error at code 4, mean and 3 sigma, 30 seeds, OUT at 1.0 V | within 3 % | -1.82 to +1.79 % | -1.97 to +1.94 % (ss_cold) | met, extracted core |
| a: copy error at code 31, same | within 3 % | -0.92 to +0.91 % | -1.00 to +1.02 % (ss_cold) | met, extracted core |
| b: output change from 1.0 to 3.0 V at code 31 | at most 0.2 % | not a row corner | 0.101 % (ss_hot), 0.051 % (ss_cold) | met, extracted core |
| c: settling of code 2 to 31 and back, 1 % of the step | at most 500 ns | 66.6 ns | 117.9 ns (ss_cold) | met, extracted core |
| c: settling to 1 % of the final value, both edges | at most 500 ns | 302.3 ns | 370.5 ns (ff_hot) | met, extracted core |
| c: conveyor boost (time to half the rising step, speed 00 over speed 11) | at least 2 | 3.45 | 3.23 (ff_hot) | met, extracted core |
| c: overshoot, larger of the two edges | reported | 0.46 % | 0.60 % (ss_cold) | reported |
| c stretch: the same settling | at most 200 ns | 66.6 ns | 117.9 ns (ss_cold) | stretch met |
| d: supply current with EN low, less I(IREF) | at most 2 uA at ff_hot | not a row corner | 0.036 uA (ff_hot) | met |
| e: EN rising to 1 % of code 31 | at most 2 us | 505 ns | 554 ns (ss_hot) | met |
| f: supply current at code 31, less I(IREF) | at most 260 uA at tt | 134 uA | | met |
| g: model settling against the transistors | within 20 % | | | open, the model is not built |
| INL from the model | stretch, 0.5 LSB | | | not measured, the model is not built |
| drain-loop phase margin, codes 1 and 31, OUT at 1.0 and 3.0 V | at least 45 deg | 63.2 deg | 62.0 deg (ff_hot) | met |
| gate-loop phase margin, codes 1, 4 and 31, OUT at 1.0 and 3.0 V | at least 45 deg | 77.8 deg | 77.0 deg (ss_cold) | met |
| start-up: VDD ramped in 10 us, EN high, end of ramp to 1 % of code 31 | at most 2 us | 23 ns | 61 ns (ss_cold) | met |
| core alone: drain-loop phase margin (core_loop bench) | at least 45 deg | 66.7 deg | 63.0 deg (ss_cold) | met, extracted core |
| core area | reported | 23,194 um2 (220.5 x 105.2 um) | | reported, layout |
| own: VDD - VP in power-down (reference still biased) | 1.0 to 1.6 V | 1.28 V | 1.21 V (ff_hot) | met |
| own: opposite-side conveyor firings on the full step | none | 0 | 0 | met |

The core's configuration ends in SIGNOFF PASS (zero DRC errors in the kit's deck, 83 devices and 12 ports matched in LVS, its row met, its planted fault caught). The sink's ends in SIGNOFF OPEN: every row that runs is met, its planted fault is caught, and `signoff/pending` lists the model, the design-review cases that are still open, one item where signoff cannot take a kit device (the NWell junction, which stands in as a diode card of our own, `models/nwell_junction.lib`), and the device that is still out of the model's range. That `make check` took 5 minutes 26 seconds on 8 cores. The datasheet (`doc/datasheet.rst`) gives the block figures and the open items, `doc/design_review.rst` lists each review case with the run that covers it, and `doc/crossings.rst` holds the record of `make crossings`.

## Using it

| Command | What it does |
|---|---|
| `make sim` | runs the whole sink at typical through the codes bench and prints its figures (`make sim BENCH=step CORNER=ss_hot` for any other bench and corner) |
| `make check` | builds the netlists from the xschem sources and the core's layout, runs the measurement tests, the device-range check and our layout rules, then `signoff run` whole on every configuration in `signoff/`, and prints `signoff/pending` |
| `make layout` | draws the core with Magic into `build/layout/sink_core.gds` and plots it into `doc/plots/sink_core_layout.png` |
| `make layout-rules` | measures the substrate-tie distance (LU.b) and the wide-line spacing on the built core |
| `make device-range` | checks every netlisted hv MOS device against the model's range of L and finger width |
| `make crossings` | runs the block benches and the short row benches at nine crossings outside the sign-off corners, and types out `doc/crossings.rst` (not part of CI) |
| `make step-loaded` | runs the step bench with and without estimated layout loads at tt and ss_hot |
| `make schematics` | types the leaf schematics out again from their scripts in `cells/gen/` |

`.ci/run` installs what the checks use and calls `make check`.

The project needs the `signoff` command, which is installed on the design machines and is the project's sign-off. It runs every bench at the corners of the locked limits files (tt, ss_cold, ss_hot and ff_hot, with 30 fixed mismatch seeds for the copy rows), checks the drawn core's DRC and LVS, simulates its extraction, and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, with its reason.

## Layout of the repository

| Path | Content |
|---|---|
| `cells/` | the four leaf cells as xschem schematics, and `cells/gen/`, the scripts that type them out |
| `layout/sink_core.tcl` | the Magic script that draws the core |
| `top/tausink.spice` | the hand-written assembly, with the wire loads between blocks |
| `models/nwell_junction.lib` | the NWell-to-substrate junction as one diode card with the kit's figures, for the conveyor's sense-device well on A, because signoff does not take the kit's own junction device |
| `benches/` | plain ngspice decks, the bench LED model, `measure.py`, which turns what the decks write into figures, and the crossings configuration and script |
| `checks/` | our own layout-rule measurement and the device-range check |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | tests of the measurements and checks and of the junction card against the kit, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the datasheet, the design review table, the crossings record and the failure log |
