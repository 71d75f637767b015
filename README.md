# Tausink

Tausink is a 5-bit current sink for an indicator LED, built in IHP SG13G2 on its 3.3 V sg13_hv devices. It sinks 64 uA per code step, up to 1.984 mA at code 31, from a 2.7 to 3.6 V supply and with its output anywhere from 1.0 to 3.0 V. A binary-weighted PMOS DAC copies the bench's 3.2 uA reference into node A, and a 1:20 NMOS mirror multiplies that into the output. The bias cell drives the DAC's gate line VP through a unity-gain buffer from a four-unit replica of the DAC, so that the DAC comes back within a few hundred ns of EN. The buffer's output is a pin of its own (VPO), which the assembly joins to VP, so that a bench can open the buffer's loop. The reference loop's capacitor is tied to VDD, so VP follows a supply ramp instead of lagging it. Every input (EN, the code bits and the speed bits) has a two-inverter stage whose first inverter switches near half of VDD, so inputs at 0.3 and 0.7 VDD give full-swing levels inside. The mirror gate is about 10 pF (the model's fit at tt), so a plain diode connection would follow a full-range step slowly. We drive the gate with non-linear current-conveyor (NL-CCII) feedback instead. A reaches the gate G through a 50 kOhm rppd resistor, and a class-AB conveyor stage stays off while A - G lies inside a dead zone of 0.2 to 0.3 V. Outside it the conveyor slews G hard, and inside it the diode connection through the resistor settles the last percent linearly. An OTA holds the output mirror drain at the input mirror drain (an input-referred regulated cascode), which gives the output resistance and removes the drain-voltage error between the two sides.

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

The figures below come from one whole `make check` (the test command that `.ci/run` calls) at commit ce9c3c6, which ran `signoff run` on `signoff/tausink.toml` and `signoff/sink_core.toml` at tt, ss_cold, ss_hot and ff_hot. In that run the core is the extraction of its layout (capacitance only) and the other three cells are schematics. Row g compares the Python model with those circuits at tt, and the INL row is the model's own. Margin is the distance from the worst corner to the limit.

| Row | Specification | Source | Typical (tt) | Worst corner | Margin |
|---|---|---|---|---|---|
| function_tt: worst code error, codes 1 to 31, through the LED | at most 3 % at tt | extracted core, other blocks schematic | 0.0744 % |  | 2.93 % |
| function: the same | at most 3 % | extracted core, other blocks schematic | 0.0744 % | 0.374 % (ff_hot) | 2.63 % |
| a: copy error at code 4, mean and 3 sigma, OUT at 1.0 V | within 3 % | extracted core, other blocks schematic, 30 seeds | -1.39 to +1.64 % | -1.47 to +1.77 % (ss_cold) | 1.23 % |
| a: copy error at code 31, same | within 3 % | extracted core, other blocks schematic, 30 seeds | -0.71 to +0.83 % | -0.76 to +0.93 % (ss_cold) | 2.07 % |
| b: output change from 1.0 to 3.0 V at code 31 | at most 0.2 % at ss_cold and ss_hot | extracted core, other blocks schematic |  | 0.121 % (ss_cold) | 0.0786 % |
| c: settling of code 2 to 31 and back, 1 % of the step | at most 500 ns | extracted core, other blocks schematic | 63.0 ns | 144.0 ns (ss_cold) | 356 ns |
| c: settling to 1 % of the final value, both edges | at most 500 ns | extracted core, other blocks schematic | 330.4 ns | 373.8 ns (ss_cold) | 126 ns |
| c: conveyor boost (time to half the rising step, speed 00 over speed 11) | at least 2 | extracted core, other blocks schematic | 3.56 | 3.00 (ff_hot) | 1.00 |
| c: overshoot, larger of the two edges | reported | extracted core, other blocks schematic | 0.32 % | 2.77 % (ff_hot) |  |
| c stretch: the same settling | at most 200 ns | extracted core, other blocks schematic | 63.0 ns | 144.0 ns (ss_cold) | 56.0 ns |
| d: supply current with EN low, less I(IREF) | at most 2 uA at ff_hot | extracted core, other blocks schematic |  | 0.035 uA (ff_hot) | 1.97 uA |
| e: EN rising to 1 % of code 31 | at most 2000 ns | extracted core, other blocks schematic | 526 ns | 577 ns (ss_hot) | 1,423 ns |
| f: supply current at code 31, less I(IREF) | at most 260 uA at tt | extracted core, other blocks schematic | 168.1 uA |  | 91.9 uA |
| g: model settling against the transistors | within 20 % at tt | model against the extracted core | 5.3 % |  | 14.7 % |
| INL over the 32 codes, endpoint fit (stretch) | at most 0.5 LSB at tt | model, systematic only | 0.00064 LSB |  | 0.499 LSB |
| drain-loop phase margin, codes 1 and 31, OUT at 1.0 and 3.0 V | at least 45 deg | extracted core, other blocks schematic | 62.7 deg | 61.0 deg (ss_cold) | 16.0 deg |
| gate-loop phase margin, codes 1, 4 and 31, OUT at 1.0 and 3.0 V | at least 45 deg | extracted core, other blocks schematic | 76.5 deg | 75.8 deg (ss_cold) | 30.8 deg |
| start-up: VDD ramped in 10 us, EN high, end of ramp to 1 % of code 31 | at most 2000 ns | extracted core, other blocks schematic | 124 ns | 160 ns (ss_hot) | 1,840 ns |
| own: VDD - VP in power-down, reference still biased | 1.0 to 1.6 V | extracted core, other blocks schematic | 1.28 V | 1.21 to 1.34 V | 0.21 V |
| own: opposite-side conveyor firings on the full step | none | extracted core, other blocks schematic | 0 | 0 |  |
| own: wake with 30 mismatch seeds at ss_hot, every seed | at most 2000 ns | extracted core, other blocks schematic |  | 569 to 585 ns (ss_hot) | 1,415 ns |
| core alone: drain-loop phase margin (core_loop) | at least 45 deg | extraction of the core alone | 66.7 deg | 63.0 deg (ss_cold) | 18.0 deg |
| core area | reported | layout | 23,194 um2 |  |  |

