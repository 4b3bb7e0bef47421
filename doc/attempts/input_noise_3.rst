input_noise, attempt 3: four times the tail current
===================================================

Change: four times the tail current with a larger pair, loads and copies, and
Cc raised to about 4.7 pF to keep the loop stable, so every amplifier device
runs at a lower noise for its current.

Runs: the noise bench at tt and slow, and the power, wake and loop benches at
their corners, on the schematic, one bench and corner at a time, while
building commit b5b966a.

.. list-table::
   :header-rows: 1

   * - figure
     - as built
     - attempt
   * - input noise at 10 kHz, tt (nV/sqrt(Hz))
     - 418
     - 295
   * - input noise at 10 kHz, slow (nV/sqrt(Hz))
     - 440
     - 331
   * - enabled power, tt (uW)
     - 5.13
     - 7.25
   * - wake at slow (us)
     - 7.10
     - 9.8
   * - phase margin at slow (deg)
     - 57.6
     - 48.1

Only tt meets the budget, slow misses it, and the wake leaves the 8 us stretch.
The output copies and resistors alone make about 300 nV/sqrt(Hz) at slow and
0.8 V (failure notes, "Input noise above the plan's budget"), a floor that
follows sqrt(q V_B R) and that no sizing of the amplifier moves.
