mixer noise figure
==================

The single-sideband noise figure of the mixer is measured at the 175 MHz IF by the noise testbench (mixer/noise.sp), under the conditions of the other testbenches (doc/mixer.rst): the 100 ohm differential source at VSS, the 1.40042 GHz LO of 300 mV differential amplitude about BIAS, 300 fF on each IF pin, VDD = 1.08 V and 27 C. The stretch row nf_ssb holds it to at most 12 dB at mos_tt. ngspice adds no device noise to a transient, so the testbench places trnoise sources of the right densities beside the cell and reads the noise that reaches the IF.

Noise sources
-------------

.. list-table::
   :header-rows: 1

   * - Source
     - Placed
     - Density
   * - vnsp, vnsn
     - in series with each 50 ohm source half
     - 4kT x 50 ohm, from ``.noise`` on a 50 ohm resistor
   * - vnwp, vnwn
     - in series with the RFP and the RFN pin
     - 4kT / g_on, from ``.noise`` on one switch of the drawn size (W = 30 um in 6 fingers, L = 0.13 um) with V_DS = 0 and its gate at B_LO + 150 mV, the peak of the LO

The testbench runs ``.noise`` first, at the RF frequency, with the gate voltage taken from the cell's own BIAS pin, and writes both densities to noise_densities.txt. It then measures the conversion gain from the source EMF with a -30 dBm tone and the noise sources off (24 ns), and last records the IF with the tone off and the noise on.

Each RF pin connects to two switches, of which only one conducts at a time. A source in series with the pin is therefore in series with whichever switch conducts, for exactly the time that it conducts, and it is never in series with a switch that is off. One source at each pin stands for the channel noise of the two switches that it feeds, with the weight that each has in its own on state. It also adds in the same loop as the source half, so it is converted exactly as the source's own noise is. The placement is exact for a square drive, which the second method below uses.

The placement leaves out:

- the conduction below g_on, which the LO holds for most of each conduction (below),
- the channel noise of the switches in their off state, and of the dummies, whose gates are at VSS,
- the noise of the bias network (the rppd chain and the replica), which reaches the gates as common-mode noise on BIAS,
- the thermal noise of the extracted wiring resistance, because resistors are noiseless in a transient.

At V_DS = 0 the channel's thermal noise is 4kT g_ds0, so a switch of conductance g has a channel noise current of 4kT g, while a source of 4kT / g_on in series with it gives it 4kT g^2 / g_on, which is smaller wherever g < g_on. B_LO lies just below the switches' threshold (doc/mixer_bias.rst) and g_on is their conductance at the LO peak, so with this LO the switches conduct below g_on for most of each conduction. nf_ssb and nf_transfer therefore understate the switches' noise and are lower bounds on the mixer's SSB noise figure.

In the on state the noise resistance should be 1 / g_on. The conductance sweep of one mixer_core switch (mixer/conductance.sp) gives 1 / g_on = 165.6 ohm at the same gate voltage, 0.5719 V at mos_tt, against 172.1 ohm from ``.noise``, and tests/test_noise.py holds the two within 10 %. After extraction the wiring adds about 9 ohm to each switch (doc/mixer_core.rst), against the noise resistance of 172 ohm.

Noise figure
------------

With all sources white and in one loop with the source half, a component of the RF-side noise at k f_LO + f_IF or k f_LO - f_IF reaches the IF at f_IF with a gain H_k+ or H_k-. The output density is

S_out = (S_s + S_w) x sum over k and both sidebands of \|H_k\|^2

where S_s = 2 x 4kT x 50 ohm and S_w = 2 x 4kT / g_on are the differential densities of the source and the switch sources. The reference of the single-sideband figure is the source's noise at the RF only, the band k = 1, +, which is converted with the conversion gain G = \|H_1+\| from the source EMF. Everything else is added noise, including the source's own noise in the image band and at the LO harmonics:

F = S_out / (G^2 S_s) = (1 + R_w / 50 ohm) x sum of \|H_k\|^2 / \|H_1+\|^2

