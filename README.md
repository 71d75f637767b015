# Tausink

Tausink is a 5-bit current sink for an indicator LED, built in IHP SG13G2 on its 3.3 V sg13_hv devices. It sinks 64 uA per code step, up to 1.984 mA at code 31, from a 2.7 to 3.6 V supply and with its output anywhere from 1.0 to 3.0 V. A binary-weighted PMOS DAC copies the bench's 3.2 uA reference into node A, and a 1:20 NMOS mirror multiplies that into the output. The bias cell drives the DAC's gate line VP through a unity-gain buffer from a four-unit replica of the DAC, so that the DAC comes back within a few hundred ns of EN. The buffer's output is a pin of its own (VPO), which the assembly joins to VP, so that a bench can open the buffer's loop. The reference loop's capacitor is tied to VDD, so VP follows a supply ramp instead of lagging it, as long as the reference brings no capacitance of its own to IREF (datasheet, Operating conditions). Every input (EN, the code bits and the speed bits) has a two-inverter stage whose first inverter switches near half of VDD, so inputs at 0.3 and 0.7 VDD give full-swing levels inside. The mirror gate is about 10 pF (the model's fit at tt), so a plain diode connection would follow a full-range step slowly. We drive the gate with non-linear current-conveyor (NL-CCII) feedback instead. A reaches the gate G through a 50 kOhm rppd resistor, and a class-AB conveyor stage stays off while A - G lies inside a dead zone of 0.2 to 0.3 V. Outside it the conveyor slews G hard, and inside it the diode connection through the resistor settles the last percent linearly. An OTA holds the output mirror drain at the input mirror drain (an input-referred regulated cascode), which gives the output resistance and removes the drain-voltage error between the two sides.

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

The figures below come from one whole `make check` (the test command that `.ci/run` calls) at commit b107908, which ran `signoff run` on the five configurations in `signoff/` at tt, ss_cold, ss_hot and ff_hot. In that run the core is the extraction of its layout (capacitance only) and the other three cells are schematics. Row g and the model's own row compare the Python model with those circuits edge by edge, and the INL row is the model's own. Margin is the distance from the worst corner to the limit.

| Row | Specification | Source | Typical (tt) | Worst corner | Margin |
|---|---|---|---|---|---|
| function_tt: worst code error, codes 1 to 31, through the LED | at most 3 % at tt | extracted core, other blocks schematic | 0.074 % |  | 2.93 % |
| function: the same | at most 3 % | extracted core, other blocks schematic | 0.074 % | 0.374 % (ff_hot) | 2.63 % |
| a: copy error at code 4, mean and 3 sigma, OUT at 1.0 V | within 3 % | extracted core, other blocks schematic, 30 seeds | -1.70 to +2.00 % | -1.84 to +2.18 % (ss_cold) | 0.82 % |
| a: copy error at code 31, same | within 3 % | extracted core, other blocks schematic, 30 seeds | -0.90 to +1.02 % | -0.97 to +1.15 % (ss_cold) | 1.85 % |
| b: output change from 1.0 to 3.0 V at code 31 | at most 0.2 % at ss_cold and ss_hot | extracted core, other blocks schematic |  | 0.121 % (ss_cold) | 0.079 % |
| c: settling of code 2 to 31 and back at speed 11, 1 % of the step | at most 500 ns | extracted core, other blocks schematic | 64.7 ns | 145.8 ns (ss_cold) | 354.2 ns |
| c: settling to 1 % of the final value, both edges, speed 11 | at most 500 ns | extracted core, other blocks schematic | 332.1 ns | 375.7 ns (ss_cold) | 124.3 ns |
| c: conveyor boost (time to half the rising step, speed 00 over speed 11) | at least 2 | extracted core, other blocks schematic | 3.25 | 2.80 (ff_hot) | 0.80 |
| c: overshoot, larger of the two edges, speed 11 | reported | extracted core, other blocks schematic | 0.32 % | 2.75 % (ff_hot) |  |
| c stretch: the same settling, speed 11 | at most 200 ns | extracted core, other blocks schematic | 64.7 ns | 145.8 ns (ss_cold) | 54.2 ns |
| d: supply current with EN low, less I(IREF) | at most 2 uA at ff_hot | extracted core, other blocks schematic |  | 0.039 uA (ff_hot) | 1.961 uA |
| e: EN rising to 1 % of code 31 | at most 2000 ns | extracted core, other blocks schematic | 531 ns | 585 ns (ss_hot) | 1,415 ns |
| f: supply current at code 31, less I(IREF) | at most 260 uA at tt | extracted core, other blocks schematic | 168.1 uA |  | 91.9 uA |
| g: model settling against the transistors, worst same-edge error | within 20 % at tt | model against the extracted core | 16.3 % |  | 3.7 % |
| INL over the 32 codes, endpoint fit, mean and 3 sigma of the model's mismatch samples (stretch) | at most 0.5 LSB at tt | model | 0.047 LSB |  | 0.453 LSB |
| drain-loop phase margin, codes 1 and 31, OUT at 1.0 and 3.0 V | at least 45 deg | extracted core, other blocks schematic | 62.7 deg | 61.0 deg (ss_cold) | 16.0 deg |
| gate-loop phase margin, codes 1, 4 and 31, OUT at 1.0 and 3.0 V | at least 45 deg | extracted core, other blocks schematic | 76.5 deg | 75.8 deg (ss_cold) | 30.8 deg |
| start-up: VDD ramped in 10 us, EN high, end of ramp to 1 % of code 31 | at most 2000 ns | extracted core, other blocks schematic | 0 ns | 0 ns at every corner, I_OUT settles within the ramp (no capacitance at IREF) | 2,000 ns |
| own: VDD - VP in power-down, reference still biased | 1.0 to 1.6 V | extracted core, other blocks schematic | 1.28 V | 1.21 V to 1.34 V | 0.21 V |
| own: opposite-side conveyor firings on the full step | none | extracted core, other blocks schematic | 0 | 0 at every corner |  |
| own: wake with 30 mismatch seeds at ss_hot, every seed | at most 2000 ns | extracted core, other blocks schematic, 30 seeds |  | 576 to 590 ns (ss_hot, 30 seeds) | 1,410 ns |
| own: model against the transistors at ss_cold, ss_hot and ff_hot, worst same-edge error | within 20 % | model against the extracted core |  | 342.2 % (ff_hot) | missed by 322.2 % |
| own: change of I_OUT with inputs at 0.7 and 0.3 VDD, codes 1 and 31, VDD 2.7 and 3.6 V | at most 0.1 % | extracted core, other blocks schematic | 0 % | 0 % at every corner, below the bench's resolution of 1e-6 % | 0.1 % |
| own: supply current less I(IREF), EN at 0.3 VDD | at most 2 uA at ff_hot | extracted core, other blocks schematic |  | 0.48 uA (ff_hot) | 1.52 uA |
| own: I_OUT against its static line, VDD ramped 2.7 to 3.6 V in 1 us and back, code 31, no capacitance at IREF | at most 5 % | extracted core, other blocks schematic | 1.78 % | 1.84 % (ss_hot) | 3.16 % |

