Model against transistors at the slow corners
=============================================

This page is written by ``make model-check`` (benches/model_check.py). Run of 2026-12-20 17:29 UTC
on the extracted core netlist that the benches read, build/extracted/orpid_core.merged.spice. The model
bench runs at 0 dBm with K measured at each corner and its edges are bisected to 0.02 GHz. The transistor
edges come from the lock-range bisection (lockrange) to 0.5 GHz, started from a locked run at 74 and
83 GHz. The model agrees where it is within 3%.

Wiring on the RF nets of that netlist (fF): CP 9.3, CN 9.2, xdiv_e 12.8, inj 11.5, dum 11.8, xinj_cp 12.0, xinj_cn 12.8.

.. list-table::
   :header-rows: 1

   * - Corner
     - Edge
     - Model (GHz)
     - Transistors (GHz)
     - Model error (%)
     - Note
   * - slow_hot
     - low
     - 64.15
     - 63.00
     - 1.8
     - 
   * - slow_hot
     - high
     - 77.75
     - 
     - 
     - no lock at 83 GHz, so the edge search has no start
   * - slow_cold
     - low
     - 62.23
     - 61.00
     - 2.0
     - 
   * - slow_cold
     - high
     - 91.55
     - 90.50
     - 1.2
     - 

Model parameters at 0 dBm per corner: K at 74, 78.5 and 83 GHz and twice the free-running frequency.

- slow_hot: K 0.346, 0.323, 0.299, 70.44 GHz
- slow_cold: K 0.608, 0.580, 0.545, 73.45 GHz
