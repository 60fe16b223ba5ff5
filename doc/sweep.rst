Lock range against input power
==============================

This page is written by ``make sweep`` (benches/sweep.py). Run of 2026-12-20 17:28 UTC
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
     - 73.20
     - 85.83
     - 
   * - tt
     - -9.00
     - model
     - 71.15
     - 88.32
     - 
   * - tt
     - -6.00
     - model
     - 68.72
     - 91.03
     - 
   * - tt
     - -3.00
     - model
     - 66.75
     - 93.40
     - 
   * - tt
     - 0.00
     - model
     - 65.62
     - 95.18
     - 
   * - tt
     - 3.00
     - model
     - 65.07
     - 96.08
     - 
   * - slow_hot
     - -12.00
     - model
     - 68.34
     - 72.60
     - 
   * - slow_hot
     - -9.00
     - model
     - 67.45
     - 73.50
     - 
   * - slow_hot
     - -6.00
     - model
     - 66.36
     - 74.67
     - 
   * - slow_hot
     - -3.00
     - model
     - 65.22
     - 76.07
     - 
   * - slow_hot
     - 0.00
     - model
     - 64.15
     - 77.75
     - 
   * - slow_hot
     - 3.00
     - model
     - 63.02
     - 79.42
     - 
   * - slow_cold
     - -12.00
     - model
     - 68.18
     - 80.15
     - 
   * - slow_cold
     - -9.00
     - model
     - 66.52
     - 83.35
     - 
   * - slow_cold
     - -6.00
     - model
     - 64.97
     - 86.90
     - 
   * - slow_cold
     - -3.00
     - model
     - 63.73
     - 89.65
     - 
   * - slow_cold
     - 0.00
     - model
     - 62.23
     - 91.55
     - 
   * - slow_cold
     - 3.00
     - model
     - 60.97
     - 92.52
     - 
   * - fast_cold
     - -12.00
     - model
     - 78.20
     - 98.03
     - 
   * - fast_cold
     - -9.00
     - model
     - 75.37
     - 100.00
     - 
   * - fast_cold
     - -6.00
     - model
     - 71.93
     - 101.65
     - 
   * - fast_cold
     - -3.00
     - model
     - 69.95
     - 103.12
     - 
   * - fast_cold
     - 0.00
     - model
     - 68.50
     - 104.52
     - 
   * - fast_cold
     - 3.00
     - model
     - 67.40
     - 106.08
     - 
   * - tt
     - -6.00
     - extracted
     - 67.12
     - 90.50
     - 
   * - tt
     - -3.00
     - extracted
     - 64.62
     - 93.12
     - 
   * - tt
     - 0.00
     - extracted
     - 63.50
     - 95.00
     - 

Per corner, at 0 dBm: K at 74, 78.5 and 83 GHz, pushing and the free-running frequency.

- tt: K 0.629, 0.599, 0.565; pushing 138 MHz/V; twice the free-running frequency 78.90 GHz
- slow_hot: K 0.346, 0.323, 0.299; pushing 73 MHz/V; twice the free-running frequency 70.44 GHz
- slow_cold: K 0.608, 0.580, 0.545; pushing 121 MHz/V; twice the free-running frequency 73.45 GHz
- fast_cold: K 0.776, 0.750, 0.721; pushing 201 MHz/V; twice the free-running frequency 88.65 GHz
