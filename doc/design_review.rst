Design review
=============

The plan was read by reviewers who took no part in it, with only the specification and the plan in hand.
They worked concrete cases by hand and reported faults with their failing case.
The table keeps every fault, the fix that the design carries and the bench or run that shows it.
Runs named here are in the sign-off configuration ``signoff/ruftia.toml`` unless stated.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The CMUT's 200 kOhm returned to ground drives about 4 uA through Rf, lifts fb to 1.32 V at ss_cold and leaves no room for 1 Vpp.
     - Serious
     - The 200 kOhm is returned through a 100 nF DC block in every bench. Benches that start from zero charge the block to the operating point of ``in`` through a buffered copy of ``in`` before they measure, because the element itself has no DC path.
     - Row ``follower_offset`` (fo against in within 10 mV, ``ac``) and row ``thd``.
   * - R2
     - The follower's body effect at ss_cold with fo at 1.35 V asks for v2 near 2.6 V against a bound of 2.5 V.
     - Serious
     - The follower sits in an isolated p-well (``isolbox``) with its bulk on fo.
     - Rows ``thd`` at ss_cold and ``thd_mismatch``.
   * - R3
     - Non-dominant poles near 300 MHz leave 52 deg at ss_hot, less with the bus switch closed.
     - Serious
     - Crossover set near 75 MHz (62 to 78 MHz over the corners, extracted core) by a 340 fF compensation capacitor on v2, follower at 0.5 mA driving out through a gate under 85 Ohm, 2 kOhm in series with the bus gate.
     - Row ``phase_margin`` from ``loop``, the worse of normal mode and bus mode, and row ``peaking``.
   * - R4
     - With fo and fb joined inside the core, the extracted loop cannot be broken.
     - Serious
     - ``ruftia_core`` has separate fo and fb pins, joined in ``ruftia_channel``. ``loop`` breaks the loop between them by double injection.
     - ``loop`` on the extracted core at every corner (row ``phase_margin``, 62.2 deg at ss_hot in ``signoff run signoff/ruftia.toml``), and ``loop_core`` on the drawn core alone (row ``core_phase_margin`` in ``signoff run signoff/ruftia_core.toml``).
   * - R5
     - An RC of 1 us or more on the bias lines does not settle within the 5 us start-up limit.
     - Serious
     - Filter on every bias line, power-down never touches them. The vb_p filter uses a small resistor and a large capacitor because a large resistor's own noise passes to M4's gate (see ``doc/failures.rst``).
     - Rows ``startup`` and ``noise``.
   * - R6
     - Cinj taken from the area term alone is 6 % low, and a transimpedance measured at out adds the output gate's divider.
     - Serious
     - Cinj is read from the kit's model of the drawn capacitor at the corner (area and sidewall), Vstep from the swing of the driven plate, the transimpedance from a 1 MHz burst on the path from in to tbus in the same deck, 200 ns window against a 200 ns baseline.
     - Row ``injection`` from ``inject``.
   * - R7
     - Two injection words in a row give no second edge, and a reset leaves a charged floating top plate that kicks the substrate.
     - Serious
     - Every word returns the step first, waits 32 clocks, then changes the switches. Each channel has its own step line. The idle top plate is tied to vssa, and the tie breaks before the series switch makes.
     - Rows ``second_injection`` and ``reset_injection`` from ``testmode``, and row ``controller_bench``, whose bench checks the order of every word clock by clock (step low first, 32 clocks, break before make) and that no two channels drive tbus.
   * - R8
     - One word that wakes a channel and injects into it stepped 660 ns after the wake-up.
     - Serious
     - STEP_DELAY is 256 clocks (5.12 us at 50 MHz).
     - Row ``wake_injection`` from ``testmode``, and row ``controller_bench``, which checks that the step rises 256 clocks after the switches close.
   * - R9
     - The level shifter's worst case (ss, 0 C, vddd 1.08 V with vdda 3.6 V) is in no corner.
     - Serious
     - Input NMOS about three times as strong as the cross-coupled PMOS at that crossing.
     - ``make crossings`` runs ``level`` with the other block benches at ss_cold with vdda 3.6 V (vddd 1.08 V) once outside CI: the shifter switches in 1.7 ns rising and 4.8 ns falling. Every crossing run is in the table "Crossings of the ranges" below.
   * - M1
     - Switches and shifters see up to 3.6 V across their gates, above the 3.3 V rating of short NMOS.
     - Minor
     - Devices with the full supply on their gate use L of 0.6 um where it costs nothing. These keep a shorter L: MPD (on-resistance) and its copy MSP, and MPB, at 0.4 um, and MCL, the follower's MSW and its copy MSWR, the clamp's MSW, MIP, MIN and MLD, and each level shifter's input NMOS (strength at the crossing of R9, full supply between gate and drain), at 0.45 um. The datasheet's Limits of use gives the mode for each. The out-gate NMOS keeps 0.45 um for its on-resistance and can see 3.6 V during start-up.
     - Stated in the datasheet.
   * - M2
     - The level shifters must come up in a safe state before vddd and reset.
     - Minor
     - A helper NMOS decides the latch while vddd is absent (y low). The power-down line is inverted at vddd ahead of its shifter, so the safe state asserts power-down.
     - ``level`` prints ``ly_safe_v``.
   * - M3
     - The sequence counts clocks after ``sen`` falls.
     - Minor
     - The clock must run continuously.
     - Stated in the datasheet.
   * - M4
     - A typical THD amplitude gives 0.90 to 1.11 Vpp at the fast corners.
     - Minor
     - ``thd`` takes its amplitude from the same corner's transimpedance at 3 MHz.
     - ``thd`` prints ``out_vpp``.
   * - M5
     - Q spans 13.5 to 19.8 fC once the MIM corner is counted.
     - Minor
     - None needed.
     - ``inject_block`` prints ``q_fc``.
   * - M6
     - The follower's body effect is 0.2 to 0.3 V over the swing.
     - Minor
     - Handled with R2.
     - As R2.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A power-down that leaves the input branch on, or an injection by the controller that does not work, passes every row: start-up times only the release, power is taken with the channel on and the burst is taken after the sequence.
     - Serious
     - ``testmode`` measures the supply current while the controller holds the channel down, and the area of the pulse on tbus after the word that wakes the channel and injects into it.
     - Rows ``powerdown_supply`` and ``wake_injection`` from ``testmode``.