Both configurations end in SIGNOFF PASS. The core's passes zero DRC errors in the kit's deck, an LVS match in netgen, its row on the extraction and its planted layout fault. The sink's passes every row above and its two planted circuit faults, one of which (a DAC unit left out) also moves the model's INL from 0.0006 to 0.50 LSB. That `make check` took 10 minutes 42 seconds on 8 cores, and `.ci/run` on a clean clone of commit 0ef3775 (the same circuits, with an empty HOME) gave the same verdicts in 8 minutes 20 seconds. In both runs no operating point of the sink's own analyses needed ngspice's transient fallback; the one analysis that did is the step bench at ss_cold on the copy with the planted resistor fault. `signoff/pending` still lists what stays open: the two conveyor items that three recorded attempts show out of reach (A collapsing onto DIN on the falling edge, and the pull-up letting go with A well above G), CG reaching the supply when an open LED reconnects, and one item where signoff cannot take a kit device (the NWell junction, which stands in as a diode card of our own, `models/nwell_junction.lib`). The datasheet (`doc/datasheet.rst`) gives every row with its source, the model against the transistors, the block figures and the open items, `doc/design_review.rst` lists each review case with the run that covers it, and `doc/crossings.rst` holds the record of `make crossings`.

## Using it

| Command | What it does |
|---|---|
| `make sim` | runs the whole sink at typical through the codes bench and prints its figures (`make sim BENCH=step CORNER=ss_hot` for any other bench and corner) |
| `make check` | builds the netlists from the xschem sources and the core's layout, runs the measurement tests, the device-range check and our layout rules, then `signoff run` whole on every configuration in `signoff/`, and prints `signoff/pending` |
| `make layout` | draws the core with Magic into `build/layout/sink_core.gds` and plots it into `build/layout/sink_core_layout.png` |
| `make layout-plot` | copies that plot into `doc/plots/`, the one target that rewrites the committed picture |
| `make layout-rules` | measures the substrate-tie distance (LU.b) and the wide-line spacing on the built core |
| `make device-range` | checks every netlisted hv MOS device against the model's range of L and finger width |
| `make blocks` | runs the block benches (bias, DAC, conveyor, OTA, mirror, operating points, gate stress) at one corner (`CORNER=ss_hot`) |
| `make crossings` | runs the block benches and the short row benches at nine crossings outside the sign-off corners, and types out `doc/crossings.rst` (not part of CI) |
| `make step-loaded` | runs the step bench with and without estimated layout loads at tt and ss_hot |
| `make schematics` | types the leaf schematics out again from their scripts in `cells/gen/` |
| `make model-unseen` | runs the model bench at the four corners and, on the transistors and the model, two steps that the model's fit never saw (2 to 16 and 8 to 31), and writes the record under `build/` (not part of CI, about 20 minutes on 2 cores) |
| `make model-files` | copies what `make model-unseen` wrote into the committed per-corner parameter files `model/parameters_*.json` and the record `doc/model_unseen.rst` |
| `python3 -m model current --corner tt --code 31 --vout 1.0` | the model's output current from a committed parameter file (`python3 -m model step --corner ss_hot --from 2 --to 31` gives a step's settling, edge by edge) |
| `python3 doc/plots/plot.py` | draws the datasheet's curves from the run folders of a `make check` and of the speed and output-characteristic runs that the datasheet names (needs matplotlib, not part of CI) |

`.ci/run` installs what the checks use and calls `make check`.

The project needs the `signoff` command, which is installed on the design machines and is the project's sign-off. It runs every bench at the corners of the locked limits files (tt, ss_cold, ss_hot and ff_hot, with 30 fixed mismatch seeds for the copy rows), checks the drawn core's DRC and LVS, simulates its extraction, and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, with its reason.

## Layout of the repository

| Path | Content |
|---|---|
| `cells/` | the four leaf cells as xschem schematics, and `cells/gen/`, the scripts that type them out: the bias cell and the conveyor drawn group by group from their device tables, the DAC and the core as regular arrays, all through one writer (`grid.py`) |
| `layout/sink_core.tcl` | the Magic script that draws the core |
| `signoff/` | the sign-off configurations: `tausink.toml` for the whole sink (kind models), `sink_core.toml` for the drawn core, and `sink_dac.toml`, `sink_ccii.toml` and `sink_bias.toml` for the three blocks still to be drawn (kind analog, each with one locked row on the block alone), with the locked limits files and the pending list |
| `top/tausink.spice` | the hand-written assembly, with the wire loads between blocks |
| `models/nwell_junction.lib` | the NWell-to-substrate junction as one diode card with the kit's figures, for the conveyor's sense-device well on A, because signoff does not take the kit's own junction device |
| `benches/` | plain ngspice decks, the bench LED model, `measure.py`, which turns what the decks write into figures, the model bench `model.py` with its block decks in `benches/model/`, and the crossings configuration and script |
| `model/` | the Python model: static transfer with mismatch, and the gate loop with the conveyor's drive (`doc/model.rst`), with one generated parameter file per corner and a command line (`python3 -m model`) |
| `checks/` | our own layout-rule measurement and the device-range check |
| `tests/` | tests of the measurements, the model, the checks, the schematic writer and of the junction card against the kit, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the datasheet, the model's description, the design review table, the crossings record, the record of the model on unseen steps and the failure log |
