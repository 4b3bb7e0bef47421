lingm datasheet
===============

lingm is a linear transconductor for the always-on sensor domain of an MCU on
IHP SG13G2. Two floating-battery V-I units force each input voltage across
R = 200 kOhm, and complementary output mirrors subtract their battery currents,
so each output carries ``i(outp) = -i(outn) = (v(inp) - v(inn))/R`` with the
quiescent and common-mode currents cancelled. Into a load R_L = R the voltage
gain is 1. The macro runs from 0.8 to 0.9 V on about 5 uW and is enabled by
firmware, through the sequencer ``lingm_seq``, before each sample.

Unless a line says otherwise, every figure below comes from the sign-off run
made by ``.ci/run`` on a clean clone of commit 8a830d0 (2026-12-25, 186 s with
installs). Its transistor figures simulate gm_core as extracted from its
drawing (capacitance only) with bias_tree and batt_bias from their schematics,
and are marked extracted. Figures marked model come from the real-number model,
and figures marked schematic from the bias blocks alone. Figures from make
targets outside CI name their target; each was run on a clone of the same
commit after its CI run.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - domain
     - function
   * - vdd, vss
     - supply
     - vdd
     - 0.8 to 0.9 V
   * - inp, inn
     - in
     - vdd
     - differential input around vcm, 200 mVpp full scale
   * - vcm
     - in
     - vdd
     - input common-mode reference; carries only the replica's mismatch current
   * - ibias
     - in
     - vdd
     - 100 nA reference, sunk
   * - en
     - in
     - vdig
     - enable, high; driven by ``lingm_seq`` through a buffer on vdig
   * - outp, outn
     - out
     - vdd
     - currents ``±(v(inp) - v(inn))/R``

The sequencer ``rtl/lingm_seq.sv`` runs on vdig at up to 50 MHz.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - clk
     - in
     - clock, up to 50 MHz
   * - rst_n
     - in
     - asynchronous reset, low
   * - start
     - in
     - sample request; taken at a rising edge while idle, where it raises en
   * - wake_cycles[9:0]
     - in
     - clock cycles from en to ready (0 counts as 1)
   * - sampled
     - in
     - sample taken; en and ready fall at the next rising edge
   * - en
     - out
     - enable of lingm
   * - ready
     - out
     - lingm has settled for the programmed count

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - min
     - typ
     - max
     - unit
   * - vdd
     - 0.80
     - 0.85
     - 0.90
     - V
   * - vdig
     - 1.08
     - 1.20
     - 1.32
     - V
   * - temperature
     - 0
     - 27
     - 70
     - C
   * - vcm (THD and gain within limits at tt, slow and fast)
     - 0.27
     - 0.50
     - 0.58
     - V
   * - differential input
     -
     - 200
     - 300
     - mVpp
   * - ibias
     -
     - 100
     -
     - nA
   * - load on each output: R_L = R (four rhigh segments of 1.4 um x 48.4 um) to vcm, with
     - 0.2
     -
     - 1.0
     - pF
   * - input source resistance
     -
     - 10
     -
     - kOhm

The corners are tt (0.85 V, 27 C), slow (ss, 0.8 V, 0 C, wcs resistors and
capacitors) and fast (ff, 0.9 V, 70 C, bcs), and the project's own crossings
slow_lowr (ss, 0.8 V, 0 C, bcs) and fast_lowv (ff, 0.8 V, 70 C, wcs).

Results
-------

Min and max are taken over the five corners where a row holds at every corner.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - min
     - typ (tt)
     - max
     - unit
     - source
   * - gain, transient, 200 mVpp at 10 kHz
     - ±0.5
     - -0.154
     - -0.086
     - -0.086
     - dB
     - extracted
   * - gain over 30 mismatch samples, slow and slow_lowr
     - ±0.5
     - -0.367
     -
     - 0.073
     - dB
     - extracted
   * - gain, ac at 1 kHz
     - ±0.5
     - -0.138
     - -0.075
     - -0.075
     - dB
     - extracted
   * - THD at 200 mVpp, 10 kHz
     - ≤ -36
     - -57.0
     - -57.0
     - -54.6
     - dB
     - extracted
   * - THD at 300 mVpp, 10 kHz (stretch)
     - ≤ -40
     - -49.0
     - -49.0
     - -46.4
     - dB
     - extracted
   * - -3 dB bandwidth
     - ≥ 250
     - 437
     - 630
     - 772
     - kHz
     - extracted
   * - settling from en to 1 %, vd = ±100 mV
     - ≤ 25 (8 stretch)
     - 5.02
     - 6.07
     - 7.53
     - us
     - extracted, sequencer in d_cosim
   * - enabled power, 100 nA reference included
     - ≤ 8
     -
     - 5.13
     -
     - uW
     - extracted
   * - disabled vdd current at fast (0.9 V, 70 C)
     - ≤ 20
     -
     -
     - 15.0
     - nA
     - extracted
   * - input offset, mean ± 3 sigma of 30 samples at tt
     - ±15
     - -8.70
     -
     - 8.81
     - mV
     - extracted
   * - phase margin of each unit's loop, 0.2 and 1 pF
     - ≥ 45
     - 57.6
     - 64.8
     - 73.6
     - deg
     - extracted
   * - battery voltage V_B
     - 85 to 115
     - 90.8
     - 100.3
     - 107.3
     - mV
     - schematic
   * - input noise density at 10 kHz
     - ≤ 300 (budget, unmet)
     - 385
     - 418
     - 457
     - nV/sqrt(Hz)
     - extracted
   * - model's wake time against the circuit's
     - ≤ 15
     - 2.12
     - 2.25
     - 9.52
     - %
     - model and extracted
   * - sequencer flow: violations; slack at slow, fast
     - 0; ≥ 0
     -
     - 0; 0.420, 0.179
     -
     - ns
     - OpenROAD flow

