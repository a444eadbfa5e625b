# RUFTIA

RUFTIA is one receive channel for a CMUT element of an ultrasound probe chip, built as a hard macro on IHP SG13G2 with sg13_hv MOS at 3.3 V.
A resistive-feedback transimpedance amplifier turns the element's current into a voltage with 100 kOhm of gain, flat beyond 15 MHz, and drives the pad that leads to the scanner.
A production test mode injects a known charge into the input and routes the channel to an analog test bus.
A small SystemVerilog controller at 1.2 V sets the mode from a 16-bit tester word.

```
                      vdda 3.3 V                                      vddd 1.2 V
                         |                                                |
 iref 10 uA --> [ruftia_bias] --vb_p vb_pc vb_n---+                  [ruftia_ctrl] <-- clk rst_n sdi sen
                  (RC filter on each line)        |                   |  pd oe te inj step (1.2 V)
                                                  v                   v  through [ruftia_level] to 3.3 V
                                  [ruftia_filter] RC on each line again, in every channel
 CMUT: i || 100 fF || (200 kOhm + DC block)               |
   --pad 1.5 pF-- in --+--> [ruftia_amp] --v2--> [ruftia_follower] --fo--+--> [ruftia_outsw] --> out  (2 pF || 10 kOhm)
                       |    own vb_nc from M4     drain cascode          |          `--2 kOhm--> tbus (5 pF || 1 MOhm)
                       +---------- [ruftia_feedback] Rf || Cf ------ fb -+
                       |
                       +--- [ruftia_inject] switch, Cinj, step driver gated by inj, top plate tied low when idle
                       |
                       +--- [ruftia_clamp] holds in near its rest level on an overload, against a copy of M1
