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

Each RF pin connects to two switches, of which only one conducts at a time, apart from the short transitions. A source in series with the pin is therefore in series with whichever switch conducts, for exactly the time that it conducts, and it is never in series with a switch that is off. One source at each pin stands for the channel noise of the two switches that it feeds, with the weight that each has in its own on state. It also adds in the same loop as the source half, so it is converted exactly as the source's own noise is. The placement is exact for a square drive, which the second method below uses.

The placement leaves out:

- the transitions, where the conductance falls below g_on and its noise voltage rises above 4kT / g_on,
- the channel noise of the switches in their off state, and of the dummies, whose gates are at VSS,
- the noise of the bias network (the rppd chain and the replica), which reaches the gates as common-mode noise on BIAS,
- the thermal noise of the extracted wiring resistance, because resistors are noiseless in a transient.

The switch sources use the lowest noise resistance of the on state, so the figure understates the switch noise of the transitions. After extraction the wiring adds about 9 ohm to each switch (doc/mixer_core.rst), against a noise resistance of 172 ohm. At V_DS = 0 the channel's thermal noise is 4kT g_ds0, so the noise resistance should be 1 / g_on. The conductance sweep of one mixer_core switch (mixer/conductance.sp) gives 1 / g_on = 165.6 ohm at the same gate voltage, 0.5719 V at mos_tt, against 172.1 ohm from ``.noise``, and tests/test_noise.py holds the two within 10 %.

Noise figure
------------

With all sources white and in one loop with the source half, a component of the RF-side noise at k f_LO + f_IF or k f_LO - f_IF reaches the IF at f_IF with a gain H_k+ or H_k-. The output density is

S_out = (S_s + S_w) x sum over k and both sidebands of \|H_k\|^2

where S_s = 2 x 4kT x 50 ohm and S_w = 2 x 4kT / g_on are the differential densities of the source and the switch sources. The reference of the single-sideband figure is the source's noise at the RF only, the band k = 1, +, which is converted with the conversion gain G = \|H_1+\| from the source EMF. Everything else is added noise, including the source's own noise in the image band and at the LO harmonics:

F = S_out / (G^2 S_s) = (1 + R_w / 50 ohm) x sum of \|H_k\|^2 / \|H_1+\|^2

with R_w = 1 / g_on. For the ideal commutator (square drive, negligible IF load) the IF is s(t) times the RF pin voltage, s = +-1. The Fourier coefficients of s are 2 / (pi k) for odd k, their squares sum to the mean of s^2, which is 1, and G = 2 / pi, so F = pi^2 / 4 (3.92 dB). A resistor R in series with each switch adds its noise in the same loop and F = (1 + R / 50 ohm) pi^2 / 4. A reference that counted both sidebands would read 3 dB lower.

Measurement
-----------

ngspice draws one Gaussian sample of each trnoise source every NT = 40 ps and joins the samples by straight lines, so a source's density falls as sinc^4(f NT) from its setting: to 0.974 at the RF, 0.984 at the image, 0.82 to 0.84 at the sidebands of the third LO harmonic and 0.57 to 0.60 at those of the fifth. The noise run writes the IF and the voltage across each source at every NT. The post script (mixer/analysis/noise.py) then:

1. takes the density that each source realised over the record, 2 NT times its mean square, and refuses a source more than 25 % from its setting,
2. estimates the IF density by Welch's method (Hann windows of 50 ns, overlapped by half) and averages it over 175 +- 150 MHz, where it is flat, so a linear tilt across the band cancels,
3. divides by G^2 times the realised density of the two source halves times sinc^4(f_RF NT), the density injected at the RF.

ngspice's Gaussian generator drifts in scale over a run, by the same factor in every source: the four sources of one run agreed within 0.5 %, while the common factor reached 1.06 over 800 000 samples. Taking the realised density of the source halves as the reference removes that drift from the figure.

The transfer testbench (mixer/noise_transfer.sp) measures H_k directly. It places a 1 mV tone in series with the RFP pin, where the switch noise source stands, at each sideband of the LO and of its third and fifth harmonics, each landing 10 MHz from the next at the IF, and fits them over 400 ns. It prints the figure of the formula above (nf_transfer_db), and the figure that the noise testbench should read with its sinc^4 shaping and its reference at the RF (nf_trnoise_db). Its figure has no spread. The project's stretch row nf_transfer prints it beside nf_ssb.

Results
-------

RESULTS

Spread
------

SPREAD

Second method
-------------

IDEAL