with R_w = 1 / g_on. For the ideal commutator (square drive, negligible IF load) the IF is s(t) times the RF pin voltage, s = +-1. The Fourier coefficients of s are 2 / (pi k) for odd k, their squares sum to the mean of s^2, which is 1, and G = 2 / pi, so F = pi^2 / 4 (3.92 dB). A resistor R in series with each switch adds its noise in the same loop and F = (1 + R / 50 ohm) pi^2 / 4. A reference that counted both sidebands would read 3 dB lower.

Measurement
-----------

ngspice draws one Gaussian sample of each trnoise source every NT = 40 ps and joins the samples by straight lines, so a source's density falls as sinc^4(f NT) from its setting: to 0.974 at the RF, 0.984 at the image, 0.82 to 0.84 at the sidebands of the third LO harmonic and 0.57 to 0.60 at those of the fifth. The noise run writes the IF and the voltage across each source at every NT. The noise command (mixer/analysis/noise_bench.py, with mixer/analysis/noise.py) then:

1. takes the density that each source realised over the record, 2 NT times its mean square, and refuses a source more than 25 % from its setting,
2. estimates the IF density by Welch's method (Hann windows of 50 ns, overlapped by half) and averages it over 175 +- 150 MHz, where it is flat within about 5 % on the schematic, so a linear tilt across the band cancels,
3. divides by G^2 times the realised density of the two source halves times sinc^4(f_RF NT), the density injected at the RF.

ngspice's Gaussian generator drifts in scale over a run, by the same factor in every source: in trial runs of the ideal quad with NT = 5 ps, before the testbench was committed, the four sources of one run agreed within 0.5 %, while the common factor reached 1.06 over 800 000 samples. Taking the realised density of the source halves as the reference removes that drift from the figure.

The transfer testbench (mixer/noise_transfer.sp) measures H_k directly. It places a 1 mV tone in series with the RFP pin, where the switch noise source stands, at each sideband of the LO and of its third and fifth harmonics, each landing 10 MHz from the next at the IF, and fits them over 400 ns. It prints the figure of the formula above (nf_transfer_db), and the figure that the noise testbench should read with its sinc^4 shaping and its reference at the RF (nf_trnoise_db). Its figure has no spread. The project's stretch row nf_transfer prints it beside nf_ssb. The two figures differ by 0.015 dB (below), which is what the sinc^4 shaping of NT = 40 ps costs, because the bands that it cuts most, at the third and fifth harmonics, carry 2 % of the noise.

Results
-------

The figures are at mos_tt, at 23a9783. The noise testbench's figure is the figure of record, the mean of the five runs of the long record of 6 us under Spread below, and its gain and switch figures come from the same runs. The transfer testbench's figures come from the CI at 23a9783 for the extracted netlist and from ``signoff sim signoff/mixer.toml noise_transfer --corner mos_tt --schematic`` for the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted
   * - nf_ssb, noise testbench, mean of five runs of 6 us
     - 9.497 dB
     - 9.450 dB
   * - nf_transfer, transfer testbench
     - 9.498 dB
     - 9.497 dB
   * - nf_trnoise, what the noise testbench should read
     - 9.513 dB
     - 9.514 dB
   * - image band, against the RF band
     - -0.054 dB
     - -0.038 dB
   * - sidebands of the third LO harmonic, both together
     - -17.48 dB
     - -18.47 dB
   * - sidebands of the fifth LO harmonic, both together
     - -37.02 dB
     - -38.57 dB
   * - gain from the source EMF (noise testbench)
     - -3.184 dB
     - -3.224 dB
   * - gain from the probe at RFP (transfer testbench)
     - -3.166 dB
     - -3.204 dB
   * - switch noise resistance, 4kT / g_on over 4kT
     - 172.07 ohm
     - 172.02 ohm

