Design failures
===============

Each entry names the failure, its cause and the fix that the design now carries.

Loop margin without compensation
--------------------------------

The first core, with M1 at its noise-optimal width and only the device capacitance on v2, crossed over near 190 MHz with 48 deg of phase margin at typical.
The gain-bandwidth was about 6 GHz, so the follower, v1 and the feedback resistor's own capacitance were no longer far above the crossover.
A 340 fF cap_cmim from v2 to vssa now sets the crossover near 85 MHz, where ``loop`` gives 60 deg at ss_hot and 64 deg at typical.

Bias-line noise
---------------

With an unfiltered diode replica on vb_p, the input-referred noise at 5 MHz rose from 0.43 to 0.52 pA/rtHz at typical.
The replica carries a tenth of M4's current, so its noise voltage reaches M4's gate with no division and becomes drain current at gm4.
A filter with a corner near 1 MHz and a large resistor did not help either, because the resistor's own thermal noise reaches the gate above the corner.
vb_p is now filtered by 1.5 kOhm and 80 pF to vdda, which holds the line to 1.33 nV/rtHz at ss_hot (``bias``) and settles within 1.6 us.

Start-up bench without a charged DC block
-----------------------------------------

The first ``startup`` run never settled, because the CMUT's 100 nF DC block started at zero and charged through 200 kOhm with a 20 ms time constant.
An ``.ic`` taken from an operating point was dropped when the initial solution fell back to gmin stepping.
The bench now starts every node at zero with ``uic`` and only the DC block at the operating point of ``in``.
The benches that run the controller cannot repeat an analysis, because Icarus runs once in an ngspice process, so they charge the block from a buffered copy of ``in`` before they measure.

Injector plate kicked above vdda
--------------------------------

In the first injector, the bottom plate jumped to 4.7 V when connect fell with the step high, because the plate driver released it while the top plate was being tied.
A 50 fF cap_cmim on the bottom plate keeps it stiff, and the return edge of the plate driver is slow (N 0.3/4 um).
The top plate stays above -22 mV in that event at every corner (``inject_block``, ``testmode``).

Co-simulation time steps
------------------------

``testmode`` failed at single corners, first with a time step too small at a wake-up edge (ff_cold) and then with "time reversal" from the Icarus shim (ff_hot, ss_cold).
The bridge edges of 100 ps into the kit buffers caused the first.
The second came from the shim comparing times at the testers' 1 ps precision, so any sub-nanosecond step-back of the analog solver was reported as an error.
The bridges now have 1 ns edges, the testers and the controller use a 1 ns precision, and ``typ`` and ``testmode`` step at most 1 ns.

Output swing at ff_hot
----------------------

With M1 at 420 um, ``in`` sat near 0.65 V at ff_hot and the bottom of a 1 Vpp output reached 0.15 V, where the follower's sink leaves saturation.
THD was -43 dB there.
The sweep of ``make width`` with the real bias moved the optimum to 240 um, which raises Vgs1 and gives -50 dB at ff_hot.
The worst THD was then -47 dB at ss_hot and the stretch row of -50 dB stayed open until the two entries on distortion below.

Bias settling with a late reference
-----------------------------------

When the 10 uA reference ramps up together with vdda, the bias lines take 1.5 to 2.5 us to settle and miss the 2 us target of ``bias`` at ss_cold, ff_hot and ss_hot with wcs passives.
The 80 pF on vb_p is discharged only by the 120 uA of its branch, and its linear settling (about 0.3 us) then starts about 1 V away.
A start-up path now pulls vb_p down with up to 0.6 mA (MSTP) until a 1/30 copy of M4's replica on the filtered line (MSTS) outruns one reference unit (MSTK), 30 to 90 mV above the final value.
The path then carries under 1e-12 nA (row ``bias_startup_off``), and every ramp ends in the same operating point (row ``bias_single_state``).
``bias`` gives at most 1.75 us at ss_cold with the reference steady, rising with vdda or rising 1 us late, and ``startup`` at most 0.76 us.
vb_nc is now the latest line, and the reference node's own 5 pF limits the rest.

A first start-up comparator with hysteresis released at ff_hot while the reference node was still charging, and the hysteresis kept the pull-down from returning, so the tail grew to 1.9 us.
The comparator has no hysteresis, and its sink tracks the reference node as it settles.
A switched boost of the vb_nc replica put steps of 90 to 170 mV on that line when it was switched off, because its PMOS coupled gate charge into the node that MPN and MPK copy, so it was dropped.

Start-up figure from a redirected comparison
--------------------------------------------

``startup`` first reported 2.96 us at typical and 3.73 us at ss_cold, while its waveform left the 10 mV band 0.64 us after the ramp.
In an ngspice ``let``, ``>`` and ``<`` redirect the output to a file instead of comparing, so the band test multiplied by the error itself and the last time found was wrong.
The bench now spells the comparisons ``gt``, ``ge`` and ``le``, and its figures agree with the waveform (0.64 us at typical, 0.99 us at ss_cold).
No other bench compares inside a ``let``.

Distortion in the output gate
-----------------------------

