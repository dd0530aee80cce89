Switch mismatch
===============

The PDK draws the mismatch of a MOS device once for each instance. For sg13_lv_nmos the threshold offset (delvto) has a sigma of 3.9 mV and the mobility factor (factuo) one of 0.5 %, both divided by sqrt(m W L) in um of the whole instance, W being its total width. The gate length and width are offset by 2 nm and 4 nm sigma with no scaling at all, and the finger count ng does not enter. The extracted netlist holds one device for each finger, so every finger of a switch draws its own offsets and the six fingers of a switch average all four terms. One schematic instance of six fingers (w=30u ng=6) averages the threshold and mobility terms over its area in the same way, but draws one length offset for all six fingers, and that term does not shrink.

The schematics therefore draw every finger of a matched device as its own instance. In mixer/mixer_core.sch each switch is an instance array of six one-finger devices (M1[1:6] to M4[1:6], w=5u l=0.13u ng=1), and the dict netlists are written the same way (tile/netlist.tcl), so the two still agree device by device. The input pair, comparator pair and load mirror of the modulator are drawn alike. The dummies stay one instance for each net, because they are off and their mismatch is never read. A cell of one device, such as mixer_bias, also stays one instance.

Characterisation of one switch
------------------------------

mixer/finger_mismatch.sp holds three forms of one mixer_core switch, each behind its own ammeter, at V_GS = 0.55 V and V_DS = 1 mV:

- instance: one sg13_lv_nmos of w=30u ng=6, as the schematic drew the switch before,
- fingers: six one-finger devices of w=5u in parallel, as the extracted netlist and the schematic now draw it,
- single: one finger of w=5u.

The deck holds 20 copies of the three forms, and every copy draws its own mismatch, so one run at one seed gives 20 samples of each form. It also holds one finger with its mismatch off (mm_ok=0), stepped by 1 mV in V_GS, 1 nm in L and 10 nm in W, which gives the sensitivities of the linear estimate. mixer/analysis/finger_mismatch.py places the mos_tt_mismatch library and ``.option seed=N`` under the deck's title line, runs one seed per ngspice run on two cores and gives sigma(I)/I of each form over all samples. A seed gives exactly the same currents each time it is run.

The linear estimate takes the four terms of one finger from the PDK's sigmas and the probed sensitivities, and adds them in quadrature. gm/I of one finger is 10.04 /V, so delvto gives 4.855 %, factuo 0.620 %, the length offset 2.294 % and the width offset 0.100 %. Six separate fingers divide the sum by sqrt(6). The instance divides the delvto and factuo terms by sqrt(6) and the width term by 6, and keeps the length term whole.

.. list-table:: sigma(I)/I at mos_tt, 27 C, V_GS = 0.55 V, V_DS = 1 mV, 4000 samples of each form
   :header-rows: 1

   * - Form
     - Netlist
     - sigma(I)/I
     - Linear estimate
   * - instance
     - one w=30u ng=6
     - 2.965 %
     - 3.042 %
   * - fingers
     - six w=5u ng=1
     - 2.149 %
     - 2.207 %
   * - single
     - one w=5u ng=1
     - 5.270 %
     - 5.406 %

The figures come from ``OMP_NUM_THREADS=1 taskset -c 1,2 build/venv/bin/python -m mixer.analysis.finger_mismatch --seeds 200`` at commit e7c8322, 200 seeds of 20 copies, which took 84 s. sigma(single) / sigma(fingers) is 2.453 against sqrt(6) = 2.449, and sigma(single) / sigma(instance) is 1.777. The estimate reads about 2.6 % above the samples for every form. The standard error of a sample sigma of n normal values is 1 / sqrt(2 (n - 1)) of it, so the log of the ratio of two independent sigmas has a standard error of 1 / sqrt(n - 1), and the runner's band of three standard errors about sqrt(6) spans 2.336 to 2.568 at 4000 samples. The separate fingers lie inside it and the instance far below it. The extracted netlist's fingers therefore follow the square-root law, and one instance of six fingers does not, because of its single length offset.

tests/test_finger_mismatch.py runs seeds 1 to 20 (400 samples of each form) in about 15 s. At 400 samples the band is 2.108 to 2.846, which the fingers must meet and the instance must miss. The single finger must lie within 15 % of a hand calculation from the probed gm/I and length sensitivity (3.9 mV / sqrt(W L) times gm/I, with the factuo and length terms), three standard errors of a sigma from 400 samples (10.6 %) and a margin for the linearisation, which a factor of two cannot pass.

LO-only testbench
-----------------

The rows if_offset and lo_leakage take the statistics of 40 fixed-seed samples at each corner (doc/mixer.rst). The schematic figures come from ``signoff sim signoff/mixer.toml lo_only --schematic -j 2`` at commit 3e1581c (one instance of six fingers a switch) and at commit f6a9994 (one instance per finger), and the extracted figures from ``signoff sim signoff/mixer.toml lo_only -j 2`` at commit 0182763. The extracted run at 3e1581c (``--corner mos_tt,mos_ff``) gave the same figures at those two corners, because the layout did not change. Every run was taken under ``taskset -c 1,2`` with OMP_NUM_THREADS=1. The mean and sigma are read from the range of mean - 3 sigma to mean + 3 sigma that signoff writes in spec/values.csv.