The switches add 172 ohm of noise resistance to each 50 ohm half, which by itself makes F = (1 + 172 / 50) times the band sum. The band sum is 2.00, the RF and image bands at nearly equal weight and the third harmonic adding 2 %, so F = 4.44 x 2.00 = 8.89 (9.49 dB). Extraction moves nf_transfer by 0.001 dB, because the wiring resistance adds no noise in a transient and moves the weights of the bands by less than 0.1 dB. The noise testbench's gain from the source EMF agrees with the conversion testbench, which reads -3.222 dB after extraction (``signoff sim signoff/mixer.toml conversion --corner mos_tt`` at ae205cf). The probe at RFP reads 0.02 dB above the EMF's gain. Its tone drives one pin only, and the cause of the difference was not looked into further. The fifth harmonic adds 0.02 % and lies below the resolution of the figure.

Spread
------

trnoise does not repeat from run to run, so nf_ssb differs between runs of the same testbench. The spread is taken as the standard deviation sigma of nf_ssb over repeated runs, and the record is chosen so that 2 sigma, the half width that holds 95 % of the runs, is at most 0.3 dB.

The record-length study ran the testbench in its first form, one ngspice run of the whole record, on the schematic at mos_tt, five runs at each length with ``python3 -m mixer.analysis.noise_spread --netlist schematic --records 1e-6,2e-6,4e-6``, once at f0e4bdb and once with the same deck just before that commit:

.. list-table::
   :header-rows: 1

   * - Record
     - Runs at f0e4bdb (dB)
     - Runs before f0e4bdb (dB)
     - Sigma of all ten
     - Largest less least, each set
   * - 1 us
     - 9.605, 9.523, 9.493, 9.653, 9.328
     - 9.980, 9.056, 9.243, 9.674, 9.353
     - 0.26 dB
     - 0.33, 0.92 dB
   * - 2 us
     - 9.581, 9.680, 9.879, 9.478, 9.549
     - 9.694, 9.699, 9.470, 9.413, 9.631
     - 0.13 dB
     - 0.40, 0.29 dB
   * - 4 us
     - 9.588, 9.353, 9.324, 9.223, 9.638
     - 9.406, 9.465, 9.490, 9.623, 9.592
     - 0.14 dB
     - 0.42, 0.22 dB

One microsecond misses the target. Two and four microseconds gave about the same sigma in these runs, where a record twice as long should give 0.7 times the sigma, and 10 runs estimate sigma only to about 25 %. Splitting the 4 us records of the table into halves and quarters gives 0.26 dB for 40 records of 1 us, 0.16 dB for 20 of 2 us and 0.14 dB for the 10 of 4 us, close to the square-root law. Five runs of 4 us in the final form below, at 9b189d5, gave 0.21 dB, so 2 sigma was 0.28 to 0.43 dB at 4 us, and the long record of the figure of record is 6 us.

The testbench runs its record as two records side by side, each half of it in its own ngspice run, so that it ends in half the time on two cores. Each run draws its own noise, and the noise command refuses runs whose source records correlate by 0.1 or more. The figure of record is the mean of five runs of the long record at mos_tt, at 23a9783, from ``python3 -m mixer.analysis.noise_spread --netlist NETLIST --records 6e-6 --runs 5 --workers 3``, which is ``make noise-spread`` with three runs at a time:

.. list-table::
   :header-rows: 1

   * - Netlist
     - Runs (dB)
     - Mean
     - Sigma
     - Largest less least
   * - schematic
     - 9.493, 9.524, 9.539, 9.562, 9.367
     - 9.497 dB
     - 0.077 dB
     - 0.194 dB
   * - extracted
     - 9.358, 9.637, 9.462, 9.413, 9.382
     - 9.450 dB
     - 0.111 dB
     - 0.278 dB

