# RUFTIA

RUFTIA is one receive channel for a CMUT element of an ultrasound probe chip, built as a hard macro on IHP SG13G2 with sg13_hv MOS at 3.3 V.
A resistive-feedback transimpedance amplifier turns the element's current into a voltage with 100 kOhm of gain, flat beyond 15 MHz, and drives the pad that leads to the scanner.
A production test mode injects a known charge into the input and routes the channel to an analog test bus.
A small SystemVerilog controller at 1.2 V sets the mode from a 16-bit tester word.

```
                      vdda 3.3 V                                      vddd 1.2 V
                         |                                                |
 iref 10 uA --> [ruftia_bias] --vb_p vb_pc vb_nc vb_n-----+          [ruftia_ctrl] <-- clk rst_n sdi sen
                  (RC filter on each line)                |           |  pd oe te inj step (1.2 V)
                                                          v           v  through [ruftia_level] to 3.3 V
 CMUT: i || 100 fF || (200 kOhm + DC block)               |
   --pad 1.5 pF-- in --+--> [ruftia_amp] --v2--> [ruftia_follower] --fo--+--> [ruftia_outsw] --> out  (2 pF || 10 kOhm)
                       |                                                 |          `--2 kOhm--> tbus (5 pF || 1 MOhm)
                       +---------- [ruftia_feedback] Rf || Cf ------ fb -+
                       |
                       +--- [ruftia_inject] switch, Cinj, step driver gated by inj, top plate tied low when idle