Review of the first cut
-----------------------

The first cut on transistors was reviewed against the specification with the same rules, from its own bench waveforms and figures.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - At ss_hot ``thd`` gave -65.2 dB at fo and -47.3 dB at out. The out gate (85 to 159 Ohm over the corners, varying with the signal) sits outside the loop and divides against the 10 kOhm load.
     - Serious for the stretch row
     - The out-gate NMOS sits in an isolated p-well tied to out and the PMOS in an n-well tied to fo, so neither has body effect, and the on-resistance is 53 to 83 Ohm over 0.35 to 1.35 V at ss_hot. The loop is still closed at fo, so the architecture is unchanged. At ff_hot, where the input sits lowest, the cascode M2 and the follower's sink MS were widened so that they stay saturated at the bottom of the swing.
     - ``thd`` prints ``thd_fo_db`` beside ``thd_db``. Rows ``thd`` and ``thd_low`` at every corner, ``output_gate`` from ``outsw``.
   * - D2
     - ``testmode`` charged the DC block through 10 Ohm into 100 nF and released it one time constant after ``in`` settled. The block stayed 0.27 V short, 1.3 uA flowed through Rf, and out sat at 0.89 V against 0.81 V in ``typ``.
     - Serious for the bench
     - The block tracks a buffered copy of ``in`` through 0.1 Ohm until its release at 2.3 us.
     - Row ``testmode_offset``, fo against in over 30.3 to 31 us, within 10 mV.
   * - D3
     - Start-up was shown only with the reference current steady through the supply ramp. With the reference rising together with vdda the bias lines took up to 2.5 us.
     - Serious
     - A start-up path pulls the vb_p filter down until a copy of the replica on the filtered line outruns one reference unit, then turns off. The datasheet no longer asks for the reference before vdda.
     - ``startup`` with the reference steady, rising with vdda and rising 1 us late, ``settle_us`` the latest of every event. Rows ``bias_settling``, ``bias_startup_off`` and ``bias_single_state`` from ``bias``.