Both keep 2 sigma within 0.3 dB, and in these sets all five runs also lie within 0.3 dB of each other. The same command at d8744c1, before each switch finger became a schematic instance of its own, gave a mean of 9.550 dB on the schematic and 9.453 dB extracted. The five extracted runs took 1945 s with three at a time on six cores, and the five schematic runs 381 s. ngspice's Gaussian generator also drifts in scale within a run (in a trial run of the ideal quad with NT = 5 ps, before the testbench was committed, the common factor of the four sources was 1.04 over the first half of the record and 1.08 over the second), which the realised reference removes only on average over the record.

Record in CI
------------

``signoff run`` runs the noise testbench on a short record of 0.5 us, as two runs of 0.25 us side by side, because the long record held CI for a stretch row that gates nothing. The stretch limit of nf_ssb is unchanged at 12 dB, and the figure of record is still the mean of five runs of the long record of 6 us from ``make noise-spread`` (``NOISE_RECORDS`` 6e-6, the default). The short record comes from the study above and from two further sets of ten runs on the extracted netlist at mos_tt, from ``python3 -m mixer.analysis.noise_spread --netlist extracted --runs 10 --workers 1`` with ``--records 1e-6`` and ``--records 5e-7``, with the testbench and the noise command as they are at 7bb4bd5 (the option sets the record). Each run of 1 us holds two records of 0.5 us, one in each of its ngspice runs. ``noise.figures`` applied to each of them alone, with the gain of the run's first record, gives twenty more records of 0.5 us.

.. list-table::
   :header-rows: 1

   * - Record
     - Records
     - Mean
     - Sigma
     - Largest less least
     - Time of one run
   * - 1 us, two runs of 0.5 us
     - 10
     - 9.571 dB
     - 0.347 dB
     - 1.114 dB
     - 168 to 198 s
   * - 0.5 us, two runs of 0.25 us
     - 10
     - 9.648 dB
     - 0.390 dB
     - 1.150 dB
     - 90 to 116 s
   * - 0.5 us, one run of 0.5 us, from the runs of 1 us
     - 20
     - 9.564 dB
     - 0.430 dB
     - 1.806 dB
     - --

The thirty records of 0.5 us give sigma = 0.41 dB together, so 2 sigma of the short record is 0.82 dB, about a third of the margin of 2.5 dB that nf_ssb keeps to its limit. Every one of the thirty lies between 8.61 and 10.42 dB. At 1 us 2 sigma is 0.69 dB, for about twice the time. The times are those of one ``signoff sim`` with its extraction, on two cores while the machine's other cores ran other work. In the CI at 7bb4bd5 the long record ran for 18 min 6 s (1086 s) of ``signoff run``, and in the CI at 23a9783 on the same host the short record ran for 156 s, 0.14 of that time, sharing its two cores with the transfer testbench throughout as the long record did for its first 3 minutes, and read 9.37 dB (doc/mixer.rst, Run time).

The means of the short records on the extracted netlist, 9.571 dB for the ten of 1 us and 9.592 dB for the thirty of 0.5 us, lie 0.12 and 0.14 dB above the figure of record of 9.450 dB. That is within two standard errors of each mean (0.11 and 0.075 dB), so these runs show no bias of the short record that stands out from its spread.

signoff run against signoff sim
-------------------------------

``signoff run`` and ``signoff sim`` start the same noise command (``python3 -m mixer.analysis.noise_bench``) from the project's root, and the figure of record comes from ``signoff sim``. In the CI at 7bb4bd5, with the long record of 6 us, ``signoff run`` read nf_ssb = 9.519 dB and an IF noise of 2.622 nV/sqrt(Hz), at a gain of -3.2235 dB from the source EMF. The five extracted runs of the figure of record read the same gain, a mean of 9.450 dB and an IF density 1.5 % lower on average. The run folder of that CI was compared file by file with the folders of those five runs. The environment of the noise command was read from the running process in the runs below, because the run folders do not record it.