At ss_hot ``thd`` gave -47.3 dB at out while fo itself was at -65 dB.
The out gate's NMOS carried its bulk on vssa, so its threshold rose with the signal and the on-resistance ran from 73 to 159 Ohm over 0.35 to 1.35 V against the 10 kOhm load, outside the loop.
The NMOS now sits in an isolated p-well tied to out and the PMOS in an n-well tied to fo, which removes the body effect of both, and the gate is 40 um over 20 um.
The on-resistance runs from 53 to 83 Ohm at ss_hot (``outsw``), THD at out is -57.9 dB there, and ``thd`` prints the THD at fo beside that at out.
A lower on-resistance couples the 2 pF load more tightly to the follower and costs phase margin, which is why the gate was not made wider (60 um over 60 um gave -62.7 dB and 58.2 deg at ss_hot, against 58.9 deg for the chosen size).

Tester sequence off its operating point
---------------------------------------

``testmode`` charged the CMUT's DC block through 10 Ohm into 100 nF and released it at 2.3 us, about one time constant after ``in`` had settled.
The block stayed about 0.27 V short, the 200 kOhm then carried 1.3 uA through Rf for the rest of the run, and out sat at 0.89 V against 0.81 V in ``typ``.
The block now tracks a buffered copy of ``in`` through 0.1 Ohm (10 ns) until its release, and ``testmode`` prints fo against in over 30.3 to 31 us, held within 10 mV by the row ``testmode_offset`` (at most 0.65 mV over the five corners).

Distortion at ff_hot
--------------------

Once the out gate was mended, ff_hot became the worst corner at -48.0 dB on the extracted core.
The input sits at 0.72 V there, so a 1 Vpp output takes fo down to 0.22 V and v2 down to 0.78 V, where the cascode M2 (100 um, 0.33 V of overdrive with v1 at 0.44 V) and the follower's sink MS (40 um, 0.5 V of overdrive) left saturation.
Widening MS alone gave at most -50.0 dB, even at eight times its width, so M2 was the larger part.
M2 is now 200 um and MS 80 um, with the replicas M2R and MSR in the bias generator scaled with them, which gives -54.0 dB at ff_hot and 2 deg more phase margin.
The follower now carries 0.53 mA at typical instead of 0.50 mA, because the wider MSR no longer has the narrow-device excess that the old size relied on.

Drawing the core
----------------

The kit's high-voltage guard-ring generators failed TGO.f, because the thick-oxide ring drawn around a thin tap is under 0.86 um wide. Taps need no thick oxide, so the rings use the low-voltage tap generators.
M1's dummies, first drawn as separate one-finger devices that overlapped its end strips, broke ContBar and Gat.d. M1 is one 18-finger device whose two end fingers are tied off.
The deep n-well generator leaves 0.365 um of n-well over nBuLay, and the deck asks for 0.62 um around an isolated p-well (nmosi.d), so the ring is widened to 0.8 um.
The rppd generator adds via1 and metal2 on its contacts by default, which failed the metal2 minimum area. The bars are drawn without vias, and vias are placed where the wiring needs them.
A source comb of MSW stopped 0.25 um short of the vssa rail, which left three source strips floating until LVS reported the open net.

Extraction of the core
----------------------

EXTBlock added over the resistors in the top cell was ignored when Magic read the GDS back, because Magic builds a device only from layers of one cell, and all four rppd bars vanished from the netlist. EXTBlock now goes into each resistor's own cell.
Magic puts each rppd body on a node that only capacitors reach, which made the operating point of the channel singular and showed as a 392 mV fo offset. The extraction drops those capacitors, since the kit's rppd model already holds the body capacitance.
Magic's ext2spice does not follow ``extract path``, so from the project's root it wrote no netlist and no error, and the previous extraction stayed in place after a layout change. The script now gives ext2spice the folder with ``-p``, removes the old netlist first, and the build fails when the netlist is missing or older than the GDS.
A drawn analog configuration that listed the bias, injector and output switch as cells reported the core's row on the schematic, because its bench then used cells with no layout. Those blocks are loads of the bench ``loop_core`` instead.

Routed slack read as zero
-------------------------

The first timing script of the routed controller printed a setup and a hold slack of 0.000 ns at both corners.
OpenSTA's worst slack of a scene is in seconds, and the script formatted it as nanoseconds.
The script now converts it, and it fails on a missing corner, a value that is not finite and the value OpenSTA gives where no path exists.

Model bandwidth above the transistors
-------------------------------------

The first parameter set of the real-number model took all of the input admittance as capacitance to ground, and the model's bandwidth read 5.9 to 10.9 % above the transistors' over the five corners.
M1's gate-drain capacitance, seen through the cascode, grows with the open-loop gain, so in the closed loop it acts as feedback capacitance beside Cf.
The model bench now fits the input admittance to G + sC0 + sCm A(s), and the model carries Cm (about 5 fF) beside Cf, which brings it within 2.7 % at every corner (``model``).

Layout-only patch of Cf refused
-------------------------------

A planted fault that drew Cf at twice its area in the layout alone left nothing simulated, because the extraction no longer matched the schematic.
The patch now changes the feedback schematic and the layout together, as a designer resizing Cf would, and its fault entry rebuilds both.

