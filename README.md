# Tausink

Tausink is a 5-bit current sink for an indicator LED, built in IHP SG13G2 on its 3.3 V sg13_hv devices. It sinks 64 uA per code step, up to 1.984 mA at code 31, from a 2.7 to 3.6 V supply and with its output anywhere from 1.0 to 3.0 V. A binary-weighted PMOS DAC copies the bench's 3.2 uA reference into node A, and a 1:20 NMOS mirror multiplies that into the output. The mirror gate is about 4 pF, so a plain diode connection would follow a full-range step slowly. We drive the gate with non-linear current-conveyor (NL-CCII) feedback instead. A reaches the gate G through a 150 kOhm rppd resistor, and a class-AB conveyor stage stays off while A - G lies inside a dead zone of a few hundred mV. Outside it the conveyor slews G hard, and inside it the diode connection through the resistor settles the last percent linearly. An OTA holds the output mirror drain at the input mirror drain (an input-referred regulated cascode), which gives the output resistance and removes the drain-voltage error between the two sides.

```
          IREF   EN                code[4:0]            speed[1:0]
            |    |                     |                     |
       +----v----v---+  VP, VPC  +-----v--------+   A   +----v------+
 VDD --|  sink_bias  |---------->|   sink_dac   |--+--->| sink_ccii |
       +------+------+           +--------------+  |    | R, C_F,   |
              | VCN, VBO, ENB                      |    | dead zone |
       +------v------------------------------------v-+  +-----+-----+
       | sink_mirror: input cascode MC (gate VCN),   |        | G
       | M20, M21 x20, output cascode M23 (gate CG)  |<-------+
       |                                             |-------------> OUT
       +-------------+------------------------^------+
               DIN, DOUT                      | CG
             +-------v------------------------+--+
             | sink_ota: + is DIN, - is DOUT     |
             +-----------------------------------+
```

## Results

Every figure below is a schematic figure: the kit's transistors with estimated wire loads, no layout. They come from one whole `signoff run signoff/tausink.toml` (the `make check` of `.ci/run`) on the circuits of commit 8640bef, at tt, ss_cold, ss_hot and ff_hot. The typical figure is given first and the worst corner after it. Nothing here comes from the model or from an extraction, which do not exist yet.

| Row | Specification | Typical (tt) | Worst corner | Status |
|---|---|---|---|---|
| function: worst code error, codes 1 to 31, through the LED | at most 3 % | 0.038 % | 0.49 % (ff_hot) | met |
| a: copy error at code 4, mean and 3 sigma, 30 seeds, OUT at 1.0 V | within 3 % | -1.81 to +1.58 % | -1.97 to +1.81 % (ss_cold) | met on the schematic, extraction pending |
| a: copy error at code 31, same | within 3 % | -0.83 to +0.73 % | -0.90 to +0.84 % (ss_cold) | met on the schematic, extraction pending |
| b: output change from 1.0 to 3.0 V at code 31 | at most 0.2 % | not a row corner | 0.101 % (ss_hot), 0.051 % (ss_cold) | met on the schematic, extraction pending |
| c: settling of code 2 to 31 and back, 1 % of the step | at most 500 ns | 216 ns | 280 ns (ss_hot) | met on the schematic, extraction pending |
| c: conveyor boost (time to half the rising step, speed 00 over speed 11) | at least 2 | 5.1 | 4.6 (ff_hot) | met on the schematic |
| c: overshoot, larger of the two edges | reported | 3.0 % | 3.0 % (tt) | reported |
| c stretch: the same settling | at most 200 ns | 216 ns | 280 ns (ss_hot) | stretch, missed at tt, ss_hot and ff_hot |
| d: supply current with EN low, less I(IREF) | at most 2 uA at ff_hot | not a row corner | 0.036 uA (ff_hot) | met |
| e: EN rising to 1 % of code 31 | at most 2 us | 856 ns | 856 ns (tt) | met |
| f: supply current at code 31, less I(IREF) | at most 260 uA at tt | 134 uA | | met |
| g: model settling against the transistors | within 20 % | | | open, the model is not built |
| INL from the model | stretch, 0.5 LSB | | | not measured, the model is not built |
| drain-loop phase margin, codes 1 and 31, OUT at 1.0 and 3.0 V | at least 45 deg | 68.0 deg | 67.0 deg (ff_hot) | met |
| own: power-up with VDD ramped in 10 us, EN high | at most 2 us after the ramp | 23 ns | 84 ns (ss_cold) | met |
| own: VDD - VP in power-down (reference still biased) | 1.0 to 1.6 V | 1.28 V | 1.21 V (ff_hot) | met |
| own: opposite-side conveyor firings on the full step | none | 0 | 0 | met |

The sign-off verdict is SIGNOFF OPEN: every row that runs is met, and `signoff/pending` lists the model, the drawn core, the planted faults and the design-review benches that are not built yet. The datasheet (`doc/datasheet.rst`) gives the block figures and the open items, and `doc/design_review.rst` lists each review case with the bench that covers it.

## Using it

| Command | What it does |
|---|---|
| `make sim` | runs the whole sink at typical through the codes bench and prints its figures (`make sim BENCH=step CORNER=ss_hot` for any other bench and corner) |
| `make check` | builds the netlists from the xschem sources, runs the measurement tests, then `signoff run signoff/tausink.toml` whole, and prints `signoff/pending` |
| `make schematics` | types the leaf schematics out again from their scripts in `cells/gen/` |

`.ci/run` installs what the checks use and calls `make check`.

The project needs the `signoff` command, which is installed on the design machines and is the project's sign-off. It runs every bench at the corners of `signoff/tausink.limits.toml` (tt, ss_cold, ss_hot and ff_hot, with 30 fixed mismatch seeds for the copy rows) and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, with its reason.

## Layout of the repository

| Path | Content |
|---|---|
| `cells/` | the five leaf cells as xschem schematics, and `cells/gen/`, the scripts that type them out |
| `top/tausink.spice` | the hand-written assembly, with the wire loads between blocks |
| `benches/` | plain ngspice decks, the bench LED model and `measure.py`, which turns what the decks write into figures |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the bench measurements, with their inputs in `tests/cases/` |
| `doc/` | the datasheet, the design review table and the failure log |
