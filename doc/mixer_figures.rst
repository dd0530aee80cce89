.. list-table:: Schematic / extracted figure at each corner, and the worst-corner margin, VDD = 1.08 V, 27 C
   :header-rows: 1

   * - Row
     - Limit
     - mos_tt
     - mos_ss
     - mos_ff
     - mos_sf
     - mos_fs
     - margin
   * - conversion gain (dB)
     - at least -6
     - -2.55 / -2.58
     - -2.42 / -2.44
     - -2.65 / -2.68
     - -2.48 / -2.51
     - -2.60 / -2.63
     - 3.35 / 3.32
   * - IIP3 (dBm)
     - at least 0
     - 1.46 / 1.48
     - 1.62 / 1.64
     - 1.48 / 1.51
     - 1.54 / 1.56
     - 1.47 / 1.50
     - 1.46 / 1.48
   * - P1dB (dBm)
     - at least -10
     - -8.25 / -8.23
     - -8.13 / -8.12
     - -8.26 / -8.24
     - -8.19 / -8.18
     - -8.25 / -8.24
     - 1.74 / 1.76
   * - IF offset, abs(mean) + 3 sigma (mV)
     - at most 10
     - 0.0100 / 0.0127
     - 0.0108 / 0.0133
     - 0.0103 / 0.0121
     - 0.0104 / 0.0131
     - 0.0102 / 0.0124
     - 9.99 / 9.99
   * - LO leakage, mean + 3 sigma (dBm)
     - at most -40
     - -72.75 / -75.47
     - -72.32 / -75.46
     - -72.45 / -75.24
     - -72.57 / -75.47
     - -72.61 / -75.36
     - 32.32 / 35.24
   * - nf_ssb, stretch, lower bound (switch noise taken at the on-state conductance), one short record of 0.5 us, CI at 23a9783 (dB)
     - at most 12
     - -- / 9.37
     - --
     - --
     - --
     - --
     - -- / 2.63
   * - nf_ssb, stretch, lower bound (switch noise taken at the on-state conductance), figure of record, mean of five records of 6 us at 23a9783 (dB)
     - at most 12
     - 9.50 / 9.45
     - --
     - --
     - --
     - --
     - 2.50 / 2.55
   * - nf_transfer, stretch, lower bound (switch noise taken at the on-state conductance), CI at 23a9783 (dB)
     - at most 12
     - -- / 9.50
     - --
     - --
     - --
     - --
     - -- / 2.50
