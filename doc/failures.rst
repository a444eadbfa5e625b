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


Supply rejection through the power-down switch
----------------------------------------------

The follower's drain was named as the main path of vdda ripple to out, but a cascode on that drain alone moved ``psrr`` at tt by 0.3 dB at 5 MHz and 0.8 dB at 15 MHz on the schematic.
Splitting vdda block by block showed the amplifier's own branch as the path: MPD sits in the source of M4 with its gate held at vssa, so its on-resistance follows vdda and moves the source of M4 against its gate.
With MPD replaced by a fixed 15 Ohm the rejection rose to 52 dB at 5 MHz. Moving MPD into the drain of M4 instead made its gate-channel capacitance carry the ripple through the cascode into v2.
MPD stays in the source, and its gate now follows vdda above 600 kHz through 100 kOhm and 2 pF to vdda (RPD, CPD), while the follower's drain sits on a cascode (MFC) with its gate filtered to vssa by 100 kOhm and 2 pF.
On the schematic ``psrr`` at tt went from 32.0 to 44 dB at 5 MHz and from 22.8 to 32 dB at 15 MHz.

A local filter on a shared vb_nc
--------------------------------

A local RC on vb_nc in every channel cannot hold both the bias settling (``bias_settling``, the trunk within 1 mV in 2 us) and the crosstalk of seven channels in phase, because the local capacitor has to be charged through the generator's 43 kOhm replica.
100 kOhm with 3 pF gave 3.98 us of settling at tt with one channel; 20 kOhm with 1 pF settled in 1.97 us but left -42.6 dB in phase on eight schematic channels.
The cascode gate is now made in each channel from M4's current (M4L at 1/100 into M2L and RNL, with CNL holding the gate), so vb_nc no longer leaves the channel, and the generator lost its vb_nc branch.

Local filters against the generator's settling
----------------------------------------------

With local filters on vb_p, vb_pc and vb_n, ``bias`` settled in 2.27 us at ss_cold (16 kOhm with 10 pF on vb_p), because every local capacitor draws its charge through the generator.
A larger resistor with a smaller capacitor on vb_p (64 kOhm, 2.5 pF) keeps the corner near 1 MHz and loads the trunk less. Its noise is not lower: above the corner the resistor's noise on M4's gate goes as 1/(C sqrt(R)), so it passes about twice the noise density of the 16 kOhm with 10 pF. It is private to each channel, so it adds nothing to the noise that channels share, but the input noise at 5 MHz on the extracted channel (``make characteristics``) is 0.467 pA/rtHz at tt and 0.537 at ss_hot, against 0.441 and 0.510 for the extracted core with no local filters; the plan's 2 nV/rtHz for all bias lines at the input is exceeded by an estimated 0.1 to 0.4 nV/rtHz, while the noise row keeps 0.063 pA/rtHz of margin.
RPC in the generator went from 10 to 2 kOhm and CPC from 6 to 3 pF, and MSTS from 2 to 1.6 um, so the start-up path lets go closer to the settled line.
Together these give 1.84 us at ss_cold on the schematic. Strengthening the vb_p replica to 1/8 of M4 gave 1.75 us but raised the noise on vb_p at ss_hot to 1.44 nV/rtHz and the supply current in power-down to 195 uA, so it was not kept.

The filtered vb_p line on the drawn channel
-------------------------------------------

The first drawn channel gave 30.5 dB at 5 MHz and 21.6 dB at 15 MHz in ``psrr`` at tt against 44 and 32 dB on the schematic.
The filtered vb_p node carried 18.6 fF to vssa in wiring (a 180 um route from the filter above the core down to M4), which against the 2.5 pF to vdda moves the gate of M4 by 0.7 % of the ripple. Removing that capacitance from the extracted netlist alone gave 39.1 dB.
The vb_p filter now sits beside the core at a vb_p pin on the core's right edge, its resistor over an n-well on vdda and its capacitor above the vssa strap, and the core's line to that pin runs over metal1 on vdda. The node now carries 3.5 fF to vssa and ``psrr`` gives 38.6 and 28.6 dB at tt on the extracted channel.
Most of what is left is the poly fringe of M4's gate, which Magic gives to the substrate although it lies over the n-well.

Magic's topmetal1 over cap_cmim
-------------------------------

The drawn injector put 8.6 % more charge into in than its schematic. Magic gives the topmetal1 over each cap_cmim a fringe of 65.859 aF/um onto the metal5 margin of its own bottom plate, 0.43 fF on Cinj, while the kit's model already holds that edge in its perimeter term.
Magic also counts that topmetal1 as area capacitance to the substrate (5.649 aF/um2), 7.5 fF on each 36.5 um plate and 9.4 fF on the vb_p filter's plate, although both plates lie between it and the substrate.
The project's extraction takes both off the capacitors concerned, and keeps Magic's figure where it is smaller than what would be taken off (Cf, CC).
Cinj is drawn 1.77 by 1.78 um, because the generator cannot draw half of 1.775 um on its grid, and the schematic carries the drawn size.