The sequencer's self-checking bench and its reset test gave no failure and no
unknown output. gm_core's own configuration passed DRC, LVS and its core THD
(-57.0, -56.5 and -55.7 dB at tt, slow and fast) in the same run.

Noise
-----

The input-referred density from .noise on the whole circuit, with R_L and the
10 kOhm sources included, is:

.. list-table:: Input noise density (bench ``noise``, extracted)
   :header-rows: 1

   * - corner
     - 1 kHz
     - 10 kHz
     - 10 kHz, outp - outn
   * - tt
     - 758
     - 418
     - 391
   * - slow
     - 789
     - 440
     - 404
   * - fast
     - 744
     - 410
     - 392
   * - slow_lowr
     - 728
     - 385
     - 360
   * - fast_lowv
     - 793
     - 457
     - 428

The figures are in nV/sqrt(Hz). R_L adds 58 nV/sqrt(Hz) at tt. The plan's
budget of 300 nV/sqrt(Hz) is not met. The output copies and resistors alone
make about 260 nV/sqrt(Hz) at tt and 300 at slow, so only another architecture
or more supply would reach it (see the failure notes). The bench also checks
that the kit's rhigh makes thermal noise: the R_L string's noise is 0.993 to
0.995 of ``sqrt(4kT R_L)``.

Supply and common-mode rejection
--------------------------------

From ``make rejection`` (bench ``rejection``, extracted, ac), the ratio of the
differential gain to the gain from vdd (PSRR) or from both inputs together
(CMRR), at 1 kHz, 10 kHz and 100 kHz. The differential ratios of a perfectly
matched drawing are over 100 dB, so the lowest of 30 mismatch samples is given.

.. list-table:: Rejection in dB at 1 / 10 / 100 kHz
   :header-rows: 1

   * - corner
     - PSRR, outp
     - PSRR, outp - outn
     - CMRR, outp
     - CMRR, outp - outn
   * - tt
     - 56.2 / 56.1 / 48.7
     - 58.3 / 58.3 / 54.6
     - 28.7 / 28.5 / 20.8
     - 27.4 / 27.4 / 27.4
   * - slow
     - 51.5 / 51.4 / 45.0
     - 54.3 / 54.2 / 52.6
     - 26.4 / 26.3 / 19.9
     - 26.6 / 26.6 / 26.6
   * - fast
     - 56.1 / 56.1 / 50.5
     - 60.6 / 60.5 / 57.0
     - 30.2 / 30.0 / 21.4
     - 28.5 / 28.5 / 28.6

The common-mode rejection is low because a common-mode input moves both
battery currents together and the copies cancel it only to their matching.
An integrator who needs more should drive inp and inn from a source whose
common mode is vcm.

Input common-mode window
------------------------

From ``make vcm-window`` (bench ``thd_sweep``, the THD deck at 200 mVpp and
10 kHz over vcm in 20 mV steps, extracted, edges interpolated):

.. list-table::
   :header-rows: 1

   * - corner
     - THD ≤ -36 dB (V)
     - THD and gain within ±0.5 dB (V)
   * - tt
     - 0.239 to 0.674
     - 0.239 to 0.649
   * - slow
     - 0.266 to 0.644
     - 0.266 to 0.579
   * - fast
     - 0.270 to 0.706
     - 0.270 to 0.706

vcm may therefore lie between 0.27 and 0.58 V. Every bench holds it at 0.50 V.

Wake
----