```

The core is a cascode common-source stage (M1 to M4) that makes its own cascode bias from a copy of M4's current, with a source follower in its own p-well on a drain cascode and a feedback network of Rf in rppd (four 25 kOhm segments) and Cf in cap_cmim.
A channel (`ruftia_channel`: core, local bias filters, injector, input clamp, output switch, inverter and five level shifters) is tiled eight times under one bias generator in `ruftia_array`, and `ruftia8` adds the routed controller.
The input device is sized for noise against the total input capacitance: `make width` sweeps its width at its 1.2 mA and the chosen 240 um sits at the minimum (doc/plots/width.png).

## Results

Every figure below comes from `signoff run` on each configuration in signoff/, the runs that `make check` makes, at the five corners of the specification (tt, ss_cold, ss_hot, ff_cold, ff_hot) and with 20 fixed-seed mismatch samples where a row asks for them.
Every block is drawn. The macro's benches simulate the channel and the bias generator as Magic extracts them ("extracted" below), and each block's own configuration runs its bench on its own extraction.
`signoff run` alone in the last column means `signoff run signoff/ruftia.toml`. Rows down to the dynamic range are the specification's, and the others are the project's own.

| Row | Limit | Typical | Worst corner | Source | Run |
|---|---|---|---|---|---|
| Transimpedance at 1 MHz | 80 to 125 kOhm | 98.4 kOhm | 88.4 kOhm at ff_cold, 109.3 kOhm at ff_hot | extracted | `signoff run` |
| -3 dB bandwidth | at least 15 MHz | 28.6 MHz | 22.5 MHz at ff_hot | extracted | `signoff run` |
| Peaking | under 1 dB | 0 dB | 0 dB | extracted | `signoff run` |
| Loop phase margin | at least 55 deg | 63.3 deg | 58.2 deg at ss_hot | extracted | `signoff run` |
| Input current noise at 5 MHz | at most 0.6 pA/rtHz | 0.441 pA/rtHz | 0.505 pA/rtHz at ss_hot | extracted | `signoff run` |
| THD, 1 Vpp at 3 MHz | -40 dB or better | -66.1 dB | -56.1 dB at ff_hot | extracted | `signoff run` |
| THD over 20 mismatch samples | -40 dB or better |  | -59.8 dB at ss_cold | extracted | `signoff run` |
| Injected area against Cinj Vstep Tz (Cinj at the corner) | within 10 % | 1.00 % | 1.14 % at ss_cold | extracted | `signoff run` |
| Power, tt at 3.3 V | at most 8 mW | 6.69 mW |  | extracted | `signoff run` |
| Echo burst, `make typ` | 80 to 125 kOhm | 97.1 kOhm |  | extracted | `make typ` and `signoff run` |
| Echo burst after the tester sequence | 80 to 125 kOhm | 97.1 kOhm | 87.8 kOhm at ff_cold | extracted | `signoff run` |
| Start-up, supply ramp, late reference and power-down release | at most 5 us | 0.97 us | 1.24 us at ss_cold | extracted | `signoff run` |
| Controller setup slack, slow and fast cells, 5 % derate | at least 0 ns |  | 5.72 ns at slow | routed | `signoff run`, `make flow` |
| Controller hold slack, slow and fast cells, 5 % derate | at least 0 ns |  | 0.14 ns at fast | routed | `signoff run`, `make flow` |
| Violations left by the detailed router | none | 0 |  | routed | `signoff run`, `make flow` |
| Failed checks of the controller bench around eight channel models | none | 0 |  | RTL and model in Icarus | `signoff run`, `make controller` |
| Unknown controller outputs around reset | none | 0 |  | RTL in Icarus | `signoff run`, `make controller` |
| Model -3 dB bandwidth against the transistors | within 15 % | -0.8 % | -5.9 % at ss_hot | model | `signoff run`, `make linearity-long` |
| THD, stretch | -50 dB or better | -66.1 dB | -56.1 dB at ff_hot | extracted | `signoff run` |
| Dynamic range, stretch, estimate from .noise | at least 58 dB | 67.1 dB | 66.0 dB at ff_hot | model | `signoff run`, `make linearity-long` |
| Input noise at 5 MHz against sqrt(4kT/Rf) | at most 1.10 | 1.074 | 1.086 at ff_hot | extracted | `signoff run` |
| Supply rejection up to 5 MHz | at least 40 dB | 43.7 dB | 40.5 dB at ss_hot | extracted | `signoff run` |
| Supply rejection at 15 MHz | at least 30 dB | 33.2 dB | 30.3 dB at ss_hot | extracted | `signoff run` |
| Highest out while the channel wakes | at most 1.45 V | 0.83 V | 1.07 V at ss_hot | extracted | `signoff run` |
| Recovery after 100 uA for 100 ns, either polarity | at most 150 ns | 106 ns | 132 ns at ff_hot | extracted | `signoff run` |
| Supply current in power-down, bias on | at most 200 uA | 179 uA | 183 uA at ff_cold | extracted | `signoff run` |
| The same over 20 mismatch samples | at most 200 uA |  | 187 uA at ff_cold | extracted | `signoff run` |
| Injected area over 20 mismatch samples | within 10 % |  | 2.74 % at ss_cold | extracted | `signoff run` |
| Area after a word that wakes and injects | within 10 % | 0.98 % | 1.09 % at ss_hot | extracted | `signoff run` |
| Area of a second injection word | within 10 % | 0.98 % | 1.09 % at ss_hot | extracted | `signoff run` |
| fo against in during the tester sequence | within 10 mV | -0.18 mV | -0.47 mV at ff_hot | extracted | `signoff run` |
| Injector top plate on a reset | above -0.3 V | -18 mV | -21 mV at ff_cold | extracted | `signoff run` |
| fo against in | within 10 mV | 0.008 mV | -0.18 mV at ff_hot | extracted | `signoff run` |
| Noise of one Rf segment against 4kT/R | 0.9 to 1.1 | 1.00 | 1.00 | kit device | `signoff run` |
| Phase margin of the channel alone, loop broken at its fo and fb pins | at least 55 deg | 63.3 deg | 58.3 deg at ss_hot | extracted | `signoff run signoff/ruftia_channel.toml` |
| Phase margin of the core alone | at least 55 deg | 63.4 deg | 58.4 deg at ss_hot | extracted | `signoff run signoff/ruftia_core.toml` |
| Bias settling, reference steady, with vdda or 1 us late | at most 2 us | 1.42 us | 1.76 us at ss_cold | extracted | `signoff run signoff/ruftia_bias.toml` |
| Bias settling over 20 mismatch samples at ss_cold and ff_hot | at most 2 us |  | 1.79 us at ss_cold | extracted | `signoff run signoff/ruftia_bias.toml` |
| Bias start-up path at the operating point | at most 1 nA | under 1e-16 nA | under 1e-10 nA | extracted | `signoff run signoff/ruftia_bias.toml` |
| Bias lines after any ramp against the operating point | at most 1 mV | 0.004 mV | 0.005 mV | extracted | `signoff run signoff/ruftia_bias.toml` |
| Noise on vb_p at 5 MHz | at most 1.5 nV/rtHz | 1.12 nV/rtHz | 1.34 nV/rtHz at ss_hot | extracted | `signoff run signoff/ruftia_bias.toml` |
| Level shifter delay into 50 fF | at most 10 ns | 5.4 ns | 8.4 ns at ss_hot | extracted | `signoff run signoff/ruftia_level.toml` |
| Level shifter output while vddd is absent | at most 0.1 V | under 1e-8 V | under 1e-7 V | extracted | `signoff run signoff/ruftia_level.toml` |
| Out gate on-resistance | at most 200 Ohm | 50 Ohm | 83 Ohm at ss_hot | extracted | `signoff run signoff/ruftia_outsw.toml` |
| Injector top plate on a reset, block alone | above -0.3 V | -19 mV | -22 mV at ff_cold | extracted | `signoff run signoff/ruftia_inject.toml` |
| Capacitance of the input clamp on in | at most 20 fF | 4.6 fF | 4.7 fF at ss_cold | extracted | `signoff run signoff/ruftia_clamp.toml` |

Each drawn block has zero DRC errors in signoff's DRC, and its extraction passes signoff's pex check.
signoff's DRC passes a gap inside one joined shape and the far end of a long active, so `make rules`, part of `make check`, reads the kit's wide-line spacings (M1.e to M5.e, M1.f to M5.f) and its tie distance (LU.b) for every part of each drawn cell, the tile included, and finds none.
signoff's LVS matches the bias generator, the injector, the input clamp and the level shifter. It cannot read the schematic's isolbox (an isolated p-well: the follower's, and the out gate's in the output switch), so the LVS items of the core, the output switch, the channel, the array and the tile stand open in `signoff/pending` with reasons that start with 'tool:', and `make lvs-blocks` runs the kit's KLayout LVS deck on those five instead, which reports a match for each.
The project's own extraction of those three adds each isolated p-well to Magic's netlist.
The controller is placed and routed by the stock OpenROAD flow on sg13g2_stdcell ("routed" above) as 360 cells of 7045 um2 without fillers, on a die of 161 by 161 um, and is timed with the SPEF of the routed design at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners of the cells.

Verdicts: `signoff run` ends SIGNOFF PASS on the macro, the bias generator, the injector, the input clamp and the level shifter, and SIGNOFF OPEN on the channel, the core, the output switch and the tile, only on the LVS items above, and on the array, on its LVS item and on the wake disturbance row.
Every row of the macro is met, and its three planted faults (a swapped bus resistor, Cf drawn at twice its area, and a bus switch made before the break) are each caught by their row.
Two planted layout faults are caught on the drawn blocks: a missing source strip of M1 by the kit's LVS deck in `signoff run signoff/ruftia_core.toml`, and a via that joins the injector's connect track to the tie switch's gate column by signoff's LVS in `signoff run signoff/ruftia_inject.toml`.
The local vb_p filter puts 3.2 nV/rtHz on M4's gate at ss_hot against the plan's 1.5 nV/rtHz, 4.7 % of the input noise power, because a larger capacitor misses the bias generator's settling; the noise row that the plan's figure serves is met at every corner (doc/design_review.rst, P3).
The low-gain and low-power modes with their rows are not built yet, and stand in `signoff/pending`, which `make check` prints.

### Eight-channel tile

`ruftia_array` abuts eight drawn channels at 150 um pitch beside the bias generator (1584 by 285 um, doc/plots/tile_layout.png), and `ruftia8` adds the routed controller above the generator with its 40 control lines along the top edge.
The tile's rows below come from `signoff run signoff/ruftia_array.toml` in a run of `.ci/run` on a clean clone, on the extracted array with the straps' resistance; a blank cell is a corner that the row does not run. That whole `.ci/run`, with every configuration run at once by `make check`, took 26.6 minutes on this machine's 8 cores with nothing else running, and a later one 36 minutes with a `make testmode8` run beside it; both ended with every configuration at SIGNOFF PASS or OPEN.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Crosstalk, one aggressor at 3 MHz, neighbour and farthest | at most -60 dB | -79.4 dB | -80.6 dB | -77.9 dB | -77.8 dB | -79.7 dB |
| Seven aggressors in phase, quiet channel | at most -60 dB | -64.2 dB | -66.1 dB | -62.0 dB | -62.2 dB | -65.1 dB |
| Lowest transimpedance of the eight at 1 MHz | at least 80 kOhm | 98.3 kOhm | 107.5 kOhm | 89.2 kOhm | 88.3 kOhm | 109.3 kOhm |
| Highest transimpedance of the eight at 1 MHz | at most 125 kOhm | 98.3 kOhm | 107.5 kOhm | 89.2 kOhm | 88.3 kOhm | 109.3 kOhm |
| Correlated noise at 5 MHz, neighbours and end channels | within 1 % | -0.042 % |  | -0.058 % |  |  |
| Largest disturbance of a receiving out when one channel wakes or powers down | at most 1 mV | 5.16 mV | 3.77 mV | 3.91 mV | 7.05 mV | 5.15 mV |
| Start-up of the eight from the supply ramp | at most 5 us | 0.93 us | 1.32 us | 1.02 us | 0.64 us | 0.94 us |
| Power a channel, tt at 3.3 V | at most 6.5 mW | 6.17 mW | 5.51 mW | 5.63 mW | 6.82 mW | 6.80 mW |
| Injected area through tbus, seven channels off | within 10 % | 1.07 % |  | 1.20 % |  |  |

With the straps' resistance, the CI run on a clean clone (`signoff run signoff/ruftia_array.toml`) gave -62.0 dB in phase at ss_hot and -77.8 dB crosstalk at ff_cold, and the wake disturbance rose to 3.77 mV at ss_cold and 7.05 mV at ff_cold, so row `tile_wake_disturbance` misses its 1 mV and stands in `signoff/pending` with that figure; the vssa strap that the channels share is its path (doc/failures.rst). Its power read 6.17 mW a channel at tt.

The wire load of the longest control line is 212 fF against the 0.3 pF that the controller is timed with, and the tile is 1584 um wide (`signoff run signoff/ruftia8.toml`).
The tile's planted fault, the via stack from each channel's tbus pin stopping one layer short of the bus line, is caught by the kit's LVS deck on the array (`make lvs-array` in `signoff run signoff/ruftia_array.toml`).
The eight-channel tester sequence (`make testmode8`, doc/testmode8.rst) was run three times at tt, and its injected-area check on tbus was not measured in any of them, for the probe faults that doc/testmode8.rst lists; the deck's last fix has not been rerun.

## Commands

| Command | What it does |
|---|---|
| `make` | Netlists the xschem cells into build/spice and compiles the co-simulation testers into build/cosim |
| `make check` | The test command: builds everything, runs `make rules` and the unit tests, runs `signoff run` on every configuration in signoff/ at once, each into build/check/NAME.log, prints the logs in order and then signoff/pending |
| `make typ` | The whole macro with the controller in d_cosim at typical, printing burst_tz_kohm |
| `make testmode` | The tester sequence on transistors at typical |
| `make controller` | The controller's self-checking bench around eight channel models and its reset test in Icarus, into build/controller |
| `make corners` | Every bench at the five corners |
| `make mismatch` | Each binding row's bench at its worst corner, and the bias generator's at ss_cold, ss_hot and ff_hot, over 20 fixed-seed mismatch samples, into build/signoff/mismatch |
| `make crossings` | Each block's own bench and the macro's `ac`, `loop` and `thd` at the crossings of the ranges that no corner holds, into build/signoff/crossings |
| `make width` | The input device width sweep, writes doc/plots/width.png (needs matplotlib) |
| `make curves` | The datasheet's curves (transimpedance, loop gain, noise, injected pulse, start-up, supply rejection) from eight benches at the five corners on the extracted channel and bias generator, into doc/plots (needs matplotlib) |
| `make characteristics` | `make curves`, the same benches on the schematics, and the datasheet's table of characteristics, doc/characteristics.rst, schematic beside extracted |
| `make lint` | Verilator lint and C++ build of the controller, failing on any warning (also part of `make check`) |
| `make flow` | The controller through the stock OpenROAD flow into build/flow, printing setup_slack_ns, hold_slack_ns and route_violations (about two minutes on two cores) |
| `make layout` | Draws every block, the channel, the array and the tile with Magic into build/layout, and extracts the core, the output switch and the channel with their isolated p-wells, the array with the straps' resistance and the tile |
| `make extract` | Draws every block, runs `signoff run` on the configurations of the core, channel, bias generator, injector, input clamp, output switch and level shifter, `make lvs-blocks`, and `ac`, `loop` and `noise` of the macro on the extracted channel |
| `make lvs-core` | The kit's KLayout LVS deck on the drawn core |
| `make lvs-blocks` | The kit's KLayout LVS deck on the drawn core, output switch, channel, array and tile, the blocks with an isolated p-well |
| `make lvs-array` | The kit's KLayout LVS deck on the array alone |
| `make rules` | The kit's wide-line spacings and tie distance for every part of each drawn block, the channel, the array and the tile (layout/rules.py), failing on any find |
| `make typ8` | Eight echoes of different delays and amplitudes through the extracted array at typical, printing each channel's transimpedance |
| `make testmode8` | The tester sequence on the extracted array with the controller in d_cosim at typical (about 16 minutes on one core), recorded in doc/testmode8.rst |
| `make layout-plot` | Renders doc/plots/core_layout.png, doc/plots/channel_layout.png and doc/plots/tile_layout.png |
| `make linearity-long` | The `model` bench at the five corners into build/signoff/model, then THD sweeps of the real-number model at each corner's parameters into doc/linearity.rst and doc/linearity.csv (`SIGNOFF_JOBS=2` limits signoff's cores) |
| `make linearity-plot` | Draws doc/plots/linearity.png from doc/linearity.csv (needs matplotlib) |

CI runs `.ci/run`, which checks the tools and calls `make check`.

## Tools

The project needs the tools of the machine it is built on: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, xschem, Magic, KLayout with its Python module (`$PYTHON_EXE`), Icarus Verilog with ngspice's `ivlng` co-simulation library, Verilator, OpenROAD-flow-scripts under `$FLOW_HOME` with Yosys and OpenROAD, Python 3 with numpy and the `signoff` command.
`signoff` is the project's sign-off tool and is not part of this repository.
Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, and is not signed off.
`make width`, `make curves` and `make linearity-plot` also need matplotlib from PyPI.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | Leaf cells as xschem schematics and symbols, the local bias filter among them |
| spice | The levels above them: ruftia_core, ruftia_channel and the macro ruftia (one channel and the bias generator) |
| rtl | The controller, ruftia_ctrl |
| flow | The controller's OpenROAD flow: design configuration, constraints, track and routing settings, and the run script |
| model | The real-number model of a channel, its Icarus driver, the `model` bench with its decks, and the linearity sweeps |
| benches | ngspice benches, the controller's co-simulation testers, its self-checking bench and reset test |
| layout | A Magic script for every block and for the channel, the procedures they share, the extraction with isolated p-wells, the GDS finishing step and the kit-deck LVS run |
| signoff | The sign-off configurations of the macro and of each drawn block (core, channel, bias generator, injector, input clamp, output switch, level shifter), the locked limits and the pending list |
| scripts | The width sweep, the datasheet's curves, its table of characteristics, the linearity plot and the layout picture |
| tests | Unit tests of the scripts, with their cases in tests/cases, and the planted faults in tests/faults |
| doc | Datasheet with its generated table of characteristics, design review, design failures, the model's linearity record, and plots |