Review of the drawn channel and the tile
----------------------------------------

The plan for drawing every block and tiling eight channels under one bias generator was read by one reviewer with no part in it, who worked its cases by hand and checked T1 on the netlists of the time (eight channels with the extracted core on one bare bias trunk, .ac at 3 MHz).
The drawn channel and the tile carry the fixes below. The tile's rows are in ``signoff/ruftia_array.toml`` and run on the extracted array with the straps' resistance.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - M2's gate-drain capacitance puts v2's swing on a shared vb_nc, and every other channel turns it into input current: -43 dB from one aggressor and -26 dB from seven in phase at 3 MHz on a bare trunk.
     - Serious
     - A local filter on vb_pc (50 kOhm, 3 pF to vdda), vb_p (64 kOhm, 2.5 pF to vdda) and vb_n (40 kOhm, 0.5 pF to vssa) in every channel. vb_nc leaves the trunk altogether: each channel makes its own cascode bias from M4's current (M4L, M2L, RNL, CNL), because a local RC on a shared vb_nc could not hold both the bias settling and the in-phase budget (``doc/failures.rst``). On eight schematic channels with these values, ideal supplies and no strap resistance, one aggressor gave -86 dB and seven in phase -69 dB at tt (a run outside the project's benches).
     - Rows ``tile_crosstalk`` and ``tile_in_phase`` (``array_ac``) at the five corners in ``signoff run signoff/ruftia_array.toml``, and ``tile_startup`` (``array_tran``) with eight channels on the generator, which is unchanged. ``bias_settling`` in ``signoff run signoff/ruftia_bias.toml`` with one channel's filters as load.
   * - T2
     - The straps' resistance puts a difference between the generator's vdda and a far channel's, which M4 turns into input current (-56 to -53 dB estimated).
     - Serious
     - The local vb_p and vb_pc capacitors return to the channel's own vdda. vdda and vssa cross the channel on topmetal2 straps 19 and 18 um wide, 0.11 Ohm per channel pitch.
     - Row ``tile_in_phase`` on the extracted array, whose netlist splits vdda and vssa per channel with the straps' resistance from the drawn widths (``layout/array_netlist.py``). The drop to the worst channel is 1.7 mV on vdda and 2.1 mV on vssa at ff_cold.
   * - T3
     - The bias noise that each channel carries becomes common to all eight, estimated at 3 to 7 % of a channel's noise power against the 1 % row.
     - Serious
     - The local filters divide the generator's noise on every line. From .noise on two schematic channels on one generator, the common part was 0.86 % at tt and 0.98 % at ss_hot with no local filter and under 0.1 % with the chosen ones (a run outside the project's benches).
     - Row ``tile_correlated_noise`` (``array_noise``, neighbours and end channels) at tt and ss_hot in ``signoff run signoff/ruftia_array.toml``.
   * - T4
     - Waking one channel returns M2's gate charge to a shared vb_nc, a 55 to 110 mV spike at every receiving channel's out.
     - Serious
     - vb_nc is made inside each channel, so M2's gate charge stays there. The gate charge of M4 and M3 still crosses the local filters into the trunk when a channel wakes.
     - Row ``tile_wake_disturbance`` (``array_tran``: one channel powered down and one woken while the others receive 1 Vpp at 3 MHz) at the five corners. It misses on the extracted array (3.77 to 7.05 mV) and stands in ``signoff/pending``: copies of the tt netlist with only the straps changed put the path on the shared vssa strap, not on the bias lines (0.73 mV with ideal vssa, 5.06 mV with ideal vdda, ``doc/failures.rst``).
   * - T5
     - Array transients at five corners would take CI past 30 minutes.
     - Serious
     - The tile's rows are .ac and .noise runs with one transient of 7 us a corner (about 3.3 minutes on one core with KLU); typ and testmode stay on the single macro, the eight-channel tester sequence is the recorded target ``make testmode8`` (16 minutes at tt), and the injection through the tile's bus is held at tt and ss_hot only. The array decks start from the rest levels (``.nodeset``), since ss_cold's operating point otherwise fell back on a transient start that passed 30 minutes in CI; ``make check`` runs every configuration at once, so that the array's runs share the cores with the single macro's; the mismatch samples of the power-down current run a short deck of their own.
     - The time of CI on a clean clone.
   * - Minor
     - Abutted channels have no free side edge; vddd may be lost while vdda stays up; the tile budget used 1.70 mA a channel.
     - Minor
     - The control inputs, out, tbus, fo and fb are on the channel's top edge and in on its bottom edge. The datasheet asks for rst_n after vddd. A channel takes 1.99 mA with its share of the bias.
     - The drawn channel; the datasheet.

