Mixer analysis
==============

The mixer core is four switches in the double-balanced connection of "A 12-mW Wide Dynamic Range CMOS Front-End for a Portable GPS Receiver" (Section III, Fig. 5). M1 and M4 take LO and M2 and M3 its inverse. Section III and the Appendix treat the switches as time-varying conductances g(t) and g(t - T_LO/2), and reduce the quad to a Thévenin source m(t) v_rf(t) behind the conductance g_T(t) of eqs. (8) to (10), driving the load C_L. mixer/analysis holds that analysis in Python, and mixer/ideal.sp is an ngspice testbench of four ideal conductances that checks it.

In this project each IF pin is loaded by 300 fF to VSS, so the differential load across the IF port of Fig. 8(b) is C_L = 150 fF. Every ratio of eq. (25) below uses that mapping. The core conversion gain is the IF differential amplitude at 175 MHz over the RF differential amplitude at the RF pins at 1.57542 GHz, with LO at 1.40042 GHz.

Every table and plot here is made by ``make analysis``, which runs ``python -m mixer.analysis.report doc/analysis``. Each generated table names the revision that made it in its first line, and each plot carries it in its PNG metadata (Software).

Switch law and drives
---------------------

The switch conductance is zero below V_th and rises linearly above it, g = k (v_gate - V_th). With an LO amplitude A_LO and a gate bias B_LO, the drives of Table I are:

.. list-table::
   :header-rows: 1

   * - Drive
     - Gate voltage
     - r
   * - square wave
     - B_LO ± A_LO, B_LO = V_th
     - none
   * - sinusoidal
     - B_LO + A_LO cos(w_LO t), B_LO = V_th
     - 0
   * - break-before-make
     - as sinusoidal, B_LO = V_th - r A_LO
     - 0 to 0.9
   * - make-before-break
     - as sinusoidal, B_LO = V_th + r A_LO
     - 0 to 0.9

Table I
-------

\|M(f_LO)\| is the magnitude of the Fourier coefficient of m(t) at f_LO, and it is the core gain when C_L is negligible. The transform is taken by FFT of m(t) from eq. (10), sampled at 65536 midpoints of one LO period, where m(t) is zero while both switches are off. The closed forms of Table I and the transform agree within 2.1e-5 at every r.

.. include:: analysis/table1.rst

.. figure:: analysis/table1.png

   \|M(f_LO)\| against r, closed forms, transform of m(t), and the ideal testbench at a ratio of 1000 and with the resistive load (``make analysis``).

Eq. (17)
--------

For a ratio of eq. (25) far below one, eq. (14) reduces the quad to the gain A \|M'(f_LO)\| followed by a single-pole low-pass of g_T/C_L. A \|M'(f_LO)\| is taken numerically as the fundamental of g_T(t) m(t) over the mean of g_T, from eqs. (12) to (14), and compared with eq. (17) and its linear approximation. The numerical value matches eq. (17) within 1e-9. The linear approximation reads at most 0.040 dB low (at r = 0.4 and 0.5). At r = 0 the sinusoidal drive gives π/4, which is π²/8 above the square wave's 2/π, as Section III states.

.. include:: analysis/eq17.rst

.. figure:: analysis/eq17.png

   A \|M'(f_LO)\| against r for break-before-make drive, eq. (17), its linear approximation, eqs. (12) to (14), and the ideal testbench at a ratio of 0.005 divided by its low-pass at 175 MHz (``make analysis``).

Regimes of eq. (25)
-------------------

The Appendix states that the C_L = 0 result holds when g_T/(2 w_LO C_L) is far above one, that the low-pass result of eq. (16) holds when it is far below one, and that neither is certain between the two. mixer/analysis/switching.py also solves eq. (21) exactly. It finds the periodic steady state of the quad for an RF input exp(j w_RF t) by integrating the state over one LO period, and it keeps the 50 ohm source halves of the testbench. The table gives, for each drive, the ratios at which each limit comes within 0.1 dB of the exact solution with a stiff source.

.. include:: analysis/regimes.rst

With a load that is only capacitive, break-before-make never reaches Table I at large ratios. While both switches are off, g_T is zero, so eq. (21) holds the IF voltage on C_L, and the quad becomes a track-and-hold. Table I's entry for this drive takes m(t) = 0 in the dead zone, which needs a resistive path from the IF port that a capacitive load does not give. At a ratio of 1000 the gain is 0.18 dB (r = 0.1) to 10.9 dB (r = 0.9) above Table I and approaches one as r approaches one. The resistive load of the ideal testbench gives that path, and with it the drive reaches Table I (see Resistive load below).

Ratio of the drawn switch
-------------------------

The ratio of eq. (25) for mixer_core is taken from a DC sweep of one switch of its schematic (30 um, six fingers of 5 um, L = 0.13 um) by mixer/conductance.sp. The gate is swept from 0 to 1.08 V in 5 mV steps with 1 mV across the switch, and the same deck reads B_LO from the mixer_bias replica at VDD = 1.08 V. g(t) follows from the swept curve with a sinusoidal gate voltage of B_LO ± 150 mV, which is the testbench's 300 mV differential LO amplitude at the LO pins, DC-coupled to the gates. V_th is found by linear extrapolation from the steepest point of the curve.

