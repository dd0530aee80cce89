Switch sizing
=============

The switches of mixer_core are sized by the rule of "A 12-mW Wide Dynamic Range CMOS Front-End for a Portable GPS Receiver" (Section III-D): the width grows until the conversion gain starts to drop. The gate bias B_LO and the way the LO reaches the gates are then chosen by the worst-corner margin of the binding rows that depend on them (conversion gain, IIP3 and P1dB). The study chose switches of 30 um (six fingers of 5 um, L = 0.13 um), an LO that is DC-coupled to the gates with its common mode taken from the replica, and a replica of four switch fingers under 16 rppd units.

Method
------

``make sizing`` runs mixer/sizing/study.py. It runs the conversion, twotone and compression benches of signoff/mixer.toml on a sizing model of the cell mixer, at the five corners, and writes the tables of doc/sizing. The model has the same pins as the cell and holds:

- the four switches of the schematic at the swept width, with the dummies of mixer_core (four fingers on each IF net);
- the wiring of a tiled quad, scaled from the extracted mixer_core of 10 fingers a switch (commit 9a4ce5d, doc/mixer_core.rst). Each switch has 3.85 ohm in series with its drain and with its source, scaled by 10 fingers over the swept count, and the IF, RF and LO nets carry 71.5, 61.3 and 56.4 fF to VSS, scaled by the swept count over 10;
- an ideal source for B_LO on the BIAS pin;
- for a DC-coupled LO, the LO pins on the gates; for an AC-coupled LO, the array of mixer_lo_caps (7.28 pF, 42 fF of its own to VSS on each gate net and 22.3 fF between them) with a 20 kohm feed from BIAS to each gate net.

The benches drive the LO buffer's common mode from the BIAS pin, so the gates sit at B_LO in either coupling. The compression bench runs ten levels in the study, from -40 dBm and then -20 to -4 dBm in 2 dB steps, where the signed-off bench runs six. The replica is swept apart from the benches, as a diode-connected switch finger group under a chain of rppd units at VDD = 1.08 V.

The study holds 1830 runs: 1650 bench runs, 60 of them for the knee, and 180 replica runs. It took about 45 minutes on 8 cores, in two parts. Each run's figures stay in build/sizing, so a second ``make sizing`` reads them back and only writes the tables. The tables of doc/sizing below were made by ``make sizing`` at the revision named in their first line.

Width
-----

The knee is read at mos_ss, from the gain referred to the source EMF, because the gain referred to the RF pins keeps rising as wider switches load the port. Each entry gives the EMF-referred gain, with the pin-referred gain in parentheses, in dB.

.. include:: sizing/knee.rst

The two slots of a switch in the quad's rows (AB--CD over DC--BA) share a diffusion column with their neighbours only when each holds an odd number of fingers, so the tiled widths are 10, 30, 50 and 70 um. Near the replica's B_LO at mos_ss (0.47 V), the gain rises from 10 to 30 um and falls from 30 to 50 um, so the rule stops at 30 um. Between 20 and 40 um it changes by less than 0.2 dB at every B_LO up to 0.47 V.

Gate bias
---------

The tables below give the figures of the 30 um switches against B_LO at each corner, with IIP3 at -30 dBm tones. The IM3 slope is the larger of the two products' slopes between the two tone levels.

.. include:: sizing/bias.rst

As B_LO rises the gain falls, because the switches overlap and both conduct, while IIP3 at -30 dBm tones rises to about 1.8 dBm. The third-order product then heads for a null near B_LO = 0.6 V at mos_tt, and its slope between -30 and -25 dBm grows past 3.3. The twotone bench reads no IIP3 there, as it must, because the product is no longer cubic and an intercept read from it means nothing. Below the threshold the switches break before they make, and IIP3 and P1dB fall fast. The usable window at each corner lies between a B_LO where IIP3 and P1dB still hold their limits and one where the slope leaves 3 ± 0.3, which at mos_tt is 0.365 to about 0.51 V. IIP3 has about 2 dB of margin at most anywhere in it.

LO coupling
-----------

With the same B_LO, an AC-coupled LO loses part of its amplitude to the array's own capacitance and the gate nets, which costs about 0.25 dB of IIP3 at -30 dBm tones and 0.2 dB of P1dB at every corner (the AC tables above). No row is better with AC coupling, so the LO is DC-coupled. The mixer has a BIAS pin that gives the LO driver its common mode, and mixer_lo_caps stays in the library without being placed in the mixer. Note that the LO driver must then hold its output common mode at BIAS. An error of 15 mV moves IIP3 by about 0.2 dB and the IM3 slope by about 0.03 at mos_tt.

Replica
-------

B_LO of the replica depends on the product of its fingers and its rppd units, because the current density of the diode-connected fingers sets their gate voltage.

.. include:: sizing/replica.rst

Choice
------

Each candidate below is a width, a coupling and a replica product. The study interpolates every figure at the replica's B_LO of each corner and gives the worst-corner margin of each row (IIP3 at -30 dBm tones), with the corner where it lies. The choice is the tileable width whose least row margin is largest, among those whose IM3 slope stays at least 0.1 inside its window at every corner, so that the bench still reads an IIP3 after extraction.

.. include:: sizing/choice.rst

The chosen design keeps 1.47 dB of IIP3 margin (-30 dBm tones) at the worst corner (mos_tt), 1.74 dB of P1dB margin and 3.29 dB of gain margin, all with the estimated wiring in the model. These are the margins kept for extraction. A product of 48 would gain 0.14 dB of IIP3 margin but leave only 0.077 of slope margin. The replica splits the product of 64 into 4 fingers under 16 units, which keeps the chain of the earlier replica and runs it at 33 to 38 uA.

The ratio of eq. (25) for the chosen switch is 0.73 at mos_tt and 0.73 to 0.79 over the corners with 300 fF on each IF pin, between the two limits of Section III (about 0.40 and 9.0), so only the exact solution of the Appendix gives its gain (doc/mixer_analysis.rst, Ratio of the drawn switch).

Figures of the drawn mixer
--------------------------

The cell mixer as drawn holds every binding row at the five corners, on the schematic and after R+C extraction. The table below gives the schematic and extracted figures from ``make prelayout`` and ``signoff run signoff/mixer.toml`` in ``taskset -c 0,1 bash .ci/run`` on a clean clone at commit 9b6fc2b (doc/mixer.rst, Figures), with IIP3 at -30 dBm tones. The extracted IIP3 margin of 1.48 dB at mos_tt (the same at 641dc00) matches the 1.47 dB that the study kept with its estimated wiring, because the drawn wiring adds 8.5 to 9.5 ohm to each switch against the 12.8 ohm of the scaled estimate, and the gain and P1dB move by 0.02 dB or less.

.. include:: mixer_figures.rst

Tests
-----

tests/test_sizing.py checks the sizing model's netlist at one width, the interpolation and its edges, the worst-corner margin with two corners in both orders, the choice between candidates in both orders, and the refusal of a bench deck whose parameter or level list cannot be replaced.