Loop benches and the channel's fb route
---------------------------------------

The model bench stopped with "feedback network is not an RC" on the first drawn channel, and then read its bandwidth 15.9 % above the transistors'.
The loop is broken at the channel's fo and fb pins, so any capacitance from fb to a node that follows the amplifier's output carries that output's swing into the held fb: 0.36 fF to fo along the top edge and 0.3 to 0.7 fF to the filtered vb_pc and to the bias lines under which fb ran.
fb now rises on the free left side, crosses above the filters and reaches the top edge 47 um from fo, and the model bench reads 4.8 % at tt.

Probes into extracted blocks
----------------------------

The benches read Cinj as ``@c.xdut.xchannel.xinject.xcinj.c1[capacitance]`` and the start-up pull-down as ``@n.xbias.xmstp...[ids]``, and an extracted netlist renames its devices, so ngspice stopped at every corner.
The benches now take Cinj from a copy of the kit's cap_cmim of the drawn size at the corner, and the pull-down from a copy of MSTP driven at the block's own vb_p and ready.
The channel's extraction names the injector's plates by labels in the channel's top cell (``xinject.top``, ``xinject.bot``), which the benches probe as before.

Kit LVS of a placed block
-------------------------

The kit's KLayout deck in flat mode joined nets that share a label, so the five shifters' ``a`` pins, the core's ``vb_p`` pin and the channel's own ``vb_p`` became one net each, and the channel did not match.
``layout/deck_lvs.py`` now runs the deck on a copy of the GDS whose only labels are the top cell's, with the isolbox texts kept.
The deck also refused Cinj while the schematic said 1.775 by 1.775 um against the drawn 1.77 by 1.78 um, which signoff's LVS had passed on its area.

Channel assembly
----------------

Magic cuts a topvia2 only from an area of 1.9 um and more, so the first supply stacks of 0.9 um left the output switch, the shifters and half of the vdda plates on no supply net; the extraction showed them as ``xoutsw.vdda``.
The upper topmetal2 straps are joined to the lower ones by topmetal1 risers, since the straps of the two supplies alternate along the channel.

Drawing the other blocks
------------------------

The output switch's out gate has its p+ tap in a strip below the fingers, because the deck keeps active in an isolated p-well 1.24 um inside nBuLay and the well is only 10 um wide, as the schematic's isolbox.
Its fo and out run as 2.2 um metal2 and metal3 bands with four via1 cuts on every strip, since Magic's rules give each cut 9 Ohm and one cut a strip left about 15 Ohm between fo and out.
Magic's IHP extraction has no well junction capacitance, so the n-well of the out gate's PMOS on fo (about 6 fF, a wire load in the schematic before) is in no netlist.
In the shifter, thick-oxide regions of separate devices must overlap or stand 0.86 um apart (TGO.e), so active areas are 0.3 um or more than 1.4 um apart, and two via pads 0.6 um apart left a metal2 notch until a bar joined them.
The kit's deck does not flag the spacing of the shifter's vdda and vddd wells (NW.b1), because it joins a transistor's source and drain through the channel and so takes both wells as one net; the wells are 2.2 um apart in the cell and 2.42 um apart between abutted copies, measured on five copies.
In the bias generator a metal2 column narrower than its via pads left a notch at the rppd taps, and the vdda rail began 0.06 um from a dummy's tie. The size table computes finger widths with ``double()``, since an integer total width divided by the finger count drew 2 um fingers for 29 um in 10.
Ten 73 um plates at a 74.2 um pitch leave 1.6 um gaps in topmetal1, under the 1.64 um spacing, so one topmetal1 sheet covers the array.

Supply rejection of the drawn channel
-------------------------------------