Supply rejection
~~~~~~~~~~~~~~~~

The review of the drawn core measured 31 dB at 5.7 MHz and 23 dB at 15 MHz at tt on the schematic, with the follower's drain on vdda named as the path, and the plan aims at 40 dB up to 5 MHz and 30 dB at 15 MHz at every corner.
A cascode on the follower's drain alone gave under 1 dB, and the path that carried the rest was the power-down switch MPD in the source of M4 (``doc/failures.rst``).
MPD's gate is now filtered to vdda and the follower's drain sits on a cascode with a filtered gate. Rows ``supply_rejection_5mhz`` and ``supply_rejection_15mhz`` in ``signoff/ruftia.toml`` hold ``psrr`` to the plan's aim at the five corners. The extracted channel misses both (36.0 and 26.5 dB at ss_hot, 38.5 and 28.7 dB at tt), so they stand in ``signoff/pending`` with these figures; the remaining path is the local vb_p and vb_pc gate lines' wiring capacitance to the substrate (``doc/failures.rst``).

Changes made while drawing the channel
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These changes to the plan were made while the channel was drawn, each from the failing case beside it. The review that follows the table read them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Change
     - Failing case
     - Change made
     - Covered by
   * - C1
     - A local RC on a shared vb_nc gave 3.98 us of bias settling at tt (100 kOhm, 3 pF) or -42.6 dB in phase on eight channels (20 kOhm, 1 pF).
     - The cascode gate bias is made in each channel from M4's current behind MPD, and the generator has no vb_nc output.
     - Rows ``bias_settling`` (``signoff/ruftia_bias.toml``), ``thd``, ``startup`` and ``powerdown_supply``; the tile's rows when built.
   * - C2
     - MPD's on-resistance followed vdda and set the supply rejection.
     - MPD's gate through 100 kOhm with 2 pF to vdda; a drain cascode on the follower with its gate filtered to vssa.
     - ``psrr``; rows ``startup`` and ``powerdown_supply``.
   * - C3
     - 18.6 fF to vssa on the filtered vb_p line of the first drawn channel cost 9 dB of supply rejection at 5 MHz.
     - The vb_p filter sits beside the core at a vb_p pin on the core's right edge.
     - ``psrr`` on the extracted channel.
   * - C4
     - The loop must stay breakable on the drawn channel, as R4 asked of the core, and a fF from fb to a node that follows the output spoils the open-loop benches.
     - fo and fb are separate pins of ``ruftia_channel``, joined in ``ruftia``, 47 um apart.
     - ``loop`` and the model bench on the extracted channel; row ``channel_phase_margin`` in ``signoff/ruftia_channel.toml``.

Review of changes C1 to C4
~~~~~~~~~~~~~~~~~~~~~~~~~~

One reviewer with no part in the changes read the three plan documents, the failure notes, every leaf netlist and the levels above them, the channel's layout script and the isolbox lines of its extraction, and the ``bias``, ``loop`` and ``psrr`` decks, and worked the cases by hand from the operating points and figures of the runs of the time (extracted channel and bias at five corners, and schematic runs).
No simulation was started for the review; the logs of ``typ``, ``testmode`` and ``inject`` beyond their printed figures, the core and bias layouts, the controller and the model were not read.
No fault was found in C1 (v1 at the five corners, M2's headroom at ff_hot, the replica's mismatch, about 11 mV at one sigma, and the wake after a long power-down were worked) or in C4 (the double injection at fo and fb, and what the fb route crosses).

