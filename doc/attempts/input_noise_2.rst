input_noise, attempt 2: wider input pair, larger loads and copies
=================================================================

Change: the input pair as 2u/10u fingers, the loads as 12u/6u and four 16u/4u
fingers for MPB, MPC and the PMOS output copies, all at the same currents, so
the pair runs at a higher gm/Id and the loads and copies at lower noise.

Runs: the noise bench at tt and slow, the headroom bench at slow_lowr and the
wake bench at slow, on the schematic, one bench and corner at a time, while
building commit b5b966a.

.. list-table::
   :header-rows: 1

   * - figure
     - as built
     - attempt
   * - input noise at 10 kHz, tt (nV/sqrt(Hz))
     - 418
     - 342
   * - input noise at 10 kHz, slow (nV/sqrt(Hz))
     - 440
     - 373
   * - V_DS of M2 at slow_lowr (mV)
     - 150
     - 122.6
   * - wake at slow
     - 7.10 us
     - no operating point found

The budget is missed at both corners, and the wake bench could not start the
circuit at slow, so the change was not kept.
