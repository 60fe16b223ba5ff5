Model against transistors at the slow corners
=============================================

This page is written by ``make model-check`` (benches/model_check.py). Run of 2026-12-20 14:57 UTC
on the extracted core netlist that the benches read, build/extracted/orpid_core.merged.spice. The model
bench runs at 0 dBm with K measured at each corner and its edges are bisected to 0.02 GHz. The transistor
edges come from the lock-range bisection (lockrange) to 0.5 GHz, started from a locked run at 74 and
83 GHz. The model agrees where it is within 3%.

Wiring on the RF nets of that netlist (fF): CP 8.0, CN 8.0, xdiv_e 10.0, inj 8.0, dum 8.0, xinj_cp 8.0, xinj_cn 8.0.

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
     - 64.50
     - 66.50
     - -3.0
     - 
   * - slow_hot
     - high
     - 77.10
     - 
     - 
     - no lock at 83 GHz, so the edge search has no start
   * - slow_cold
     - low
     - 61.47
     - 64.00
     - -4.0
     - 
   * - slow_cold
     - high
     - 92.92
     - 93.50
     - -0.6
     - 

Model parameters at 0 dBm per corner: K at 74, 78.5 and 83 GHz and twice the free-running frequency.

- slow_hot: K 0.296, 0.275, 0.254, 72.96 GHz
- slow_cold: K 0.588, 0.558, 0.524, 76.02 GHz