.. list-table::
   :header-rows: 1
   :widths: 8 40 10 42

   * - Finding
     - Failing case
     - Severity
     - State
   * - C2-a
     - The plan's supply-rejection aim is missed at every corner on the extracted channel, 36.0 to 39.2 dB at 5 MHz and 26.5 to 29.4 dB at 15 MHz; MPD is no longer the main path.
     - Minor
     - Open. Rows ``supply_rejection_5mhz`` and ``supply_rejection_15mhz`` stand in ``signoff/pending``; the paths were measured on copies of the deck (``doc/failures.rst``).
   * - C3-a
     - The local vb_p resistor's noise reaches M4's gate, estimated at 4.3 nV/rtHz at tt and 5.2 at ss_hot there, about 2.3 nV/rtHz at the input at ss_hot against the plan's 2 nV/rtHz for all bias lines; ``bias_noise`` reads the trunk, not that node. The failure note said that the larger resistor lowered the noise, which holds only for a fixed capacitor.
     - Minor
     - Open. The failure note is corrected. The binding noise row keeps 0.063 pA/rtHz of margin at ss_hot (0.537 pA/rtHz). A filter sized by C sqrt(R), with the generator's replicas strengthened to keep settling, is the mend.
   * - C3-b
     - With eight channels' filters on the trunk, the bias lines settle in an estimated 3.4 to 4 us at ss_cold with wcs passives, against the project's own 2 us; with one channel ``bias_settling`` is 1.99 us at ss, 85 C, wcs (``make crossings``).
     - Serious for the tile
     - Open. The tile's start-up row in ``signoff/pending`` needs the replicas strengthened and their output resistance cut (RNK and MSR on vb_n) before the tile is built. The 5 us output start-up row is not at risk with one channel (1.29 us at ss_cold).

A later reading of the start-up curves (``make curves``, extracted channel and bias) found a fault in C1 that the review had not: the wake after power-down.

.. list-table::
   :header-rows: 1
   :widths: 8 40 10 42

   * - Finding
     - Failing case
     - Severity
     - State
   * - C1-a
     - In power-down the local cascode-bias node falls from 1.30 to 0.48 V (schematic, tt), since M4L sits behind MPD. On release M2 stays nearly off until M4L has recharged CNL, v2 rises to vdda, and out runs to the follower's top (1.73 to 2.39 V over the corners) for 84 to 120 ns, then down to 0 V, before it settles in about 0.3 us. Before C1 the peak was 1.15 V at ss_hot and under 1 V elsewhere.
     - Minor for the specification, serious for a scanner that reads out while another channel wakes
     - Mended. M4L's source is ahead of MPD, so M2's gate stays biased through power-down (about 12 uA more in power-down, 183 uA at ff_cold against 200 uA), and a PMOS (MPB) pulls MPD's filtered gate to vssa as soon as pd falls, so the amplifier is on before fo and in are pulled down (``doc/failures.rst``). Row ``wake_output`` holds out at or below 1.45 V while the channel wakes; it peaks at 0.72 to 1.01 V over the corners (``startup``).

The reviewer also estimated, without deciding it, that waking one channel lifts a receiving channel's out by 0.7 to 1.2 mV through the shared vb_p trunk, against the tile's 1 mV row, which its transient must decide.

Review of the repairs and the modes
-----------------------------------

