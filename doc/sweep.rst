Lock range against input power
==============================

This page is written by ``make sweep`` (benches/sweep.py). Run of 2026-12-20 08:50 UTC
on the extracted core, with K measured at every power and corner. Model edges are bisected to
0.02 GHz, transistor edges (lockrange) to 0.5 GHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - Input power (dBm)
     - Source
     - Lower edge (GHz)
     - Upper edge (GHz)
     - Note
   * - tt
     - -12.00
     - model
     - 72.15
     - 79.65
     - 
   * - tt
     - -9.00
     - model
     - 70.63
     - 81.15
     - 
   * - tt
     - -6.00
     - model
     - 68.65
     - 83.15
     - 
   * - tt
     - -3.00
     - model
     - 66.63
     - 85.55
     - 
   * - tt
     - 0.00
     - model
     - 65.07
     - 88.00
     - 
   * - tt
     - 3.00
     - model
     - 64.18
     - 89.73
     - 
   * - slow_hot
     - -12.00
     - model
     - no lock
     - no lock
     - 
   * - slow_hot
     - -9.00
     - model
     - no lock
     - no lock
     - 
   * - slow_hot
     - -6.00
     - model
     - 65.74
     - 71.04
     - 
   * - slow_hot
     - -3.00
     - model
     - 64.73
     - 72.00
     - 
   * - slow_hot
     - 0.00
     - model
     - 63.57
     - 73.02
     - 
   * - slow_hot
     - 3.00
     - model
     - 62.33
     - 74.05
     - 
   * - slow_cold
     - -12.00
     - model
     - 67.46
     - 74.59
     - 
   * - slow_cold
     - -9.00
     - model
     - 66.13
     - 76.12
     - 
   * - slow_cold
     - -6.00
     - model
     - 64.60
     - 78.05
     - 
   * - slow_cold
     - -3.00
     - model
     - 62.80
     - 80.50
     - 
   * - slow_cold
     - 0.00
     - model
     - 60.93
     - 83.02
     - 
   * - slow_cold
     - 3.00
     - model
     - 59.60
     - 84.93
     - 
   * - fast_cold
     - -12.00
     - model
     - 77.53
     - 91.03
     - 
   * - fast_cold
     - -9.00
     - model
     - 75.17
     - 93.13
     - 
   * - fast_cold
     - -6.00
     - model
     - 71.98
     - 95.42
     - 
   * - fast_cold
     - -3.00
     - model
     - 69.55
     - 97.45
     - 
   * - fast_cold
     - 0.00
     - model
     - 67.82
     - 99.13
     - 
   * - fast_cold
     - 3.00
     - model
     - 66.95
     - 100.47
     - 
   * - tt
     - -6.00
     - extracted
     - 70.88
     - 84.50
     - 
   * - tt
     - -3.00
     - extracted
     - 68.06
     - 86.75
     - 
   * - tt
     - 0.00
     - extracted
     - 65.88
     - 89.00
     - 

Per corner, at 0 dBm: K at 74, 78.5 and 83 GHz, pushing and the free-running frequency.

- tt: K 0.531, 0.499, 0.466; pushing 132 MHz/V; twice the free-running frequency 77.96 GHz
- slow_hot: K 0.255, 0.235, 0.216; pushing 48 MHz/V; twice the free-running frequency 70.71 GHz
- slow_cold: K 0.517, 0.486, 0.452; pushing 115 MHz/V; twice the free-running frequency 73.21 GHz
- fast_cold: K 0.690, 0.660, 0.628; pushing 186 MHz/V; twice the free-running frequency 86.25 GHz
