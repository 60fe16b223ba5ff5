Lock-margin terms on the model
==============================

This page is written by ``make budget`` (benches/budget.py). Run of 2026-12-20 17:40 UTC,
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
     - 65.62
     - 95.18
     - 8.38
     - 12.18
     - 138
     - 
   * - process ss
     - 62.38
     - 87.70
     - 11.62
     - 4.70
     - 95
     - 
   * - process ff
     - 68.77
     - 101.88
     - 5.23
     - 18.88
     - 178
     - 
   * - temperature -40 C
     - 65.53
     - 97.87
     - 8.47
     - 14.87
     - 152
     - 
   * - temperature 125 C
     - 67.05
     - 87.87
     - 6.95
     - 4.87
     - 78
     - 
   * - supply 1.62 V
     - 65.67
     - 95.07
     - 8.33
     - 12.07
     - 143
     - 
   * - supply 1.98 V
     - 65.60
     - 95.25
     - 8.40
     - 12.25
     - 133
     - 
   * - schematic core
     - 65.35
     - 101.13
     - 8.65
     - 18.13
     - 114
     - 