Before the tile, the plan mends the drawn channel's noise, supply rejection, wake and overload, and later adds a low-gain and a low-power mode.
That part of the plan was read by one reviewer with no part in it, by hand calculation and without simulation.
The channel carries the repairs below. The modes are not built yet, so their findings stay open with their rows in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The loop's margin is the lead of the feedback zero at the crossover, so halving the branch current in low power moves the crossover to 35 to 45 MHz and leaves 47 to 54 deg and 1.4 dB of peaking at ss_hot.
     - Serious
     - Open until the modes are built: the crossover is to be held at 60 to 76 MHz in low power by switching part of CC off, or by switching in more feedback capacitance. The normal mode now starts from 58.2 deg at ss_hot, 3.8 deg less than before the vb_nc capacitor of P3 was added.
     - The loop and peaking rows of both low-power modes, in ``signoff/pending``.
   * - P2
     - No clamp across the feedback network fits 100 uA at 0.6 V and 0.15 uA at 0.5 V between fo and in over temperature.
     - Serious
     - ``ruftia_clamp`` acts on in against a copy of in's rest level (M1R at M1's current density), through a PMOS above a level about 0.24 to 0.31 V over rest and an NMOS below a level about 0.27 to 0.35 V under it. Its capacitance on in is 3.8 to 4.2 fF and its leakage at rest 0.6 nA at ss_hot and 3.9 nA at ff_hot. It is off in power-down.
     - Row ``overload_recovery`` (100 uA for 100 ns of either polarity, at most 150 ns): 90 to 132 ns over the corners, against 308 to 374 ns without the clamp. Rows ``thd`` and ``thd_low`` at ff_hot (-56.1 dB). ``clamp_capacitance`` in ``signoff/ruftia_clamp.toml``.
   * - P3
     - The plan's allowances (vb_p path, mode switches, clamp) add up to 1.11 times the Rf floor at ss_hot, over the 1.10 row.
     - Serious
     - The vb_p filter is 16 kOhm with 12.5 pF, most of it a PMOS capacitor, and puts 3.2 nV/rtHz on M4's gate at ss_hot against the plan's 1.5, because a larger capacitor missed ``bias_settling``. Its share at ss_hot is 4.7 % of the input noise power against the plan's 0.7 %, and the clamp's 0.23 % against 0.3 %. The room was found in the core instead: a 3.8 pF MOS capacitor on vb_nc took the cascode bias's share at ff_hot from 2.0 % to 0.3 % (``doc/failures.rst``).
     - Row ``noise_ratio`` (at most 1.10, Rf from the same corner's transimpedance at 1 MHz): 1.070 to 1.086 over the corners, 1.072 at ss_hot and 1.086 at ff_hot, which leaves about 1.6 % of noise power at ff_hot for the mode switches (0.5 % in the plan).
   * - P4
     - A high-value vb_p resistor with a start-up bypass leaves the line drifting for 2.6 to 5.3 us after a wake or a mode change.
     - Serious
     - The filter reaches its noise by capacitance and has no bypass.
     - Rows ``wake_injection`` and ``second_injection`` from ``testmode``, 0.95 to 1.09 % over the corners; the tester case that changes a mode and injects waits for the modes.
   * - Minor
     - The low-gain T switch's series resistance, the low-gain compensation capacitor's open plate, the mode-change bench's DC block, M4's transconductance within the ss_cold headroom, CI time with the modes.
     - Minor
     - Open until the modes are built.
     - The modes' rows in ``signoff/pending``.

The repairs that the plan asked for besides P1 to P4 are covered as follows.
The wake (finding C1-a above) is held by row ``wake_output``.
The supply rejection meets the plan's 40 dB up to 5 MHz and 30 dB at 15 MHz at every corner on the extracted channel (rows ``supply_rejection_5mhz`` and ``supply_rejection_15mhz``, 40.5 and 30.3 dB at ss_hot), once the vb_p filter's capacitor was covered by a vdda sheet and the core's vb_p and vb_nc were shielded toward vdda (``doc/failures.rst``).

Crossings of the ranges
-----------------------

The five corners join each process with one supply end and one temperature end.
``make crossings`` runs the block benches (``level``, ``outsw``, ``inject_block``, ``bias``, ``clamp``) and the macro's shortest benches (``ac``, ``loop``, ``thd``) once, outside CI, on the drawn blocks as Magic extracts them (the channel and the bias generator in the macro's benches), at the crossings that the specification's ranges allow and no corner holds:
ss at 0 C with vdda 3.6 V and vddd 1.08 V (``--corner ss_cold --at vdd=3.6``, the shifters' and switches' worst case), ff at 85 C with vdda 3.0 V (``--corner ff_hot --at vdd=3.0``) and ss at 85 C with wcs passives (``--corner ss_cold --at temp=85``).
Each process against the opposite passives is already a corner (ss_hot with bcs, ff_hot with wcs).
Every row of those benches is met at every crossing, so none needed a mend or a row of its own.
The figures below are from the run of the channel with its input clamp, its larger vb_p filter and the generator's fifteen plates.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure (limit)
     - ss, 0 C, vdda 3.6 V, vddd 1.08 V
     - ff, 85 C, vdda 3.0 V
     - ss, 85 C, wcs passives
   * - Transimpedance at 1 MHz (80 to 125 kOhm)
     - 107.8 kOhm
     - 109.2 kOhm
     - 108.9 kOhm
   * - Bandwidth (at least 15 MHz)
     - 22.4 MHz
     - 22.6 MHz
     - 23.0 MHz
   * - Peaking (under 1 dB)
     - 0 dB
     - 0 dB
     - 0 dB
   * - Phase margin, worse of normal and bus mode (at least 55 deg)
     - 65.7 deg
     - 64.6 deg
     - 64.1 deg
   * - THD at out, 1 Vpp at 3 MHz (-40 dB, stretch -50 dB)
     - -69.8 dB
     - -56.5 dB
     - -57.5 dB
   * - THD at fo
     - -71.1 dB
     - -56.3 dB
     - -67.0 dB
   * - THD over 20 mismatch samples, worst (-40 dB)
     - -69.7 dB
     - -55.9 dB
     - -57.4 dB
   * - fo against in (within 10 mV)
     - 0.002 mV
     - -0.11 mV
     - -0.0001 mV
   * - Bias settling, latest of three ramps (at most 2 us)
     - 1.73 us
     - 1.68 us
     - 1.91 us
   * - Bias start-up path at the operating point (at most 1 nA)
     - under 1e-21 nA
     - under 1e-10 nA
     - under 1e-13 nA
   * - Bias lines after any ramp (within 1 mV)
     - 0.005 mV
     - 0.005 mV
     - 0.003 mV
   * - Noise on vb_p at 5 MHz (at most 1.5 nV/rtHz)
     - 0.94 nV/rtHz
     - 1.04 nV/rtHz
     - 1.02 nV/rtHz
   * - Level shifter delay into 50 fF, falling (at most 10 ns)
     - 6.7 ns
     - 5.8 ns
     - 8.6 ns
   * - Level shifter output while vddd is absent (at most 0.1 V)
     - 5e-9 V
     - 3e-8 V
     - 4e-9 V
   * - Out gate on-resistance over 0.35 to 1.35 V (at most 200 Ohm)
     - 42 Ohm
     - 68 Ohm
     - 83 Ohm
   * - Injector top plate on a reset (above -0.3 V)
     - -21 mV
     - -17 mV
     - -16 mV
   * - Clamp capacitance on in (at most 20 fF)
     - 4.7 fF
     - 4.4 fF
     - 4.6 fF
   * - in at 100 uA into and out of the clamp, from rest
     - +630 and -588 mV
     - +627 and -570 mV
     - +680 and -644 mV