.. list-table::
   :header-rows: 1

   * - Item
     - signoff run against signoff sim
   * - cells.spice, the extracted mixer
     - The same file, the "rc" extraction with 38 transistors, 18 rppd resistors, 465 wiring resistors and 244 capacitors of 175 fF in total.
   * - header.spice
     - The same kit libraries, ``.option seed=1``, ``.temp 27`` and ``.param vdd=1.08``. ``signoff sim`` adds ``.param tnoise=6e-06`` and names it in the title comment.
   * - noise.sp of each of the two runs
     - The same but for the paths of the project and of the run folder. Each ends with ``.param tnoise=3e-06``.
   * - .spiceinit
     - The same but for the project's path in ``sourcepath``.
   * - command line
     - The same.
   * - environment
     - The same ``SIGNOFF_*`` variables, with SIGNOFF_SEED empty, and OMP_NUM_THREADS=1. ``signoff sim`` adds SIGNOFF_TNOISE=6e-06.
   * - noise_densities.txt, noise_gain.dat, ngspice.log
     - Byte for byte the same.

Neither difference changes the simulation. The noise command takes SIGNOFF_TNOISE as its record, which gives the 6 us that RECORD gave at 7bb4bd5, and the deck of each run sets its own tnoise after the header, so both commands ran two records of 3 us (record_ns = 5996). The two commands therefore simulate the same decks, and their figures can differ only by the noise that trnoise draws. ngspice does not repeat that draw under the fixed seed. The two runs of one bench have the same deck and still draw uncorrelated noise, which the noise command checks.

Both commands were then run five times in turn on one host at 54cf9ad, with RECORD set to 6e-6 in a copy of the tree for these runs only. Each run ran alone on three cores with OMP_NUM_THREADS=1, and at most three ngspice processes ran at once. ``--only`` selects checks or groups and not single rows, so each ``signoff run`` ran every bench of the spec group with the noise testbench. The commands were:

- ``signoff run signoff/mixer.toml --only spec -j 2 --out DIR``,
- ``signoff sim signoff/mixer.toml noise --corner mos_tt --at tnoise=6e-6 -j 1 --out DIR``.

Every run simulated the same extracted netlist as the CI at 7bb4bd5 and wrote the same ngspice.log, noise_densities.txt and noise_gain.dat. The time is that of the noise testbench alone, from its run folder, and varied with the load of the host's other cores.

.. list-table::
   :header-rows: 1

   * - Run
     - signoff run, nf_ssb
     - Time
     - signoff sim, nf_ssb
     - Time
   * - 1
     - 9.633 dB
     - 1001 s
     - 9.525 dB
     - 981 s
   * - 2
     - 9.381 dB
     - 1063 s
     - 9.499 dB
     - 1032 s
   * - 3
     - 9.577 dB
     - 835 s
     - 9.790 dB
     - 696 s
   * - 4
     - 9.456 dB
     - 630 s
     - 9.633 dB
     - 829 s
   * - 5
     - 9.409 dB
     - 817 s
     - 9.548 dB
     - 775 s
   * - mean
     - 9.491 dB
     - --
     - 9.599 dB
     - --
   * - sigma
     - 0.109 dB
     - --
     - 0.118 dB
     - --

On this host ``signoff sim`` read 0.11 dB above ``signoff run``, the opposite of the CI, with a standard error of 0.07 dB for the difference, and its IF density was 3 % higher at the same gain. With the CI at 7bb4bd5 and the five runs of the figure of record added, the six runs of ``signoff run`` average 9.496 dB and the ten of ``signoff sim`` 9.525 dB, a difference of -0.03 dB with a standard error of 0.06 dB. The figure of the CI at 7bb4bd5 lies 0.6 sigma above the mean of the figure of record. The gap therefore lies within the spread of trnoise, and no difference between the two commands was found.

The two sets of five runs of ``signoff sim`` differ by 0.15 dB in their means (9.450 and 9.599 dB), which is 2 standard errors of that difference. The sixteen runs of 6 us together give a mean of 9.514 dB, sigma 0.119 dB and a standard error of 0.030 dB. That mean equals nf_trnoise, the figure that the transfer testbench expects the noise testbench to read (9.514 dB), while the figure of record lies 0.064 dB below it.