.. include:: analysis/eq25.rst

At every corner the ratio is between 0.73 and 0.79, between the two limits, so neither Table I nor eq. (17) gives the core gain of mixer_core, and only the exact solution applies. Taking C_L = 300 fF across the port halves the ratio, which still leaves it between the limits. B_LO lies 76 to 91 mV below the extrapolated threshold, which the straight-line law would call break-before-make with r near 0.6, yet the switch still conducts 0.01 to 0.02 mS at the bottom of the swing, so there is no true dead zone. The switch sizing (doc/mixer_sizing.rst) put B_LO there because IIP3 and P1dB hold their limits with the most margin just below the threshold.

The same waveforms in eq. (21) and in the ideal testbench, with the swept curve as a piecewise-linear table, give the core gain of the switches alone, without their capacitances, the wiring or the LO coupling.

.. include:: analysis/drawn.rst

The 50 ohm halves raise the gain referred to the RF pins by about 0.3 dB over a stiff source. The switches load the RF pins with g_T(t), whose component at 2 f_LO converts the RF tone into an image at 2 f_LO - f_RF = 1.22542 GHz across the source resistance, and that image mixes down to the same IF. The conversion testbench of the cell mixer on the schematic reads -2.56 dB at mos_tt (``signoff sim signoff/mixer.toml conversion --schematic`` at 35dbb79), 0.05 dB above eq. (21) with the 50 ohm halves, with the switch capacitances and the dummies included. tests/test_benches.py holds the two within 1 dB.

Ideal testbench
---------------

mixer/ideal.sp drives four behavioural current sources, I = gsw(v_gate) v_ds, in the double-balanced connection from the LO waveform. The RF source is 100 ohm differential (two 50 ohm halves) and each IF pin has its own capacitor to VSS, with a resistor across it when the parameter rload is set (see Resistive load below). The switch slope is 100 uS/V with V_th = 0.42 V and A_LO = 0.15 V, so the source resistance times the largest conductance stays below 0.0015 and the RF pins follow the source. The runner (mixer/analysis/ideal.py) sets the IF capacitors from the mean g_T of each drive for ratios of 1000, 1 and 0.005, runs ngspice with Gear integration and a step of T_LO/256, and waits twelve IF time constants (at least 5 ns) before a window of six IF periods. The tone fit below reads both tones from the waveforms, with the RF frequency offset by every multiple of f_LO up to ±31 in its model.

.. include:: analysis/ideal.rst

The testbench agrees with eq. (21) within 0.014 dB at all 66 points and within 0.0005 dB for the drawn switches. At a ratio of 0.005 it agrees with the low-pass result within 0.003 dB, and at a ratio of 1000 with Table I within 0.007 dB for every drive except break-before-make with r above zero, where the IF is held as described above. Those nine cases are listed misses of tests/test_ideal.py.

Resistive load
--------------

With rload set, each IF pin goes to VSS through R_L with a capacitor C across it. R_L is set by g_on R_L = 1000, where g_on is the peak conductance of one switch over the LO period, k (B_LO + A_LO - V_th). That is k A_LO for the square and sinusoidal drives, k A_LO (1 - r) for break-before-make and k A_LO (1 + r) for make-before-break, so R_L runs from 35 Mohm (make-before-break, r = 0.9) to 667 Mohm (break-before-make, r = 0.9). C is set by R_L C = 0.1 ps, which gives 1.5e-22 to 2.9e-21 F. The shortest dead zone of the cases, 2 asin(r)/w_LO at r = 0.1, lasts 22.8 ps, and the IF falls to 1 % within 0.46 ps of entering it, 2 % of its length. The ratio of eq. (25) is then above 1e5, so C plays no part in the gain beyond the edges.

The runner (mixer/analysis/ideal.py) runs this load for the square and sinusoidal drives and for both biased drives at r = 0, 0.1, 0.3, 0.5, 0.7 and 0.9, with a largest step of T_LO/512 (1.39 ps, 16 steps across the shortest dead zone), 5 ns of settling and a window of six IF periods. The RC of 0.1 ps is much shorter than the step, so the step control must shorten the step at every switching edge. It ignores charges below chgtol (1e-14 C by default), and the capacitors of this load hold less than 1e-22 C, so the deck sets chgtol to 1e-30 C when rload is set. A run then has 31000 (make-before-break) to 72000 (break-before-make) time points, against 28000 at a uniform step of T_LO/512. At a uniform step the edges of the dead zone would fall between time points, with an error that grows with r. The capacitive runs keep their step, their default chgtol and their figures. The 14 runs take about 21 s on two workers (the fixture of tests/test_ideal.py at 5e2ca1b).