The drawn channel gives 36.0 dB up to 5 MHz and 26.5 dB at 15 MHz at ss_hot (38.5 and 28.7 dB at tt), short of the plan's 40 and 30 dB, after three attempts: the drain cascode on the follower, the filtered gate of MPD and the vb_p filter moved beside the core.
On copies of the ``psrr`` deck at ss_hot (runs outside the project's benches), holding the core's local vb_p to vdda with 1 uF gave 43.3 and 32.1 dB, the local vb_pc 42.6 and 30.7 dB, and both with vb_n 52.5 and 33.6 dB; holding the trunk lines instead changed under 0.4 dB, and twice the local vb_p capacitor gave 38.2 and 28.5 dB.
The local vb_pc node carries 8.5 fF to vssa, 7.0 fF of it in the core's own wiring of M3's gates, against 3 pF to vdda, and vb_p carries 3.5 fF against 2.5 pF.
The schematic, which has none of that wiring, gives 40.2 and 29.96 dB at ss_hot.
The notes below on the larger vb_p filter, the noise margin at ff_hot and the columns over the pmos capacitor give the mend: a larger local vb_p capacitor, vdda shields beside the core's vb_p line and under the cascode bias, and a vdda sheet over the filter's pmos capacitor.

The wake excursion of the local cascode bias
--------------------------------------------

The start-up curves of the drawn channel showed out running to 1.73 to 2.39 V for 84 to 120 ns when power-down was released, then down to 0 V, before it settled about 0.3 us later (``make curves``, extracted channel and bias, five corners); with the shared vb_nc the peak had been 1.15 V at ss_hot and under 1 V elsewhere.
M4L sat behind MPD, so in power-down CNL discharged from 1.30 to 0.48 V (a copy of the ``startup`` deck at tt on the schematic, saving the node). On release M2's gate was near its threshold, M2 barely conducted while M4L's 12 uA recharged CNL, and M3 and M4 pulled v2 to vdda.
M4L's source now sits on vdda ahead of MPD, so M2's gate stays biased in power-down, at about 12 uA more supply current in power-down.
Without MPD's drop in its source the 6 um M4L carried about a fifth more current, v1 rose from 0.46 to 0.54 V at ff_hot (``bias``), M2 left saturation earlier at the bottom of the swing, and ``thd`` fell from -53.8 to -50.9 dB there. M4L is now 5 um, which puts v1 at 0.44 V at ff_hot and 0.45 V at ss_cold, and ``thd`` at -54.1 dB at ff_hot.
That alone took the peak at tt only from 2.06 to 1.82 V. MPD's gate follows pd through its 100 kOhm and 2 pF filter, so the amplifier came up about 50 ns after the release, while the follower's sink and the closing out gate had already pulled fo down and, through Cf and Rf, in with it to 0.63 V; M1 was then nearly off and v2 ran to 2.7 V once MPD conducted.
A PMOS diode (MPB, 20 um) across RPD, its gate and drain on pd, then pulled MPD's gate down within about 10 ns of the release, and out peaked at 0.72 to 1.15 V.
With the larger vb_p filter and the input clamp the peak rose to 1.43 V at ss_hot, 0.02 V under the row, because MPB discharged CPD through the pd shifter's weak output and the amplifier still came up 16 ns after fo and in had been pulled down (a copy of the ``startup`` deck at ss_hot on the schematic, saving the nodes).
MPB's drains now go to vssa with its gate on pd, so CPD discharges through MPB alone once pd falls past MPD's threshold, and the shifter drives only MPB's gate. It is off in power-down, since its gate is then at vdda, and once settled, since RPD holds the gate node at pd.
out now peaks at 0.72 to 1.01 V while the channel wakes (row ``wake_output``, at most 1.45 V, worst at ss_hot; ``signoff sim signoff/ruftia.toml startup --samples 0``, extracted channel and bias).

The vb_p filter against the bias settling
-----------------------------------------

The local vb_p filter of 64 kOhm and 2.5 pF put 5.3 nV/rtHz on M4's gate at 5 MHz at ss_hot, 12.3 % of the input noise power (device contributions of ``noise`` at ss_hot), and the plan asks for 1.5 nV/rtHz, about four times its C sqrt(R).
Every size that reached it missed ``bias_settling`` at ss_cold on copies of the ``bias`` deck (runs outside the project's benches): 24 pF of cap_cmim behind 16 kOhm settled in 3.37 us, 12.5 pF behind 64 kOhm in 4.45 us, and 1 kOhm to 8 kOhm with 34 to 96 pF in 3.1 to 3.5 us.
Every local capacitor draws its charge through the generator, whose vb_p line sat behind 3.2 kOhm (RP and the replica) with 80 pF, a time constant of 0.28 us that the line noise row holds, and the generator alone took 1.67 us. Twice the replica current still gave 2.98 us.
RP is now a 130 Ohm link and the line has fifteen 8 pF plates on the replica's gate, which holds the line noise with a shorter settling than behind a resistor. MSTS is 1.45 um, so the start-up pull-down lets go nearer the settled line.
Most of the local capacitance is a pmos capacitor (MC) in a band above the core, because below threshold it holds about half of its capacitance, so the line carries less charge at start-up than a cap_cmim of the same value; 1.5 nV/rtHz that way still took 2.45 us.
The filter is 16 kOhm with MC, CP1, CP2 and CP3, 12.5 pF with M4's gate, which puts 3.2 nV/rtHz on the gate at ss_hot, and ``bias`` settles in 1.81 us at ss_cold on the extracted blocks.
The vb_p path is 4.7 % of the input noise power at ss_hot, from a copy of ``noise`` with the four bars of RP made noiseless, against the plan's 0.7 %, and ``noise`` gives 1.082 to 1.094 times sqrt(4kT/Rf) over the five corners (``noise_ratio``).
The plan's 1.5 nV/rtHz on M4's gate is not reached; it needs a generator whose vb_p line settles sooner at the same line noise. The noise row that it serves, ``noise_ratio``, is met at every corner.

Supply rejection with the larger vb_p filter
--------------------------------------------

With the vb_p filter above, ``psrr`` gives 38.0 dB up to 5 MHz and 27.8 dB at 15 MHz at ss_hot, and 40.5 and 29.9 dB at tt, from 36.5 and 26.5 dB at ss_hot before.
On a copy of the deck at ss_hot with the extracted filter, the larger capacitance alone gave 40.7 and 30.2 dB, but the drawn line carries 14.8 fF to vssa against 3.5 fF before. Magic gives the poly heads of MC's 54 gates to the substrate although they lie over its n-well, and taking the line back to 3.5 fF on a copy gave 40.2 and 29.6 dB.
Moving 5.8 fF of the local vb_pc's wiring from vssa to vdda, as a shield under M3's gate line would, added 0.2 dB at 5 MHz and at 15 MHz on the same copy. A 6 pF local vb_pc capacitor added 1.9 dB at 15 MHz but slowed ``bias`` to 2.56 us at ss_cold, and four times vb_n's capacitor changed nothing.
Most of that capacitance turned out to be the columns crossing MC rather than its poly heads; the note on the columns over the pmos capacitor below gives the mend.

Recovery from a transmit pulse
------------------------------

Without a clamp, ``overload`` (100 uA for 100 ns, once into in and once out of it) gave 308 to 374 ns after the pulse into in and 199 to 248 ns after the pulse out of it on the extracted channel, with in at 3.6 to 3.9 V and at -1.05 to -1.18 V.
Once fo reaches the bottom or the top of its range the loop opens, and in returns only through Rf.
``ruftia_clamp`` now holds in between 0.19 and 1.51 V over the corners, and ``overload`` gives at most 136 ns (ff_hot, pulse into in).

Clamp offsets from a current through rppd
-----------------------------------------

The first clamp set its offsets by a 1/100 copy of M4's current through rppd. On copies of the clamp bench (runs outside the project's benches) the lower offset was 0.40 V at ss_hot, 0.46 V at ff_hot and 0.49 V at ss_cold, because the resistor corner made it smallest at ss_hot, where the leakage at rest is highest, and largest at ff_hot, where the recovery is slowest.
The offsets now come from a divider across the copy of rest (y = r (RH + RL + RB) / (RL + RB)), so they follow the level of rest, which is higher at ss than at ff, and not the resistor corner.

The rest copy on a narrow finger
--------------------------------

A single 3 um finger at M1's current density sits 28 to 45 mV below M1's 15 um fingers over the corners (a DC sweep of both devices at each corner), because the threshold of a narrow device is lower.
M1R is one 4 um finger at about 20 uA, with its drain held near 0.25 V by MRC, and sits within 15 mV of rest.

Power-down of the clamp
-----------------------

With its current sources switched at vdda, y fell to vssa in power-down while in stayed near rest, so MH, whose well is y, pulled in down to 0.39 V, and out ran to 2.07 V at tt and 2.40 V at ff_cold when the channel woke (copies of the ``startup`` deck on the schematic), against the 1.45 V of ``wake_output``.
Left on, the clamp's 32 uA would have put the supply in power-down above its 200 uA row.
The reference is now opened at its bottom (MSW), so y and gh float up to vdda and hold MH off, MLD holds gl low, and the clamp draws about 1.1 uA in power-down (MPL into MLD, ``clamp``). ``startup`` gives at most 1.16 V on wake (ss_hot) and ``testmode`` at most 185 uA in power-down (ff_cold).

Noise of the clamp
------------------

With ML at 12 um and MH at 20 um (11 fF on in), copies of the ``noise`` deck at ss_hot with and without the clamp (schematic) gave 0.40 % more noise power, against the 0.3 % that the clamp may take.
8.7 fF of plain capacitance on in alone costs 0.2 %, since it joins Ctot in the amplifier's current-noise term, and the leakage at rest costs about 0.16 % a nA.
A first bias from the channel's filtered vb_p had hidden both, because the clamp's gates loaded that line and lowered the noise on M4's gate by more.
ML and MH are now 4 and 8 um (3.8 to 4.2 fF extracted, ``clamp``) and the clamp's current sources hang on the vb_p trunk. ``noise`` on the extracted channel gives 0.5325 pA/rtHz at ss_hot against 0.5319 before the clamp was drawn, 0.23 % of the noise power; with the clamp's two devices cut from in on a copy of that deck, 0.5320, so 0.17 % is the devices and the rest the longer in wire.
The divider's resistors made noiseless on a copy of the deck (schematic) change the noise power by 0.002 %.

Recovery tail after a pulse out of in
-------------------------------------

On the extracted channel out undershoots its rest by about 17 mV after the pulse out of in and creeps back over about 100 ns, so ``overload`` gives 134 ns at ss_hot against 100 ns on the schematic.
While M1 is off, v3 runs to vdda and kicks the channel's local vb_p through M4, and the line then recovers through its 64 kOhm and 2.5 pF (21 mV at ss_hot on a copy of the deck with the line saved, schematic). The level of in drifts with it by about 13 mV, and the input capacitance discharges through Rf.
Not mended: the row is met, and the filter is part of the channel's bias path, not of the clamp.

Drawing the clamp
-----------------

The clamp sits in the free column left of the core above the injector, under the three metal3 lines that bring connect, connect_b and step down to the injector, so its own metal3 stays clear of them and its nets meet on metal4 tracks between the nmos and pmos rows.
The well ties first stood 0.21 um from MP's thick oxide (TGO.b), the joiner of ML's vdda strips 0.18 um from the vssa rail where a line longer than 1 um needs 0.22 um (M1.e), and the via that ``gatevia`` puts over a strip was left without its metal2 column under MRC (M2.d).
In the channel, ML's vdda stack stood 0.2 um from the in column that now runs up to the clamp (M2.b).

Noise margin at ff_hot
----------------------

``noise_ratio`` was met with almost no room for the switches that the modes add: 1.0996 at ff_hot on the extracted channel and 1.104 on the schematic (``signoff sim signoff/ruftia.toml noise --corner ff_hot``, with and without ``--schematic``).
The device contributions of a copy of that deck at ff_hot (runs outside the project's benches) put M4L, M2L and RNL at 2.0 % of the input noise power on the schematic, and M4L alone at 2.3 % on the extracted channel.
Their noise sits on vb_nc, which CNL alone held at 5 MHz, and v1 follows it into in through M1's gate-drain capacitance.
On the same copies, half the current in M4L with RNL doubled and M2L halved gave 1.099, and MPD at twice its width 1.108, because the smaller drop in M4's source raised the branch current and M4 and the vb_p filter gained more noise than MPD lost.
MCNL, an nmos capacitor of 864 um2 (3.8 pF) from vb_nc to vssa in the free substrate under CCF, whose bottom plate is on vssa, now holds the node beside CNL.
v1 stays at 0.44 V at ff_hot and 0.45 V at ss_cold (``bias``), and ``noise`` gives 1.070 to 1.086 over the five corners on the extracted channel and 1.095 at ff_hot on the schematic.

The larger capacitance first cost supply rejection, 37.7 dB up to 5 MHz and 28.0 dB at 15 MHz at ss_hot against 38.7 and 28.5 dB before (``psrr``, extracted channel and bias).
With CNL alone, the ripple that M4L and its capacitance to vdda left on vb_nc partly cancelled the path through M4, and 1 nF on vb_nc on a copy of the deck gave 36.9 dB.
The core now has a vdda sheet in metal4 between the pmos group and CNL's bottom plate, which is on vssa, and metal1 and metal2 on vdda under and beside the vb_p line to its pin. The core's vb_p then carries 0.6 fF to vssa instead of 5.8 fF, and ``psrr`` gives 38.8 and 28.9 dB at ss_hot and more than before at every other corner.

The stiffer vb_nc also costs phase margin. ``loop`` gives 58.3 deg at ss_hot against 62.0 deg before, because v2's swing had reached vb_nc through M2's gate-drain capacitance and 6 fF of wiring and came back to in through v1 as a small feedback capacitance.
On a copy of the deck 2.2 fF from v2 to in gave 60.4 deg for 4 % less bandwidth at ff_hot. Nothing was added for it, since the row keeps 3.3 deg.
The figures above come from ``signoff sim signoff/ruftia.toml noise ac loop thd startup overload psrr inject testmode --samples 0`` on the extracted channel and bias.

Columns over the pmos capacitor
-------------------------------

With the input clamp and the larger vb_p filter, the injected area read 2.0 to 2.3 % above Cinj Vstep Tz on the extracted channel against 0.47 % on the schematic (``inject`` at tt).
On a copy of the deck at tt, taking out every coupling capacitance into in and into the injector's top plate left 1.86 %, so the charge did not reach in directly.
The filtered vb_p line carried 0.46 to 1.3 fF from each column that crosses the band above the core (step, connect, connect_b, pd, fo, fb and the pd shifter's output), most of it where the columns run along MC's poly fingers. A step of 3.3 V on the step column put about 1.5 fC on the line, which M4 turned into a tail of about 200 ns inside the integration window.
An m2 sheet on vdda now covers MC and its gate strap, tied to the capacitor's own strips. The couplings fell to 0.03 fF for step, connect and fb and 0.19 fF for fo, the injected area reads 0.89 to 1.14 % above over the five corners, and the filtered line's capacitance to vssa fell from 9.5 to 5.8 fF.
That also closed the supply-rejection aim: ``psrr`` gives 40.5 dB up to 5 MHz and 30.4 dB at 15 MHz at ss_hot, its worst corner (``signoff sim signoff/ruftia.toml psrr inject --samples 0``, extracted channel and bias), and the two rows left ``signoff/pending``.

A start-up sample on a failed operating point
---------------------------------------------

``make mismatch`` gave one sample of ``startup`` at ss_cold whose out settled at 1.37 V instead of 0.89 V and ran to 1.74 V while the channel woke, above the 1.45 V of ``wake_output``.
The bench charged the CMUT's DC block to the operating point of in before its transient, and in that sample the operating point stopped on a singular matrix at a node of the clamp's divider, fell back to gmin stepping and settled in the bias generator's zero-current state, with in at 0.6 mV. The block then pulled in through 200 kOhm and put 4.7 uA through Rf for the whole run.
The transient itself started the generator as usual; only the initial charge of the block was wrong.
``startup`` now charges the block from a buffered copy of in through 0.1 Ohm until 9 us, as ``typ`` and ``testmode`` do, and no longer runs an operating point. The nominal figures did not move (1.23 us and 0.91 V at ss_cold).

A start-up sample stopped on its time step
------------------------------------------

The mismatch row ``powerdown_supply_mismatch`` runs ``startup`` 20 times at ff_cold. Sample 6 stopped 0.47 us into the ramp with the reference rising together with vdda, on a time step too small in the diode of the follower's isolated p-well, and signoff counts a stopped run as no value.
Raising the iteration limit or lowering the integration order did not help; 1e12 Ohm from every node to ground (``.option rshunt``) or a gmin of 1e-11 S let it through with the same settling (0.768 us).
``startup`` now carries the shunt, which adds a few pA at a node and leaves the nominal figures as they were, and the 20 samples at ff_cold give 181.2 to 186.9 uA in power-down.

The shunt did not end it. A CI run on another host stopped sample 10 at the same point (0.467 us, the same isolated well), though that sample runs through on this machine, so the outcome hangs on the last bits of the host's arithmetic.
The point is where vdda passes 1.68 V: the follower's well and the shifters begin to turn on there, and the solver entered it with a 10 ns step.
A 0.7 us copy of that run stopped once in 240 seeds (seed 47) with the shunt and a 10 ns step, while with a 2 ns step seed 47 and 160 others ran through; the full deck of sample 6 without the shunt also runs through with a 2 ns step.
The two runs with the reference rising now step at most 2 ns and keep the shunt, which gives the same settling within 2 ns (0.769 us for sample 10) and costs about 30 s a run.

Straps over the generator wider than the slit limit
---------------------------------------------------

The first array fed vssa and vdda from its left end through two solid topmetal2 plates over the generator, 90 and 185 um tall.
The drc check of ``signoff run signoff/ruftia_array.toml --only drc`` found Slt.c.TM2 on both, because topmetal2 wider than 30 um needs slits, and TM2.a on the 0.5 um pin strips at the right end.
Each plate is now a comb of teeth at most 28 um wide and 5 um apart, joined by a 6 um spine at either end, and the pins at the right end are 2 um wide.
vssa now stops below the generator's vb_p plates, so that only vdda, to which those plates are filtered, lies over them.
The drop from the pins to the worst channel's rails is 1.7 mV on vdda and 2.1 mV on vssa in an operating point of the extracted array at ff_cold, which draws 14.8 mA.

The generator's RNK against the kit's LVS deck
----------------------------------------------

The kit's deck, first run on the array, matched every net but the three on the generator's RNK, and the generator alone failed it the same way.
RNK is drawn as three bars of a third of 153.8 um each, which is off the 5 nm grid, so the bars came out 153.81 um long in all against 153.8 um in the schematic.
Signoff's own LVS of the generator compares with a tolerance and had passed.
RNK is now 153.81 um in both, three bars of 51.27 um, and ``python3 layout/deck_lvs.py ruftia_bias build/spice/ruftia_bias.spice`` and the array's deck run match.

Wake disturbance read against a drifting tone
---------------------------------------------

The first ``array_tran`` started the 3 MHz tone at 2.5 us and powered channel 2 down and woke it at 3.27 and 3.93 us, comparing every receiving out with itself whole tone periods earlier in a clean window.
It gave 2.3 mV after the power-down and 3.7 mV after the wake at tt, while two clean periods already differed by 1.45 mV (``reference_mv``).
Under eight channels the bias lines settle more slowly than under one, because every local filter draws its charge through the generator: a start-up-only run of the same deck (8 us, no tone) put the last line within 1 mV of its final value 2.9 us after the ramp at tt, 3.0 us at ss_hot, 3.7 us at ss_cold, 2.2 us at ff_cold and 3.4 us at ff_hot (a channel's local vb_pc or vb_n), against 1.3 us at tt with one channel (its local vb_p).
out was then still moving by about 0.75 mV a tone period, which the comparison counted as disturbance, and the power of 5.79 mW a channel was read before the supply current had settled.
The tone now starts at 4.9 us and the clean window at 5 us, after the lines have settled at every corner, and the power is read over 4.6 to 4.8 us.
The reference then differs by at most 0.10 mV between periods, and the power-down and the wake move the other outs by at most 0.79 and 0.80 mV, at ss_hot (``signoff sim signoff/ruftia_array.toml array_tran --samples 0``).
The transient's steps are held to 2 ns, not 1 ns, which cuts its time at ss_cold from 7.7 to 4.3 minutes and leaves 0.09 mV of interpolation error in the comparison.
The start-up row itself has wide room: every out is within 10 mV 0.92 us after the ramp at tt and 1.32 us at ss_cold, against 5 us, so the generator's replica branches were left as they are.

A co-simulation port wider than 32 bits
---------------------------------------

The first eight-channel tester drove the controller's 40 lines from one 40-bit output of d_cosim.
A 0.3 us cut of ``testmode8`` at tt, with the supplies up from the operating point, had not finished after 10 minutes, while the same cut with the 40 lines held by voltage sources took 62 s and with the single macro's five-line tester on channel 0 took 111 s.
The tester now drives the lines as two 20-bit outputs, and the cut takes 124 s.

Wake disturbance through the straps
-----------------------------------

With ideal rails one channel woken or powered down moved the other outs by 0.60 to 0.80 mV.
On the array's own extraction, whose vdda and vssa are split per channel with the straps' resistance, ``signoff run signoff/ruftia_array.toml`` gave 3.77 mV at ss_cold to 7.06 mV at ff_cold against the 1 mV row.
The step of a woken channel's 1.8 mA through the straps is a rail difference between channels, which the receiving channels amplify (finding T2).
Four runs of ``array_tran`` at tt on copies of the extracted netlist, with only the straps' resistors changed, located the path (the drawn array gives 1.87 mV after the power-down and 5.16 mV after the wake):

.. list-table::
   :header-rows: 1

   * - Straps in the copy
     - After power-down (mV)
     - After wake (mV)
   * - vdda ideal, vssa as drawn
     - 1.89
     - 5.06
   * - vssa ideal, vdda as drawn
     - 0.73
     - 0.73
   * - every vssa strap at a quarter of its resistance
     - 0.62
     - 1.80
   * - each channel's vssa fed alone from the pin through 0.3 Ohm, no strap shared
     - 0.74
     - 0.72

So the path is the vssa strap that the channels share: a woken channel's 1.9 mA lifts its neighbours' vssa by some tenths of a millivolt, and the input node, held by the loop a gate-source voltage of M1 above its own vssa, has to follow while its 1.6 pF of pad and element stay on the ground of the element; their charge crosses the 72 fF Cf, so that the noise gain 1 + Cin/Cf amplifies the rail difference at out.
vdda does not matter, because the local filters hold vb_p and vb_pc to each channel's own vdda over the event.
Widening the straps cannot reach 1 mV: a quarter of their resistance still gives 1.8 mV.
A ground fed to each channel on its own, as the last case shows, meets the row; it needs vssa pins over every channel for the chip's ground grid, with the channel's abutted vssa rail no longer the feed, and is not drawn yet.
The row stands in ``signoff/pending`` with these figures.

An array operating point that ran past its time-out
---------------------------------------------------

In CI ``array_ac`` at ss_cold had not finished after 30 minutes, and the tile's ac rows had no value at that corner.
Its log shows why: dynamic and true gmin stepping and source stepping all failed on the operating point of the eight extracted channels, and ngspice fell back on a transient start, which had taken 8 minutes on another host; every other corner's operating point ended in dynamic gmin stepping after a first Newton solve failed.
The array decks now give ngspice the rest levels of the bias trunk and of every in, out and fo as a starting guess (benches/array_rest.inc, ``.nodeset``), and dynamic gmin stepping then ends at ss_cold too.
``array_ac`` sweeps three times instead of four, reading each channel's transimpedance at 1 MHz from the two in-phase sweeps, and takes 238 s at ss_cold and 113 s at tt on this machine (``signoff sim signoff/ruftia_array.toml array_ac --corner ss_cold``), with the same figures at tt as before to the fourth digit.
The transient decks of the array (``array_tran``, ``array_inject``, ``array_typ``) solve with KLU, which about halved their time (``array_tran`` at tt took 412 s in the CI run before, beside seven other runs on eight cores, and 192 s with KLU in a run beside two others; ``array_inject`` 389 and 189 s) to the same printed figures; ``array_ac`` keeps ngspice's default solver, because with KLU its operating point at ss_cold failed again, and ngspice's noise analysis does not run with KLU.
The single channel's ``startup`` took 670 s with KLU against 116 s without, so the single-channel decks keep the default solver.
``testmode8`` with KLU failed its operating point at tt (``make testmode8``), so it keeps the default solver too.

A probe inside a channel of the array
-------------------------------------

The second run of ``make testmode8`` again printed no injected area on tbus: signoff renames a probe such as ``v(xdut.xchannel0.xinject.bot)`` in a deck of the array configuration to ``v(xdut.xchannel0_xinject_bot)``, a node that the array's netlist, which keeps each channel as an instance of its own extraction, does not have.
The deck now takes the step as vdda, which the step driver swings the bottom plate to from vssa, as ``array_inject`` does, and probes nothing inside a channel.
The same renaming had dropped the channels' local bias lines from the array's ``.nodeset`` (benches/array_rest.inc), which names only nodes of the array's own level.

Two points asked of an ac sweep
-------------------------------

The first ``array_ac`` with three sweeps asked ``ac lin 2 1e6 3e6`` for 1 and 3 MHz and stopped on "indexing a scalar": ngspice gives one point for ``lin 2`` (a two-line deck of a resistor and a capacitor gives the same).
The deck now sweeps ``lin 3`` (1, 2 and 3 MHz) and reads the first and the last point.

Wide-line spacing and tie distance inside one shape
---------------------------------------------------

The kit's layout rules were broken in three places that signoff's DRC passes: a gap inside one joined shape, and the far end of an active whose other end lies near a tie.
The bias generator's dummy p-MOS plates stood 0.205 um above the 0.6 um vdda rail that their legs join (M1.e asks 0.22 um beside a line wider than 0.3 um); the plates now run into the rail.
The two halves of the core's vdda sheet on Metal4, each 19.8 um wide, were 0.4 um apart over 42 um (M4.f asks 0.6 um beside a line wider than 10 um); they are now 0.6 um apart.
The 36 um active of the core's MOS capacitor MCNL had a tie row only along its top, so its lower half lay more than 20 um from a tie (LU.b); a second tie row now runs under its gate feed, joined to the vssa column at the edge.
The channel, the array and the tile hold these blocks and took the same finds.
``make rules`` (layout/rules.py, part of ``make check``) reads M1.e to M5.f and LU.b for every part of each drawn cell, and finds none on any of them.

A start-up run slowed by the bench's precharge
----------------------------------------------

After the tie row was added under MCNL, the channel's extraction listed its capacitors in another order with the same values, and ``startup`` at ss_cold took 23 minutes alone (``signoff sim signoff/ruftia.toml startup --corner ss_cold``) and 27 minutes in CI, against 5 minutes before, close to the 30 minutes that signoff gives a run.
A copy of the deck at ss_cold that stops at 10 us and prints ngspice's run statistics took 1910 time points at 10.7 Newton iterations each on the old netlist: the bench's buffer copied in onto the DC block through a 0.1 Ohm switch, and the buffer's branch current, near zero, had to converge to abstol (1 pA), which asks 0.1 pV across the switch. With the switch at 10 Ohm that copy took 2.6 iterations a point, but the block then lagged in by 1 us, and ``startup`` at ss_cold gave 3.9 us of settling.
The bench now charges the block with a current source of 10 S gated by the same hold pulse, which has no branch current: ``startup`` at ss_cold takes 2 minutes alone and gives the same figures to the fifth digit (1.2392 us, 0.912 V); its out stays within 0.02 mV of the old run's after 2.5 us.
