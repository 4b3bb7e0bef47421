input_noise, attempt 1: larger amplifier loads
==============================================

Change: M3 and M4 of each unit at four times their gate area, 8u/6u in place
of 4u/3u, at the same W/L, so their flicker and white noise fall.

Runs: the noise bench at tt and slow, and the loop bench at slow, on the
schematic, one bench and corner at a time, while building commit b5b966a.

.. list-table::
   :header-rows: 1

   * - figure
     - as built
     - attempt
   * - input noise at 10 kHz, tt (nV/sqrt(Hz))
     - 418
     - 394
   * - input noise at 10 kHz, slow (nV/sqrt(Hz))
     - 440
     - 418
   * - phase margin at slow (deg)
     - 57.6
     - 49.5

The budget of 300 nV/sqrt(Hz) is missed at both corners and the slow phase
margin falls towards its 45 degree limit, so the change was not kept.
