Eight-channel tester sequence
=============================

``make testmode8`` runs the tester sequence on the extracted array with the controller in d_cosim, its 40 lines through sg13g2_buf_2 at vddd, by ``signoff sim signoff/ruftia_array.toml testmode8 --corner tt``.
The supplies are up from the operating point and the controller starts in reset with every channel awake.
Two words follow: channel 0 awake with its bus gate and injector and every other channel powered down, then the same for channel 7.
Each word gives its channel a 1 MHz calibration burst on in while its bus gate is closed, and its step rises 290 clocks after sen falls.

The sequence is shortened to the two ends of the bus.
A word takes 6.5 us, and a 0.3 us cut of the array with the controller costs about 2 minutes on one core, so eight injections (55 us) would take well over 40 minutes.
Every channel's power-down and out gate are still checked, channels 1 to 7 in the word for channel 0 and channel 0 in the word for channel 7.

Results
-------

Run ``build/signoff/testmode8`` at tt, 16 minutes on one core.

=============================================  ==========================  ===================  ======
Case                                           Expected                    Measured             Result
=============================================  ==========================  ===================  ======
Controller lines at each step edge (tester)    as the word                 0 of 2 words differ  pass
Supply, all eight awake after reset            about 14.7 mA               15.05 mA             pass
out of every channel, awake, out gate closed   rest level near 0.81 V      0.812 V, all eight   pass
Supply, one channel awake, seven down          under 40 % of all awake     2.13 mA (14 %)       pass
out of every channel, down, out gate open      within 1 mV of 0 V          0.27 uV, all eight   pass
Transimpedance in to tbus, channels 0 and 7    80 to 125 kOhm              98.6 and 98.4 kOhm   pass
Injected area on out against tbus, 0 and 7     within 10 %                 0.995 and 0.995      pass
Injected area on tbus against Cinj Vstep Tz    within 10 %                 not measured         miss
=============================================  ==========================  ===================  ======

The injected area was not measured, because the deck probed the injector's bottom plate as ``v(xdut.xchannel$k.xinject.bot)`` inside its loop, where ngspice does not substitute ``$k`` before a dot.
A second run at tt, with both plate probes named before the loop, again measured no area: signoff renames a probe inside a channel of the array to a node that the array's netlist does not have (doc/failures.rst, "A probe inside a channel of the array").
A third run, with the step taken as vdda as in ``array_inject``, measured none either, because the deck did not save v(vdda); it gave the other rows of the table again (98.57 and 98.37 kOhm from in to tbus, out against tbus 0.995, 2.12 mA with one channel awake) and took 56 minutes beside a CI run.
The deck now saves v(vdda), and has not been rerun.