With C_L negligible, each IF pin divides the conductance of its two switches, g + g', against 1/R_L. The IF then follows m(t) (g + g') R_L / (1 + (g + g') R_L) rather than m(t), and where only one switch conducts the divider is g R_L / (1 + g R_L). It is close to one through most of the on-time and falls to zero at the edges of the dead zone, where g passes through 1/R_L. For break-before-make, to first order in 1/(g_on R_L), \|M(f_LO)\| falls by the fraction

   ΔM/M = (1 - r) / (g_on R_L sin θ_0) · [θ_0 + (r / sin θ_0) ln(2 g_on R_L sin² θ_0 / (1 - r))],  θ_0 = acos r.

The first term is the divider over the on-time and the logarithm comes from the edges. At r = 0 the fraction is π/(2 g_on R_L), and as r approaches one it rises to ln(4 g_on R_L)/(2 g_on R_L). At g_on R_L = 1000 these are 0.014 dB and 0.036 dB, and the fraction matches the transform of the divided m(t) within 2e-4 dB. The square wave loses 1/(1 + g_on R_L), 0.009 dB. Make-before-break loses 0.009 to 0.012 dB, because at each crossing both switches conduct and the divider stays near one.

The tolerance against Table I for this load is 0.05 dB. It is the largest divider loss of the cases, 0.035 dB (break-before-make, r = 0.9), plus 0.014 dB, the largest difference between the capacitive-load testbench and eq. (21) over its 66 points, which covers the step and the tone fit. Two smaller effects raise the gain towards Table I and stay inside it, the RC, which holds the IF for about 0.1 ps at each edge, and the 50 ohm source halves. Together they make up the difference of at most 0.003 dB between the divider alone and the resistive load in the table below.

The table sets both loads side by side at the same drives. The capacitive load reproduces the exact solution of eq. (21) at every ratio, the low-pass limit of eqs. (16) and (17) at a ratio of 0.005, and Table I for every drive but break-before-make with r above zero. The resistive load reproduces Table I for every drive, break-before-make included. Against Table I it reads 0.006 to 0.032 dB low, and against eq. (21) with the load it agrees within 0.001 dB (``make analysis`` at ce33023).

.. include:: analysis/loads.rst

Tone fit
--------

bench/tones.py reads the waveforms that every testbench writes and fits its tones. It needs numpy only, so that a signoff post script can run it with the machine's python3.

- A waveform is an ngspice ``wrdata`` file written with ``wr_singlescale``, ``wr_vecnames`` and ``numdgt=15``. With the default precision, two time points closer than 1e-9 of their value print alike, and the reader refuses a scale that does not rise.
- The fit is a weighted least-squares fit of dc and every listed tone, with a 4-term Blackman-Harris window times the trapezoid weight of each time step. The transient's uneven steps are used as they are. A fit fails when the span holds fewer than 4 periods of the closest tone spacing or of the lowest tone, when a step is longer than a quarter period of the highest tone, or when the windowed residual exceeds its limit (1 % of the signal by default).
- IIP3 is read at the lower of two levels, from the mean of the two wanted IF tones and each IM3 product, and the worse side is reported. It fails unless the slope of both IM3 products lies within 3 ± 0.3.
- P1dB is found from gains at ascending levels. The first level whose gain has fallen 1 dB below that of the lowest level closes the bracket, and the point is interpolated linearly in input power against the voltage gain ratio, which is exact for third-order compression. It fails when no level compresses by 1 dB, when a bracket falls by more than 3 dB, or when the lowest level is already compressed by more than 0.02 dB.

Note that an unmodelled tone leaks through the trapezoid weights at about -50 dB of its own size when the steps are a sixth of its period, so a testbench should hold its time step to about 1/20 of the period of the highest frequency in its waveform. A P1dB sweep must start well inside the small-signal range.

Tests
-----

tests/test_analysis.py, tests/test_tones.py, tests/test_conductance.py and tests/test_ideal.py run under ``make test`` with pytest. They check each closed form against the transform (\|M\| for the square wave equals 2/π within 1e-4), the tone fit on synthetic non-coherent tones within 0.01 dB, IIP3 from a known cubic against its hand value, P1dB from known compression curves with the true point between two steps, and the ideal testbench against the analysis at every point above. With the resistive load, tests/test_ideal.py holds each of the 14 cases to Table I within 0.05 dB and to eq. (21) with the load within 0.1 dB, and checks that the IF inside every dead zone, a tenth of the shortest dead zone in from its edges, stays below 1 % of its peak (it stays above half its peak with the capacitive load at r = 0.1). tests/test_analysis.py checks the divider loss of the closed form above against the transform, and eq. (21) with a load against the square wave worked by hand. The listed misses are shown by pytest as xfail:

- the nine break-before-make cases above, with the capacitive load;
- the conductance at 150 and 300 mV over the threshold in an earlier version of the machine's tool notes, which the 30 um switch of mixer_core misses by 50 % and 32 %. The notes have since withdrawn those figures as about twice the channel conductance near V_DS = 0, and the same sweep under ``make test`` reads 0.196, 0.521 and 1.377 mS/um at V_GS = 0.569, 0.719 and 1.08 V (mos_tt), within 0.3 % of their corrected figures, which tests/test_conductance.py holds within 2 %;
- an unmodelled -60 dBc tone on a coarse time grid, which moves a fitted tone by 0.026 dB.
