Lock-margin terms on the model
==============================

This page is written by ``make budget`` (benches/budget.py). Run of 2026-12-20 09:08 UTC,
model bench at 0 dBm with K measured at each condition, on the extracted core unless named.

.. list-table::
   :header-rows: 1

   * - Condition
     - Lower edge (GHz)
     - Upper edge (GHz)
     - Margin to 74 GHz
     - Margin to 83 GHz
     - Pushing (MHz/V)
     - Note
   * - typical
     - 65.07
     - 88.00
     - 8.93
     - 5.00
     - 132
     - 
   * - process ss
     - 61.30
     - 79.10
     - 12.70
     - -3.90
     - 107
     - 
   * - process ff
     - 68.28
     - 96.08
     - 5.72
     - 13.08
     - 172
     - 
   * - temperature -40 C
     - 64.85
     - 91.78
     - 9.15
     - 8.78
     - 131
     - 
   * - temperature 125 C
     - 66.88
     - 80.70
     - 7.12
     - -2.30
     - 57
     - 
   * - supply 1.62 V
     - 65.08
     - 87.85
     - 8.92
     - 4.85
     - 142
     - 
   * - supply 1.98 V
     - 65.07
     - 88.08
     - 8.93
     - 5.08
     - 123
     - 
   * - schematic core
     - 65.03
     - 102.58
     - 8.97
     - 19.58
     - 118
     - 