After en rises, bias_tree brings up the tails within about 0.6 us and batt_bias
raises vref 0.6 to 1.6 us after en (the model's T_REF over the corners), and
each unit then slews its battery gate. The unit whose input lies
lower carries the larger battery current and wakes first, so outp first swings
past its final value before the second unit catches up.

.. list-table:: Wake at vd = ±100 mV (bench ``wake``, extracted, sequencer through d_cosim)
   :header-rows: 1

   * - corner
     - settling (us)
     - overshoot (%)
   * - tt
     - 6.07
     - 52.5
   * - slow
     - 7.10
     - 56.9
   * - fast
     - 5.74
     - 40.0
   * - slow_lowr
     - 7.53
     - 42.2
   * - fast_lowv
     - 5.02
     - 55.1

The overshoot is a share of the final 100 mV step. The output must not be
sampled before ready. At 50 MHz a wake count of 400 (8 us) covers every nominal
corner with 0.47 us to spare, but 30 mismatch samples at slow_lowr settled in
6.67 to 8.46 us (design note, "Wake"), so a count of 500 (10 us) is the least
we recommend. The wake bench's count of 1000 leaves 12.5 us. The
10-bit count reaches 20.46 us at 50 MHz, so waiting for the full 25 us settle
limit needs a clock of 40 MHz or less.

Disabled current
----------------

From ``make pd-split`` at fast (0.9 V, 70 C), with each block's vdd through its
own source: bias_tree 4.59 nA, batt_bias 2.70 nA and gm_core 7.71 nA, 15.0 nA
in all. The bench reference is not included.

Duty cycle
----------

From ``make duty-cycle``: 1000 samples at 1 kHz on the sequencer and the model
at tt, each sample a full-scale step from the last (vd alternating between +100
and -100 mV), the sequencer at 50 MHz.

.. list-table::
   :header-rows: 1

   * - wake count
     - samples off by more than 1 mV
     - average vdd current (nA)
     - charge a sample (pC)
   * - 10 us
     - 0
     - 58.3
     - 58.3
   * - 7 us
     - 0
     - 40.5
     - 40.5
   * - 6 us
     - 500
     - 34.5
     - 34.5

At 6 us every sample after a rising step is read before the output has settled,
since the model wakes in 6.13 us at vd = +100 mV. The charge scales with the
time enabled at about 5.9 uA.

Area
----

gm_core is drawn as 147.3 um x 95.6 um (14085 um2). bias_tree and batt_bias are
not drawn yet. The sequencer synthesises to 88 cells (1332 um2), placed and
routed in the flow's 150 um x 150 um die.

Real-number model
-----------------

``model/lingm_model.sv`` has lingm's ports, with outp and outn given as
voltages into the specified load. It models gm = 1/R, the dominant pole of each
unit's loop, clipping at node a and at the outputs, the one-sided battery
cut-off and the low-side limit, offset, and the wake of each unit on its own.
Its parameters come from block simulations at each corner (design note,
"Real-number model"), and its testbench with known answers passes in Icarus
Verilog and in Verilator (``make model-check``).

.. list-table:: Model wake against the circuit (bench ``model``)
   :header-rows: 1

   * - corner
     - model, +100 / -100 mV (us)
     - circuit, +100 / -100 mV (us)
     - error (%)
   * - tt
     - 6.13 / 6.00
     - 6.07 / 5.87
     - 2.25
   * - slow
     - 6.95 / 6.78
     - 7.10 / 6.83
     - 2.12
   * - fast
     - 5.94 / 5.82
     - 5.74 / 5.57
     - 4.55
   * - slow_lowr
     - 7.29 / 7.19
     - 7.53 / 7.36
     - 3.17
   * - fast_lowv
     - 5.44 / 5.28
     - 5.02 / 4.82
     - 9.52

The circuit's wake here is driven by a plain enable pulse through 1 kOhm.

From ``make spectra``, with the model's parameters at tt: THD at 10 kHz against
amplitude, and at 200 mVpp against frequency, beside the transistors.

.. list-table:: THD against amplitude at 10 kHz, tt (dB)
   :header-rows: 1

   * - mVpp
     - 50
     - 100
     - 200
     - 300
     - 400
     - 500
   * - model
     - -78.4
     - -70.2
     - -59.0
     - -49.4
     - -35.1
     - -23.6
   * - transistors, extracted
     - -72.6
     - -65.8
     - -57.0
     - -49.0
     - -37.4
     - -24.7

.. list-table:: Model THD against frequency at 200 mVpp, tt (dB)
   :header-rows: 1

   * - kHz
     - 1
     - 2
     - 5
     - 10
     - 20
     - 50
     - 100
     - 200
   * - model
     - -84.1
     - -72.9
     - -64.8
     - -59.0
     - -53.0
     - -45.3
     - -40.1
     - -36.2

The model agrees with the transistors within 2.3 dB from 200 to 500 mVpp, where
the battery cut-off and the slow loop near it set the distortion. Below
200 mVpp it reads 4 to 6 dB low, because it leaves out the weak distortion of
the copies. At 200 kHz it reaches -36.2 dB; the transistors were not simulated against
frequency.

Curves
------

All at tt on the extracted core, made by ``doc/plot_curves.py`` through
``make curves`` (matplotlib needed), with the model's THD from ``make spectra``.

.. image:: curve_gain_phase.png
   :width: 480

.. image:: curve_thd.png
   :width: 480

.. image:: curve_wake.png
   :width: 480

.. image:: curve_noise.png
   :width: 480

.. image:: gm_core_layout.png
   :width: 600
