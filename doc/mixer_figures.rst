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
     - -2.56 / -2.58
     - -2.43 / -2.44
     - -2.67 / -2.68
     - -2.50 / -2.51
     - -2.62 / -2.63
     - 3.33 / 3.32
   * - IIP3 (dBm)
     - at least 0
     - 1.48 / 1.48
     - 1.64 / 1.64
     - 1.50 / 1.51
     - 1.56 / 1.56
     - 1.49 / 1.50
     - 1.48 / 1.48
   * - P1dB (dBm)
     - at least -10
     - -8.24 / -8.23
     - -8.12 / -8.12
     - -8.25 / -8.24
     - -8.18 / -8.18
     - -8.24 / -8.24
     - 1.75 / 1.76
   * - IF offset, abs(mean) + 3 sigma (mV)
     - at most 10
     - 0.0127 / 0.0127
     - 0.0131 / 0.0133
     - 0.0120 / 0.0121
     - 0.0129 / 0.0131
     - 0.0123 / 0.0124
     - 9.99 / 9.99
   * - LO leakage, mean + 3 sigma (dBm)
     - at most -40
     - -65.28 / -75.47
     - -65.27 / -75.46
     - -64.74 / -75.24
     - -65.30 / -75.47
     - -65.02 / -75.36
     - 24.74 / 35.24