The tightest figure at a crossing is the bias settling at ss, 85 C with wcs passives, 1.91 us against the project's own 2 us with one channel's filters as the load; the start-up row that it serves is 1.24 us against 5 us at ss_cold.
With eight channels' filters on the trunk the generator's replicas need strengthening (finding C3-b above), so the tile's start-up row waits in ``signoff/pending``.

Mismatch
--------

``make mismatch`` runs every binding row once, outside CI, at its worst corner with 20 fixed-seed mismatch samples, on the drawn channel and bias generator as Magic extracts them, and the bias generator's own bench at ss_cold, ss_hot and ff_hot.
The spread is the range of the 20 samples; the margin is the distance from the corner's nominal figure to the limit; the share is the spread over the margin.
The figures below are from the channel with its input clamp and its larger vb_p filter; ``startup`` was run again after its DC block moved from an operating point to a tracking buffer (``doc/failures.rst``).
Three rows use more than a third of their margin. ``bias_settling`` at ff_hot (45 %) has a mismatch row of its own, ``bias_settling_mismatch`` in ``signoff/ruftia_bias.toml``, at ss_cold and ff_hot; what in the generator sets that spread was not studied.
``injection`` at ss_cold (37 %) spreads because the injector's Cinj carries the kit's mismatch while the bench's reference copy of it does not, as a tester that takes the nominal Cinj would see it; it has a mismatch row of its own, ``injection_mismatch``, at ss_cold.
The project's own ``powerdown_supply`` at ff_cold (38 %, from ``testmode`` below) has a mismatch row of its own on the same current, ``powerdown_supply_mismatch``, at ff_cold, because ``testmode`` is too long to run 20 times in CI; the row reads it from ``powerdown``, the supply ramp and power-down of ``startup`` alone in 8 us, whose 20 samples gave 181.2 to 186.9 uA at ff_cold, as ``startup``'s had (``signoff sim signoff/ruftia.toml powerdown --corner ff_cold``, 48 s on eight cores, 4.4 core-minutes, against about 43 core-minutes for ``startup``'s three runs in the CI run before it).
``thd_mismatch`` stays in CI at ss_cold.

.. list-table::
   :header-rows: 1
   :widths: 22 10 14 20 14 10

   * - Row (limit)
     - Corner
     - Nominal
     - 20 samples
     - Margin
     - Share
   * - transimpedance (80 to 125 kOhm)
     - ff_cold
     - 88.39 kOhm
     - 87.98 to 88.77 kOhm
     - 8.39 kOhm
     - 9 %
   * - transimpedance (80 to 125 kOhm)
     - ff_hot
     - 109.32 kOhm
     - 108.80 to 109.78 kOhm
     - 15.68 kOhm
     - 6 %
   * - bandwidth (at least 15 MHz)
     - ff_hot
     - 22.48 MHz
     - 22.29 to 22.64 MHz
     - 7.48 MHz
     - 5 %
   * - peaking (under 1 dB)
     - ff_cold
     - 0 dB
     - 0 dB
     - 1 dB
     - under 1 %
   * - phase_margin (at least 55 deg)
     - ss_hot
     - 58.24 deg
     - 58.05 to 58.63 deg
     - 3.24 deg
     - 18 %
   * - noise (at most 0.6 pA/rtHz)
     - ss_hot
     - 0.5048 pA/rtHz
     - 0.5037 to 0.5055 pA/rtHz
     - 0.0952 pA/rtHz
     - 2 %
   * - noise_ratio, own row (at most 1.10)
     - ss_hot
     - 1.0724
     - 1.0711 to 1.0732
     - 0.0276
     - 8 %
   * - thd (-40 dB)
     - ff_hot
     - -56.08 dB
     - -56.45 to -55.33 dB
     - 16.08 dB
     - 7 %
   * - thd_low, stretch (-50 dB)
     - ff_hot
     - -56.08 dB
     - -56.45 to -55.33 dB
     - 6.08 dB
     - 18 %
   * - thd_mismatch (-40 dB)
     - ss_cold
     - -59.97 dB
     - -60.07 to -59.84 dB
     - 19.97 dB
     - 1 %
   * - injection (within 10 %)
     - ss_cold
     - 1.14 %
     - -0.52 to 2.74 %
     - 8.86 %
     - 37 %
   * - power (at most 8 mW)
     - tt
     - 6.69 mW
     - 6.63 to 6.85 mW
     - 1.31 mW
     - 17 %
   * - startup (at most 5 us)
     - ss_cold
     - 1.23 us
     - 1.21 to 1.28 us
     - 3.77 us
     - 2 %
   * - channel (80 to 125 kOhm)
     - ff_cold
     - 87.80 kOhm
     - 87.37 to 88.14 kOhm
     - 7.80 kOhm
     - 10 %
   * - channel_typical (80 to 125 kOhm)
     - tt
     - 97.14 kOhm
     - 96.68 to 97.52 kOhm
     - 17.14 kOhm
     - 5 %
   * - bias_settling (at most 2 us)
     - ss_cold
     - 1.76 us
     - 1.71 to 1.79 us
     - 0.24 us
     - 33 %
   * - bias_settling (at most 2 us)
     - ff_hot
     - 1.60 us
     - 1.49 to 1.67 us
     - 0.40 us
     - 45 %
   * - bias_noise (at most 1.5 nV/rtHz)
     - ss_hot
     - 1.336 nV/rtHz
     - 1.331 to 1.341 nV/rtHz
     - 0.164 nV/rtHz
     - 6 %

The project's own rows in the same ``testmode`` run at ff_cold: powerdown_supply 182.8 uA nominal, 179.6 to 186.1 uA over the samples against 200 uA (38 % of its margin); wake_injection and second_injection 0.95 % nominal, -0.95 to 2.29 % over the samples; reset_injection -21.6 to -20.2 mV; testmode_offset -0.080 to -0.056 mV.
In ``startup`` the highest out while the channel wakes spreads from 0.825 to 0.842 V at tt and from 0.903 to 0.922 V at ss_cold against 1.45 V.