| core alone: drain-loop phase margin (core_loop) | at least 45 deg | extraction of the core alone | 66.7 deg | 63.0 deg (ss_cold) | 18.0 deg |
| DAC alone: I_A at code 31 against 31 x 3.2 uA, A from 0.45 to 1.55 V (own row within 0.3 %) | within 3 % | schematic, not drawn | +0.025 % | -0.086 % (ss_hot) | 2.91 % |
| conveyor alone: drive 0.3 V beyond the window, G from 0.65 to 1.55 V | at least 300 uA | schematic, not drawn | 582 uA | 357 uA (ss_hot) | 57 uA |
| bias cell alone: VP buffer's loop phase margin | at least 45 deg | schematic, not drawn | 53.6 deg | 52.3 deg (ff_hot) | 7.3 deg |
| core area | reported | layout | 23,194 um2 |  |  |

The core's configuration ends in SIGNOFF PASS: zero DRC errors in the kit's deck, an LVS match in netgen, its row on the extraction and its planted layout fault. The sink's ends in SIGNOFF OPEN: every locked row is met, row g included, and both planted circuit faults are caught, while the model's own row at the other corners is met at ss_cold and missed at ss_hot and ff_hot. The DAC's, the conveyor's and the bias cell's configurations end in SIGNOFF OPEN, because their blocks are not drawn yet; each row is met on the schematic. Only SIGNOFF PASS is signed off, and `signoff/pending` lists everything open with its reason: the three not-drawn rows, the model's own row, the two conveyor items that three recorded attempts show out of reach (A collapsing onto DIN on the falling edge, and the pull-up letting go with A well above G), CG reaching the supply when an open LED reconnects, the operating points at ss_cold that take ngspice's transient fallback again since the input stages went in, and one item where signoff cannot take a kit device (the NWell junction, which stands in as a diode card of our own, `models/nwell_junction.lib`). That `make check` took 20 minutes 6 seconds on 8 cores and 140 CPU minutes (user and system, `/usr/bin/time`); the model bench at four corners, the wake with 30 seeds and the levels bench take most of it. `.ci/run` on a clean clone of commit 301452f, with an empty HOME, gave the same verdicts in 20 minutes 22 seconds and 141 CPU minutes, of which the sink's configuration took 1,196 s, the core's 103 s and the three block configurations 48 s (from their report.json), the block ones beside the sink's. The datasheet (`doc/datasheet.rst`) gives every row with its source, the model against the transistors per edge at every corner, the block configurations and the open items, `doc/design_review.rst` lists each review case with the run that covers it, `doc/model_unseen.rst` holds the model on steps its fit never saw, and `doc/crossings.rst` holds the record of `make crossings` (on earlier circuits).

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
