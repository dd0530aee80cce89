Design review
=============

wentile tiles analog and RF layout for the IHP SG13G2 PDK from a few drawn leaf cells and a Tcl dict for each instance. It is proved on the double-balanced passive CMOS mixer of "A 12-mW Wide Dynamic Range CMOS Front-End for a Portable GPS Receiver" (Section III) and on the integrator and capacitor arrays of a second-order switched-capacitor delta-sigma modulator. Before any design work, the plan (wentile architecture) went through a review, and findings P1 to P3 came from the schematic probes that preceded the plan. Every finding was fixed in the plan, and no limit of the specification was changed.

Findings
--------

The figures in the failing cases of R1 to R10 come from short schematic-level ngspice runs and calculations made for the review, and those of P1 to P3 from the schematic probes; none of these comes from the project's own testbenches. The cases of Q1 to Q6 come from the project's tests, decks and yield runs, each named in its row.

The first five steps of the order of work exist so far. They contain the mixer analysis of Section III with its ideal-conductance testbench and tone fit, the leaf cells, the tiler with its switch quad, pairs, mirror and unit-capacitor array inside closed guard rings, the layout check, the switch sizing, and the cell mixer with its testbenches, faults and antenna check. Of the sixth step, the noise testbench of the mixer exists (doc/mixer_noise.rst), and ``make yield`` has run whole on the extracted and on the schematic netlist (doc/mixer_yield.rst and doc/mixer_yield_schematic.rst). The switch core mixer_core is tiled in two rows, AB--CD over DC--BA, with 3 fingers of 5 um in each slot and 6 per switch (30 um), which places the centroid of each switch at the centre of the quad. Every row's dummies continue its diffusion, and the two dummies in the middle of each row give IFN the dummy junctions that the end dummies give IFP. A single row ABCDDCBA was drawn first and dropped, because the two D slots share one drain column there and M3 came out 2.5 ohm above the other switches after extraction. The mixer places mixer_core beside its replica bias mixer_bias and takes its LO DC-coupled on the gates, with the common mode on a BIAS pin. The sizes of the LO coupling array mixer_lo_caps, which the mixer no longer uses, and of the modulator's input pair, comparator input pair and load mirror are still provisional. The LVS reference of every cell is its own xschem schematic, drawn apart from the dict, with each finger of a matched device as an instance of its own (Q3). CI runs ``make prelayout`` on the schematic and ``signoff run`` on signoff/mixer.toml and signoff/dsm.toml with drc, lvs, pex (parasitics "rc"), lef and the mixer's testbenches, and with thirteen faults: ring_spacing (DRC), parasitics_c (the parasitics check), quad_aabb, ring_segment and input_pair_trunks (the layout check), lo_caps_plates, bias_units and input_pair_gates (LVS), and the three entries of quad_half_width and two of if_contact_open. Where a finding is covered by a part that is not built yet, the table names that part, and signoff/pending holds a row for it until then.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 16 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - R1
     - With W = 30 um, the replica B_LO and C_c = 0.6 pF (10 times 66 fF), 90% of the LO reaches the gates, and IIP3 is -0.20 dBm at mos_tt and -0.10 dBm at mos_ss. At W = 48 um, mos_ss and -20 dBm tones, IIP3 is -0.83 dBm with the gates driven directly and -1.97 dBm at a coupling ratio of 10.
     - high
     - The LO is AC-coupled through at least 30 times the extracted gate-net capacitance, or DC-coupled with its common mode taken from the replica. The sizing sweep includes the LO network and the wiring, and picks W and B_LO by the IIP3 margin at the worst corner. The gate bootstrap first named as the next step was dropped after S1.
     - The sizing record (IIP3 against LO amplitude at the gates and against B_LO), and the iip3 row before and after extraction.
     - Covered. The switch sizing (doc/mixer_sizing.rst) swept the width, B_LO and both couplings at the five corners with estimated wiring. With the same B_LO, AC coupling through mixer_lo_caps cost about 0.25 dB of IIP3 at -30 dBm tones and 0.2 dB of P1dB at every corner, so the LO is DC-coupled with its common mode taken from the replica on a BIAS pin. IIP3 at -30 dBm tones is 1.48 to 1.64 dBm on the schematic and after extraction (``make prelayout`` and ``signoff run`` in CI at 641dc00).
   * - R2
     - The quad_half_width patch edits the dict, which writes both the layout and the netlist that LVS compares it with. Netgen matches, and nothing catches the fault.
     - high
     - The LVS reference of each signed-off cell is its xschem schematic, drawn apart from the dict. The dict netlist goes to build/dict/, and a test compares it with the schematic device by device.
     - The dict-netlist comparison test, and the lvs entry of the quad_half_width fault.
     - Covered. The quad_half_width_lvs entry fails mixer_core in LVS (``signoff run`` in CI at 641dc00).
   * - R3
     - ``magic -dnull -noconsole`` exits 0 on a script that calls ``error`` or reads an odd-length dict. Make then succeeds, and a fault copy is checked on the stale cell.
     - high
     - Each script that Magic hosts runs inside ``catch`` and exits 1 on an error. Make deletes each target before it rebuilds it. The layout check takes its cell list from cells/\*.tcl, so a missing .mag fails.
     - Refusal cases in tests/cases for a garbled dict, a missing leaf, a W or L with no leaf, an undefined pattern letter, a finger count that does not match the pattern, and a kit name other than ihp-sg13g2. Each must exit 1 and write no cell.
     - Covered. The layout check takes its cell list from cells/\*.tcl and fails a missing .mag.
   * - R4
     - An R+C-like quad took 0.9 s per simulated ns, 16 times the schematic. With the windows first planned, the mixer benches and faults alone came to 48 to 145 minutes on 2 cores, and the noise row ran at five corners.
     - high
     - lo_only runs for 1 ns plus 10 LO periods, the two tones are 50 MHz apart (40 ns window), and P1dB is bracketed in at most six runs. Switch fingers are about 5 um wide. The noise row runs at mos_tt only and the transistor-level record at one corner for 256 clocks. CI sets OMP_NUM_THREADS=1. The budget is replaced by measured times.
     - ``taskset -c 0,1 bash .ci/run`` on a clean clone, with the time recorded in each closing note that changes a bench.
     - Partly covered. ``taskset -c 0,1 bash .ci/run`` on a clean clone took 28 min 9 s at 23a9783, of which the mixer's testbenches took 11 minutes and its faults 10 minutes (doc/mixer.rst, Run time). The noise testbench at mos_tt runs on a short record of 0.5 us in CI and took 156 s of the testbenches (T1). twotone needs 80 ns after its settling rather than 40 ns, because the tone fit resolves tones 50 MHz apart only over four periods of their spacing. The modulator's testbenches are not built yet.
   * - R5
     - With the layouts left out, signoff fails every row of a cell that has no layout. Six rows stay pending for good, so no release can be cut, and the drc and lvs faults of that variant cannot fail.
     - high
     - ``make prelayout`` runs ``signoff sim signoff/mixer.toml BENCH --schematic`` for each bench with a binding row, and fails unless signoff reports every binding row as met on the schematic. No layout-less variant is kept.
     - ``make prelayout`` in CI, with a test of its gate on a missed row, a met row and a missing report.
     - Covered. ``make test`` runs ``make prelayout`` (check/prelayout.tcl) before ``signoff run``, and every binding row is met on the schematic in CI at 641dc00. tests/prelayout.test holds a met row, a missed row, a missing report, a garbled line, a row with no status, two benches in both orders, and rows that the table names by their about text.
   * - R6
     - With two letters for four switches, AABB/BBAA keeps both group centroids at 1.5 slots, as ABBA/BAAB does. A single fill from the centre of the cell sees only the ring around it, or leaks out through a gap between blocks.
     - high
     - Each switch has a letter of its own (ABCDDCBA/DCBAABCD, with A to D for M1, M2, M4 and M3), and centroids and routes are checked per letter. Each ring component is filled from inside its own bounding box, and a dict that declares a ring with no closed ring fails. The quad_aabb patch re-tiles the quad AABB/CCDD, with the two slots of each switch side by side, and the layout check fails every letter's centroid and the routes of all three terminals. The earlier patch, AB--CD in both rows, stays as a case of tests/tiler.test that fails the centroids only.
     - The quad_aabb and ring_segment fault entries, and layout-check cases just past each limit.
     - Covered. Both faults are caught by check/layout.tcl in ``signoff run signoff/mixer.toml``, and tests/layout.test holds the cases just inside and just past each limit, including a cell with one closed and one open ring. Each route cell holds the whole route of one switch terminal, from its device columns or gates up to the pin of its net, and the check measures it there and fails a route that does not reach its pin. tests/tiler.test builds mixer_core with two other trunk orders (right {LON RFP RFN}, and left {LOP IFP IFN} with right {RFN LON RFP}), and the check fails both.
   * - R7
     - 200 samples at 5 corners on 4 benches, with the first windows, is 686 ns of simulated time per sample and corner. At 0.9 s/ns, ``make yield`` takes about 84 hours on 2 cores.
     - medium
     - The windows are short. ``make yield`` states its run count and time before it starts, runs on every core, resumes per corner and bench, and stays out of CI.
     - One full ``make yield`` run, with its run count, time and yield recorded.
     - Covered. ``make yield`` (bench/yields.py, run on the mixer's configuration by mixer/analysis/mismatch_yield.py) states its run count of 4015 and its estimate, runs every bench and corner through ``signoff sim --samples 200`` on the cores given, stores each finished bench and corner, and resumes from them. Both runs are whole (doc/mixer_yield.rst and doc/mixer_yield_schematic.rst): the extracted one at 3e1581c took 8 h 59 min of signoff calls on 4 or 5 cores, and the schematic one at 9b6fc2b 3 h 50 min on 1, 3 or 4 cores. Each was started with ``make yield``, which printed its count and estimate. When the session that started them ended, the 9 extracted and 13 schematic pairs still missing ran through the same runner's run_part at the same commits, two pairs at a time on 4 cores each, after the runner's plan action printed what was left (then ``python -m mixer.analysis.yields plan``, now ``python -m mixer.analysis.mismatch_yield plan``) (2 h 56 min and 1 h 35 min on 4 cores estimated; they took 3 h 27 min of wall clock together). Every sample met every binding row (Q6).
   * - R8
     - kT/C of 83 fF at an oversampling ratio of 64 is 56 uV rms in band. With a swing-limited reference of 0.32 V the loop is near 65 dB, while the noiseless model gives about 70 dB.
     - medium
     - Sampled kT/C and OTA noise from the extracted OTA, and a reference set from its measured output swing, go into the behavioural loop.
     - The SNDR row, with the noise terms listed in its report.
     - Pending until the behavioural delta-sigma loop.
   * - R9
     - Over 512 clocks, an OTA gain of 60 dB flips 186 bits from bit 30 on, and a comparator offset of 1e-3 of the reference flips bits from bit 0. Each flip moves the integrator states by a whole DAC step, so a closed-loop model cannot agree.
     - medium
     - The record is compared one clock at a time. At each clock the behavioural integrators are loaded with the recorded states and advanced one clock with the recorded input and comparator bit, and they must then agree with the next recorded sample within a tolerance set from the allowed settling and ratio error. A free-running open-loop copy is not used, for the reason given in S4.
     - The record bench and its one-clock comparison.
     - Pending until the delta-sigma record.
   * - R10
     - With P1dB stepped in 1 dB, a true -10.4 dBm reads -10 dBm and passes.
     - low
     - P1dB is bracketed, then interpolated to 0.1 dB.
     - A test of the post script with a known compression curve.
     - Covered. tests/test_tones.py: p1db_dbm of bench/tones.py on a third-order curve whose true point (-10.4 dBm) lies between two 1 dB steps reads it within 0.01 dB, and a tanh curve in 2 dB steps within 0.1 dB. The compression testbench brackets the point with levels 2 dB apart, and tests/test_benches.py reads the P1dB of a behavioural cubic through the testbench within 0.1 dB.
   * - P1
     - One switch at half width moved LO leakage to -46 to -61 dBm and the IF offset to 0.3 to 1.1 mV for W = 25 to 200 um at mos_tt, mos_ss and mos_ff. Both stay inside the limits of -40 dBm and 10 mV.
     - high
     - The two spec entries stay, and are listed as misses with their figures unless the real design fails them. The design is not weakened. The lvs entry catches the layout change once R2 is in place.
     - The three quad_half_width fault entries.
     - Confirmed on the drawn design, and listed as two misses in signoff/pending. Half of the six fingers of a switch cannot be split over its two slots, so the patch tiles M1 with 2 fingers, the nearest width to half. The extracted IF offset is then 0.91 mV and the LO leakage -57.0 dBm, both inside their limits (the fault's run in CI at 641dc00). The lvs entry is caught.
   * - P2
     - With only the IF terminal of M3 open, the gain fell by 0.3 to 0.9 dB (to -2.6 dB at mos_tt), inside -6 dB, because the held IF node still carries the signal.
     - high
     - The patch leaves out the via that joins the IFP strap of the pair M1 and M3 to the IFP route. IFP then floats and the differential IF amplitude halves (about 6 dB).
     - The lvs and spec:conversion_gain entries of if_contact_open.
     - Covered. The patch leaves out the Via3 rows that join the IFP hop of mixer_core to its two trunk halves. The extracted gain falls to -8.52 to -8.77 dB over the corners, and both entries are caught in CI at 641dc00.
   * - P3
     - Referred to the available power of the source, IIP3 was -4.5 to -1.1 dBm and P1dB -15.1 to -12.2 dBm at W = 100 um.
     - medium
     - The specification's "in 100 ohm" is read as the RF pin voltage expressed as power in 100 ohm, which is how Table II of the paper states the LO amplitude. The available-power figure is printed beside it and tracked as a goal.
     - Each linearity bench prints both figures.
     - Partly covered. The twotone and compression testbenches print iip3_avail_dbm and p1db_avail_dbm beside the pin-referred figures, about 5.5 dB lower (-3.92 dBm and -13.84 dBm at mos_tt on the schematic, IIP3 at -30 dBm tones). signoff's goals bound only the figures of a run (rows and cell figures), not a bench's printed figures, so the two are kept in every run's logs, in doc/mixer.rst and, at every corner, in the datasheet (T3) rather than as goals.

Second review
-------------

A second review of the plan found four more cases by reading the plan and the specification. No simulation was run for them. Each case held for the plan, and the plan was changed as below with no limit eased. S1 follows from the capacitive division at the gate alone, and the figures of S4 were calculated in the same review.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 16 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - S1
     - If extraction leaves IIP3 at -0.8 dBm, the bootstrap capacitor Cb from RF to gate cannot recover it. With the LO DC-coupled, the LO source holds the gate and Cb does nothing. With the LO AC-coupled through Cc, the gate receives Cc/(Cc+Cb+Cg) of the LO and Cb/(Cc+Cb+Cg) of the RF, which sum to less than one. Keeping 97% of the LO leaves at most 3% RF tracking (about 0.3 dB), and 9% tracking (about 0.8 dB) cuts the LO to 91%, which costs about 1 dB. M1 and M4 also share a gate net, where their opposite RF phases cancel.
     - high
     - The bootstrap step is dropped. Before layout, the sizing study must show by simulation with estimated R+C at all five corners that the chosen W, B_LO and LO coupling, or another topology, meets IIP3 with a margin for extraction that the sizing record states.
     - The sizing record, then the iip3 row before and after extraction.
     - Covered. The sizing study's model carried the wiring of the extracted 50 um core scaled to each width, and kept 1.47 dB of IIP3 margin (-30 dBm tones) at the worst corner. After extraction the margin is 1.48 dB (mos_tt), because the drawn wiring adds less resistance than the scaled estimate.
   * - S2
     - The plan set parasitics = "rc" only where Magic's resistance extraction works. If it fails on the top cell mixer, the cell falls back to capacitance alone, and every row can be reported as met and a release cut without the R+C extraction that the binding rows require.
     - high
     - mixer and mixer_core take parasitics = "rc" with no fallback. If resistance extraction fails, the binding rows fail, or stay in signoff/pending with a reason that starts with 'tool:'.
     - ``make check-parasitics`` (check/parasitics.tcl), which fails unless each named cell of signoff/mixer.toml has parasitics = "rc", with its own tests and the parasitics_c fault entry, a patch that sets mixer_core to "c".
     - Covered. ``make check-parasitics`` holds both mixer and mixer_core to "rc".
   * - S3
     - The centroid and end-dummy invariants were measured from finger instances, and a capacitor array contains cmim units and no fingers. An integrator array tiled with its two sampling units at the left, its four integrating units at the right and no dummy border would pass both.
     - high
     - Centroids and row ends are measured on every placed unit instance (fingers, cmim units and rppd units). A letter or row of the dict with no measured instance fails.
     - A miscentred, borderless capacitor array as a test case of the layout check.
     - Covered. The layout check measures every instance named by a letter or as a dummy, grouped by leaf, and the caparray case of tests/layout.test fails on both centroid and end dummies.
   * - S4
     - A free-running behavioural copy, driven open loop by the recorded input and bits, integrates any small constant error that the loop of the circuit corrects. A constant input-referred error of 0.1 mV grows over 256 clocks to about 13 mV in the first integrator and 0.8 V in the second. Even with an OTA gain of 100 the second integrator reaches 0.37 V.
     - medium
     - The record is compared one clock at a time, as described for R9. Each comparison starts from the recorded states, and no error is carried from one clock to the next.
     - The record bench and its one-clock comparison.
     - Pending until the delta-sigma record.

Review after the noise and yield landings
-----------------------------------------

The landed mixer was built again on a clean clone with other BLAS kernels and another Python, the PDK's mismatch model was probed with decks of one device and of six fingers, and the yield page was read against its stored runs. Each finding below comes from those runs, and each was fixed with no limit eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 16 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - Q1
     - The square-law case just past its limit sat at 1.005 times the 10 % limit, which the fit prints as 10.0 % or 10.1 % depending on the BLAS kernel that numpy picks. With OPENBLAS_CORETYPE unset, pytest failed on another host with the same pinned numpy 2.4.6, under Python 3.11.7 and 3.13.5 alike, and so did ``.ci/run``.
     - high
     - Every case just inside or just past a limit lies one printed step from it, and the test compares the printed figure with the printed limit instead of matching a last digit. The whole suite was searched, and the square-law, fit-range, tone-residual and ideal-bench tolerance cases were moved (tests/test_square_law.py, tests/test_tones.py, tests/test_ideal.py). The other limit cases are exact in whole nanometres or database units, stored text, or at least one printed digit past their limits.
     - pytest with OPENBLAS_CORETYPE unset, Haswell and SandyBridge, and with the venv made from Python 3.11.7 and from 3.13.5.
     - Covered. Each of the four runs gave 527 passed and 11 xfailed at 669fc11. Neither the tests nor CI set the variable.
   * - Q2
     - A fresh Debian machine has Python 3.13 as python3, while the README named 3.11, and signoff runs the post scripts with the python3 on PATH, outside the venv.
     - medium
     - VENV_PYTHON chooses the interpreter that makes build/venv, which is made again when that interpreter's path or version changes. The README names 3.11 and 3.13. .ci/run installs numpy for the python3 on PATH when it lacks it, because the post scripts need it.
     - ``make own-tests`` with the venv from 3.11.7 and from 3.13.5, and ``signoff sim ... --schematic --corner mos_tt`` of every bench with each interpreter first on PATH.
     - Covered. Both venvs pass (Q1), and every bench printed the same figures with either interpreter, but for the noise testbench, whose record is random.
   * - Q3
     - The schematic overstated the switch mismatch. The PDK draws one gate-length offset for each instance with no area scaling, so one w=30u ng=6 switch drew one offset for its six fingers where the extracted netlist draws six. sigma(I)/I was 2.965 % for the instance against 2.149 % for six separate fingers, and the schematic's LO leakage (mean + 3 sigma) read -64.74 dBm at mos_ff against -75.24 dBm extracted.
     - high
     - Every device of a matched group whose mismatch is read is drawn as one instance per finger, in the schematics and in the dict netlists: the four switches of mixer_core now, and the input pair, comparator pair and load mirror of the modulator with them. The project characterises the effect with its own deck (doc/mixer_mismatch.rst).
     - tests/test_finger_mismatch.py (400 samples of each form, the ratio of one finger to six fingers within three standard errors of sqrt(6), the instance outside it, one finger within 15 % of a hand calculation), the netlist comparison and LVS of every cell, and ``signoff sim signoff/mixer.toml lo_only --schematic`` before and after.
     - Covered. sigma(single) / sigma(six fingers) is 2.453 over 4000 samples (``python -m mixer.analysis.finger_mismatch --seeds 200`` at e7c8322). The schematic's LO leakage fell by 7.5 to 7.7 dB to -72.32 dBm at its worst corner and lies 2.7 to 3.1 dB above the extracted figure, because the extracted layout leaks -80.6 dBm with its mismatch off. LVS passes on every cell.
   * - Q4
     - With every yield at 100 %, the yield page named the first corner in the configuration's order as the worst, whatever the samples.
     - medium
     - Among corners of equal yield the worst is the one whose worst sample lies nearest the row's limit, or furthest past it, and a corner with a failed run counts as furthest past it. The page gives each row's worst sample and its margin at every corner.
     - tests/test_yields.py: two corners of equal yield and unequal worst samples in both orders, a lower yield against a nearer worst sample, an exact tie, the worst sample in any order and on a two-sided row, and a failed run as the worst sample.
     - Covered, on both yield pages.
   * - Q5
     - A compression sample whose gain had not fallen by 1 dB at the top level (-10 dBm of available power) was refused and counted as a miss, although its P1dB may lie above -10 dBm.
     - medium
     - The compression testbench estimates the gain at each level from one DFT bin and adds up to four levels 2 dB apart, to -2 dBm, while that estimate has fallen less than 1.25 dB. A sample not bracketed by then prints no figure and is listed among the failed runs of the yield.
     - tests/test_benches.py: behavioural cubics whose P1dB lies 1 dB and 0.3 dB inside the top fixed level and 0.3 dB past it read theirs within 0.1 dB, and one 9 dB past it is refused after ten levels.
     - Covered. The one-bin estimate agreed with the post script's fit within 0.0002 dB at mos_tt on the schematic. In both 200-sample yield runs every compression sample, nominal runs included, bracketed its 1 dB point within the six fixed levels, so no added level was run; no run log of either holds a level above -10 dBm.
   * - Q6
     - The yield run was partial (11 of 20 bench and corner pairs) and no schematic run existed.
     - medium
     - Both runs are made whole, the schematic one with the per-finger schematics of Q3.
     - ``make yield`` and ``make yield NETLIST=schematic`` (doc/mixer_yield.rst and doc/mixer_yield_schematic.rst).
     - Covered. Both runs hold all 20 bench and corner pairs, 4015 ngspice runs each, and every sample meets every binding row at every corner on either netlist. The least margins are those of IIP3 at -30 dBm tones, 1.392 dB extracted and 1.347 dB on the schematic (mos_tt), and of P1dB, 1.740 dB extracted (mos_ff) and 1.715 dB on the schematic (mos_tt and mos_ff). Over 200 samples the schematic's LO leakage reads -69.11 to -69.44 dBm as mean + 3 sigma, 5.0 to 5.3 dB above the extracted -74.36 to -74.66 dBm, for the reason given in Q3.

Review after the host, mismatch and views landings
--------------------------------------------------

The landed mixer was run again as CI on a clean clone on two cores, and its behavioural model was simulated a second time in a testbench of other sources against the extracted netlist. Each finding below comes from those runs, and each was fixed with no limit eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 16 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - T1
     - At 7bb4bd5 on two cores the noise testbench ran alone for 15 min 12 s of a CI of 39 min 52 s, after every other testbench had ended, against the 3 minutes that the plan gave it. It holds only the stretch row nf_ssb at mos_tt, and on the development host CI took 62 to 69 minutes.
     - high
     - ``signoff run`` takes the noise testbench on a short record of 0.5 us, whose nf_ssb spreads by 0.82 dB (2 sigma) against the row's margin of about 2.5 dB. ``make noise-spread`` keeps the long record of 6 us and its five runs, which give the figure of record. pytest runs on every core of the CPU affinity, and ``make test`` prints the time of each step.
     - Two CI runs in one session on one host (doc/mixer.rst, Run time), the record study of doc/mixer_noise.rst (section Record in CI), and tests/test_noise.py, which holds the short record of the command and the long record of ``make noise-spread``.
     - Covered. On one host the noise testbench took 1086 s at 7bb4bd5 and 156 s at 23a9783, and CI 46 min 49 s and 28 min 9 s. The figure of record is 9.450 dB extracted at 23a9783. At 23a9783 the suite gave 733 passed and 11 xfailed in each of three runs with two workers and in one serial run.
   * - T2
     - The model's BIAS was a Thevenin source of B_LO. With VDD at 0 the extracted replica gives BIAS = 0 V and at 0.5 V gives 0.360 V (mos_tt), where the model gave 0.4218 V at both, so a power-down or supply-ramp simulation with the model held the switches on.
     - medium
     - The model draws the replica as it is built, a resistance from VDD to BIAS and the replica's diode-connected channel from BIAS to VSS, fitted to a supply sweep of the extracted mixer_bias at each corner. ``make model-cards`` refuses cards whose BIAS misses the extracted sweep by more than 1 mV anywhere.
     - tests/test_model.py: the compiled model in ngspice at VDD = 0 and 0.5 V against the extracted replica at mos_tt within 1 mV, the comparison just inside and past its limit in both directions, a bisection by hand against the compiled model, and missing and garbled references.
     - Covered. Over VDD from 0 to 1.19 V the model's BIAS lies within 0.30 mV of the extracted replica at every corner, and the conversion gain with VDD at 0 falls to -68.65 dB on the model and -67.00 dB extracted (doc/mixer_model.rst, ``make model-page`` at bfac057).
   * - T3
     - The datasheet gave IIP3 (+1.48 dBm at -30 dBm tones) and P1dB (-8.24 dBm) as "in 100 ohm" without saying that they are the RF pin voltage expressed as power in 100 ohm at one tone level. Against the source's available power the same run gives about 5.4 dB less.
     - medium
     - The datasheet names the reference and the tone levels of both rows and gives, at every corner and on both netlists, the figures that the same runs printed against the available power, read from each run's post.log. The nf_ssb row names its record, read from the noise command's log.
     - tests/test_datasheet.py: the new rows and the per-corner table, least and greatest in both orders, missing and garbled figures and records, and a pin figure one printed digit off the run's value.
     - Covered. doc/mixer_datasheet.rst was generated again from the CI at 23a9783: IIP3 (-30 dBm tones) +1.48 dBm at the pins and -3.88 dBm available, P1dB -8.23 and -13.82 dBm, at mos_tt extracted.

Review after the modulator cells' fault draws and a second linearity simulation
-------------------------------------------------------------------------------

Random dict faults were drawn on the three modulator cells, the mixer's linearity was simulated a second time with other sources and another tone fit, and the noise figures of ``signoff run`` and ``signoff sim`` were set side by side. Each finding below comes from those runs or from reading the code they used, and each was fixed with no limit eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 16 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - U1
     - Ten dict faults a cell (seed 771220) on dsm_input_pair, dsm_comparator_pair and dsm_load_mirror were caught wherever they broke a centroid, a dummy, a ring or a net, but every draw that only moved trunks passed, although it leaves OUTP and OUTN, or INP and INN, at unequal distances from their devices. The route invariant was measured on the quad only.
     - high
     - The layout check compares the routes of each terminal among matched letters in pairs and mirrors as in the quad, from the devices to the pins, within the quad's tolerance of 5 nm. The letters of a pair are matched, and so are the letters of a mirror with equal fingers, W and L and the same source net (M3 and M4). The committed load mirror failed the extended check by 1525 nm on its drains and 600 nm on its gates, because its rails are stacked in dict order while its pins sat at one height. No trunk order could balance it, so the tiler gives each trunk of a matched pair of letters its pin midway between their rails.
     - tests/trunk_draws.test, which writes each of the nine trunk draws of tests/cases/layout/trunk_draws.tcl into its cell's committed dict, tiles it and checks it, the route cases of pairs and mirrors in tests/layout.test and tests/tiler.test, and the planted fault input_pair_trunks of ``signoff run signoff/dsm.toml``, which applies the first draw to the committed cell.
     - Covered. Eight draws are caught with differences of 2400 to 14400 nm. The ninth (dsm_load_mirror, left {OUTN}, right {OUTP PBIAS}) keeps M3 and M4 equal and is a legal variant. The three cells pass DRC, LVS, PEX and LEF in ``signoff run signoff/dsm.toml`` at 6e7f0a3.
   * - U2
     - mixer/analysis held the ngspice runner and reader, the tone fit, the yield runner and the netlisting script that the modulator's cells also use, report.py and square_law.py imported each other, and four pieces of code were written twice (the include resolution of the noise decks, the figure reader of noise_spread, the gain fit of ideal_noise and the page helpers revision and table).
     - medium
     - bench/ holds the code that every block's testbenches use (spice.py, tones.py, yields.py, repeated.py, pages.py and netlist.sh) and imports nothing of the mixer. The mixer's yield configuration stays in mixer/analysis/mismatch_yield.py. One reader of ``name = value`` lines serves the runner, the yield runner and the datasheet. A repeated run of one prints its figure and gives no spread.
     - tests/test_bench.py: the include resolver against counts of one too few and one too many and a missing file, the figure reader against unreadable, garbled and infinite values, and the repeated-run driver with one run, two runs and a garbled, missing or twice-printed figure. tests/test_ideal.py holds the fit that ideal and ideal_noise share.
     - Covered. The whole suite passes with the moved code (207 Tcl tests, 789 pytest tests and 11 listed misses at c789a32). The noise command's deck and the ideal noise deck are byte for byte as before the move, and the analysis tables and the datasheet made again from the same runs are unchanged but for their stamps. ``duplicates --change --base 54cf9ad`` finds no repeated code. It lists seven pairs of layout test dicts that share only the dict's form (name, kit, kind, leaf, devices, pattern, dummies, ring and ports).
   * - U3
     - A second simulation of the schematic mixer, with its own sources and its own least-squares tone fit, gave the project's figures within 0.03 dB, and showed that IIP3 falls as the tones rise, because the IM3 product rises faster than 3 dB/dB. The iip3 row held at -30 dBm tones only, and the docs gave IIP3 without its level.
     - medium
     - The twotone testbench takes a parameter shift that moves both of its levels, and ``make iip3-level`` runs it from -40 to -18 dBm tones at every corner on both netlists into "IIP3 against tone level", with a table and a plot against both references. Every IIP3 figure in the hand-written docs names its tone level.
     - tests/test_iip3_level.py: a cubic multiplier of IIP3 0 dBm read at -40 dBm tones against its hand value, a run of another level and a printed figure one digit off refused, the first failing level just past the limit, and the worst corner in both orders.
     - Covered. At -30 dBm tones the runs give the signed-off figures (1.48 dBm extracted at mos_tt). Extracted at mos_tt, IIP3 at the RF pins falls from 2.05 dBm at -40 dBm tones to 0.60 dBm at -20 dBm. At -19 dBm tones the IM3 slope leaves its window at every corner, so the row first fails there, with IIP3 still above 0 dBm at -20 dBm (least 0.59 dBm extracted, at mos_ff). ``make iip3-level``, 70 runs at cec4ec8 (IIP3 against tone level).
   * - U4
     - Every nf_ssb that ``signoff run`` printed in CI with the long record of 6 us (9.53 to 9.68 dB) lay above the five runs of ``signoff sim`` that give the figure of record (mean 9.450 dB), with an IF density 3 to 4 % higher at the same gain, so the two commands might have simulated different decks. The only CI run folder of 6 us on this host, at 7bb4bd5, read 9.519 dB.
     - low
     - The run folders of the CI at 7bb4bd5 and of the figure of record were compared file by file. The extracted netlist, the header, the decks of both runs, .spiceinit, the command line and the environment are the same but for paths and the record that ``signoff sim`` passes as SIGNOFF_TNOISE, which gives the same 6 us. Five runs of each command on one host then decide whether the gap is statistical.
     - doc/mixer_noise.rst, section "signoff run against signoff sim": five ``signoff run signoff/mixer.toml --only spec`` with the record of 6 us and five ``signoff sim signoff/mixer.toml noise --at tnoise=6e-6``, interleaved on three cores of one host, at 54cf9ad.
     - Covered. ``signoff run`` gave a mean of 9.491 dB (sigma 0.109 dB) and ``signoff sim`` 9.599 dB (sigma 0.118 dB). The difference, -0.107 dB with a standard error of 0.072 dB, has the other sign than in CI. With the CI at 7bb4bd5 and the figure of record added, the six runs of ``signoff run`` average 9.496 dB and the ten of ``signoff sim`` 9.525 dB. The gap is the spread of the noise that trnoise draws, and nothing else differs between the two commands.
   * - U5
     - nf_ssb and nf_transfer take switch noise at g_on, the LO peak, but the switches conduct below g_on for most of each conduction.
     - medium
     - The documents call both figures lower bounds.
     - tests/test_datasheet.py
     - Covered. The full switch noise is not simulated.