.. list-table:: IF offset, \|mean\| + 3 sigma (mV), limit 10 mV; sigma in parentheses
   :header-rows: 1

   * - Corner
     - Schematic, 3e1581c
     - Schematic, f6a9994
     - Extracted
   * - mos_tt
     - 0.0127 (0.0041)
     - 0.0100 (0.0032)
     - 0.0127 (0.0039)
   * - mos_ss
     - 0.0131 (0.0042)
     - 0.0108 (0.0034)
     - 0.0133 (0.0041)
   * - mos_ff
     - 0.0120 (0.0039)
     - 0.0103 (0.0033)
     - 0.0121 (0.0036)
   * - mos_sf
     - 0.0129 (0.0042)
     - 0.0104 (0.0033)
     - 0.0131 (0.0040)
   * - mos_fs
     - 0.0123 (0.0040)
     - 0.0102 (0.0032)
     - 0.0124 (0.0037)

.. list-table:: LO leakage, mean + 3 sigma (dBm), limit -40 dBm; mean and sigma in parentheses
   :header-rows: 1

   * - Corner
     - Schematic, 3e1581c
     - Schematic, f6a9994
     - Extracted
   * - mos_tt
     - -65.28 (-89.04, 7.92 dB)
     - -72.75 (-96.20, 7.82 dB)
     - -75.47 (-80.79, 1.77 dB)
   * - mos_ss
     - -65.27 (-89.14, 7.96 dB)
     - -72.32 (-96.32, 8.00 dB)
     - -75.46 (-80.81, 1.78 dB)
   * - mos_ff
     - -64.74 (-88.62, 7.96 dB)
     - -72.45 (-95.76, 7.77 dB)
     - -75.24 (-80.79, 1.85 dB)
   * - mos_sf
     - -65.30 (-89.08, 7.93 dB)
     - -72.57 (-96.25, 7.90 dB)
     - -75.47 (-80.80, 1.78 dB)
   * - mos_fs
     - -65.02 (-88.82, 7.93 dB)
     - -72.61 (-95.98, 7.79 dB)
     - -75.36 (-80.79, 1.81 dB)

One instance per finger lowers the schematic's LO leakage by 7.5 dB at mos_tt and 7.7 dB at mos_ff, and the worst corner moves from -64.74 dBm at mos_ff to -72.32 dBm at mos_ss. The IF offset falls by about 20 % and now lies 0.0018 to 0.0027 mV below the extracted figure. The IF offset is printed to 0.1 uV, which resolves its sigma to about 3 %.

The schematic's LO leakage still reads 2.7 to 3.1 dB above the extracted figure, and its mean and sigma differ far more. The same bench with its mismatch off (``--samples 0 --corner mos_tt,mos_ff``, the extracted run at commit 3e1581c and the schematic run at f6a9994) reads -80.62 dBm at mos_tt and -80.61 dBm at mos_ff on the extracted netlist, and -334 dBm on the schematic, which has no leakage of its own. The extracted leakage is set by the imbalance of the layout's wiring, and the samples only move it between -84.1 and -76.1 dBm, so its sigma in dB is small. The schematic's leakage is the random part alone, whose magnitude often comes close to zero, so its values spread over 37 dB and the mean + 3 sigma taken in dBm lies above the extracted one.

``python3 -m mixer.analysis.leakage_parts RUN CORNER --fixed NOMINAL_RUN`` (commit 0182763) fits the LO phasor of every sample as the post script does, subtracts the phasor of the run without mismatch and prints the rms of the rest. On the runs above it gives the following (the extracted samples of 3e1581c and 0182763 give the same figures).

.. list-table:: LO leakage over 40 samples (dBm)
   :header-rows: 1

   * - Netlist
     - Without mismatch, mos_tt / mos_ff
     - rms of the random part, mos_tt / mos_ff
   * - schematic, 3e1581c
     - not run (taken as none)
     - -84.77 / -84.33
   * - schematic, f6a9994
     - -334.43 / -335.94
     - -91.39 / -90.98
   * - extracted
     - -80.62 / -80.61
     - -94.09 / -93.71

The random part of the schematic fell by 6.6 dB and lies 2.7 dB above that of the extracted netlist. With 40 samples the rms power of each has a standard error of about 0.7 dB, so the difference is about three standard errors of the two together, more than sampling alone explains. The two netlists still differ in the junction areas of the fingers (each one-finger schematic instance takes 1.7 um2 of source and of drain, where the extracted fingers share columns and take 0.95 um2), in the PDK's pre-layout overlap and fringe capacitance (pre_layout=1 on the schematic, 0 on the extracted devices), and in the wiring's resistance and capacitance. Which of these accounts for the 2.7 dB was not run.

Other rows and run time
-----------------------

Drawing every finger as an instance changes the schematic's junction areas as above, and moves the other binding rows of ``make prelayout`` by 0.02 dB or less at every corner. At commit f6a9994 the conversion gain rose by 0.014 to 0.017 dB, IIP3 at -30 dBm tones fell by 0.016 to 0.023 dB and P1dB by 0.010 to 0.012 dB, against the same run with the mixer/mixer_core.sch of 3e1581c put back. ``make prelayout`` passes both ways.

The schematic has 24 switch devices in place of four, and the lo_only bench takes longer. The 200 runs of the schematic lo_only sweep (five corners of 40 samples) on two cores took 124 s at 3e1581c and 151 s at f6a9994. Run back to back at f6a9994, with the mixer/mixer_core.sch of 3e1581c put back for the first, they took 100 s and 165 s, and the median ngspice run grew from 0.53 s to 1.16 s. ``make prelayout`` took 2 min 57 s with the old schematic and 4 min 16 s with the new one, in the same way. The machine's other cores were running a long Monte Carlo, so these times hold to about 20 %. ``make test`` therefore grows by about 1.5 minutes, against its budget of 60 minutes.