```

The core is a cascode common-source stage (M1 to M4) with a source follower in its own p-well and a feedback network of Rf in rppd (four 25 kOhm segments) and Cf in cap_cmim.
The input device is sized for noise against the total input capacitance: `make width` sweeps its width at its 1.2 mA and the chosen 240 um sits at the minimum (doc/plots/width.png).

## Results

Every figure below comes from `signoff run signoff/ruftia.toml` and `signoff run signoff/ruftia_core.toml`, the runs that `make check` makes, at the five corners of the specification (tt, ss_cold, ss_hot, ff_cold, ff_hot) and with 20 fixed-seed mismatch samples where a row asks for them.
The core (amplifier, follower and feedback network) is drawn, and every bench simulates its extraction by Magic ("extracted" below), while the bias generator, injector, output switch and level shifters are still simulated from their schematics.
Rows named in the first block are the specification's, the others are the project's own.

| Row | Limit | Typical | Worst corner | Source | Run |
|---|---|---|---|---|---|
| Transimpedance at 1 MHz | 80 to 125 kOhm | 98.4 kOhm | 88.5 kOhm at ff_cold, 109.4 kOhm at ff_hot | extracted | `signoff run` |
| -3 dB bandwidth | at least 15 MHz | 27.2 MHz | 21.6 MHz at ff_hot | extracted | `signoff run` |
| Peaking | under 1 dB | 0 dB | 0.00001 dB at ss_hot | extracted | `signoff run` |
| Loop phase margin | at least 55 deg | 66.5 deg | 62.2 deg at ss_hot | extracted | `signoff run` |
| Input current noise at 5 MHz | at most 0.6 pA/rtHz | 0.44 pA/rtHz | 0.51 pA/rtHz at ss_hot | extracted | `signoff run` |
| THD, 1 Vpp at 3 MHz | -40 dB or better | -63.5 dB | -54.0 dB at ff_hot | extracted | `signoff run` |
| THD over 20 mismatch samples | -40 dB or better | | -60.6 dB at ss_cold | extracted | `signoff run` |
| Injected area against Cinj Vstep Tz | within 10 % | 0.48 % | 0.63 % at ss_cold | extracted | `signoff run` |
| Power, tt at 3.3 V | at most 8 mW | 6.58 mW | | extracted | `signoff run` |
| Echo burst, `make typ` | 80 to 125 kOhm | 97.0 kOhm | | extracted | `make typ` and `signoff run` |
| Echo burst after the tester sequence | 80 to 125 kOhm | 97.0 kOhm | 87.7 kOhm at ff_cold | extracted | `signoff run` |
| Start-up, supply ramp, late reference and power-down release | at most 5 us | 0.55 us | 0.79 us at ss_cold | extracted | `signoff run` |
| Controller setup slack, slow and fast cells, 5 % derate | at least 0 ns | | 5.75 ns at slow | routed | `signoff run`, `make flow` |
| Controller hold slack, slow and fast cells, 5 % derate | at least 0 ns | | 0.13 ns at fast | routed | `signoff run`, `make flow` |
| Violations left by the detailed router | none | 0 | | routed | `signoff run`, `make flow` |
| Failed checks of the controller bench around eight channel models | none | 0 | | RTL and model in Icarus | `signoff run`, `make controller` |
| Unknown controller outputs around reset | none | 0 | | RTL in Icarus | `signoff run`, `make controller` |
| Model -3 dB bandwidth against the transistors | within 15 % | +0.23 % | -2.68 % at ss_hot | model | `signoff run`, `make linearity-long` |
| THD, stretch | -50 dB or better | -63.5 dB | -54.0 dB at ff_hot | extracted | `signoff run` |
| Dynamic range, stretch, estimate from .noise | at least 58 dB | 67.1 dB | 66.1 dB at ff_hot | model | `signoff run`, `make linearity-long` |
| Phase margin of the core alone | at least 55 deg | 66.5 deg | 62.1 deg at ss_hot | extracted | `signoff run signoff/ruftia_core.toml` |
| Supply current in power-down, bias on | at most 200 uA | 176 uA | 180 uA at ff_cold | extracted | `signoff run` |
| Area after a word that wakes and injects | within 10 % | 0.39 % | 0.51 % at ss_cold | extracted | `signoff run` |
| Area of a second injection word | within 10 % | 0.39 % | 0.51 % at ss_cold | extracted | `signoff run` |
| fo against in during the tester sequence | within 10 mV | 0.04 mV | 0.20 mV at ss_cold | extracted | `signoff run` |
| Injector top plate on a reset | above -0.3 V | -18 mV | -22 mV at ff_cold | extracted | `signoff run` |
| fo against in | within 10 mV | 0 mV | 0.0006 mV at ff_hot | extracted | `signoff run` |
| Noise of one Rf segment against 4kT/R | 0.9 to 1.1 | 1.00 | 1.00 | schematic | `signoff run` |
| Bias settling, reference steady, with vdda or 1 us late | at most 2 us | 1.34 us | 1.69 us at ss_cold | schematic | `signoff run` |
| Bias start-up path at the operating point | at most 1 nA | under 1e-12 nA | under 1e-12 nA | schematic | `signoff run` |
| Bias lines after any ramp against the operating point | at most 1 mV | 0.005 mV | 0.005 mV | schematic | `signoff run` |
| Noise on vb_p at 5 MHz | at most 1.5 nV/rtHz | 1.06 nV/rtHz | 1.33 nV/rtHz at ss_hot | schematic | `signoff run` |
| Level shifter delay into 50 fF | at most 10 ns | 4.0 ns | 6.1 ns at ss_hot | schematic | `signoff run` |
| Out gate on-resistance | at most 200 Ohm | 50 Ohm | 83 Ohm at ss_hot | schematic | `signoff run` |

The drawn core has zero DRC errors in the kit's KLayout deck and its extraction passes the pex check of `signoff run signoff/ruftia_core.toml`.
signoff's LVS cannot read the schematic's isolbox (the follower's isolated p-well), so that item stands open in `signoff/pending` with a reason that starts with 'tool:', and `make lvs-core` runs the kit's KLayout LVS deck on the core instead, which reports a match.
The controller is placed and routed by the stock OpenROAD flow on sg13g2_stdcell ("routed" above) as 360 cells of 7045 um2 without fillers, on a die of 161 by 161 um, and is timed with the SPEF of the routed design at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners of the cells.
Every row, cell and planted fault of the specification is built and run. `signoff run signoff/ruftia.toml` ends SIGNOFF PASS, with its three planted faults (a swapped bus resistor, Cf drawn at twice its area, and a bus switch made before the break) each caught by its row. `signoff run signoff/ruftia_core.toml` ends SIGNOFF OPEN, because its LVS item is the one row left in `signoff/pending`, which `make check` prints.

## Commands

| Command | What it does |
|---|---|
| `make` | Netlists the xschem cells into build/spice and compiles the co-simulation testers into build/cosim |
| `make check` | The test command: builds everything, runs the unit tests, runs `signoff run` on every configuration in signoff/ and prints signoff/pending |
| `make typ` | The whole macro with the controller in d_cosim at typical, printing burst_tz_kohm |
| `make testmode` | The tester sequence on transistors at typical |
| `make controller` | The controller's self-checking bench around eight channel models and its reset test in Icarus, into build/controller |
| `make corners` | Every bench at the five corners |
| `make mismatch` | Each binding row's bench at its worst corner over 20 fixed-seed mismatch samples, into build/signoff/mismatch |
| `make crossings` | Each block's shortest bench and `thd` at the crossings of the ranges that no corner holds, into build/signoff/crossings |
| `make width` | The input device width sweep, writes doc/plots/width.png (needs matplotlib) |
| `make curves` | The datasheet's curves (transimpedance, loop gain, noise, injected pulse, start-up, supply rejection) from eight benches at the five corners on the extracted core, into doc/plots (needs matplotlib) |
| `make characteristics` | `make curves`, the same benches on the schematics, and the datasheet's table of characteristics, doc/characteristics.rst, schematic beside extracted |
| `make lint` | Verilator lint and C++ build of the controller, failing on any warning (also part of `make check`) |
| `make flow` | The controller through the stock OpenROAD flow into build/flow, printing setup_slack_ns, hold_slack_ns and route_violations (about two minutes on two cores) |
| `make layout` | Draws the core with Magic into build/layout and extracts it |
| `make extract` | Draws the core, runs `signoff run signoff/ruftia_core.toml` (DRC, LVS, extraction and the core's own loop row), the kit's KLayout LVS deck, and `ac`, `loop` and `noise` of the channel on the extracted core |
| `make lvs-core` | The kit's KLayout LVS deck on the drawn core |
| `make layout-plot` | Renders doc/plots/core_layout.png |
| `make linearity-long` | The `model` bench at the five corners into build/signoff/model, then THD sweeps of the real-number model at each corner's parameters into doc/linearity.rst and doc/linearity.csv (`SIGNOFF_JOBS=2` limits signoff's cores) |
| `make linearity-plot` | Draws doc/plots/linearity.png from doc/linearity.csv (needs matplotlib) |

CI runs `.ci/run`, which checks the tools and calls `make check`.

## Tools

The project needs the tools of the machine it is built on: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, xschem, Magic, KLayout with its Python module (`$PYTHON_EXE`), Icarus Verilog with ngspice's `ivlng` co-simulation library, Verilator, OpenROAD-flow-scripts under `$FLOW_HOME` with Yosys and OpenROAD, Python 3 with numpy and the `signoff` command.
`signoff` is the project's sign-off tool and is not part of this repository.
Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.
`make width`, `make curves` and `make linearity-plot` also need matplotlib from PyPI.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | Leaf cells as xschem schematics and symbols |
| spice | The levels above them: ruftia_core, ruftia_channel and the macro ruftia |
| rtl | The controller, ruftia_ctrl |
| flow | The controller's OpenROAD flow: design configuration, constraints, track and routing settings, and the run script |
| model | The real-number model of a channel, its Icarus driver, the `model` bench with its decks, and the linearity sweeps |
| benches | ngspice benches, the controller's co-simulation testers, its self-checking bench and reset test |
| layout | The core's Magic script, its extraction, the GDS finishing step and the kit-deck LVS run |
| signoff | The sign-off configurations of the macro and of the drawn core, the locked limits and the pending list |
| scripts | The width sweep, the datasheet's curves, its table of characteristics, the linearity plot and the layout picture |
| tests | Unit tests of the scripts, with their cases in tests/cases, and the planted faults in tests/faults |
| doc | Datasheet with its generated table of characteristics, design review, design failures, the model's linearity record, and plots |
