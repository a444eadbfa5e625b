RUFTIA datasheet
================

RUFTIA is a receive transimpedance amplifier for one CMUT element, with a production test mode and a tester-word controller, on IHP SG13G2.
The amplifier is a cascode common-source stage with a PMOS cascode load, a source follower in an isolated p-well and a feedback network of 100 kOhm (rppd) in parallel with 72 fF (cap_cmim).
A 340 fF capacitor on the high-impedance node sets the loop's crossover near 73 MHz at typical (62 to 76 MHz over the corners in normal mode, channel and bias extracted, ``make curves``).
The input device (240 um by 0.45 um at 1.2 mA) sits at the minimum of the input-referred current noise at 5 MHz against its width, where its own noise term stays well below that of the feedback resistor.

.. image:: plots/width.png

Every block is drawn. The channel (core, local bias filters, injector, input clamp, output switch, inverter and five level shifters) and the bias generator are simulated from their extractions, and every figure in this datasheet comes from those unless a column says schematic.
The specification's rows and the project's own rows, with their limits, are in the results table of the README.

.. code-block:: text

                         vdda                                           vddd
                          |                                              |
   iref 10 uA --> [ruftia_bias] --vb_p vb_pc vb_n--> [ruftia_filter]   [ruftia_ctrl] <-- clk rst_n sdi sen
                                                    RC on each line   | pd oe te inj step, eight channels
                                                          |           v through [ruftia_level] to vdda
   in --+--> [ruftia_amp] --v2--> [ruftia_follower] --fo--+--> [ruftia_outsw] --> out
        |    own vb_nc            drain cascode           |          `--2 kOhm--> tbus
        +---------- [ruftia_feedback] Rf || Cf ------ fb -+
        |
        +--- [ruftia_inject] switch, Cinj, step driver
        |
        +--- [ruftia_clamp] against a copy of M1 at rest

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - in
     - in
     - 0.71 to 0.90 V
     - CMUT element behind its pad and ESD load
   * - out
     - out
     - 0.21 to 1.40 V
     - Output into 2 pF in parallel with 10 kOhm
   * - tbus
     - inout
     - 0.21 to 1.40 V
     - Analog test bus, shared by eight channels, through 2 kOhm and a transmission gate
   * - iref
     - in
     - 0.84 to 0.99 V
     - 10 uA reference current into the macro
   * - pd, oe, te, inj, step
     - in
     - 0 or vddd
     - Power-down, output enable, test-bus enable, injector connect, injector step
   * - vdda
     - supply
     - 3.0 to 3.6 V
     - Analog supply
   * - vddd
     - supply
     - 1.08 to 1.32 V
     - Input side of the level shifters
   * - vssa
     - ground
     - 0 V
     - Ground and substrate

The output's DC level equals the input's, which is the gate-source voltage of the input device at 1.2 mA (0.81 V at typical, 0.72 V at ff_hot and 0.89 V at ss_cold), and a 1 Vpp signal swings 0.5 V either side of it.
The levels of in, out and tbus above are the midpoint and the extremes of a 1 Vpp output in ``thd`` at the five corners and at the crossings of ``make crossings``.
The reference current may rise together with vdda or after it. A start-up path in the bias generator pulls the vb_p filter to its level, and the bias lines settle within 1.76 us of the later of the two at ss_cold (1.79 us over 20 mismatch samples) and within 1.91 us at ss, 85 C with wcs passives, with one channel's local filters as the load (``bias`` in ``signoff/ruftia_bias.toml``, at the corners, in ``make mismatch`` and in ``make crossings``).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - vdda
     - 3.0 to 3.6 V
   * - vddd
     - 1.08 to 1.32 V
   * - Temperature
     - 0 to 85 C
   * - Reference current into iref
     - 10 uA
   * - Source at in
     - CMUT element, 100 fF in parallel with 200 kOhm (radiation resistance, no DC path), behind a 1.5 pF pad and ESD load
   * - Load at out
     - 2 pF in parallel with 10 kOhm to vssa
   * - Load at tbus
     - 5 pF in parallel with 1 MOhm
   * - clk
     - up to 50 MHz, running continuously

Every bench returns the element's 200 kOhm through a 100 nF capacitor, because the radiation resistance carries no DC and a DC path would pull current through Rf.
The five corners combine the process corners with the ends of these ranges (tt at 3.3 V and 27 C, ss at 3.0 V and ff at 3.6 V, each at 0 C and at 85 C, with the passives' corner that stresses each).

Operation
---------

In normal mode (pd low, oe high, te and inj low) the channel amplifies the element's current with a transimpedance of about 100 kOhm and drives out.
With pd high the input branch and the follower are switched off, the level shifters and the bias generator stay on, and the controller opens the output and bus gates.
The bias lines are never switched. Each channel filters vb_p, vb_pc and vb_n again where they enter (vb_p through 16 kOhm into 12.5 pF, most of it a PMOS capacitor under a vdda shield), and makes its own cascode gate (vb_nc) from a 1/120 copy of M4's current ahead of the power-down switch, so that gate stays biased while the channel is down. A channel settles within 5 us of its release, and out stays at or below 1.07 V while it wakes.

An input clamp (``ruftia_clamp``) holds in near its rest level when the element delivers far more than full scale, as a transmit pulse leaking through the probe's transmit/receive switch does.
It compares in with a copy of the input device at the same current density, and conducts above a level about 0.24 to 0.31 V over rest and below a level about 0.27 to 0.35 V under it, so it carries 100 uA with in 0.57 to 0.68 V from rest and stays off at full scale, where in moves by out over the loop gain.
It adds 3.8 to 4.2 fF to the input, draws 31 to 34 uA, and is off in power-down.

In test mode te routes fo to tbus through 2 kOhm and a transmission gate, and inj connects the 5.0 fF injection capacitor (1.77 by 1.78 um, area and sidewall) to in.
Cinj follows the kit's cap_cmim corners, 4.54 to 5.48 fF over the five corners (Parameters at each corner).
A rising step then drives its bottom plate from 0 to vdda, which puts 13.6 to 19.7 fC into the input.
The pulse on tbus has an area of Cinj times vdda times the transimpedance.
While inj is low the top plate of the injection capacitor is tied to vssa, and its step driver is held low.

While vddd is absent the level shifters hold their outputs low, and the power-down line is inverted ahead of its shifter, so a channel comes up powered down with its gates open and its step low.

Controller
----------

The tester shifts a 16-bit word into ``sdi``, most significant bit first, on rising edges of ``clk`` while ``sen`` is high.
The word takes effect on the first rising edge after ``sen`` falls, and ``sdo`` returns the bits shifted out for a chain of macros.
The clock must run continuously at up to 50 MHz, because the sequence counts clocks after ``sen`` falls.
``rst_n`` acts at once when it falls and is synchronised on release.

.. list-table::
   :header-rows: 1

   * - Bits
     - Field
     - Meaning
   * - 7:0
     - power_down
     - One bit a channel. A set bit powers the channel down and opens its output gate and bus gate
   * - 10:8
     - channel
     - Channel routed to the bus and whose injector is used
   * - 11
     - bus_enable
     - Route ``channel`` to tbus
   * - 12
     - inject
     - Connect the injector of ``channel``, then step it
   * - 15:13
     - spare
     - Shifted through, not used

Every word is applied in the same order, counted in clocks from the edge that applies it.

.. list-table::
   :header-rows: 1

   * - Clock
     - At 50 MHz
     - Action
   * - 0
     - 0
     - A high step returns low
   * - 32
     - 640 ns
     - pd and oe take the power-down bits, every bus gate and injector switch opens
   * - 33
     - 660 ns
     - The bus gate and injector switch of ``channel`` close as the word asks
   * - 289
     - 5.78 us
     - With ``inject``, the step of ``channel`` rises

The 256 clocks between the switch and the step are longer than the start-up time, so a channel woken by the same word has settled before its charge arrives.
Each channel has its own step line, so an idle injector never sees an edge.
After reset every channel is powered up with its output enabled, and the bus gates, injectors and steps are off.

At 50 MHz, ``sdi`` and ``sen`` must settle within 12 ns of a rising edge of ``clk`` and may change right after the edge, so a tester can drive them from the falling edge and a chained macro from its ``sdo``.
The channel controls settle within 10 ns of the rising edge into 50 fF, so the level shifters (up to 10 ns) have passed them on before the next edge, and ``sdo`` settles within 12 ns, as the next macro's ``sdi`` requires.
The routed controller meets these times at the slow and fast corners of sg13g2_stdcell with a 5 % derate (``make flow``).

The controller is synthesised by Yosys onto sg13g2_stdcell and placed and routed by the stock OpenROAD flow as 360 cells of 7045 um2 without fillers, on a die of 161 um square.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
     - Run
   * - Worst setup slack, slow (1.08 V, 125 C) and fast (1.32 V, -40 C) cells, 5 % derate
     - 5.72 ns at slow
     - ``flow``
   * - Worst hold slack, same corners and derate
     - 0.14 ns at fast
     - ``flow``
   * - Violations left by the detailed router
     - 0
     - ``flow``
   * - Failed checks of the bench around eight channel models
     - 0
     - ``controller``
   * - Unknown outputs after reset, after its release and with reset asserted in a sequence
     - 0
     - ``controller``
   * - Verilator warnings
     - 0, none waived
     - ``make lint``

The bench shifts 31 fixed words and 12 seeded random ones into the controller, with three resets in the middle of a sequence.
It checks every field of the word, the order above clock by clock, that no two channels ever drive tbus, that an injection shows on tbus from the selected channel only, and that a powered-down channel stays silent.
Note that a word may select a powered-down channel for injection. Its injector switch then closes and its step rises, but the channel is off and its bus gate stays open, so nothing reaches tbus.

Electrical characteristics
--------------------------

The table is written by ``make characteristics``, which runs the benches ``ac``, ``loop``, ``noise``, ``thd``, ``inject``, ``startup``, ``psrr`` and ``overload`` at the five corners twice, once with every block from its schematic (``signoff sim --schematic``) and once with the channel and the bias generator extracted, and which also draws the curves below.
The worst corner is the lowest or highest value over the five corners, whichever is worse, and both ends for the transimpedance.

.. include:: characteristics.rst

Transimpedance and loop gain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: plots/transimpedance.png

.. image:: plots/loop.png

The loop is broken between fo and fb by double injection, with the feedback network left as the follower's load.

Noise
~~~~~

.. image:: plots/noise.png

The input-referred current noise stays between 0.39 and 0.55 pA/rtHz up to a few MHz, close to the feedback resistor's own 0.37 to 0.47 pA/rtHz over the corners (1.07 to 1.09 times that floor at 5 MHz), and rises above 10 MHz, where the input device's voltage noise across the total input capacitance takes over.
ngspice gives no noise in a transient, so every noise figure here is from .noise.

Injected pulse
~~~~~~~~~~~~~~

.. image:: plots/injection.png

The pulse on tbus after a rising step, against the baseline of the 200 ns before it, with the 5 pF and 1 MOhm of the tester on the bus.
Its area is Cinj times the step times the transimpedance from in to tbus within 1.2 % at every corner, with Cinj at that corner's value.
Against the typical 5.0 fF the area also carries the capacitor's spread.

Start-up
~~~~~~~~

.. image:: plots/startup.png

vdda ramps from 0 over 1 us with the reference current present, pd is held high from 10 us to 14 us, and out settles within 10 mV in under 1.3 us after either event, the latest at ss_cold with the reference rising together with vdda.
During the supply ramp out runs to the follower's top (1.7 to 2.4 V) for a few hundred ns before it settles. On release from power-down out rises at most to 0.72 to 1.07 V over the corners and settles within 40 ns, because the cascode gate stays biased in power-down and the power-down switch's filtered gate is pulled down as soon as pd falls.

Supply rejection
~~~~~~~~~~~~~~~~

.. image:: plots/psrr.png

The rejection is the ratio of a small signal on vdda to the signal it causes at out, with the reference current from a quiet source and the input open at AC.
On the extracted channel it stays at 40.5 dB or more up to 5 MHz and at 30.3 dB or more at 15 MHz over the corners, the lowest at ss_hot. The schematic gives 42.3 to 47.7 dB at 5 MHz and 31.6 to 35.0 dB at 15 MHz; the difference is mostly wiring capacitance of the local vb_p and vb_pc lines to vssa.
Four parts of the channel set it: the power-down switch in the source of M4, whose gate follows vdda above 600 kHz so that its on-resistance does not; the follower's drain cascode, whose gate is filtered to vssa; the local vb_p filter, returned to the channel's own vdda; and vdda shields that keep the filtered vb_p line away from vssa and from the columns that cross it.
The design holds 40 dB up to 5 MHz and 30 dB at 15 MHz at every corner (rows ``supply_rejection_5mhz`` and ``supply_rejection_15mhz``).
Ripple on a shared vdda inside the receive band must be filtered ahead of the macro.

Overload recovery
~~~~~~~~~~~~~~~~~

A pulse of 100 uA for 100 ns with 3 ns edges, once into in and once out of it, drives out to 0 V and to the follower's top (1.75 to 2.42 V over the corners), while the clamp holds in between 0.20 and 1.51 V.
Out returns within 10 mV of its level at rest 60 to 132 ns after the pulse ends, the latest at ff_hot after a pulse into in (``overload``, at the five corners; row ``overload_recovery``, at most 150 ns). Without the clamp the same bench gave 308 to 374 ns, with in at 3.9 V and -1.18 V.

Real-number model
-----------------

``model/ruftia_model.sv`` models one channel for chip simulations. Its ports are those of the macro: ``in`` is a real current into the pin, ``out`` and ``tbus`` are real voltages, and the control lines are logic. The closed loop is

.. math::

   Z_t(s) = \frac{-R_f k}{1 + b_1 s + b_2 s^2}, \quad
   k = \frac{A_0}{1 + A_0}, \quad
   b_1 = k \left(\frac{1}{\omega_t} + R_f \left(C_f + C_m + \frac{C_{tot}}{A_0}\right)\right), \quad
   b_2 = \frac{k R_f C_{tot}}{\omega_t}

which follows from an amplifier gain of A0 / (1 + s A0 / wt) between in and fo, the feedback network Rf in parallel with Cf and Cm, and Ctot at in with fb held at ground. The loop is stepped every DT (20 ps) by a semi-implicit Euler step. White input noise of density NOISE is added from a fixed seed. The output is held between OUT_LOW and OUT_HIGH, and the loop state is held there until the input lets go. With pd asserted the state is cleared and ``out`` reads OUT_DOWN, and with oe low ``out`` reads OUT_DOWN as well. ``tbus`` carries the output while te is high and pd is low, and is NaN otherwise. Each edge of ``step`` while ``inj`` is high puts CINJ times STEP_V into the input, positive on the rising edge.

Parameters
~~~~~~~~~~

The model bench (``model`` in ``signoff/ruftia.toml``, command ``model/bench.py``) measures every parameter at each corner with its own decks (``model/decks``). The decks simulate the extracted core and the schematics of the bias generator, injector, output switch and level shifters, as every other bench does. The bench writes the parameters to ``ruftia_model.params`` in its run folder, reads that file back for the model run, and prints each figure.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Deck and measurement
   * - RF, CF
     - Feedback network
     - open.sp: transfer admittance from in to fb at 1 MHz, with fb held at ac ground and fo free
   * - CTOT, CM
     - Capacitance at in with fb grounded (pad and ESD 1.5 pF, CMUT 100 fF, core and injector), and the part of the input admittance that follows fo
     - open.sp: fit of the input admittance to G + sC0 + sCm A(s) from 1 to 300 MHz, weighted by its inverse
   * - A0
     - Open-loop gain from in to fo
     - open.sp: gain at 10 kHz
   * - FT
     - Effective unity-gain frequency
     - open.sp: the magnitude of A times frequency at the crossover of the loop gain A Yt / Yin
   * - NOISE
     - Input-referred current noise density
     - closed.sp: .noise at 5 MHz, CMUT resistor noiseless
   * - OUT_DC
     - out at rest
     - closed.sp: operating point
   * - OUT_LOW, OUT_HIGH
     - Clipping levels
     - swing.sp: lowest and highest out over a dc sweep of the input from -30 to +30 uA
   * - OUT_DOWN
     - out with pd asserted
     - charge.sp: out 1.4 us after pd rises, oe high
   * - CINJ, STEP_V
     - Injected charge
     - charge.sp: the kit's model of the drawn capacitor at the corner, and the swing of its driven plate
   * - DT, SEED
     - Time step and noise seed
     - fixed, 20 ps and 1

CM holds the input device's gate-drain capacitance seen through the cascode. The cascode's finite gain lets v1 follow v2, so the input admittance holds a term that grows with the open-loop gain. In the closed loop that term acts as feedback capacitance beside Cf. On the extracted core alone, a run of the model with CM set to zero read the bandwidth 5.9 to 10.9 % above the transistors, and the fitted CM brought the model within 3 %. On the drawn channel and bias generator the model reads between 5.9 % below and 0.7 % above the transistors (the table below), the largest difference at ss_hot, where the transistors' bandwidth is highest; what the model's two poles leave out there was not studied.

The model's bandwidth is measured in Icarus by ``model/ruftia_model_tb.sv`` with the noise off. One tone at a time (1 MHz, then 51 tones from 2 to 200 MHz) settles for 200 ns and is fitted over whole periods, and the -3 dB point is taken against the 1 MHz value as in the ``ac`` bench. The transistors' bandwidth comes from the bench's own ac deck (closed.sp) at the same corner. The dynamic range is an estimate from .noise: a 20 us record of the model's output with its white noise on is integrated from its spectrum up to 15 MHz and set against a 1 Vpp sine (0.354 V rms). The spectrum starts at 50 kHz, the resolution of the record. The bench also prints the integral of .noise on the transistors from 10 kHz to 15 MHz (``tr_dr_db``).

Parameters at each corner
~~~~~~~~~~~~~~~~~~~~~~~~~

From the ``model`` bench of ``signoff run signoff/ruftia.toml`` on the extracted channel and bias generator, the bench that ``make linearity-long`` also runs first.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Rf (kOhm)
     - 99.06
     - 108.46
     - 90.18
     - 88.85
     - 110.10
   * - Cf (fF)
     - 68.71
     - 75.69
     - 61.76
     - 61.70
     - 75.77
   * - Cm (fF)
     - 3.42
     - 3.31
     - 3.34
     - 3.56
     - 3.57
   * - Ctot (pF)
     - 2.276
     - 2.270
     - 2.247
     - 2.294
     - 2.287
   * - A0
     - 1177
     - 1321
     - 917
     - 1114
     - 1136
   * - FT (GHz)
     - 2.28
     - 2.20
     - 2.02
     - 2.62
     - 1.99
   * - Noise at 5 MHz (pA/rtHz)
     - 0.441
     - 0.401
     - 0.505
     - 0.443
     - 0.462
   * - out at rest (V)
     - 0.812
     - 0.889
     - 0.864
     - 0.751
     - 0.719
   * - Lowest, highest out (V)
     - 0.002, 2.08
     - 0.002, 1.76
     - 0.003, 1.75
     - 0.002, 2.42
     - 0.002, 2.41
   * - out with pd (mV)
     - 27
     - 28
     - 29
     - 25
     - 23
   * - Cinj (fF), Vstep (V)
     - 5.01, 3.3
     - 5.48, 3.0
     - 4.54, 3.0
     - 4.54, 3.6
     - 5.48, 3.6
   * - Bandwidth, model (MHz)
     - 28.39
     - 22.74
     - 36.11
     - 35.87
     - 22.56
   * - Bandwidth, transistors (MHz)
     - 28.63
     - 22.57
     - 38.37
     - 36.92
     - 22.48
   * - Model against transistors (%)
     - -0.84
     - +0.74
     - -5.88
     - -2.86
     - +0.37
   * - Dynamic range, model (dB)
     - 67.1
     - 67.3
     - 66.5
     - 67.9
     - 66.0
   * - Dynamic range, .noise on the transistors (dB)
     - 66.5
     - 66.8
     - 66.0
     - 67.3
     - 65.3

The specification's limit on the bandwidth error is 15 % at every corner. The dynamic-range row is a stretch row with a limit of 58 dB.

Because every parameter is measured, the model follows a change of the circuit.
With Cf drawn at twice its area (the planted fault ``cf_double_area``), on the extracted core alone before the channel was drawn, the model bench measured 140.42 fF for Cf at tt, the transistors' bandwidth fell from 27.23 to 11.57 MHz and the model's from 27.29 to 11.82 MHz (``signoff sim`` of ``ac`` and ``model`` at tt on a patched copy). On the drawn channel the same fault takes the transistors' bandwidth to 9.3 to 14.0 MHz over the corners (the faults check of ``signoff run signoff/ruftia.toml``); the model was not run on it.

Linearity
~~~~~~~~~

.. image:: plots/linearity.png

``make linearity-long`` sweeps the model from 0.1 to 2 Vpp at out and from 0.5 to 15 MHz at each corner's parameters, with its noise off, and records every point, the 90 of 440 that are worse than -40 dB among them, in the linearity document (doc/linearity.rst).
Every point worse than -40 dB is a clipped one, at 1.6 Vpp and above.

Limits of the model
~~~~~~~~~~~~~~~~~~~

The noise is white at its 5 MHz density, while the transistors' noise rises with frequency, so the model's dynamic range reads about 0.5 dB above the integral of .noise. Below its clipping levels the model is linear and holds none of the distortion that the ``thd`` bench measures. The clipping levels are dc extremes of the follower with the loop overdriven, and the output is soft near the upper one. ``out`` equals fo, so the 0.5 % drop across the out gate into 10 kOhm is left out, and the model's transimpedance at 1 MHz reads about 0.5 % high. The CMUT's dc block, the start-up of the bias and the input clamp are not modelled, so the model's recovery from an overload follows its clipped loop state rather than the clamp.

``make linearity-plot`` draws the plot above from the linearity document's table.

Layout
------

Every block is drawn by a short Magic script of its own in ``layout/``, with the kit's device generators, and ``make layout`` draws and extracts them.

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - What the layout holds
   * - ruftia_core
     - 105 by 126 um
     - M1 beside ``in`` with a tied-off finger at each end, the Rf bars beside Cf, the PMOS group in one n-well under the local cascode-bias capacitor, the follower in its isolated p-well with its drain cascode beside it, and the filters of MPD's gate and of the cascode's gate under their plates
   * - ruftia_inject
     - 15.6 by 7.4 um
     - Cinj over the series switch at the edge that meets ``in``, the step driver at the far end
   * - ruftia_clamp
     - 14.6 by 64.5 um
     - The copy of the input device and the two clamp devices on the in strip at the bottom, the divider's rppd bars above them, placed over the injector beside ``in``
   * - ruftia_outsw
     - 31 by 19 um
     - The out gate's NMOS in its isolated p-well on out, its PMOS in an n-well on fo, the 2 kOhm bar and the bus gate
   * - ruftia_level
     - 17 by 12.4 um
     - One shifter, placed five times abutted
   * - ruftia_bias
     - 372 by 285 um
     - The reference and mirror units interleaved in common rows with dummies, the replica of the channel's PMOS stack and the start-up path beside vb_p, fifteen 8 pF plates on vb_p
   * - ruftia_channel
     - 150 by 243 um
     - The core, injector and clamp at the bottom with ``in`` on the bottom edge, the vb_p filter's resistor and first plate beside the core and its PMOS capacitor and two plates in a band above the core under a vdda shield, the vb_pc and vb_n filters above that, the output switch and the shifters at the top with every other port on the top edge

.. image:: plots/channel_layout.png

The channel is 150 um wide, so that eight channels abut at the pitch of a 5 MHz array.
The bias lines and vddd cross it from side to side on metal4, vssa and vdda on topmetal2 straps 18 and 19 um wide at the bottom and across the core's top, with two narrower pairs higher up joined to them by topmetal1 risers.
fo and fb are separate pins, 47 um apart on the top edge, and the level above joins them.
The core is drawn as below, and the pictures are made by ``make layout-plot``.

.. image:: plots/core_layout.png

Eight-channel tile
------------------

The probe chip uses RUFTIA as a tile of eight channels under one bias generator, with one test bus and one controller.
``ruftia_array`` abuts eight drawn channels at 150 um pitch to the right of the generator, with a 12 um gap between them for the bias trunk, and is 1584 by 285 um.
The trunk leaves the generator's vb_p, vb_pc and vb_n pins on metal4, rises in the gap on metal3 and enters the first channel's bias lines, which abutment carries on through the row.
Each channel filters every line again where it enters and makes its own cascode gate bias, so its signal, its wake-up charge and its supply difference stay on its own capacitors.
vdda and vssa run on the channels' topmetal2 straps and over the generator as slotted topmetal2 combs, with pins at both ends of the row, and the drop to the worst channel is 1.7 mV on vdda and 2.1 mV on vssa at ff_cold (14.8 mA).
Each channel's fb is joined to its fo above its top edge, and tbus is a 2 um metal4 line along the top edge.
``ruftia8`` places the routed controller above the generator and joins its 40 control lines to the channels as metal4 tracks along the top edge, so the tile is no wider than the array.

.. image:: plots/tile_layout.png

.. list-table::
   :header-rows: 1

   * - Pin of ruftia8
     - Direction
     - Function
   * - in0 to in7
     - in
     - Elements 0 to 7, on the bottom edge
   * - out0 to out7
     - out
     - Outputs, on the top edge
   * - tbus
     - inout
     - Analog test bus shared by the eight channels
   * - iref
     - in
     - 10 uA reference, on the generator's left edge
   * - clk, rst_n, sdi, sen, sdo
     - in, out
     - Tester interface of the controller
   * - vdda, vssa
     - supply
     - Analog supply and ground, at both ends of the row
   * - vddd, vssd
     - supply
     - Controller and shifter supply, and the controller's own ground

``ruftia_array`` has the same analog pins with pd, oe, te, inj and step of each channel (pd0 to step7) in place of the controller's pins.
The controller's ground is vssd, and its cells sit on their own substrate region, so that its switching current does not flow in vssa under the channels.
The tester's clock must run while a word is shifted in and for 290 clocks after sen falls, and may then stop: every output is held with the clock stopped (``make controller``).
rst_n must be asserted after vddd comes up, because a shifter left in its last state while vddd was away can close several bus gates until reset.

The array's extraction holds the channel's and generator's own extractions, the capacitance of the array's wiring and the straps' resistance between channels from the drawn widths and the kit's sheet resistance, since a capacitance-only extraction would leave the rails ideal.
The channels' ports are joined by name in that netlist, and the kit's LVS deck checks the drawn connections (``make lvs-array``).

The tile's rows below come from ``signoff run signoff/ruftia_array.toml`` in a run of ``.ci/run`` on a clean clone, on the extracted array with the straps' resistance; a blank cell is a corner that the row does not run.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Crosstalk, one aggressor at 3 MHz, neighbour and farthest
     - at most -60 dB
     - -79.4 dB
     - -80.6 dB
     - -77.9 dB
     - -77.8 dB
     - -79.7 dB
   * - Seven aggressors in phase, quiet channel
     - at most -60 dB
     - -64.2 dB
     - -66.1 dB
     - -62.0 dB
     - -62.2 dB
     - -65.1 dB
   * - Lowest transimpedance of the eight at 1 MHz
     - at least 80 kOhm
     - 98.3 kOhm
     - 107.5 kOhm
     - 89.2 kOhm
     - 88.3 kOhm
     - 109.3 kOhm
   * - Highest transimpedance of the eight at 1 MHz
     - at most 125 kOhm
     - 98.3 kOhm
     - 107.5 kOhm
     - 89.2 kOhm
     - 88.3 kOhm
     - 109.3 kOhm
   * - Correlated noise at 5 MHz, neighbours and end channels
     - within 1 %
     - -0.042 %
     - 
     - -0.058 %
     - 
     - 
   * - Largest disturbance of a receiving out when one channel wakes or powers down
     - at most 1 mV
     - 5.16 mV
     - 3.77 mV
     - 3.91 mV
     - 7.05 mV
     - 5.15 mV
   * - Start-up of the eight from the supply ramp
     - at most 5 us
     - 0.93 us
     - 1.32 us
     - 1.02 us
     - 0.64 us
     - 0.94 us
   * - Power a channel, tt at 3.3 V
     - at most 6.5 mW
     - 6.17 mW
     - 5.51 mW
     - 5.63 mW
     - 6.82 mW
     - 6.80 mW
   * - Injected area through tbus, seven channels off
     - within 10 %
     - 1.07 %
     - 
     - 1.20 %
     - 
     - 

The wake disturbance misses its 1 mV row on the extracted array (0.60 to 0.80 mV with ideal rails) and stands in ``signoff/pending``. Its path is the vssa strap that the channels share: at tt, copies of the netlist with ideal vssa or with each channel's vssa fed alone through 0.3 Ohm gave 0.73 and 0.74 mV, with ideal vdda 5.06 mV (doc/failures.rst, "Wake disturbance through the straps"). A chip that ties its ground grid to every channel's vssa, not only to the tile's two ends, removes that path; the tile as drawn does not offer those connections yet.

The generator is unchanged for eight channels. The bias lines come within 1 mV of their level 2.2 to 3.7 us after the ramp with eight channels on them (3.7 us at ss_cold) and 1.3 us with one at tt, in copies of the array transient without its tone, a run outside the project's benches, while every out is within 10 mV after at most 1.32 us, so the start-up row keeps wide room.
The transient therefore starts its tone and events at 4.9 us, after the lines have settled.
``make testmode8`` runs the tester sequence on the array with the controller in d_cosim at tt, and its results are recorded in the document on the eight-channel tester sequence.
``make typ8`` runs eight echoes of different delays and amplitudes through the array at tt and gives 97.1 to 97.3 kOhm.

Limits of use
-------------

The sg13_hv NMOS devices are rated for 3.3 V across the gate at lengths of 0.6 um and more.
Every gate driven from rail to rail sits at vssa or vdda, and where the device has its source or drain on the other rail the full vdda lies across its oxide.
Above 3.3 V this is more than the rating, in steady operation and in normal, test and power-down modes alike.
Such devices are the level shifters, the injector's tie switches, inverter and step driver, the power-down devices of the amplifier, the follower and the clamp with their copies in the bias generator, and the clamp's inverter.
Most of them are drawn at 0.6 um or longer. The shorter ones are listed below.

.. list-table::
   :header-rows: 1

   * - Block
     - Device
     - L (um)
     - Full vdda
   * - Level shifter
     - MN1, MN2 (input NMOS)
     - 0.45
     - between gate and drain of the one that is off, in every mode
   * - Amplifier
     - MPD (PMOS power-down switch)
     - 0.4
     - gate to source in normal and test modes
   * - Amplifier
     - MCL (holds v2 low)
     - 0.45
     - gate to source in power-down
   * - Amplifier
     - MPB (PMOS pull-down of MPD's gate)
     - 0.4
     - between gate and drain in power-down
   * - Follower
     - MSW (power-down switch)
     - 0.45
     - gate to source in normal and test modes
   * - Bias generator
     - MSP (PMOS, copy of MPD)
     - 0.4
     - gate to source always
   * - Bias generator
     - MSWR (copy of the follower's MSW)
     - 0.45
     - gate to source always
   * - Clamp
     - MSW (power-down switch)
     - 0.45
     - gate to source in normal and test modes
   * - Clamp
     - MIP (PMOS), MIN (inverter for pd_b)
     - 0.45
     - gate to source of the one that is on, between gate and drain of the other, in every mode
   * - Clamp
     - MLD (holds gl low)
     - 0.45
     - gate to source in power-down

The switches that pass a signal (the out gate, the bus gate and the injector's series switch, all 0.45 um NMOS) carry vdda less the level that they pass.
The out gate also sees the full vdda between gate and source while fo is still low during start-up.

The bias generator holds 131 pF of cap_cmim, 120 pF of it on vb_p, which keeps the vb_p noise under 1.5 nV/rtHz at 5 MHz, and every channel adds about 16 pF of local filters, 12.5 pF of it on vb_p behind 16 kOhm. It is shared by the eight channels of the tile.
