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
     - Devices with the full supply on their gate use L of 0.6 um where it costs nothing. The out-gate NMOS keeps 0.45 um for its on-resistance and can see 3.6 V during start-up.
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

Crossings of the ranges
-----------------------

The five corners join each process with one supply end and one temperature end.
``make crossings`` runs the block benches (``level``, ``outsw``, ``inject_block``, ``bias``) and the core's shortest benches (``ac``, ``loop``, ``thd``) once, outside CI, with the core extracted, at the crossings that the specification's ranges allow and no corner holds:
ss at 0 C with vdda 3.6 V and vddd 1.08 V (``--corner ss_cold --at vdd=3.6``, the shifters' and switches' worst case), ff at 85 C with vdda 3.0 V (``--corner ff_hot --at vdd=3.0``) and ss at 85 C with wcs passives (``--corner ss_cold --at temp=85``).
Each process against the opposite passives is already a corner (ss_hot with bcs, ff_hot with wcs).
Every row of those benches is met at every crossing, so none needed a mend or a row of its own.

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
     - 21.7 MHz
     - 21.7 MHz
     - 22.1 MHz
   * - Peaking (under 1 dB)
     - 0 dB
     - 0 dB
     - 0 dB
   * - Phase margin, worse of normal and bus mode (at least 55 deg)
     - 68.6 deg
     - 67.4 deg
     - 67.0 deg
   * - THD at out, 1 Vpp at 3 MHz (-40 dB, stretch -50 dB)
     - -67.2 dB
     - -55.0 dB
     - -58.3 dB
   * - THD at fo
     - -66.7 dB
     - -54.4 dB
     - -65.2 dB
   * - THD over 20 mismatch samples, worst (-40 dB)
     - -66.9 dB
     - -54.3 dB
     - -58.2 dB
   * - fo against in (within 10 mV)
     - 0.000002 mV
     - 0.0006 mV
     - 0.00002 mV
   * - Bias settling, latest of three ramps (at most 2 us)
     - 1.67 us
     - 1.66 us
     - 1.81 us
   * - Bias start-up path at the operating point (at most 1 nA)
     - under 1e-20 nA
     - under 1e-12 nA
     - under 1e-14 nA
   * - Bias lines after any ramp (within 1 mV)
     - 0.004 mV
     - 0.005 mV
     - 0.003 mV
   * - Noise on vb_p at 5 MHz (at most 1.5 nV/rtHz)
     - 0.89 nV/rtHz
     - 1.00 nV/rtHz
     - 0.99 nV/rtHz
   * - Level shifter delay into 50 fF, falling (at most 10 ns)
     - 4.8 ns
     - 4.5 ns
     - 6.4 ns
   * - Level shifter output while vddd is absent (at most 0.1 V)
     - 2e-11 V
     - 6e-8 V
     - 6e-9 V
   * - Out gate on-resistance over 0.35 to 1.35 V (at most 200 Ohm)
     - 42 Ohm
     - 68 Ohm
     - 83 Ohm
   * - Injector top plate on a reset (above -0.3 V)
     - -20 mV
     - -16 mV
     - -15 mV

The tightest figure at a crossing is the bias settling at ss, 85 C with wcs passives, 1.81 us against the project's own 2 us, and the start-up row that it serves is 0.79 us against 5 us at ss_cold.

Mismatch
--------

``make mismatch`` runs every binding row once, outside CI, at its worst corner with 20 fixed-seed mismatch samples, with the core extracted.
The spread is the range of the 20 samples; the margin is the distance from the corner's nominal figure to the limit; the share is the spread over the margin.
No row uses a third of its margin, so none gets a mismatch row beyond ``thd_mismatch``, which stays in CI at ss_cold.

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
     - 88.45 kOhm
     - 88.29 to 88.80 kOhm
     - 8.45 kOhm
     - 6 %
   * - transimpedance (80 to 125 kOhm)
     - ff_hot
     - 109.36 kOhm
     - 109.16 to 109.78 kOhm
     - 15.64 kOhm
     - 4 %
   * - bandwidth (at least 15 MHz)
     - ff_hot
     - 21.63 MHz
     - 21.44 to 21.74 MHz
     - 6.63 MHz
     - 4 %
   * - peaking (under 1 dB)
     - ff_cold
     - 0 dB
     - 0 to 0.000001 dB
     - 1 dB
     - under 1 %
   * - phase_margin (at least 55 deg)
     - ss_hot
     - 62.20 deg
     - 61.95 to 62.59 deg
     - 7.20 deg
     - 9 %
   * - noise (at most 0.6 pA/rtHz)
     - ss_hot
     - 0.5095 pA/rtHz
     - 0.5082 to 0.5105 pA/rtHz
     - 0.0905 pA/rtHz
     - 3 %
   * - thd (-40 dB)
     - ff_hot
     - -53.96 dB
     - -54.34 to -53.27 dB
     - 13.96 dB
     - 8 %
   * - thd_low, stretch (-50 dB)
     - ff_hot
     - -53.96 dB
     - -54.34 to -53.27 dB
     - 3.96 dB
     - 27 %
   * - thd_mismatch (-40 dB)
     - ss_cold
     - -60.84 dB
     - -60.99 to -60.63 dB
     - 20.84 dB
     - 2 %
   * - injection (within 10 %)
     - ss_cold
     - 0.63 %
     - 0.62 to 0.66 %
     - 9.37 %
     - under 1 %
   * - power (at most 8 mW)
     - tt
     - 6.58 mW
     - 6.48 to 6.68 mW
     - 1.42 mW
     - 14 %
   * - startup (at most 5 us)
     - ss_cold
     - 0.79 us
     - 0.76 to 0.80 us
     - 4.21 us
     - 1 %
   * - channel (80 to 125 kOhm)
     - ff_cold
     - 87.74 kOhm
     - 87.47 to 87.99 kOhm
     - 7.74 kOhm
     - 7 %
   * - channel_typical (80 to 125 kOhm)
     - tt
     - 97.03 kOhm
     - 96.73 to 97.30 kOhm
     - 17.03 kOhm
     - 3 %

The project's own rows in the same ``testmode`` run at ff_cold: powerdown_supply 179.9 uA nominal, 177.2 to 182.4 uA over the samples against 200 uA (26 % of its margin, the largest share of any row, still under a third); wake_injection and second_injection 0.28 to 0.29 %; reset_injection -22 to -21 mV; testmode_offset 0.005 to 0.007 mV.
