Real-number model
=================

``model/ruftia_model.sv`` models one channel for chip simulations. Its ports are those of the macro: ``in`` is a real current into the pin, ``out`` and ``tbus`` are real voltages, and the control lines are logic. The closed loop is

.. math::

   Z_t(s) = \frac{-R_f k}{1 + b_1 s + b_2 s^2}, \quad
   k = \frac{A_0}{1 + A_0}, \quad
   b_1 = k \left(\frac{1}{\omega_t} + R_f \left(C_f + C_m + \frac{C_{tot}}{A_0}\right)\right), \quad
   b_2 = \frac{k R_f C_{tot}}{\omega_t}

which follows from an amplifier gain of A0 / (1 + s A0 / wt) between in and fo, the feedback network Rf in parallel with Cf and Cm, and Ctot at in with fb held at ground. The loop is stepped every DT (20 ps) by a semi-implicit Euler step. White input noise of density NOISE is added from a fixed seed. The output is held between OUT_LOW and OUT_HIGH, and the loop state is held there until the input lets go. With pd asserted the state is cleared and ``out`` reads OUT_DOWN, and with oe low ``out`` reads OUT_DOWN as well. ``tbus`` carries the output while te is high and pd is low, and is NaN otherwise. Each edge of ``step`` while ``inj`` is high puts CINJ times STEP_V into the input, positive on the rising edge.

Parameters
----------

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
     - open.sp: |A| times frequency at the crossover of the loop gain A Yt / Yin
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

CM holds the input device's gate-drain capacitance seen through the cascode. The cascode's finite gain lets v1 follow v2, so the input admittance holds a term that grows with the open-loop gain. In the closed loop that term acts as feedback capacitance beside Cf. A run of the model with CM set to zero, on the same parameter files, read the bandwidth 5.9 to 10.9 % above the transistors, and the fitted CM brings the model within 3 %.

The model's bandwidth is measured in Icarus by ``model/ruftia_model_tb.sv`` with the noise off. One tone at a time (1 MHz, then 51 tones from 2 to 200 MHz) settles for 200 ns and is fitted over whole periods, and the -3 dB point is taken against the 1 MHz value as in the ``ac`` bench. The transistors' bandwidth comes from the bench's own ac deck (closed.sp) at the same corner. The dynamic range is an estimate from .noise: a 20 us record of the model's output with its white noise on is integrated from its spectrum up to 15 MHz and set against a 1 Vpp sine (0.354 V rms). The spectrum starts at 50 kHz, the resolution of the record. The bench also prints the integral of .noise on the transistors from 10 kHz to 15 MHz (``tr_dr_db``).

Results
-------

From ``signoff sim signoff/ruftia.toml model --samples 0 -j 2 --out build/signoff/model``, the first step of ``make linearity-long SIGNOFF_JOBS=2``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Rf (kOhm)
     - 99.08
     - 108.48
     - 90.19
     - 88.86
     - 110.11
   * - Cf (fF)
     - 69.06
     - 76.09
     - 62.03
     - 62.01
     - 76.11
   * - Cm (fF)
     - 4.88
     - 4.50
     - 4.85
     - 5.33
     - 4.98
   * - Ctot (pF)
     - 2.277
     - 2.269
     - 2.251
     - 2.299
     - 2.286
   * - A0
     - 1170
     - 1288
     - 840
     - 1133
     - 1154
   * - FT (GHz)
     - 2.34
     - 2.26
     - 2.07
     - 2.71
     - 2.05
   * - Noise at 5 MHz (pA/rtHz)
     - 0.441
     - 0.401
     - 0.510
     - 0.446
     - 0.458
   * - out at rest (V)
     - 0.813
     - 0.890
     - 0.866
     - 0.751
     - 0.719
   * - Lowest, highest out (V)
     - 0.002, 2.46
     - 0.002, 2.09
     - 0.003, 2.11
     - 0.002, 2.83
     - 0.002, 2.84
   * - out with pd (mV)
     - 26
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
     - 27.29
     - 22.02
     - 34.87
     - 34.31
     - 21.81
   * - Bandwidth, transistors (MHz)
     - 27.23
     - 21.79
     - 35.83
     - 34.42
     - 21.63
   * - Model against transistors (%)
     - +0.23
     - +1.03
     - -2.68
     - -0.34
     - +0.85
   * - Dynamic range, model (dB)
     - 67.1
     - 67.4
     - 66.5
     - 67.8
     - 66.1
   * - Dynamic range, .noise on the transistors (dB)
     - 66.6
     - 66.8
     - 66.0
     - 67.3
     - 65.4

The specification's limit on the bandwidth error is 15 % at every corner. The dynamic-range row is a stretch row with a limit of 58 dB.

Limits of the model
-------------------

The noise is white at its 5 MHz density, while the transistors' noise rises with frequency, so the model's dynamic range reads about 0.5 dB above the integral of .noise. Below its clipping levels the model is linear and holds none of the distortion that the ``thd`` bench measures. The clipping levels are dc extremes of the follower with the loop overdriven, and the output is soft near the upper one. ``out`` equals fo, so the 0.5 % drop across the out gate into 10 kOhm is left out, and the model's transimpedance at 1 MHz reads about 0.5 % high. The CMUT's dc block and the start-up of the bias are not modelled.

Long distortion sweeps on the model are recorded in the linearity document, made by ``make linearity-long``. ``make linearity-plot`` draws ``doc/plots/linearity.png`` from its table.

Planted fault
-------------

``tests/faults/cf_double_area.patch`` sizes Cf 9.7 um square in the feedback schematic and in the layout of the core, twice the area of the 6.85 um square. Applied to a copy with ``make netlists layout``, it moves both the transistors and the model at typical.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Clean
     - With the fault
   * - Cf measured by the model bench (fF)
     - 69.06
     - 140.42
   * - ``ac.bw_mhz``
     - 27.23
     - 11.57
   * - ``model.bw_mhz``
     - 27.29
     - 11.82
   * - ``model.bw_error_pct``
     - +0.23
     - +2.18

The fault entry holds it to the bandwidth row, which it misses at all five corners (9.45 to 14.32 MHz).
